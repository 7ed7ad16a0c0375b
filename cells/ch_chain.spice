* ----------------------------------------------------------------------------
* ch_chain.spice: three Cherry-Hooper stages in cascade
* ----------------------------------------------------------------------------
.subckt ch_chain INP INN OUTP OUTN SPEED NB NBS VDD VSS
XCH1 INP INN o1p o1n SPEED NB NBS VDD VSS ch_stage
XCH2 o1p o1n o2p o2n SPEED NB NBS VDD VSS ch_stage
XCH3 o2p o2n OUTP OUTN SPEED NB NBS VDD VSS ch_stage

* ----------------------------------------------------------------------------
* Estimated wire loads between stages (dropped once the chain is drawn)
* ----------------------------------------------------------------------------
CWO1P o1p VSS 15f
CWO1N o1n VSS 15f
CWO2P o2p VSS 15f
CWO2N o2n VSS 15f
.ends ch_chain
