* ----------------------------------------------------------------------------
* fixture.spice: supply, reference, source impedance and load
* ----------------------------------------------------------------------------

* supply, speed and driver-enable pins; a drven given with --at replaces
* this default
.param drven = 1
VDD vdd 0 {vdd}
VSPEED speed 0 {speed*vdd}
VDRVEN drven 0 {drven*vdd}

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

* line load: 50 ohm lines of 200 ps into 50 ohm to VDD at the far end. They
* are lossless LTRA lines: the T element's delay breakpoints stall the step
* control once the driver switches.
OLP doutp 0 farp 0 line50
OLN doutn 0 farn 0 line50
.model line50 ltra r=0 g=0 l=10n c=4p len=1
RFP farp vdd 50
RFN farn vdd 50
