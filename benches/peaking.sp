* impscf macro closed loop in phase 1

* supply, reference and input
VDD vdd 0 {vdd}
VSS vss 0 0
VCMSRC vcm_src 0 0.9 ac 1
RCM vcm_src vcm 1k
VINSRC vin_src 0 0.9
RIN vin_src vin 10k

* clock held high, so phase 1 stays on
VCLK clk_src 0 {vdd}
RCLK clk_src clk 500

* trim at mid-code
VT5 trim5 0 {vdd}
VT4 trim4 0 0
VT3 trim3 0 0
VT2 trim2 0 0
VT1 trim1 0 0
VT0 trim0 0 0

XDUT vdd vss vin vcm vout clk trim5 trim4 trim3 trim2 trim1 trim0 impscf
CLOAD vout 0 2p

* Close the DC loop for the operating point only: VX has no DC path in phase 1.
LDC vout xdut.vx 1G

.control
op
let vout_op_mv = (v(vout) - 0.9) * 1000
echo "vout_op_mv = $&vout_op_mv"
ac dec 40 100 1G
wrdata peaking.txt real(v(vout)) imag(v(vout)) real(v(vcm)) imag(v(vcm))
.endc
.end
