* impscf bias reference

* Degenerated pfet finger of the core mirror and of IB
* The 5/2 device stands on six units of the R_B segment (0.23 V at ss, -40 C), which
* cuts the threshold mismatch of the copy by 1 + gm R, about 5 at every corner. Its bulk
* is its own source (an n-well of its own), because the body effect of the drop
* would cost the ratioed nfets their drain margin at 1.62 V.
.subckt impscf_bias_pfinger D G VDD VSS
XM D G S S sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR1 VDD R1 VSS sky130_fd_pr__res_high_po w=0.35 l=43
XR2 R1 R2 VSS sky130_fd_pr__res_high_po w=0.35 l=43
XR3 R2 R3 VSS sky130_fd_pr__res_high_po w=0.35 l=43
XR4 R3 R4 VSS sky130_fd_pr__res_high_po w=0.35 l=43
XR5 R4 R5 VSS sky130_fd_pr__res_high_po w=0.35 l=43
XR6 R5 S VSS sky130_fd_pr__res_high_po w=0.35 l=43
.ends impscf_bias_pfinger

* Constant-gm core
* VN and VP are the nfet and pfet gate lines. The 1x device density
* equals the OTA input pair density, so gm1 * R_B stays constant.
.subckt impscf_bias_core VN VP VDD VSS

* nfet pair, 6 x 1x diode and 59 x ratioed device (7.5/1 fingers, as the OTA pair)
* Six diode fingers average their thresholds over twice the area of three.
* 59 : 6 rather than 56 : 6 centres the step between the largest step at ss and
* the least range at ff.
* The ratioed fingers keep their bulk on VSS. With each bulk on its own source
* (isolated p-well, tried at 18 : 3) the step moved from ss to ff by 7.7 % instead
* of 6.6 %, so the 1/n that the body effect puts into gm1 R_B offsets part of the
* corner drift.
* Each side is one instance of 7.5/1 fingers (nf), drawn as separate fingers. One
* instance costs the channel benches one device model instead of 65, and the kit draws
* its mismatch over the whole area, as the fingers would average it.
XMN1 VN VN VSS VSS sky130_fd_pr__nfet_01v8 w=45 l=1 nf=6 ad=13.05 as=13.05 pd=93.48 ps=93.48
XMN2 VP VN RS VSS sky130_fd_pr__nfet_01v8 w=442.5 l=1 nf=59 ad=128.325 as=128.325 pd=919.22 ps=919.22

* R_B, four units of the poly segment shared with R_T, in parallel
* A quarter unit keeps each diode finger at the current density of the OTA pair.
XRB1 RS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=43
XRB2 RS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=43
XRB3 RS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=43
XRB4 RS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=43

* pfet mirror, six degenerated fingers a side
XMP1A VN VP VDD VSS impscf_bias_pfinger
XMP1B VN VP VDD VSS impscf_bias_pfinger
XMP1C VN VP VDD VSS impscf_bias_pfinger
XMP1D VN VP VDD VSS impscf_bias_pfinger
XMP1E VN VP VDD VSS impscf_bias_pfinger
XMP1F VN VP VDD VSS impscf_bias_pfinger
XMP2A VP VP VDD VSS impscf_bias_pfinger
XMP2B VP VP VDD VSS impscf_bias_pfinger
XMP2C VP VP VDD VSS impscf_bias_pfinger
XMP2D VP VP VDD VSS impscf_bias_pfinger
XMP2E VP VP VDD VSS impscf_bias_pfinger
XMP2F VP VP VDD VSS impscf_bias_pfinger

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
* Each 16/2 finger stands on four R_B units (VCM/8, 0.11 V at every corner) with its
* bulk on its own source. W/L of 8 and the bulk give back the gate voltage that the
* drop takes, so the amplifier's output device keeps its margin at ss, -40 C, 1.62 V.
.subckt impscf_bias_vtoi GATE FB IT VDD VSS
XMD1 FB GATE SD1 SD1 sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRD1_1 VDD D1_1 VSS sky130_fd_pr__res_high_po w=0.35 l=43
XRD1_2 D1_1 D1_2 VSS sky130_fd_pr__res_high_po w=0.35 l=43
XRD1_3 D1_2 D1_3 VSS sky130_fd_pr__res_high_po w=0.35 l=43
XRD1_4 D1_3 SD1 VSS sky130_fd_pr__res_high_po w=0.35 l=43
XMD2 FB GATE SD2 SD2 sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRD2_1 VDD D2_1 VSS sky130_fd_pr__res_high_po w=0.35 l=43
XRD2_2 D2_1 D2_2 VSS sky130_fd_pr__res_high_po w=0.35 l=43
XRD2_3 D2_2 D2_3 VSS sky130_fd_pr__res_high_po w=0.35 l=43
XRD2_4 D2_3 SD2 VSS sky130_fd_pr__res_high_po w=0.35 l=43
XMD3 FB GATE SD3 SD3 sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRD3_1 VDD D3_1 VSS sky130_fd_pr__res_high_po w=0.35 l=43
XRD3_2 D3_1 D3_2 VSS sky130_fd_pr__res_high_po w=0.35 l=43
XRD3_3 D3_2 D3_3 VSS sky130_fd_pr__res_high_po w=0.35 l=43
XRD3_4 D3_3 SD3 VSS sky130_fd_pr__res_high_po w=0.35 l=43
XMD4 FB GATE SD4 SD4 sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRD4_1 VDD D4_1 VSS sky130_fd_pr__res_high_po w=0.35 l=43
XRD4_2 D4_1 D4_2 VSS sky130_fd_pr__res_high_po w=0.35 l=43
XRD4_3 D4_2 D4_3 VSS sky130_fd_pr__res_high_po w=0.35 l=43
XRD4_4 D4_3 SD4 VSS sky130_fd_pr__res_high_po w=0.35 l=43
XMIT IT GATE SIT SIT sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRIT_1 VDD IT_1 VSS sky130_fd_pr__res_high_po w=0.35 l=43
XRIT_2 IT_1 IT_2 VSS sky130_fd_pr__res_high_po w=0.35 l=43
XRIT_3 IT_2 IT_3 VSS sky130_fd_pr__res_high_po w=0.35 l=43
XRIT_4 IT_3 SIT VSS sky130_fd_pr__res_high_po w=0.35 l=43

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
* Three R_B segments in series, above 1/gm of the degenerated fingers (about 70 kohm),
* keep the zero in the left half-plane.
XRM1 GATE RM1 VSS sky130_fd_pr__res_high_po w=0.35 l=43
XRM2 RM1 RM2 VSS sky130_fd_pr__res_high_po w=0.35 l=43
XRM3 RM2 CM VSS sky130_fd_pr__res_high_po w=0.35 l=43
XCM CM FB sky130_fd_pr__cap_mim_m3_1 w=27 l=27
.ends impscf_bias_vtoi

.subckt impscf_bias VDD VSS VCM IB IT
Xcore VN VP VDD VSS impscf_bias_core

* IB, twice the current of one core finger
XMB1 IB VP VDD VSS impscf_bias_pfinger
XMB2 IB VP VDD VSS impscf_bias_pfinger

* IT = VCM / R_T / 4
Xamp FB VCM GATE VN VDD VSS impscf_bias_amp
Xvtoi GATE FB IT VDD VSS impscf_bias_vtoi
.ends impscf_bias
