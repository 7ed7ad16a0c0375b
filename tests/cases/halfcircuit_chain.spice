* ----------------------------------------------------------------------------
* halfcircuit_chain.spice: small extracted chain for the bench parser
* ----------------------------------------------------------------------------
.subckt other A B VSS
Cw1 xch2_xa VSS 1p
Xxch2_m1a_9 xch2_xa A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
.ends other

.subckt ch_chain INP INN OUTP OUTN SPEED NB NBS VDD VSS
* fingers by role
Xxch2_m1a_1 xch2_xa o1p xch2_s1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.875 pd=6.53 as=0.875 ps=6.53 w=6.25 l=0.15
Xxch2_m1a_2 xch2_xa o1p xch2_s1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.875 pd=6.53
+ as=0.875 ps=6.53 w=6.25 l=0.15
Xxch2_m1b_1 xch2_xb o1n xch2_s1 VSS sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.15
Xxch2_m3a_1 o2p xch2_xa xch2_s3 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.15
Xxch2_m3b_1 o2n xch2_xb xch2_s3 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.15
Xxch2_m5a_1 VDD xch2_ta xch2_fa xch2_fa sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
Xxch2_m5b_1 VDD xch2_tb xch2_fb xch2_fb sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
Xxch2_swa_1 xch2_fa SPEED xch2_ma xch2_fa sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
Xxch2_swb_1 xch2_fb SPEED xch2_mb xch2_fb sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
Xxch2_t1n_1 xch2_s1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=12.5 l=0.5
Xxch2_dummy_1 xch2_s3 xch2_s3 xch2_s3 VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.15
Xxch3_m1a_1 xch3_xa o2p xch3_s1 VSS sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.15

* resistors, found by their nets
X0 xch2_ma xch2_xa VSS sky130_fd_pr__res_high_po_5p73 l=0.55
X1 xch2_ma xch2_xa VSS sky130_fd_pr__res_high_po_5p73 l=0.55
X2 xch2_fa xch2_ma VSS sky130_fd_pr__res_high_po_5p73 l=0.8
X3 VDD xch2_ta VSS sky130_fd_pr__res_high_po_5p73 l=2.24
X4 xch2_ta o2p VSS sky130_fd_pr__res_high_po_1p41 l=1.74
X5 xch2_mb xch2_xb VSS sky130_fd_pr__res_high_po_5p73 l=0.55
X6 xch2_fb xch2_mb VSS sky130_fd_pr__res_high_po_5p73 l=0.8
X7 VDD xch2_tb VSS sky130_fd_pr__res_high_po_5p73 l=2.24
X8 xch2_tb o2n VSS sky130_fd_pr__res_high_po_1p41 l=1.74

* wire capacitance
Cw1 xch2_xa VSS 3f
Cw2 xch2_xb VSS 5e-15
Cw3 xch2_xa xch2_xb 1f
Cw4 o2p xch2_xa 2f
Cw5 o2n xch2_xb 4f
Cw6 xch2_xa o2n 1f
Cw7 o2p xch3_xa 1f
Cw8 o1p xch2_xa 0.5f
Cw9 xch2_fa xch2_ta 4f
CJxch2_fa xch2_fa VDD {37.212e-15 * sw_pw_dnw_cj / 3.824e-4 - 10.601e-15}
.ends ch_chain
