* impscf non-overlapping clock generator

* Inverter
* 1/0.5 against 0.5/0.15 roughly balances the edges at 1.8 V.
.subckt impscf_clkgen_inv A Y VDD VSS
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends impscf_clkgen_inv

* Phase driver
* Twice the plain inverter, so each phase edge into the switches and
* its 20 fF of wire stays well under 1 ns.
.subckt impscf_clkgen_drv A Y VDD VSS
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends impscf_clkgen_drv

* Two-input NOR
.subckt impscf_clkgen_nor2 A B Y VDD VSS
XMPA MID A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB Y B MID VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends impscf_clkgen_nor2

* Delay stage, non-inverting
* A long-channel inverter charges a MIM load, and a plain inverter squares
* the slow edge. The long devices set the delay at ff, 85 C, 1.98 V, where
* it must still exceed the gap budget, and the NMOS is four times the PMOS
* length so that both edges take about as long.
.subckt impscf_clkgen_delay A Y VDD VSS
XMP S A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN S A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC S VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
Xsq S Y VDD VSS impscf_clkgen_inv
.ends impscf_clkgen_delay

* Phase pair
* Turns one delayed phase into its true and complement drive. The
* complement goes through one more inverter, so the two reach the switches
* about one gate delay apart.
.subckt impscf_clkgen_pair A P PB VDD VSS
Xa A AB VDD VSS impscf_clkgen_inv
Xb AB AT VDD VSS impscf_clkgen_inv
Xp AB P VDD VSS impscf_clkgen_drv
Xpb AT PB VDD VSS impscf_clkgen_drv
.ends impscf_clkgen_pair

.subckt impscf_clkgen CLK P1 P1B P1D P1DB P2 P2B P2D P2DB VDD VSS

* input buffer
Xin1 CLK CLKB VDD VSS impscf_clkgen_inv
Xin2 CLKB CLKA VDD VSS impscf_clkgen_inv

* non-overlap core
* Each NOR waits for the other side's delayed phase, the last to fall,
* so no phase of one side rises before every phase of the other is off.
Xn1 CLKB P2D N1 VDD VSS impscf_clkgen_nor2
Xn2 CLKA P1D N2 VDD VSS impscf_clkgen_nor2

* phase 1, early and delayed
Xd1 N1 E1 VDD VSS impscf_clkgen_delay
Xp1 E1 P1 P1B VDD VSS impscf_clkgen_pair
Xd1d E1 L1 VDD VSS impscf_clkgen_delay
Xp1d L1 P1D P1DB VDD VSS impscf_clkgen_pair

* phase 2, early and delayed
Xd2 N2 E2 VDD VSS impscf_clkgen_delay
Xp2 E2 P2 P2B VDD VSS impscf_clkgen_pair
Xd2d E2 L2 VDD VSS impscf_clkgen_delay
Xp2d L2 P2D P2DB VDD VSS impscf_clkgen_pair
.ends impscf_clkgen
