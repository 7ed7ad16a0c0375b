* ----------------------------------------------------------------------------
* aarhop_core.spice: signal path and bias, offset loop left out
* ----------------------------------------------------------------------------
.subckt aarhop_core INP INN OUTP OUTN C3P C3N FBP FBN SPEED IREF VDD VSS
XBIAS IREF NBS VSS bias
XIN INP INN i1p i1n FBP FBN SPEED IREF NBS VDD VSS input_stage
XCH i1p i1n C3P C3N SPEED IREF NBS VDD VSS ch_chain
XOUT C3P C3N OUTP OUTN SPEED IREF NBS VDD VSS output_stage

* ----------------------------------------------------------------------------
* Estimated wire loads between blocks
* ----------------------------------------------------------------------------
CWI1P i1p VSS 15f
CWI1N i1n VSS 15f
CWC3P C3P VSS 15f
CWC3N C3N VSS 15f
CWFBP FBP VSS 5f
CWFBN FBN VSS 5f
.ends aarhop_core
