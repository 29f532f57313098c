impscf_bias trim reference loop gain
* vdd is set by the corner header.

.include ../cells/impscf_bias.spice

Vdd vdd 0 {vdd}
Vcm vcm 0 0.9

* The loop opens at the amplifier's INP gate. The inductor closes it for DC and
* the capacitor injects the test signal. The gate is the only load that FB loses.
Xcore vn vp vdd 0 impscf_bias_core
Xamp fb_in vcm gate vn vdd 0 impscf_bias_amp
Xvtoi gate fb it vdd 0 impscf_bias_vtoi
Lbreak fb fb_in 1e9
Cinject fb_in inject 1
Vinject inject 0 dc 0 ac 1

* trim DAC reference diode as the IT load
XLT1 it it it_mid 0 sky130_fd_pr__nfet_01v8 w=42.5 l=20 ad=12.325 as=12.325 pd=85.58 ps=85.58
XLT2 it_mid it 0 0 sky130_fd_pr__nfet_01v8 w=42.5 l=20 ad=12.325 as=12.325 pd=85.58 ps=85.58

.control
op
let fb_error_mv = (v(fb) - v(vcm))*1e3
print fb_error_mv
ac dec 40 1 1G
let loop = -v(fb)/v(fb_in)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac ugf_hz when loop_db=0 fall=1
meas ac phase_at_ugf find loop_phase at=ugf_hz
let dc_loop_gain_db = loop_db[0]
let pm_deg = 180 + phase_at_ugf
print dc_loop_gain_db
print pm_deg
.endc
.end
