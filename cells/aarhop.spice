* ----------------------------------------------------------------------------
* aarhop.spice: limiting post-amplifier, top level
* ----------------------------------------------------------------------------
.subckt aarhop INP INN OUTP OUTN SPEED IREF VDD VSS
XBIAS IREF SPEED NBS VDD VSS bias
XIN INP INN i1p i1n fbp fbn IREF NBS VDD VSS input_stage
XCH i1p i1n c3p c3n SPEED IREF NBS VDD VSS ch_chain
XOUT c3p c3n OUTP OUTN IREF NBS VDD VSS output_stage
XOS c3p c3n fbp fbn VSS offset_loop

* ----------------------------------------------------------------------------
* Estimated wire loads between blocks
* ----------------------------------------------------------------------------
CWI1P i1p VSS 15f
CWI1N i1n VSS 15f
CWC3P c3p VSS 15f
CWC3N c3n VSS 15f
CWFBP fbp VSS 5f
CWFBN fbn VSS 5f
.ends aarhop
