* band_bank: binary MIM bank on one ring node

.subckt band_bank NODE S0 S1 S2 VSS

* bit 0, one unit
XC0 bot0 NODE sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7 $ 3.7 um spans a 3 sigma die at both ends of the range, with the edge term under 10 %
XMS0 bot0 S0 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ on-resistance times the unit under 10 ps

* bit 1, two units
XC1A bot1 NODE sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
XC1B bot1 NODE sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
XMS1 bot1 S1 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=0.87 pd=4.58 ps=8.32 $ twice bit 0

* bit 2, four units
XC2A bot2 NODE sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
XC2B bot2 NODE sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
XC2C bot2 NODE sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
XC2D bot2 NODE sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
XMS2 bot2 S2 VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=4 ad=1.16 as=1.45 pd=9.16 ps=12.9 $ twice bit 1

.ends band_bank
