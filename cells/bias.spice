* ----------------------------------------------------------------------------
* bias.spice: reference mirror master and switched-half bias branch
* ----------------------------------------------------------------------------
.subckt bias IREF NBS VSS

* ----------------------------------------------------------------------------
* Master
* ----------------------------------------------------------------------------
* the unit every tail repeats: 100 uA at 2 uA/um, vdsat 70 mV at ss_cold
XMB IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58

* ----------------------------------------------------------------------------
* Switched-half branch
* ----------------------------------------------------------------------------
* The switched units' gates kick NBS by their gate charge when SPEED moves
* their sources. RNBS, 20 kohm, keeps that step off the master line and sets
* how fast the switched halves settle with the 68 unit gates on NBS: 0.6 us
* to 10 % of the fast swing at tt and ss_cold.
XRNBS IREF NBS VSS sky130_fd_pr__res_high_po w=0.35 l=22.07
.ends bias
