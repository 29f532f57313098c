* impscf channel top
.include impscf_trimdac.spice

.subckt impscf VDD VSS VIN VCM VOUT CLK TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0

* phases
xclk CLK P1 P1B P1D P1DB P2 P2B P2D P2DB VDD VSS impscf_clkgen

* reference and trim current
xbias VDD VSS VCM IB IT impscf_bias

* amplifier with trim
xota VX VCM VOUT IB IT TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS impscf_ota

* switches and capacitor array
xsc VIN VCM VX VOUT P1 P1B P1D P1DB P2 P2B P2D P2DB VDD VSS impscf_sc

* estimated wire loads
* VX is short and shielded; VOUT and the phases cross the array.
cwire_vx VX VSS 10f
cwire_vout VOUT VSS 25f
cwire_vin VIN VSS 15f
cwire_ib IB VSS 10f
cwire_it IT VSS 10f
cwire_p1 P1 VSS 20f
cwire_p1b P1B VSS 20f
cwire_p1d P1D VSS 20f
cwire_p1db P1DB VSS 20f
cwire_p2 P2 VSS 20f
cwire_p2b P2B VSS 20f
cwire_p2d P2D VSS 20f
cwire_p2db P2DB VSS 20f

.ends impscf
