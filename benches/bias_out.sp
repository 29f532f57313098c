impscf_bias output currents at the OTA's bias levels
* vdd, ib_ua, it_ua, ib_v and it_v are set by the corner.

.include ../cells/impscf_bias.spice

VDD vdd 0 {vdd}
VCM vcm 0 0.9

* IB and IT held where the OTA holds them in the channel
VIB ib 0 {ib_v}
VIT it 0 {it_v}

* the schematic's currents at the corner, as node voltages for the control block
VIBREF ibref 0 {ib_ua}
VITREF itref 0 {it_ua}

xbias vdd 0 vcm ib it impscf_bias

.control
op
let ib_ua = i(vib) * 1e6
let it_ua = i(vit) * 1e6
let ib_error_pct = (ib_ua / v(ibref) - 1) * 100
let it_error_pct = (it_ua / v(itref) - 1) * 100
let error_pct = abs(ib_error_pct)
if abs(it_error_pct) > error_pct
  let error_pct = abs(it_error_pct)
end
echo "ib_ua = $&ib_ua"
echo "it_ua = $&it_ua"
echo "ib_error_pct = $&ib_error_pct"
echo "it_error_pct = $&it_error_pct"
echo "error_pct = $&error_pct"
.endc
.end
