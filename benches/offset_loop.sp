* offset_loop: corner frequency and common-mode load of the offset-loop filter
.include ../cells/bias.spice
.include ../cells/input_stage.spice
.include ../cells/ch_chain.spice
.include ../cells/ch_stage.spice
.include ../cells/output_stage.spice
.include ../cells/line_driver.spice
.include ../cells/rssi.spice
.include ../cells/rectifier.spice
.include ../cells/aarhop_core.spice
.include fixture.spice

* ----------------------------------------------------------------------------
* Whole amplifier, filter at the top level
* ----------------------------------------------------------------------------
* aarhop_core and offset_loop joined as aarhop.spice joins them, so the
* filtered nodes can be driven from this level.
XCORE inp inn outp outn doutp doutn rssi c3p c3n fbp fbn speed drven iref vdd 0 aarhop_core
XOS c3p c3n fbp fbn 0 offset_loop

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
VINP sp 0 dc 0.9 ac 0.5
VINN sn 0 dc 0.9 ac 0.5 180

* common-mode test current into both filtered nodes, off in the first run
IFBP 0 fbp dc 0 ac 0
IFBN 0 fbn dc 0 ac 0

.control
set num_threads=1
save c3p c3n fbp fbn

* Differential response from CH3's output to the feedback pair's gates. The
* loop is closed, but the ratio of the two differences is the filter's own.
ac dec 50 10 10meg
let filter_db = db((v(fbp) - v(fbn)) / (v(c3p) - v(c3n)))
meas ac dc_db find filter_db at=10
let corner_db = dc_db - 3
meas ac f_rc when filter_db=corner_db fall=1
let f_rc_khz = f_rc / 1e3
echo "f_rc_khz = $&f_rc_khz"

* Common-mode admittance of each filtered node with the input at rest. Equal
* currents leave the loop capacitor idle, so the imaginary part at 10 kHz is
* the node's capacitance to ground, the resistor's share included.
alter @vinp[acmag] = 0
alter @vinn[acmag] = 0
alter @ifbp[acmag] = 1e-6
alter @ifbn[acmag] = 1e-6
ac dec 50 10 10meg
let cm_fbp = imag(1e-6 / v(fbp)) / (2 * pi * frequency)
let cm_fbn = imag(1e-6 / v(fbn)) / (2 * pi * frequency)
meas ac c_fbp find cm_fbp at=10e3
meas ac c_fbn find cm_fbn at=10e3
let c_fbp_ff = c_fbp * 1e15
let c_fbn_ff = c_fbn * 1e15
echo "c_fbp_ff = $&c_fbp_ff"
echo "c_fbn_ff = $&c_fbn_ff"
.endc
.end
