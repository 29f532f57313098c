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

.ends impscf
