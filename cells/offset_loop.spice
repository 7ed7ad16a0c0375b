* ----------------------------------------------------------------------------
* offset_loop.spice: differential RC low-pass of the offset loop
* ----------------------------------------------------------------------------
.subckt offset_loop SENP SENN FBP FBN VSS

* 1 Mohm a side and 7.5 pF across: 2RC = 15 us, f_RC 10.6 kHz, so the lower
* cutoff (1 + T0) f_RC stays near 0.5 MHz at T0 of 49
XRP SENP FBP VSS sky130_fd_pr__res_high_po w=0.35 l=1075.94
XRN SENN FBN VSS sky130_fd_pr__res_high_po w=0.35 l=1075.94
XCF FBP FBN sky130_fd_pr__cap_mim_m3_1 w=61.09 l=61.09
.ends offset_loop
