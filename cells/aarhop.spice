* ----------------------------------------------------------------------------
* aarhop.spice: limiting post-amplifier, top level
* ----------------------------------------------------------------------------
.subckt aarhop INP INN OUTP OUTN DOUTP DOUTN RSSI SPEED DRVEN IREF VDD VSS
XCORE INP INN OUTP OUTN DOUTP DOUTN RSSI c3p c3n fbp fbn SPEED DRVEN IREF VDD VSS aarhop_core
XOS c3p c3n fbp fbn VSS offset_loop
.ends aarhop
