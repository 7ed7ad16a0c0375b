* a pair with a split tail, for the renaming tests
.subckt pair INP INN OUTP OUTN SPEED NB NBS VDD VSS
XMP OUTN INP s VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN OUTP INN s VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XTN1 s NB VSS VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XTN2 s NB VSS VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XTS1 s NBS z VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XST z SPEED VSS VSS sky130_fd_pr__nfet_01v8_lvt W=25 L=0.15 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XRL VDD OUTP VSS sky130_fd_pr__res_high_po w=2.85 l=2.25
.ends pair
