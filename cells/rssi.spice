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

* 50 kohm a side, 1 fF on the tap
XRD3P T3P m3 VSS sky130_fd_pr__res_high_po w=0.35 l=49.3
XRD3N m3 T3N VSS sky130_fd_pr__res_high_po w=0.35 l=49.3
* 1 pF into 50 kohm: 3.2 MHz, below the lowest line of PRBS7 at 622 Mb/s
XCC3P T3P g3p sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCC3N T3N g3n sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XRB3P g3p m3 VSS sky130_fd_pr__res_high_po w=0.35 l=49.3
XRB3N g3n m3 VSS sky130_fd_pr__res_high_po w=0.35 l=49.3

* as for CH3
XRD4P T4P m4 VSS sky130_fd_pr__res_high_po w=0.35 l=49.3
XRD4N m4 T4N VSS sky130_fd_pr__res_high_po w=0.35 l=49.3
XCC4P T4P g4p sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCC4N T4N g4n sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XRB4P g4p m4 VSS sky130_fd_pr__res_high_po w=0.35 l=49.3
XRB4N g4n m4 VSS sky130_fd_pr__res_high_po w=0.35 l=49.3

* ----------------------------------------------------------------------------
* Load and filter
* ----------------------------------------------------------------------------
* RSSI falls as the input grows, and the reading is VDD - V(RSSI). A pair
* hands OUT no more than half of its tail on average, so the ten tails of
* IREF / 40 put at most IREF / 8 on the load, 9.6 times the reference
* resistor: 0.72 V. 400 mVppd reads 0.59 V at ff, 1.62 V, 85 C, where the
* small devices keep 88 mV of margin at the taps' peaks. IREF tracks
* res_high_po, so the drop holds over the resistor corners.
XRL VDD RSSI VSS sky130_fd_pr__res_high_po w=1.41 l=261.07

* 0.25 pF: 17 ns with the load and its own capacitance
XCF RSSI VDD sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
.ends rssi
