* ----------------------------------------------------------------------------
* ch_chain.spice: three Cherry-Hooper stages in cascade
* ----------------------------------------------------------------------------
.subckt ch_chain INP INN OUTP OUTN O1P O1N O2P O2N SPEED NB NBS VDD VSS
XCH1 INP INN O1P O1N SPEED NB NBS VDD VSS ch_stage
XCH2 O1P O1N O2P O2N SPEED NB NBS VDD VSS ch_stage
XCH3 O2P O2N OUTP OUTN SPEED NB NBS VDD VSS ch_stage
.ends ch_chain
