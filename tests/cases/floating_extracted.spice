* the same rectifier extracted, its gate and source nets named by position
.subckt top GP GN OUT NB VDD VSS
X0 OUT net_2_1 net_9_4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 VDD net_1_1 net_9_4 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
X2 net_8_4 net_2_1 VDD VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
X3 OUT net_1_1 net_8_4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X4 net_9_4 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.5
X5 VSS NB net_8_4 VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.5
C0 net_1_1 VSS 2f
C1 net_2_1 net_9_4 1f
.ends
