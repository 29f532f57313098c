impscf_bias start-up after a slow supply ramp
* vdd and ramp_us are set by the corner header.

.include ../cells/impscf_bias.spice
.include ../cells/impscf_ota.spice

* supply and VCM ramp together from 1 us
.param t_ramp_end = {1u + ramp_us*1u}
.param t_stop = {t_ramp_end + 40u}
.param largest_step = {max(20n, ramp_us*1u/2000)}
Vdd vdd 0 pwl(0 0 1u 0 {1u + ramp_us*1u} {vdd})
Vcm vcm_src 0 pwl(0 0 1u 0 {1u + ramp_us*1u} 0.9)
Rcm vcm_src vcm 10k
Vmark mark 0 pwl(0 0 {t_ramp_end} 0 {t_ramp_end + 1n} 1)

* The largest step follows the ramp, so the 40 us after it would be seen in a
* few points only. This pulse is loaded by a resistor alone, and its edges are
* breakpoints that hold the step to 200 ns from the end of the ramp.
Vgrid grid 0 pulse(0 1 {t_ramp_end} 10n 10n 190n 400n)
Rgrid grid 0 1k

Xbias vdd 0 vcm ib it impscf_bias

* load: the OTA as a follower at trim code 32, on its own supply branch
Vib ib ib_ota 0
Vit it it_ota 0
Vdda vdda vdd 0
Xota out vcm out ib_ota it_ota vdda 0 0 0 0 0 vdda 0 impscf_ota
Cload out 0 2p

.tran 10n {t_stop} 0 {largest_step}
.save v(mark) v(vdd) v(xbias.xcore.kick) i(Vib) i(Vit)

.control
run

* final values over the last 2 us
let t_last = time[length(time) - 1]
let t_from = t_last - 2u
meas tran ib_final avg i(Vib) from=$&t_from to=$&t_last
meas tran it_final avg i(Vit) from=$&t_from to=$&t_last
meas tran t_ramp_end when v(mark)=0.5 cross=1
meas tran kick_peak max v(xbias.xcore.kick)

* supply when IB first reaches half its final value
let ib_half = 0.5*ib_final
meas tran t_half when i(Vib)=ib_half cross=1
meas tran vdd_at_half find v(vdd) when i(Vib)=ib_half cross=1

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
let kick_peak_mv = kick_peak*1e3
let vdd_on_v = vdd_at_half
print ib_final_ua it_final_ua kick_peak_mv vdd_on_v
print t_start_us
.endc
.end
