* ----------------------------------------------------------------------------
* offset_loop.spice: differential RC low-pass of the offset loop
* ----------------------------------------------------------------------------
.subckt offset_loop SENP SENN FBP FBN VSS

* 1 Mohm a side and 5 pF across: 2RC = 10 us, f_RC 16 kHz
XRP SENP FBP VSS sky130_fd_pr__res_high_po w=0.35 l=1075.94
XRN SENN FBN VSS sky130_fd_pr__res_high_po w=0.35 l=1075.94
XCF FBP FBN sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
.ends offset_loop
