* ----------------------------------------------------------------------------
* fixture.spice: supply, reference, source impedance and load
* ----------------------------------------------------------------------------

* supply and speed pin
VDD vdd 0 {vdd}
VSPEED speed 0 {speed*vdd}

* reference: 0.6 V over 18.5 squares of res_high_po, copied into IREF
VREF rref 0 0.6
XRREF rref rsense 0 sky130_fd_pr__res_high_po w=1.41 l=26.085
VSENSE rsense 0 0
FREF 0 iref VSENSE 1

* source impedance, 100 ohm a side, from the stimulus nodes sp and sn
RSP sp inp 100
RSN sn inn 100

* sampler load
CLP outp 0 50f
CLN outn 0 50f
