* ----------------------------------------------------------------------------
* rssi.spice: placeholder until the indicator is designed
* ----------------------------------------------------------------------------
.subckt rssi T0P T0N T1P T1N T2P T2N T3P T3N T4P T4N RSSI NB VDD VSS
XRL VDD RSSI VSS sky130_fd_pr__res_high_po w=1.41 l=10
.ends rssi
