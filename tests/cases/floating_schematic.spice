* a rectifier of two unbalanced pairs with its gates floating, for the
* renaming of nets that the extraction names by position
.subckt top GP GN OUT NB VDD VSS
XREC GP GN OUT NB VDD VSS rec
.ends top
.subckt rec INP INN OUT NB VDD VSS
XMA1 VDD INP sa VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15
XMA2 OUT INN sa VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XMB1 OUT INP sb VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XMB2 VDD INN sb VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15
XTA sa NB VSS VSS sky130_fd_pr__nfet_01v8 W=1.25 L=0.5
XTB sb NB VSS VSS sky130_fd_pr__nfet_01v8 W=1.25 L=0.5
.ends rec
