* ----------------------------------------------------------------------------
* line_driver.spice: placeholder until the driver is designed
* ----------------------------------------------------------------------------
.subckt line_driver INP INN DOUTP DOUTN SPEED DRVEN NB VDD VSS
XRBP VDD DOUTP VSS sky130_fd_pr__res_high_po w=5.73 l=0.9
XRBN VDD DOUTN VSS sky130_fd_pr__res_high_po w=5.73 l=0.9
.ends line_driver
