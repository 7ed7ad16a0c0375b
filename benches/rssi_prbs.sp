* rssi_prbs: indicator reading with PRBS7 data at 10 mVppd
.include ../cells/aarhop_core.spice
.include ../cells/aarhop.spice
.include fixture.spice

XDUT inp inn outp outn doutp doutn rssi speed drven iref vdd 0 aarhop
.include prbs7_source.spice

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* 1.25 Gb/s with speed = 1, 622 Mb/s with speed = 0; the pattern repeats
* after its lead-in of 16 bits.
.param ui = {speed > 0.5 ? 800p : 1.6077n}
.param amp = 10m
VCM cm 0 0.9
XSRC sp sn cm prbs7_loop ui={ui} amp={amp} tr=125p

* the bit period as a node, for the control block
VUI uinode 0 {ui}

.tran 50p {(16 + 2*127)*ui}

.control
set num_threads=1
save rssi vdd uinode
run
set pattern = $curplot

* ----------------------------------------------------------------------------
* Reading
* ----------------------------------------------------------------------------
* The first period lets the filter settle; the reading is averaged over
* the second, whole.
let ui = v(uinode)[0]
let start = (16 + 127)*ui
let stop = (16 + 2*127)*ui
let reading = v(vdd) - v(rssi)
meas tran prbs_avg avg reading from=$&start to=$&stop
meas tran prbs_max max reading from=$&start to=$&stop
meas tran prbs_min min reading from=$&start to=$&stop
let reading_prbs_mv = prbs_avg*1e3
let ripple_prbs_mv = (prbs_max - prbs_min)*1e3
echo "reading_prbs_mv = $&reading_prbs_mv"
echo "ripple_prbs_mv = $&ripple_prbs_mv"

* ----------------------------------------------------------------------------
* Table
* ----------------------------------------------------------------------------
let amp_list = vector(1)
let reading_list = vector(1)
let amp_list[0] = 10
let reading_list[0] = reading_prbs_mv
setplot new
let amp_mvppd = {$pattern}.amp_list
let reading_mv = {$pattern}.reading_list
set wr_singlescale
set wr_vecnames
wrdata prbs.txt reading_mv
.endc
.end
