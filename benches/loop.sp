* loop: offset-loop gain and phase margin, broken at the feedback pair's gates
.include ../cells/aarhop_core.spice
.include fixture.spice

* The top is drawn as one flat cell, which leaves no place to open the loop,
* so the core is built here from each block's own extraction (make extract).
* The top's wiring adds nothing that moves the loop's kilohertz response.
.include ../build/extracted/bias.own.spice
.include ../build/extracted/input_stage.own.spice
.include ../build/extracted/ch_chain.own.spice
.include ../build/extracted/output_stage.own.spice
.include ../build/extracted/line_driver.own.spice
.include ../build/extracted/rssi.spice
.include ../build/extracted/offset_loop.spice

* ----------------------------------------------------------------------------
* Top level with the loop opened
* ----------------------------------------------------------------------------
XCORE inp inn outp outn doutp doutn rssi c3p c3n fbp fbn speed drven iref vdd 0 aarhop_core
XOS c3p c3n fbp_lpf fbn_lpf 0 offset_loop

* ----------------------------------------------------------------------------
* Loop break
* ----------------------------------------------------------------------------
* The filtered nodes reach the feedback pair's gates through 1 GH, closed at
* DC and open in the loop's band; the test signal enters through 1 F. The
* gates draw no current, so the break leaves the loop's loading as it is.
LBRP fbp_lpf fbp 1G
LBRN fbn_lpf fbn 1G
CINJP tp fbp 1
CINJN tn fbn 1
VTP tp 0 dc 0 ac 0.5
VTN tn 0 dc 0 ac 0.5 180

VINP sp 0 0.9
VINN sn 0 0.9

.control
set num_threads=1
save fbp fbn fbp_lpf fbn_lpf
ac dec 50 1 100meg
let loop_gain = -(v(fbp_lpf) - v(fbn_lpf)) / (v(fbp) - v(fbn))
let loop_db = db(loop_gain)
let loop_deg = 180 / pi * cph(loop_gain)
meas ac t0_db find loop_db at=10
meas ac f_unity when loop_db=0 fall=1
meas ac phase_unity find loop_deg at=f_unity
let t0 = 10^(t0_db / 20)
let pm_deg = 180 + phase_unity
echo "t0 = $&t0"
let f_unity_khz = f_unity / 1e3
echo "f_unity_khz = $&f_unity_khz"
echo "pm_deg = $&pm_deg"
.endc
.end
