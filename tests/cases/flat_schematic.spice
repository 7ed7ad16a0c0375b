* a top of two blocks, one of them twice, for the flat renaming tests
.subckt top INP INN OUTP OUTN NB VDD VSS
XCORE INP INN OUTP OUTN NB VDD VSS core
XLD OUTP OUTN VDD VSS load
.ends top

.subckt core INP INN OUTP OUTN NB VDD VSS
XP1 INP INN mp mn NB VDD VSS pair
XP2 mp mn OUTP OUTN NB VDD
+ VSS pair
.ends core

.subckt pair INP INN OUTP OUTN NB VDD VSS
XMP OUTN INP s VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN OUTP INN s VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XT s NB VSS VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XRP VDD OUTP VSS sky130_fd_pr__res_high_po w=2.85 l=2.25
XRN VDD OUTN VSS sky130_fd_pr__res_high_po w=2.85 l=2.25
.ends pair

.subckt load INP INN VDD VSS
CLP INP VSS 10f
.ends load
