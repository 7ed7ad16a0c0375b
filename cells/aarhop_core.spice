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

* ----------------------------------------------------------------------------
* Estimated wire loads between blocks
* ----------------------------------------------------------------------------
CWI1P i1p VSS 15f
CWI1N i1n VSS 15f
CWC3P C3P VSS 15f
CWC3N C3N VSS 15f
CWFBP FBP VSS 5f
CWFBN FBN VSS 5f

* each rectifier sits beside its tap, the pre-driver beside the output stage
CWO1P o1p VSS 2f
CWO1N o1n VSS 2f
CWO2P o2p VSS 2f
CWO2N o2n VSS 2f
CWOUTP OUTP VSS 5f
CWOUTN OUTN VSS 5f
.ends aarhop_core
