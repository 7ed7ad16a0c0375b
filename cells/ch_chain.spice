* ----------------------------------------------------------------------------
* ch_chain.spice: three Cherry-Hooper stages in cascade
* ----------------------------------------------------------------------------
.subckt ch_chain INP INN OUTP OUTN SPEED NB NBS VDD VSS
XCH1 INP INN o1p o1n SPEED NB NBS VDD VSS ch_stage
XCH2 o1p o1n o2p o2n SPEED NB NBS VDD VSS ch_stage
XCH3 o2p o2n OUTP OUTN SPEED NB NBS VDD VSS ch_stage
.ends ch_chain
