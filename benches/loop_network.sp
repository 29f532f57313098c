* OTA and switch network held in one phase
.include ../cells/impscf_trimdac.spice
.include ../cells/impscf_wires.spice

* supply and reference
VDD vdd 0 {vdd}
VSS vss 0 0
VCMSRC vcm_src 0 0.9
RCM vcm_src vcm 1k
VINSRC vin_src 0 0.9
RIN vin_src vin 10k

* phase levels held at DC
VP1 p1 0 {on1}
VP1B p1b 0 {vdd - on1}
VP1D p1d 0 {on1}
VP1DB p1db 0 {vdd - on1}
VP2 p2 0 {vdd - on1}
VP2B p2b 0 {on1}
VP2D p2d 0 {vdd - on1}
VP2DB p2db 0 {on1}

* trim at mid-code
VT5 trim5 0 {vdd}
VT4 trim4 0 0
VT3 trim3 0 0
VT2 trim2 0 0
VT1 trim1 0 0
VT0 trim0 0 0

xbias vdd vss vcm ib it impscf_bias
xota vx vcm oa ib it trim5 trim4 trim3 trim2 trim1 trim0 vdd vss impscf_ota
xsc vin vcm vx vout p1 p1b p1d p1db p2 p2b p2d p2db vdd vss impscf_sc
CLOAD vout 0 2p
xwires vx vout vin ib it p1 p1b p1d p1db p2 p2b p2d p2db vss impscf_wires

* loop break at the OTA output, both sides loaded
VPROBE oa vout dc 0 ac 1
IINJ 0 vout dc 0 ac 0

* Close the DC loop for the operating point only: VX has no DC path in either phase.
LDC vout vx 1G

.control
op
let vout_op_mv = (v(vout) - 0.9) * 1000
echo "vout_op_mv = $&vout_op_mv"
ac dec 40 1 1G
alter @vprobe[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 1 1G
wrdata loop.txt real(ac1.v(oa)) imag(ac1.v(oa)) real(ac1.v(vout)) imag(ac1.v(vout)) real(ac2.i(vprobe)) imag(ac2.i(vprobe))
.endc
