* ----------------------------------------------------------------------------
* output_stage.spice: output pair driving the sampler
* ----------------------------------------------------------------------------
.subckt output_stage INP INN OUTP OUTN SPEED NB NBS VDD VSS

* ----------------------------------------------------------------------------
* Output pair
* ----------------------------------------------------------------------------
* 33 uA/um (gm/Id 10); small, so its gate loads CH3 no more than an M1
XMOP OUTN INP s1 VSS sky130_fd_pr__nfet_01v8_lvt W=24 L=0.15 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMON OUTP INN s1 VSS sky130_fd_pr__nfet_01v8_lvt W=24 L=0.15 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* 400 ohm: 0.64 V a side when switched, 1.28 Vppd fast and 0.64 Vppd slow.
* Each load is two 1.41 um pieces in parallel, interdigitated with the other
* side's; l = 2.265 gives the 393 ohm of one 2.85 x 2.25 piece.
XRLP1 VDD OUTP VSS sky130_fd_pr__res_high_po w=1.41 l=2.265
XRLP2 VDD OUTP VSS sky130_fd_pr__res_high_po w=1.41 l=2.265
XRLN1 VDD OUTN VSS sky130_fd_pr__res_high_po w=1.41 l=2.265
XRLN2 VDD OUTN VSS sky130_fd_pr__res_high_po w=1.41 l=2.265

* ----------------------------------------------------------------------------
* Tail
* ----------------------------------------------------------------------------
* 8 + 8 units (1.6 mA); the NBS half has its sources on z1
XT1A1 s1 NB VSS VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XT1A2 s1 NB VSS VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XT1A3 s1 NB VSS VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XT1A4 s1 NB VSS VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XT1A5 s1 NB VSS VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XT1A6 s1 NB VSS VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XT1A7 s1 NB VSS VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XT1A8 s1 NB VSS VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XT1B1 s1 NBS z1 VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XT1B2 s1 NBS z1 VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XT1B3 s1 NBS z1 VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XT1B4 s1 NBS z1 VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XT1B5 s1 NBS z1 VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XT1B6 s1 NBS z1 VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XT1B7 s1 NBS z1 VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XT1B8 s1 NBS z1 VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58

* ----------------------------------------------------------------------------
* Source switch
* ----------------------------------------------------------------------------
* 12.5 um of lvt a unit, gate at VDD in the fast mode
XST1 z1 SPEED VSS VSS sky130_fd_pr__nfet_01v8_lvt W=100 L=0.15 nf=1 ad=29 as=29 pd=200.6 ps=200.6

.ends output_stage
