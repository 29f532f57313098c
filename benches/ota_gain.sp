impscf_ota open-loop gain
* vdd, ib_ua and it_ua are set by the corner.

.include ../cells/impscf_ota.spice

VDD vdd 0 {vdd}
VCM vcm 0 dc 0.9 ac 1

* bias currents as impscf_bias gives them at the corner
IBIAS vdd ib {ib_ua * 1u}
ITRIM vdd it {it_ua * 1u}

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
* to INN, and the large capacitor holds INN at AC ground above a few uHz. VLEVEL
* in the DC path sets where OUT sits, since INN follows VCM.
VLEVEL inn_dc out dc 0
LDC inn_dc inn 1G
CHOLD inn 0 1

.control
let levels = vector(3)
let levels[0] = 0.45
let levels[1] = 0.9
let levels[2] = 1.35
let gains = vector(3)
let index = 0
while index < 3
  let level = levels[index]
  let shift = 0.9 - level
  alter vlevel dc = $&shift
  op
  let offset_mv = (v(out) - level) * 1000
  echo "OUT at $&v(out) V for a level of $&level V"
  if abs(offset_mv) > 20
    echo "error: OUT sits more than 20 mV from its level at the operating point"
    quit 1
  end
  ac dec 20 1 100
  let gain_db = vdb(out)
  let gains[index] = gain_db[0]
  destroy ac1
  destroy op1
  let index = index + 1
end
let gain_db_0v45 = gains[0]
let gain_db_0v90 = gains[1]
let gain_db_1v35 = gains[2]
let dc_gain_db = vecmin(gains)
echo "gain_db_0v45 = $&gain_db_0v45"
echo "gain_db_0v90 = $&gain_db_0v90"
echo "gain_db_1v35 = $&gain_db_1v35"
echo "dc_gain_db = $&dc_gain_db"
.endc
.end
