* impscf two-stage Miller OTA

.include impscf_trimdac.spice

.subckt impscf_ota INN INP OUT IB IT TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS

* bias diode, sinks IB (2.2 uA at tt)
* Every finger of the IB mirror (diode, tail, second-stage sink) stands on its own
* 24 kohm res_high_po, a 60 mV drop. With gm R near 1.7 this roughly halves the
* noise power of the second-stage sink, the largest part of the output noise.
* Equal drops keep the ratios, and the OTA still has 124 mV of saturation margin
* at ss, -40 C, 1.62 V.
XMB IB IB SB VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRB SB VSS VSS sky130_fd_pr__res_high_po w=0.35 l=22.5
* IB decoupling, about 10 pF. With the degenerated diode it puts a pole near
* 400 kHz on the bias line, so the bias core's noise and the diode's own are not
* folded into the band by the wide phase-1 loop.
* Six 28.5 um units, inside the 30 um side of the kit's MIM, give 9.85 pF.
XCB1 IB VSS sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
XCB2 IB VSS sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
XCB3 IB VSS sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
XCB4 IB VSS sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
XCB5 IB VSS sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
XCB6 IB VSS sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5

* tail, 7 x IB
XMT1 TAIL IB ST1 VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRT1 ST1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=22.5
XMT2 TAIL IB ST2 VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRT2 ST2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=22.5
XMT3 TAIL IB ST3 VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRT3 ST3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=22.5
XMT4 TAIL IB ST4 VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRT4 ST4 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=22.5
XMT5 TAIL IB ST5 VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRT5 ST5 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=22.5
XMT6 TAIL IB ST6 VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRT6 ST6 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=22.5
XMT7 TAIL IB ST7 VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRT7 ST7 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=22.5

* input pair
* Seven 7.5/1 fingers a side, the density of the reference's 1x device,
* so gm1 = 7 gm(ref); 52.5 um2 of gate a side for matching.
XM1A D INN TAIL VSS sky130_fd_pr__nfet_01v8 w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XM1B D INN TAIL VSS sky130_fd_pr__nfet_01v8 w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XM1C D INN TAIL VSS sky130_fd_pr__nfet_01v8 w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XM1D D INN TAIL VSS sky130_fd_pr__nfet_01v8 w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XM1E D INN TAIL VSS sky130_fd_pr__nfet_01v8 w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XM1F D INN TAIL VSS sky130_fd_pr__nfet_01v8 w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XM1G D INN TAIL VSS sky130_fd_pr__nfet_01v8 w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XM2A X INP TAIL VSS sky130_fd_pr__nfet_01v8 w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XM2B X INP TAIL VSS sky130_fd_pr__nfet_01v8 w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XM2C X INP TAIL VSS sky130_fd_pr__nfet_01v8 w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XM2D X INP TAIL VSS sky130_fd_pr__nfet_01v8 w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XM2E X INP TAIL VSS sky130_fd_pr__nfet_01v8 w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XM2F X INP TAIL VSS sky130_fd_pr__nfet_01v8 w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XM2G X INP TAIL VSS sky130_fd_pr__nfet_01v8 w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58

* mirror load
* Low density keeps Vsg near 1.2 V at ss, -40 C, so D and X stay above 0.4 V.
XM3 D D VDD VDD sky130_fd_pr__pfet_01v8 w=35 l=2 ad=10.15 as=10.15 pd=70.58 ps=70.58
XM4 X D VDD VDD sky130_fd_pr__pfet_01v8 w=35 l=2 ad=10.15 as=10.15 pd=70.58 ps=70.58

* second stage, 8 x IB at the load density so the stage adds no systematic offset
XM5A OUT X VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM5B OUT X VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM5C OUT X VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM5D OUT X VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM6A OUT IB S6A VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR6A S6A VSS VSS sky130_fd_pr__res_high_po w=0.35 l=22.5
XM6B OUT IB S6B VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR6B S6B VSS VSS sky130_fd_pr__res_high_po w=0.35 l=22.5
XM6C OUT IB S6C VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR6C S6C VSS VSS sky130_fd_pr__res_high_po w=0.35 l=22.5
XM6D OUT IB S6D VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR6D S6D VSS VSS sky130_fd_pr__res_high_po w=0.35 l=22.5
XM6E OUT IB S6E VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR6E S6E VSS VSS sky130_fd_pr__res_high_po w=0.35 l=22.5
XM6F OUT IB S6F VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR6F S6F VSS VSS sky130_fd_pr__res_high_po w=0.35 l=22.5
XM6G OUT IB S6G VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR6G S6G VSS VSS sky130_fd_pr__res_high_po w=0.35 l=22.5
XM6H OUT IB S6H VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR6H S6H VSS VSS sky130_fd_pr__res_high_po w=0.35 l=22.5

* Miller compensation with nulling resistor
* RZ is 5.77 kohm at the kit's 1.41 um width. The 6 pF is four
* 27.22 um units, inside the 30 um side of the kit's MIM. Bottom plates face
* OUT, the low-impedance side.
XRZ X CZ VSS sky130_fd_pr__res_high_po w=1.41 l=24.4
XCC1 CZ OUT sky130_fd_pr__cap_mim_m3_1 w=27.22 l=27.22
XCC2 CZ OUT sky130_fd_pr__cap_mim_m3_1 w=27.22 l=27.22
XCC3 CZ OUT sky130_fd_pr__cap_mim_m3_1 w=27.22 l=27.22
XCC4 CZ OUT sky130_fd_pr__cap_mim_m3_1 w=27.22 l=27.22

* offset trim
* Sinking from X raises OUT and sinking from D lowers it.
Xtrim X D IT TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS impscf_trimdac
.ends impscf_ota
