* ----------------------------------------------------------------------------
* input_stage.spice: input pair with offset-loop feedback pair
* ----------------------------------------------------------------------------
.subckt input_stage INP INN OUTP OUTN FBP FBN SPEED NB NBS VDD VSS

* ----------------------------------------------------------------------------
* Input pair
* ----------------------------------------------------------------------------
* 6 um2 a device for offset; 20 uA/um (gm/Id 13) keeps the tail saturated
* with the input common mode at 0.9 V and Vgs at its ss_cold high
XMIP OUTN INP s1 VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=0.15 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMIN OUTP INN s1 VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=0.15 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* ----------------------------------------------------------------------------
* Offset-loop feedback pair
* ----------------------------------------------------------------------------
* gm near a quarter of the input pair's, for a loop gain T0 near 14 at tt
* and above 4 in the slow mode at every corner
XMFP OUTP FBP s2 VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMFN OUTN FBN s2 VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ----------------------------------------------------------------------------
* Loads and gain-setting shunt
* ----------------------------------------------------------------------------
* R_D 660 ohm: 1.0 mA a side drops 0.66 V, the chain's common mode
XRDP VDD OUTP VSS sky130_fd_pr__res_high_po w=1.41 l=1.66
XRDN VDD OUTN VSS sky130_fd_pr__res_high_po w=1.41 l=1.66
* Shunt 600 ohm in the fast mode, for 7 dB with the pole above 5 GHz. The
* slow mode opens it, which buys back the gain the halved tails lose.
XRSWA OUTP shp VSS sky130_fd_pr__res_high_po w=2.85 l=1.375
* Ron near 100 ohm at tt; the midpoint is a virtual ground
XSSH shp SPEED shn shp sky130_fd_pr__nfet_01v8_lvt W=28 L=0.15 nf=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
XRSWB shn OUTN VSS sky130_fd_pr__res_high_po w=2.85 l=1.375

* ----------------------------------------------------------------------------
* Tails
* ----------------------------------------------------------------------------
* input pair 8 + 8 units (1.6 mA), feedback pair 2 + 2 units (0.4 mA)
XT1A1 s1 NB VSS VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XT1A2 s1 NB VSS VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XT1A3 s1 NB VSS VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XT1A4 s1 NB VSS VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XT1A5 s1 NB VSS VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XT1A6 s1 NB VSS VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XT1A7 s1 NB VSS VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XT1A8 s1 NB VSS VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XT1B1 s1 NBS VSS VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XT1B2 s1 NBS VSS VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XT1B3 s1 NBS VSS VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XT1B4 s1 NBS VSS VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XT1B5 s1 NBS VSS VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XT1B6 s1 NBS VSS VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XT1B7 s1 NBS VSS VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XT1B8 s1 NBS VSS VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XT2A1 s2 NB VSS VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XT2A2 s2 NB VSS VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XT2B1 s2 NBS VSS VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XT2B2 s2 NBS VSS VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
CWS1 s1 VSS 5f
CWS2 s2 VSS 5f
.ends input_stage
