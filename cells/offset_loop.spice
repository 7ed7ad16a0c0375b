* ----------------------------------------------------------------------------
* offset_loop.spice: differential RC low-pass of the offset loop
* ----------------------------------------------------------------------------
.subckt offset_loop SENP SENN FBP FBN VSS

* 1 Mohm a side and 7.5 pF across: 2RC = 15 us, f_RC 10.6 kHz, so the lower
* cutoff (1 + T0) f_RC stays near 0.5 MHz at T0 of 49

* ----------------------------------------------------------------------------
* Resistors
* ----------------------------------------------------------------------------
* Each side is 16 equal segments in series, drawn as a serpentine joined in
* metal. A segment is 66.34 um rather than 1075.94 / 16, because each segment
* brings its own contact heads. The 16 together match one 1075.94 um device.
XRP1   SENP rp1  VSS sky130_fd_pr__res_high_po w=0.35 l=66.34
XRP2   rp1  rp2  VSS sky130_fd_pr__res_high_po w=0.35 l=66.34
XRP3   rp2  rp3  VSS sky130_fd_pr__res_high_po w=0.35 l=66.34
XRP4   rp3  rp4  VSS sky130_fd_pr__res_high_po w=0.35 l=66.34
XRP5   rp4  rp5  VSS sky130_fd_pr__res_high_po w=0.35 l=66.34
XRP6   rp5  rp6  VSS sky130_fd_pr__res_high_po w=0.35 l=66.34
XRP7   rp6  rp7  VSS sky130_fd_pr__res_high_po w=0.35 l=66.34
XRP8   rp7  rp8  VSS sky130_fd_pr__res_high_po w=0.35 l=66.34
XRP9   rp8  rp9  VSS sky130_fd_pr__res_high_po w=0.35 l=66.34
XRP10  rp9  rp10 VSS sky130_fd_pr__res_high_po w=0.35 l=66.34
XRP11  rp10 rp11 VSS sky130_fd_pr__res_high_po w=0.35 l=66.34
XRP12  rp11 rp12 VSS sky130_fd_pr__res_high_po w=0.35 l=66.34
XRP13  rp12 rp13 VSS sky130_fd_pr__res_high_po w=0.35 l=66.34
XRP14  rp13 rp14 VSS sky130_fd_pr__res_high_po w=0.35 l=66.34
XRP15  rp14 rp15 VSS sky130_fd_pr__res_high_po w=0.35 l=66.34
XRP16  rp15 FBP  VSS sky130_fd_pr__res_high_po w=0.35 l=66.34

XRN1   SENN rn1  VSS sky130_fd_pr__res_high_po w=0.35 l=66.34
XRN2   rn1  rn2  VSS sky130_fd_pr__res_high_po w=0.35 l=66.34
XRN3   rn2  rn3  VSS sky130_fd_pr__res_high_po w=0.35 l=66.34
XRN4   rn3  rn4  VSS sky130_fd_pr__res_high_po w=0.35 l=66.34
XRN5   rn4  rn5  VSS sky130_fd_pr__res_high_po w=0.35 l=66.34
XRN6   rn5  rn6  VSS sky130_fd_pr__res_high_po w=0.35 l=66.34
XRN7   rn6  rn7  VSS sky130_fd_pr__res_high_po w=0.35 l=66.34
XRN8   rn7  rn8  VSS sky130_fd_pr__res_high_po w=0.35 l=66.34
XRN9   rn8  rn9  VSS sky130_fd_pr__res_high_po w=0.35 l=66.34
XRN10  rn9  rn10 VSS sky130_fd_pr__res_high_po w=0.35 l=66.34
XRN11  rn10 rn11 VSS sky130_fd_pr__res_high_po w=0.35 l=66.34
XRN12  rn11 rn12 VSS sky130_fd_pr__res_high_po w=0.35 l=66.34
XRN13  rn12 rn13 VSS sky130_fd_pr__res_high_po w=0.35 l=66.34
XRN14  rn13 rn14 VSS sky130_fd_pr__res_high_po w=0.35 l=66.34
XRN15  rn14 rn15 VSS sky130_fd_pr__res_high_po w=0.35 l=66.34
XRN16  rn15 FBN  VSS sky130_fd_pr__res_high_po w=0.35 l=66.34

* ----------------------------------------------------------------------------
* Loop capacitor
* ----------------------------------------------------------------------------
* Four equal plates in parallel, listed from the bottom row up. Two have their
* top plate on FBP and two on FBN, so each filtered node carries the same
* bottom-plate parasitic. The kit's model adds 0.15 um to each plate's w and l,
* and the sizes keep the single 61.09 um plate's 7.50 pF with that counted.
XC1 FBP FBN sky130_fd_pr__cap_mim_m3_1 w=57.725 l=16.05
XC2 FBN FBP sky130_fd_pr__cap_mim_m3_1 w=57.725 l=16.05
XC3 FBP FBN sky130_fd_pr__cap_mim_m3_1 w=57.725 l=16.05
XC4 FBN FBP sky130_fd_pr__cap_mim_m3_1 w=57.725 l=16.05
.ends offset_loop
