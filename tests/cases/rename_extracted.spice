* pair, extracted by Magic
.subckt pair INP INN OUTP OUTN SPEED NB NBS VDD VSS
X0 s INP OUTN VSS sky130_fd_pr__nfet_01v8_lvt ad=0.6 pd=4.3 as=1.2 ps=8.6 w=4 l=0.15
X1 OUTN INP s VSS sky130_fd_pr__nfet_01v8_lvt ad=1.2 pd=8.6 as=0.6 ps=4.3 w=4 l=0.15
X2 OUTP INN s VSS sky130_fd_pr__nfet_01v8_lvt ad=1.2 pd=8.6 as=0.6 ps=4.3 w=8 l=0.15
X3 VSS NB s VSS sky130_fd_pr__nfet_01v8 ad=1.75 pd=12.78 as=1.75 ps=12.78 w=50 l=0.5
X4 s NB VSS VSS sky130_fd_pr__nfet_01v8 ad=1.75 pd=12.78 as=1.75 ps=12.78 w=50 l=0.5
X5 s NBS z VSS sky130_fd_pr__nfet_01v8 ad=1.75 pd=12.78 as=1.75 ps=12.78 w=50 l=0.5
X6 VSS SPEED z VSS sky130_fd_pr__nfet_01v8_lvt ad=3.5 pd=25.6 as=7.0 ps=51.2 w=25 l=0.15
X7 s s s VSS sky130_fd_pr__nfet_01v8 ad=1.75 pd=12.78 as=1.75 ps=12.78 w=12.5 l=0.5
X8 VDD OUTP VSS sky130_fd_pr__res_high_po_2p85 l=2.25
C0 OUTP VSS 1.5e-15
.ends
