* impscf_sc capacitor ratios from the charge moved onto VX
.include ../cells/impscf_sc.spice

.param on1={vdd} ain=1 aout=0

* supply, reference and a held summing node
VDD vdd 0 {vdd}
VSS vss 0 0
VCM vcm 0 0.9
VX vx 0 0.9
VIN vin 0 dc 0.9 ac {ain}
VOUT vout 0 dc 0.9 ac {aout}

* phase levels held at DC
VP1 p1 0 {on1}
VP1B p1b 0 {vdd - on1}
VP1D p1d 0 {on1}
VP1DB p1db 0 {vdd - on1}
VP2 p2 0 {vdd - on1}
VP2B p2b 0 {on1}
VP2D p2d 0 {vdd - on1}
VP2DB p2db 0 {on1}

XDUT vin vcm vx vout p1 p1b p1d p1db p2 p2b p2d p2db vdd vss impscf_sc

.control
* phase 1, VIN driven: C2
ac lin 1 1k 1k

* phase 1, VOUT driven: CA + C3
alterparam ain=0
alterparam aout=1
reset
ac lin 1 1k 1k

* phase 2, VOUT driven: CA
alterparam on1=0
reset
ac lin 1 1k 1k

* read the three runs back from their own plots
let w = 2*pi*1k
let c2_ff = abs(imag(ac1.vx#branch)) / w * 1e15
let c3_ff = abs(imag(ac2.vx#branch - ac3.vx#branch)) / w * 1e15
let ca_ff = abs(imag(ac3.vx#branch)) / w * 1e15
let c2_c3_error_pct = 100 * (c2_ff / c3_ff - 1)
let ca_c3_error_pct = 100 * (ca_ff / c3_ff / 20 - 1)
print c2_ff c3_ff ca_ff
print c2_c3_error_pct ca_c3_error_pct
.endc
.end
