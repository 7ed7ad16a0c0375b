* ----------------------------------------------------------------------------
* rectifier.spice: full-wave rectifier of two unbalanced pairs
* ----------------------------------------------------------------------------
.subckt rectifier INP INN OUT NB VDD VSS

* ----------------------------------------------------------------------------
* Unbalanced pairs
* ----------------------------------------------------------------------------
* Each pair steers its tail to OUT through its small device, which wins once
* its gate is higher by enough to outweigh the width, so OUT takes more
* current for either sign of the input. The wide devices drain to VDD, so
* drain-induced lowering favours them too: at idle a sixth of the tails
* reaches OUT, not the third that the widths alone would give.

* twice the small device
XMA1 VDD INP sa VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* weak inversion at 2.5 uA, 2.8 fF a side on the tap with its partners
XMA2 OUT INN sa VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* as XMA2
XMB1 OUT INP sb VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* as XMA1
XMB2 VDD INN sb VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Tails
* ----------------------------------------------------------------------------
* a fortieth of the master unit, 2.5 uA each
XTA sa NB VSS VSS sky130_fd_pr__nfet_01v8 W=1.25 L=0.5 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XTB sb NB VSS VSS sky130_fd_pr__nfet_01v8 W=1.25 L=0.5 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
.ends rectifier
