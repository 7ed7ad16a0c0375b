* top, extracted by Magic
.subckt top INP INN OUTP OUTN NB VDD VSS
X0 xcore_xp1_s INP xcore_mn VSS sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.29 as=1.16 ps=8.29 w=4 l=0.15
X1 xcore_mn INP xcore_xp1_s VSS sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.29 as=1.16 ps=8.29 w=4 l=0.15
X2 xcore_mp INN xcore_xp1_s VSS sky130_fd_pr__nfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=0.15
X3 xcore_xp1_s NB VSS VSS sky130_fd_pr__nfet_01v8 ad=14.5 pd=100.58 as=14.5 ps=100.58 w=50 l=0.5
X4 OUTN xcore_mp xcore_xp2_s VSS sky130_fd_pr__nfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=0.15
X5 OUTP xcore_mn xcore_xp2_s VSS sky130_fd_pr__nfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=0.15
X6 VSS NB xcore_xp2_s VSS sky130_fd_pr__nfet_01v8 ad=7.25 pd=50.58 as=14.5 ps=100.58 w=50 l=0.5
X7 VDD xcore_mp VSS sky130_fd_pr__res_high_po_2p85 l=2.25
X8 xcore_xp1_s xcore_xp1_s xcore_xp1_s VSS sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1 ps=2 w=1 l=0.5
C0 xcore_mp VSS 4.5e-15
C1 xcore_mp xcore_mn 1f
.ends
