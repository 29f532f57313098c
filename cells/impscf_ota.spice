* impscf two-stage Miller OTA

.include impscf_trimdac.spice

.subckt impscf_ota INN INP OUT IB IT TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS

* bias diode, sinks IB (2.5 uA)
XMB IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* tail, 7 x IB
XMT1 TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMT2 TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMT3 TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMT4 TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMT5 TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMT6 TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMT7 TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* input pair
* Four 7.5/1 fingers a side, the density of the reference's 1x device,
* so gm1 = 4 gm(ref). 30 um2 a side keeps sigma(Vos) near 1 mV.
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

* second stage, 20 uA at the load density so the stage adds no systematic offset
XM5A OUT X VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM5B OUT X VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM5C OUT X VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM5D OUT X VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM6A OUT IB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM6B OUT IB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM6C OUT IB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM6D OUT IB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM6E OUT IB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM6F OUT IB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM6G OUT IB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM6H OUT IB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Miller compensation with nulling resistor
* The capacitor's bottom plate faces OUT, the low-impedance side.
XRZ X CZ VSS sky130_fd_pr__res_high_po w=1 l=17
XCC CZ OUT sky130_fd_pr__cap_mim_m3_1 w=54.6 l=54.6

* offset trim
* Sinking from X raises OUT and sinking from D lowers it.
Xtrim X D IT TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS impscf_trimdac
.ends impscf_ota
