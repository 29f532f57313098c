impscf_bias start-up after a supply ramp
* vdd and ramp_us are set by the corner header.

.include ../cells/impscf_bias.spice
.include ../cells/impscf_ota.spice

* supply and VCM ramp together from 1 us
.param t_ramp_end = {1u + ramp_us*1u}
Vdd vdd 0 pwl(0 0 1u 0 {1u + ramp_us*1u} {vdd})
Vcm vcm_src 0 pwl(0 0 1u 0 {1u + ramp_us*1u} 0.9)
Rcm vcm_src vcm 10k
Vmark mark 0 pwl(0 0 {t_ramp_end} 0 {t_ramp_end + 1n} 1)

Xbias vdd 0 vcm ib it impscf_bias

* load: the OTA as a follower at trim code 32, on its own supply branch
Vib ib ib_ota 0
Vit it it_ota 0
Vdda vdda vdd 0
Xota out vcm out ib_ota it_ota vdda 0 0 0 0 0 vdda 0 impscf_ota
Cload out 0 2p

* The largest step follows the ramp (20 ns for 1 us, 200 ns for 100 us). Below a few
* hundred mV of supply the extracted OTA's trim DAC nodes float between off devices and
* their wiring capacitance, and Newton's updates there wander by a few uV. With a 10 uV
* voltage tolerance the first 20 us of the 100 us ramp still took 3,400 time points at
* about 30 iterations each. A 100 uV tolerance ends that and is below reltol's share
* (1e-3 of the node voltage) for every node above 100 mV; the start times and final
* currents of both ramps at tt, ss and ff are compared with and without it in the
* design notes.
.option vntol=100u
.tran 10n {t_ramp_end + 40u} 0 {max(20n, ramp_us*2n)}
.save v(mark) i(Vib) i(Vit) i(Vdd) i(Vdda) v(xbias.xcore.kick)

.control
run

* final values over the last 2 us
let t_last = time[length(time) - 1]
let t_from = t_last - 2u
meas tran ib_final avg i(Vib) from=$&t_from to=$&t_last
meas tran it_final avg i(Vit) from=$&t_from to=$&t_last
meas tran idd_total avg i(Vdd) from=$&t_from to=$&t_last
meas tran idd_ota avg i(Vdda) from=$&t_from to=$&t_last
meas tran kick_final avg v(xbias.xcore.kick) from=$&t_from to=$&t_last
meas tran t_ramp_end when v(mark)=0.5 cross=1

* last time outside the 1 % band
let ib_out = abs(i(Vib)/ib_final - 1) gt 0.01
let it_out = abs(i(Vit)/it_final - 1) gt 0.01
let t_out = vecmax(time*ib_out)
let t_out_it = vecmax(time*it_out)
if t_out_it > t_out
  let t_out = t_out_it
end
let t_start_us = (t_out - t_ramp_end)*1e6
if t_start_us < 0
  let t_start_us = 0
end

* A reference that did not start reports a time far beyond any limit.
if ib_final < 0.5u
  let t_start_us = 1e6
end
if it_final < 0.1u
  let t_start_us = 1e6
end
let ib_final_ua = ib_final*1e6
let it_final_ua = it_final*1e6
let bias_supply_ua = (idd_ota - idd_total)*1e6
let kick_final_mv = kick_final*1e3
print ib_final_ua it_final_ua bias_supply_ua kick_final_mv
print t_start_us
.endc
.end
