* ----------------------------------------------------------------------------
* aarhop_core.spice: signal path, driver, indicator and bias, loop left out
* ----------------------------------------------------------------------------
.subckt aarhop_core INP INN OUTP OUTN DOUTP DOUTN RSSI C3P C3N FBP FBN SPEED DRVEN IREF
+ VDD VSS
XBIAS IREF NBS VSS bias
XIN INP INN i1p i1n FBP FBN SPEED IREF NBS VDD VSS input_stage
XCH i1p i1n C3P C3N o1p o1n o2p o2n SPEED IREF NBS VDD VSS ch_chain
XOUT C3P C3N OUTP OUTN SPEED IREF NBS VDD VSS output_stage
XDRV OUTP OUTN DOUTP DOUTN SPEED DRVEN IREF VDD VSS line_driver
XSSI i1p i1n o1p o1n o2p o2n C3P C3N OUTP OUTN RSSI IREF VDD VSS rssi

.ends aarhop_core
