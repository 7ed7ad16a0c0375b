* aarhop, extracted by the project (a few lines of the flat top)
.subckt aarhop INP INN OUTP OUTN DOUTP DOUTN RSSI SPEED DRVEN IREF VDD VSS
xcore_xch_xch2_xm1a xcore_xch_xch2_xa xcore_o1p xcore_xch_xch2_s1 VSS sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.15 m=4 mult=4
xcore_xch_xch2_xswb xcore_xch_xch2_fb SPEED xcore_xch_xch2_mb xcore_xch_xch2_fb sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 m=5 mult=5
xcore_xin_xt1an1 xcore_xin_sa IREF VSS VSS sky130_fd_pr__nfet_01v8 w=12.5 l=0.5 m=32 mult=32
X17 xcore_xch_xch2_ma xcore_xch_xch2_xa VSS sky130_fd_pr__res_high_po_5p73 l=0.55
C4 xcore_o1p xcore_xch_xch2_xa 1.5f
CJxch2_fa xcore_xch_xch2_fa VDD {10e-15 * sw_pw_dnw_cj / 3.824e-4 - 2e-15}
.ends
