impscf_ota open-loop gain
* vdd is set by the corner header.

.include ../cells/impscf_ota.spice

VDD vdd 0 {vdd}
VCM vcm 0 dc 0.9 ac 1

* bias currents, IT as impscf_bias gives it at tt
IBIAS vdd ib 2.2u
ITRIM vdd it 0.644u

* trim at mid-code
VT5 trim5 0 {vdd}
VT4 trim4 0 0
VT3 trim3 0 0
VT2 trim2 0 0
VT1 trim1 0 0
VT0 trim0 0 0

xota inn vcm out ib it trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 impscf_ota
CLOAD out 0 2p
CA out inn 4p

* Close the loop for the operating point only. The inductor carries DC from OUT
* to INN, and the large capacitor holds INN at AC ground above a few uHz.
LDC out inn 1G
CHOLD inn 0 1

.control
op
let vout_op_mv = (v(out) - 0.9) * 1000
echo "vout_op_mv = $&vout_op_mv"
if abs(vout_op_mv) > 20
  echo "OUT sits more than 20 mV from 0.9 V at the operating point, so no gain is reported"
else
  ac dec 20 1 100
  let gain_db = vdb(out)
  let dc_gain_db = gain_db[0]
  echo "dc_gain_db = $&dc_gain_db"
end
.endc
.end
