* ----------------------------------------------------------------------------
* input_stage.spice: degenerated input pair with offset-loop feedback pair
* ----------------------------------------------------------------------------
.subckt input_stage INP INN OUTP OUTN FBP FBN SPEED NB NBS VDD VSS

* ----------------------------------------------------------------------------
* Input pair
* ----------------------------------------------------------------------------
* 12 um2 a device for offset; 20 uA/um (gm/Id 13) keeps the split tails
* saturated with the input common mode at 0.9 V at ss_cold
XMIP OUTN INP sa VSS sky130_fd_pr__nfet_01v8_lvt W=80 L=0.15 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMIN OUTP INN sb VSS sky130_fd_pr__nfet_01v8_lvt W=80 L=0.15 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58

* Rdeg 125 ohm, near 2.5/gm: sets the stage gain and holds it when the slow
* mode halves gm; the split tails carry no DC current through it
XRDEG sa sb VSS sky130_fd_pr__res_high_po w=5.73 l=0.92
* Cdeg 0.29 pF across Rdeg: its zero at 4.4 GHz lifts the fast-mode bandwidth
* that the drawn top's wiring took (1423 to 1648 MHz at tt on the top),
* with no peaking. Two plates, each with its top plate on the other side, so
* sa and sb carry the same bottom-plate parasitic.
XCDEG1 sb sa sky130_fd_pr__cap_mim_m3_1 w=13.25 l=5.24
XCDEG2 sa sb sky130_fd_pr__cap_mim_m3_1 w=13.25 l=5.24

* ----------------------------------------------------------------------------
* Offset-loop feedback pair
* ----------------------------------------------------------------------------
* 0.4 mA on the same loads: loop gain T0 26 fast and 12 slow at tt, 7 to 42
* over corners and modes
XMFP OUTP FBP s2 VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMFN OUTN FBN s2 VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* R_D 361 ohm: 1.8 mA a side drops 0.66 V, the chain's common mode. Each
* side is two 722 ohm pieces in parallel, interdigitated with the other's.
XRDP1 VDD OUTP VSS sky130_fd_pr__res_high_po w=1.41 l=1.98
XRDP2 VDD OUTP VSS sky130_fd_pr__res_high_po w=1.41 l=1.98
XRDN1 VDD OUTN VSS sky130_fd_pr__res_high_po w=1.41 l=1.98
XRDN2 VDD OUTN VSS sky130_fd_pr__res_high_po w=1.41 l=1.98

* ----------------------------------------------------------------------------
* Tails
* ----------------------------------------------------------------------------
* Unit mirrors of the bias master: each side of the input pair 8 + 8 units
* (1.6 mA), the feedback pair 2 + 2 units (0.4 mA). The NBS halves have
* their sources on za, zb and z2, opened in the slow mode.
XT1AN1 sa NB VSS VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XT1AN2 sa NB VSS VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XT1AN3 sa NB VSS VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XT1AN4 sa NB VSS VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XT1AN5 sa NB VSS VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XT1AN6 sa NB VSS VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XT1AN7 sa NB VSS VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XT1AN8 sa NB VSS VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XT1AS1 sa NBS za VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XT1AS2 sa NBS za VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XT1AS3 sa NBS za VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XT1AS4 sa NBS za VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XT1AS5 sa NBS za VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XT1AS6 sa NBS za VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XT1AS7 sa NBS za VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XT1AS8 sa NBS za VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XT1BN1 sb NB VSS VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XT1BN2 sb NB VSS VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XT1BN3 sb NB VSS VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XT1BN4 sb NB VSS VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XT1BN5 sb NB VSS VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XT1BN6 sb NB VSS VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XT1BN7 sb NB VSS VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XT1BN8 sb NB VSS VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XT1BS1 sb NBS zb VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XT1BS2 sb NBS zb VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XT1BS3 sb NBS zb VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XT1BS4 sb NBS zb VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XT1BS5 sb NBS zb VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XT1BS6 sb NBS zb VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XT1BS7 sb NBS zb VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XT1BS8 sb NBS zb VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XT2N1 s2 NB VSS VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XT2N2 s2 NB VSS VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XT2S1 s2 NBS z2 VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XT2S2 s2 NBS z2 VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58

* ----------------------------------------------------------------------------
* Source switches
* ----------------------------------------------------------------------------
* 12.5 um of lvt a unit, gate at VDD in the fast mode
XSTA za SPEED VSS VSS sky130_fd_pr__nfet_01v8_lvt W=100 L=0.15 nf=1 ad=29 as=29 pd=200.6 ps=200.6
XSTB zb SPEED VSS VSS sky130_fd_pr__nfet_01v8_lvt W=100 L=0.15 nf=1 ad=29 as=29 pd=200.6 ps=200.6
XST2 z2 SPEED VSS VSS sky130_fd_pr__nfet_01v8_lvt W=25 L=0.15 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58

.ends input_stage
