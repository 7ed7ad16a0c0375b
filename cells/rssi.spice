* ----------------------------------------------------------------------------
* rssi.spice: successive-detection signal-strength indicator
* ----------------------------------------------------------------------------
.include rectifier.spice

.subckt rssi T0P T0N T1P T1N T2P T2N T3P T3N T4P T4N RSSI NB VDD VSS

* ----------------------------------------------------------------------------
* Rectifiers
* ----------------------------------------------------------------------------
* one a tap, each on the master line so that SPEED leaves them alone
XREC0 T0P T0N RSSI NB VDD VSS rectifier
XREC1 T1P T1N RSSI NB VDD VSS rectifier
XREC2 T2P T2N RSSI NB VDD VSS rectifier
XREC3 T3P T3N RSSI NB VDD VSS rectifier
XREC4 T4P T4N RSSI NB VDD VSS rectifier

* ----------------------------------------------------------------------------
* Load and filter
* ----------------------------------------------------------------------------
* RSSI falls as the input grows, and the reading is VDD - V(RSSI). A pair
* hands OUT no more than half of its tail on average, so the ten 2.5 uA
* tails put at most 12.5 uA, 0.72 V, on the 57.6 kohm load; 400 mVppd reads
* 0.59 V at ff, 1.62 V, 85 C, where the small devices keep 85 mV of margin
* at the taps' peaks. IREF tracks res_high_po, so the drop holds over the
* resistor corners.
XRL VDD RSSI VSS sky130_fd_pr__res_high_po w=1.41 l=261.07

* 0.25 pF: 17 ns with the load and its own capacitance
XCF RSSI VDD sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
.ends rssi
