* impscf bias reference

* Constant-gm core
* VN and VP are the nfet and pfet gate lines. The 1x device density
* equals the OTA input pair density, so gm1 * R_B stays constant.
.subckt impscf_bias_core VN VP VDD VSS

* nfet pair, 1x diode and 4x ratioed device (7.5/1 fingers, as the OTA pair)
XMN1 VN VN VSS VSS sky130_fd_pr__nfet_01v8 w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMN2A VP VN RS VSS sky130_fd_pr__nfet_01v8 w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMN2B VP VN RS VSS sky130_fd_pr__nfet_01v8 w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMN2C VP VN RS VSS sky130_fd_pr__nfet_01v8 w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMN2D VP VN RS VSS sky130_fd_pr__nfet_01v8 w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58

* R_B, one unit of the poly segment shared with R_T
XRB RS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=43

* pfet mirror, long for output resistance at the low supply
XMP1 VN VP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP2 VP VP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* start-up
* KICK follows VDD through the capacitor during the ramp and pulls VP down.
* Once VN is up, MS2 empties KICK, so nothing flows after start.
XCS KICK VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XMS1 VP KICK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2 KICK VN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends impscf_bias_core

* V-to-I amplifier
* OUT rises when INP is above INN.
.subckt impscf_bias_amp INP INN OUT VN VDD VSS
XMT TAIL VN VSS VSS sky130_fd_pr__nfet_01v8 w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XM1 MIR INP TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 OUT INN TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3 MIR MIR VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 OUT MIR VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends impscf_bias_amp

* V-to-I plant
* I(FB) = VCM / R_T in four pfet fingers, and one more finger copies a quarter to IT.
* W/L of 2 keeps VSG low enough at ss, -40 C, 1.62 V for the amplifier's
* output device to stay saturated with GATE above 0.38 V.
.subckt impscf_bias_vtoi GATE FB IT VDD VSS
XMD1 FB GATE VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMD2 FB GATE VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMD3 FB GATE VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMD4 FB GATE VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMIT IT GATE VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* R_T, eight units of the R_B segment in series
XRT1 FB RT1 VSS sky130_fd_pr__res_high_po w=0.35 l=43
XRT2 RT1 RT2 VSS sky130_fd_pr__res_high_po w=0.35 l=43
XRT3 RT2 RT3 VSS sky130_fd_pr__res_high_po w=0.35 l=43
XRT4 RT3 RT4 VSS sky130_fd_pr__res_high_po w=0.35 l=43
XRT5 RT4 RT5 VSS sky130_fd_pr__res_high_po w=0.35 l=43
XRT6 RT5 RT6 VSS sky130_fd_pr__res_high_po w=0.35 l=43
XRT7 RT6 RT7 VSS sky130_fd_pr__res_high_po w=0.35 l=43
XRT8 RT7 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=43

* Miller compensation
* One more R_B segment in series, above 1/gm of the device, moves the zero into the left half-plane.
XRM GATE CM VSS sky130_fd_pr__res_high_po w=0.35 l=43
XCM CM FB sky130_fd_pr__cap_mim_m3_1 w=27 l=27
.ends impscf_bias_vtoi

.subckt impscf_bias VDD VSS VCM IB IT
Xcore VN VP VDD VSS impscf_bias_core

* IB, twice the core branch current
XMB1 IB VP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMB2 IB VP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* IT = VCM / R_T / 4
Xamp FB VCM GATE VN VDD VSS impscf_bias_amp
Xvtoi GATE FB IT VDD VSS impscf_bias_vtoi
.ends impscf_bias
