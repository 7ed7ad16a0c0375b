* ----------------------------------------------------------------------------
* aarhop.spice: limiting post-amplifier, top level
* ----------------------------------------------------------------------------
.subckt aarhop INP INN OUTP OUTN SPEED IREF VDD VSS
XCORE INP INN OUTP OUTN c3p c3n fbp fbn SPEED IREF VDD VSS aarhop_core
XOS c3p c3n fbp fbn VSS offset_loop
.ends aarhop
