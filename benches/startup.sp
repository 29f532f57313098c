impscf_bias start-up after a supply ramp
* vdd and ramp_us are set by the corner header.

.include ../cells/impscf_bias.spice

* supply and VCM ramp together from 1 us
.param t_ramp_end = {1u + ramp_us*1u}
Vdd vdd 0 pwl(0 0 1u 0 {t_ramp_end} {vdd})
Vcm vcm_src 0 pwl(0 0 1u 0 {t_ramp_end} 0.9)
Rcm vcm_src vcm 10k
Vmark mark 0 pwl(0 0 {t_ramp_end} 0 {t_ramp_end + 1n} 1)

Xbias vdd 0 vcm ib it impscf_bias

* loads: the OTA bias diode and the trim DAC reference diode
Vib ib ib_load 0
Vit it it_load 0
XLB ib_load ib_load 0 0 sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLT1 it_load it_load it_mid 0 sky130_fd_pr__nfet_01v8 w=42.5 l=20 ad=12.325 as=12.325 pd=85.58 ps=85.58
XLT2 it_mid it_load 0 0 sky130_fd_pr__nfet_01v8 w=42.5 l=20 ad=12.325 as=12.325 pd=85.58 ps=85.58

.tran 10n {t_ramp_end + 40u} 0 20n
.save v(mark) i(Vib) i(Vit)

.control
run

* final values over the last 2 us
let t_last = time[length(time) - 1]
let t_from = t_last - 2u
meas tran ib_final avg i(Vib) from=$&t_from to=$&t_last
meas tran it_final avg i(Vit) from=$&t_from to=$&t_last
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
print ib_final_ua
print it_final_ua
print t_start_us
.endc
.end
