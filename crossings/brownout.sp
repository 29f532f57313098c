impscf_bias recovery from a supply dip
* vdd is set by the corner header.

.include ../cells/impscf_bias.spice
.include ../cells/impscf_ota.spice

* power-up in 10 us, then a dip to 1.0 V for 20 us with 1 us edges
.param vdd_dip = 1.0
.param t_dip = 61u
.param t_back = {t_dip + 22u}
Vdd vdd 0 pwl(0 0 1u 0 11u {vdd} {t_dip} {vdd} {t_dip + 1u} {vdd_dip} {t_back - 1u} {vdd_dip} {t_back} {vdd})
Vcm vcm_src 0 pwl(0 0 1u 0 11u 0.9)
Rcm vcm_src vcm 10k
Vmark mark 0 pwl(0 0 {t_back} 0 {t_back + 1n} 1)

Xbias vdd 0 vcm ib it impscf_bias

* load: the OTA as a follower at trim code 32, on its own supply branch
Vib ib ib_ota 0
Vit it it_ota 0
Vdda vdda vdd 0
Xota out vcm out ib_ota it_ota vdda 0 0 0 0 0 vdda 0 impscf_ota
Cload out 0 2p

.tran 10n {t_back + 40u} 0 20n
.save v(mark) v(xbias.xcore.kick) i(Vib) i(Vit)

.control
run

* values before the dip, at its end and after recovery
let t_last = time[length(time) - 1]
let t_from = t_last - 2u
let t_dip_from = 56u
let t_dip_to = 60u
let t_low_from = 78u
let t_low_to = 82u
meas tran ib_final avg i(Vib) from=$&t_from to=$&t_last
meas tran it_final avg i(Vit) from=$&t_from to=$&t_last
meas tran ib_before avg i(Vib) from=$&t_dip_from to=$&t_dip_to
meas tran ib_low avg i(Vib) from=$&t_low_from to=$&t_low_to
meas tran t_back when v(mark)=0.5 cross=1

* last time outside the 1 % band
let ib_out = abs(i(Vib)/ib_final - 1) gt 0.01
let it_out = abs(i(Vit)/it_final - 1) gt 0.01
let t_out = vecmax(time*ib_out)
let t_out_it = vecmax(time*it_out)
if t_out_it > t_out
  let t_out = t_out_it
end
let t_start_us = (t_out - t_back)*1e6
if t_start_us < 0
  let t_start_us = 0
end

* A reference that did not come back, or came back to another current, reports
* a time far beyond any limit.
if ib_final < 0.5u
  let t_start_us = 1e6
end
if it_final < 0.1u
  let t_start_us = 1e6
end
if abs(ib_final/ib_before - 1) > 0.01
  let t_start_us = 1e6
end
let ib_before_ua = ib_before*1e6
let ib_low_ua = ib_low*1e6
let ib_final_ua = ib_final*1e6
let it_final_ua = it_final*1e6
print ib_before_ua ib_low_ua ib_final_ua it_final_ua
print t_start_us
.endc
.end
