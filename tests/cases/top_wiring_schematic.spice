* a top of two blocks and a filter, for the wiring-capacitance tests
.subckt aarhop INP OUT VDD VSS
XCORE INP OUT fb VDD VSS aarhop_core
XOS OUT fb VSS filter
.ends aarhop

.subckt aarhop_core INP OUT FB VDD VSS
XA INP mid FB VDD VSS amp
XB mid OUT VDD VSS buffer
.ends aarhop_core

.subckt amp IN OUT FB VDD VSS
RL VDD OUT 1k
.ends amp

.subckt buffer IN OUT VDD VSS
RL VDD OUT 1k
.ends buffer

.subckt filter SEN FB VSS
RF SEN FB 1meg
.ends filter
