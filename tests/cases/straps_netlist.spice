* aarhop, extracted by the project (a few lines)
.subckt aarhop INP OUTP IREF VDD VSS
xcore_xbias_xmb IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.5
xcore_xch_xch1_xt3a1 xcore_xch_xch1_s3 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=12.5 l=0.5 m=36 mult=36
xcore_xout_xt1a1 xcore_xout_s1 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=12.5 l=0.5 m=32 mult=32
X17 VDD xcore_xout_s1 VSS sky130_fd_pr__res_high_po_5p73 l=2.24
C3 OUTP VSS 2f
.ends
