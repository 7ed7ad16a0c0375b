* aarhop, extracted by Magic
.subckt aarhop INP OUT VDD VSS
C0 xcore_mid VSS 12f
C1 xcore_mid OUT 2f
C2 fb VSS 7.5f
C3 OUT VSS 30f
C4 fb VDD 0.5f
.ends
