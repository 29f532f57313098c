* impscf trim DAC

* Unit current sink
* Two 4/20 devices in series make one 4/40 unit, long for matching
* (sigma 0.57 % at 36 nA, make dacunit) and for output resistance.
.subckt impscf_trimdac_unit D G VSS
XMA D G MID VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB MID G VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends impscf_trimdac_unit

* Inverter
.subckt impscf_trimdac_inv A Y VDD VSS
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends impscf_trimdac_inv

* Two-input NOR
.subckt impscf_trimdac_nor2 A B Y VDD VSS
XMPA MID A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPB Y B MID VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends impscf_trimdac_nor2

* Bit steering
* N goes to UP when S and B are high, to DOWN when both are low, and to VDD otherwise.
.subckt impscf_trimdac_steer N B S SN UP DOWN VDD VSS
Xinv B BN VDD VSS impscf_trimdac_inv
Xup SN BN GUP VDD VSS impscf_trimdac_nor2
Xdown S B GDOWN VDD VSS impscf_trimdac_nor2
Xdump GUP GDOWN GDUMP VDD VSS impscf_trimdac_nor2
XSU UP GUP N VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSD DOWN GDOWN N VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP VDD GDUMP N VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends impscf_trimdac_steer

.subckt impscf_trimdac UP DOWN IT TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS

* reference diode, 18 units
* 18 rather than 17 centres the step in its window over the corners.
XD1 IT IT VSS impscf_trimdac_unit
XD2 IT IT VSS impscf_trimdac_unit
XD3 IT IT VSS impscf_trimdac_unit
XD4 IT IT VSS impscf_trimdac_unit
XD5 IT IT VSS impscf_trimdac_unit
XD6 IT IT VSS impscf_trimdac_unit
XD7 IT IT VSS impscf_trimdac_unit
XD8 IT IT VSS impscf_trimdac_unit
XD9 IT IT VSS impscf_trimdac_unit
XD10 IT IT VSS impscf_trimdac_unit
XD11 IT IT VSS impscf_trimdac_unit
XD12 IT IT VSS impscf_trimdac_unit
XD13 IT IT VSS impscf_trimdac_unit
XD14 IT IT VSS impscf_trimdac_unit
XD15 IT IT VSS impscf_trimdac_unit
XD16 IT IT VSS impscf_trimdac_unit
XD17 IT IT VSS impscf_trimdac_unit
XD18 IT IT VSS impscf_trimdac_unit

* sign
XSN TRIM5 SN VDD VSS impscf_trimdac_inv

* bit 0, 1 unit
XU0_1 N0 IT VSS impscf_trimdac_unit
XS0 N0 TRIM0 TRIM5 SN UP DOWN VDD VSS impscf_trimdac_steer

* bit 1, 2 units
XU1_1 N1 IT VSS impscf_trimdac_unit
XU1_2 N1 IT VSS impscf_trimdac_unit
XS1 N1 TRIM1 TRIM5 SN UP DOWN VDD VSS impscf_trimdac_steer

* bit 2, 4 units
XU2_1 N2 IT VSS impscf_trimdac_unit
XU2_2 N2 IT VSS impscf_trimdac_unit
XU2_3 N2 IT VSS impscf_trimdac_unit
XU2_4 N2 IT VSS impscf_trimdac_unit
XS2 N2 TRIM2 TRIM5 SN UP DOWN VDD VSS impscf_trimdac_steer

* bit 3, 8 units
XU3_1 N3 IT VSS impscf_trimdac_unit
XU3_2 N3 IT VSS impscf_trimdac_unit
XU3_3 N3 IT VSS impscf_trimdac_unit
XU3_4 N3 IT VSS impscf_trimdac_unit
XU3_5 N3 IT VSS impscf_trimdac_unit
XU3_6 N3 IT VSS impscf_trimdac_unit
XU3_7 N3 IT VSS impscf_trimdac_unit
XU3_8 N3 IT VSS impscf_trimdac_unit
XS3 N3 TRIM3 TRIM5 SN UP DOWN VDD VSS impscf_trimdac_steer

* bit 4, 16 units
XU4_1 N4 IT VSS impscf_trimdac_unit
XU4_2 N4 IT VSS impscf_trimdac_unit
XU4_3 N4 IT VSS impscf_trimdac_unit
XU4_4 N4 IT VSS impscf_trimdac_unit
XU4_5 N4 IT VSS impscf_trimdac_unit
XU4_6 N4 IT VSS impscf_trimdac_unit
XU4_7 N4 IT VSS impscf_trimdac_unit
XU4_8 N4 IT VSS impscf_trimdac_unit
XU4_9 N4 IT VSS impscf_trimdac_unit
XU4_10 N4 IT VSS impscf_trimdac_unit
XU4_11 N4 IT VSS impscf_trimdac_unit
XU4_12 N4 IT VSS impscf_trimdac_unit
XU4_13 N4 IT VSS impscf_trimdac_unit
XU4_14 N4 IT VSS impscf_trimdac_unit
XU4_15 N4 IT VSS impscf_trimdac_unit
XU4_16 N4 IT VSS impscf_trimdac_unit
XS4 N4 TRIM4 TRIM5 SN UP DOWN VDD VSS impscf_trimdac_steer

* extra unit
* Sinks from DOWN whenever TRIM5 is low, so codes 0 to 31 give 32 to 1 units.
XUE NE IT VSS impscf_trimdac_unit
XSED DOWN SN NE VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSEP VDD TRIM5 NE VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends impscf_trimdac
