* ----------------------------------------------------------------------------
* bias.spice: reference mirror master and speed switch
* ----------------------------------------------------------------------------
.subckt bias IREF SPEED NBS VDD VSS

* ----------------------------------------------------------------------------
* Master
* ----------------------------------------------------------------------------
* the unit every tail repeats: 100 uA at 2 uA/um, vdsat 70 mV at ss_cold
XMB IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58

* ----------------------------------------------------------------------------
* Switched half line
* ----------------------------------------------------------------------------
* pass switch; lvt for overdrive at ss_cold, no DC current through it
XSP IREF SPEED NBS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* weak sink near 0.2 uA, mirrored from the master; holds NBS at VSS when open
XSK NBS IREF VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends bias
