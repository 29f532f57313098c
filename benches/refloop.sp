impscf_bias trim reference loop gain
* vdd is set by the corner header.

.include ../cells/impscf_bias.spice
.include ../cells/impscf_trimdac.spice

Vdd vdd 0 {vdd}
Vcm vcm_src 0 0.9
Rcm vcm_src vcm 10k

* The loop opens at the amplifier's INP gate. The inductor closes it for DC and
* the capacitor injects the test signal. The gate is the only load that FB loses.
Xcore vn vp vdd 0 impscf_bias_core
Xamp fb_in vcm gate vn vdd 0 impscf_bias_amp
Xvtoi gate fb it vdd 0 impscf_bias_vtoi
Lbreak fb fb_in 1e9
Cinject fb_in inject 1
Vinject inject 0 dc 0 ac 1

* IT into the trim DAC at code 32, every unit dumped to VDD
Xdac vdd vdd it vdd 0 0 0 0 0 vdd 0 impscf_trimdac

.control
op
let fb_error_mv = (v(fb) - v(vcm))*1e3
let it_ua = abs(@m.xvtoi.xmit.msky130_fd_pr__pfet_01v8[id])*1e6
print fb_error_mv it_ua
ac dec 40 1 1G
let loop = -v(fb)/v(fb_in)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac ugf_hz when loop_db=0 fall=1
meas ac phase_at_ugf find loop_phase at=ugf_hz
let dc_loop_gain_db = loop_db[0]
let dc_phase_deg = loop_phase[0]
let pm_deg = 180 + phase_at_ugf

* A loop of the wrong sign or with no gain reports no margin.
if abs(dc_phase_deg) > 10
  echo "the loop phase at 1 Hz is not near 0 deg, so the feedback has the wrong sign"
  let pm_deg = 0
end
if dc_loop_gain_db < 20
  echo "the DC loop gain is below 20 dB"
  let pm_deg = 0
end
print dc_loop_gain_db dc_phase_deg
print pm_deg
.endc
.end
