* impscf switched-capacitor network

.subckt impscf_sc VIN VCM VX VOUT P1 P1B P1D P1DB P2 P2B P2D P2DB VDD VSS

* input sampling, S1 and S2
* tg_lvt 0.42/1 gives 6.5 ns on the 259 fF that the drawn a2 carries at ss -40 C 1.62 V, worst over 0.5-1.3 V; nfet_01v8_lvt at its narrowest legal width
XS1N VIN P1D a2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* PMOS carries the top of the range and the 0.9 V midpoint, where the NMOS is near threshold
XS1P VIN P1DB a2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* same gate as S1, 6.5 ns at 0.9 V on the drawn a2
XS2N a2 P2D VCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2P a2 P2DB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output feedback, S5 and S6
* copies of S1 and S2, so that C3 sees the same settling and injection as C2
XS5N VOUT P1D a3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS5P VOUT P1DB a3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS6N a3 P2D VCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS6P a3 P2DB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* summing-node pair, S3 and S4
* 1/1 gives 10.5 ns on the 496 fF that the drawn node b carries at ss -40 C 1.62 V, at 0.9 V; S4 is an exact copy of S3 so that their channel charge cancels on VX
XS3N b P1 VX VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3P b P1B VX VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4N b P2 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4P b P2B VCM VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* antiphase dummies on VX
* half of S3 on each side, drain and source on VX, to take back the VDD-proportional channel and overlap charge that S3 leaves in phase 2
XD3N VX P1B VX VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD3P VX P1 VX VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58

* capacitor array, 8 x 10 grid with row 0, row 7, column 0 and column 9 as the dummy ring
* unit 6.92 x 6.92 um is 100 fF with the kit's 0.15 um edge growth and 2 fF/um2; top plate c0 faces b and VX
* C2 and C3, cross-coupled quad at the centre
XC2_r3c4 b a2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XC3_r3c5 b a3 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XC3_r4c4 b a3 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XC2_r4c5 b a2 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* CA, 40 units
XCA_r1c2 VX VOUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCA_r1c3 VX VOUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCA_r1c4 VX VOUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCA_r1c5 VX VOUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCA_r1c6 VX VOUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCA_r1c7 VX VOUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCA_r2c1 VX VOUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCA_r2c2 VX VOUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCA_r2c3 VX VOUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCA_r2c4 VX VOUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCA_r2c5 VX VOUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCA_r2c6 VX VOUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCA_r2c7 VX VOUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCA_r2c8 VX VOUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCA_r3c1 VX VOUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCA_r3c2 VX VOUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCA_r3c3 VX VOUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCA_r3c6 VX VOUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCA_r3c7 VX VOUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCA_r3c8 VX VOUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCA_r4c1 VX VOUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCA_r4c2 VX VOUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCA_r4c3 VX VOUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCA_r4c6 VX VOUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCA_r4c7 VX VOUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCA_r4c8 VX VOUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCA_r5c1 VX VOUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCA_r5c2 VX VOUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCA_r5c3 VX VOUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCA_r5c4 VX VOUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCA_r5c5 VX VOUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCA_r5c6 VX VOUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCA_r5c7 VX VOUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCA_r5c8 VX VOUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCA_r6c2 VX VOUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCA_r6c3 VX VOUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCA_r6c4 VX VOUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCA_r6c5 VX VOUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCA_r6c6 VX VOUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCA_r6c7 VX VOUT sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* spares inside the grid, shorted to VCM
XSP_r1c1 VCM VCM sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XSP_r1c8 VCM VCM sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XSP_r6c1 VCM VCM sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XSP_r6c8 VCM VCM sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* dummy ring, shorted to VSS
XDM_r0c0 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XDM_r0c1 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XDM_r0c2 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XDM_r0c3 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XDM_r0c4 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XDM_r0c5 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XDM_r0c6 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XDM_r0c7 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XDM_r0c8 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XDM_r0c9 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XDM_r1c0 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XDM_r1c9 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XDM_r2c0 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XDM_r2c9 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XDM_r3c0 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XDM_r3c9 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XDM_r4c0 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XDM_r4c9 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XDM_r5c0 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XDM_r5c9 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XDM_r6c0 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XDM_r6c9 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XDM_r7c0 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XDM_r7c1 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XDM_r7c2 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XDM_r7c3 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XDM_r7c4 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XDM_r7c5 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XDM_r7c6 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XDM_r7c7 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XDM_r7c8 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XDM_r7c9 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

.ends impscf_sc
