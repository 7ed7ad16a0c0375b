* ----------------------------------------------------------------------------
* rssi.spice: successive-detection signal-strength indicator
* ----------------------------------------------------------------------------
.subckt rssi T0P T0N T1P T1N T2P T2N T3P T3N T4P T4N RSSI NB VDD VSS

* ----------------------------------------------------------------------------
* Rectifiers
* ----------------------------------------------------------------------------
* one a tap, each on the master line so that SPEED leaves them alone
XREC0 T0P T0N RSSI NB VDD VSS rectifier
XREC1 T1P T1N RSSI NB VDD VSS rectifier
XREC2 T2P T2N RSSI NB VDD VSS rectifier
XREC3 g3p g3n RSSI NB VDD VSS rectifier
XREC4 g4p g4n RSSI NB VDD VSS rectifier

* ----------------------------------------------------------------------------
* Coupling of CH3 and the output stage
* ----------------------------------------------------------------------------
* The offset loop leaves some tens of millivolts between C3P and C3N, and
* the output stage multiplies it by 2.6, enough to hold the last rectifier
* part-way on with no input. Those two taps reach their rectifiers through
* series capacitors, and the gates return to the midpoint of a divider
* across the tap, which sits at the tap's common mode without its offset.
* Each coupling capacitor is to be drawn with its bottom plate on the gate,
* where its 10 fF to the substrate costs 1 % of the signal; on the tap it
* would be twice the tap's load budget.

* 50 kohm a side, under 1 fF on the tap. Each 50 kohm is three segments in
* series, drawn as a serpentine. Each segment brings its own contact head, so
* the three are 15.79 um rather than 49.3 / 3.
XRD3P1 T3P d3p1 VSS sky130_fd_pr__res_high_po w=0.35 l=15.79
XRD3P2 d3p1 d3p2 VSS sky130_fd_pr__res_high_po w=0.35 l=15.79
XRD3P3 d3p2 m3 VSS sky130_fd_pr__res_high_po w=0.35 l=15.79
XRD3N1 m3 d3n1 VSS sky130_fd_pr__res_high_po w=0.35 l=15.79
XRD3N2 d3n1 d3n2 VSS sky130_fd_pr__res_high_po w=0.35 l=15.79
XRD3N3 d3n2 T3N VSS sky130_fd_pr__res_high_po w=0.35 l=15.79
* 1 pF into 50 kohm: 3.2 MHz, below the lowest line of PRBS7 at 622 Mb/s
XCC3P T3P g3p sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCC3N T3N g3n sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XRB3P1 g3p b3p1 VSS sky130_fd_pr__res_high_po w=0.35 l=15.79
XRB3P2 b3p1 b3p2 VSS sky130_fd_pr__res_high_po w=0.35 l=15.79
XRB3P3 b3p2 m3 VSS sky130_fd_pr__res_high_po w=0.35 l=15.79
XRB3N1 g3n b3n1 VSS sky130_fd_pr__res_high_po w=0.35 l=15.79
XRB3N2 b3n1 b3n2 VSS sky130_fd_pr__res_high_po w=0.35 l=15.79
XRB3N3 b3n2 m3 VSS sky130_fd_pr__res_high_po w=0.35 l=15.79

* as for CH3
XRD4P1 T4P d4p1 VSS sky130_fd_pr__res_high_po w=0.35 l=15.79
XRD4P2 d4p1 d4p2 VSS sky130_fd_pr__res_high_po w=0.35 l=15.79
XRD4P3 d4p2 m4 VSS sky130_fd_pr__res_high_po w=0.35 l=15.79
XRD4N1 m4 d4n1 VSS sky130_fd_pr__res_high_po w=0.35 l=15.79
XRD4N2 d4n1 d4n2 VSS sky130_fd_pr__res_high_po w=0.35 l=15.79
XRD4N3 d4n2 T4N VSS sky130_fd_pr__res_high_po w=0.35 l=15.79
XCC4P T4P g4p sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCC4N T4N g4n sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XRB4P1 g4p b4p1 VSS sky130_fd_pr__res_high_po w=0.35 l=15.79
XRB4P2 b4p1 b4p2 VSS sky130_fd_pr__res_high_po w=0.35 l=15.79
XRB4P3 b4p2 m4 VSS sky130_fd_pr__res_high_po w=0.35 l=15.79
XRB4N1 g4n b4n1 VSS sky130_fd_pr__res_high_po w=0.35 l=15.79
XRB4N2 b4n1 b4n2 VSS sky130_fd_pr__res_high_po w=0.35 l=15.79
XRB4N3 b4n2 m4 VSS sky130_fd_pr__res_high_po w=0.35 l=15.79

* ----------------------------------------------------------------------------
* Load and filter
* ----------------------------------------------------------------------------
* RSSI falls as the input grows, and the reading is VDD - V(RSSI). A pair
* hands OUT no more than half of its tail on average, so the ten tails of
* IREF / 40 put at most IREF / 8 on the load, 9.6 times the reference
* resistor: 0.72 V. 400 mVppd reads 0.59 V at ff, 1.62 V, 85 C, where the
* small devices keep 88 mV of margin at the taps' peaks. IREF tracks
* res_high_po, so the drop holds over the resistor corners.
* drawn as eight 31.58 um segments in series, which with their own heads
* make the single 261.07 um body
XRL1 VDD rl1 VSS sky130_fd_pr__res_high_po w=1.41 l=31.58
XRL2 rl1 rl2 VSS sky130_fd_pr__res_high_po w=1.41 l=31.58
XRL3 rl2 rl3 VSS sky130_fd_pr__res_high_po w=1.41 l=31.58
XRL4 rl3 rl4 VSS sky130_fd_pr__res_high_po w=1.41 l=31.58
XRL5 rl4 rl5 VSS sky130_fd_pr__res_high_po w=1.41 l=31.58
XRL6 rl5 rl6 VSS sky130_fd_pr__res_high_po w=1.41 l=31.58
XRL7 rl6 rl7 VSS sky130_fd_pr__res_high_po w=1.41 l=31.58
XRL8 rl7 RSSI VSS sky130_fd_pr__res_high_po w=1.41 l=31.58

* 0.25 pF: 17 ns with the load and its own capacitance
XCF RSSI VDD sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
.ends rssi
