* rssi_step: reading settling after a 20 dB step of the input, up and down
.include ../cells/aarhop_core.spice
.include ../cells/aarhop.spice
.include fixture.spice

XDUT inp inn outp outn doutp doutn rssi speed drven iref vdd 0 aarhop

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* 5 mVppd, then 50 mVppd from the rise, then 5 mVppd again from the fall;
* both steps fall on zero crossings of the sine.
.param freq = 300meg
.param rise = {36/freq}
.param fall = {72/freq}
.param stop = {108/freq}
VCM cm 0 0.9
BENV env 0 v = (time >= rise && time < fall) ? 50m : 5m
BSP sp cm v = v(env)/4*sin(2*pi*freq*time)
BSN sn cm v = -v(env)/4*sin(2*pi*freq*time)

* the timing as nodes, for the control block
VPERIOD period_node 0 {1/freq}
VRISE rise_node 0 {rise}
VFALL fall_node 0 {fall}

.tran 50p {stop}

.control
set num_threads=1
save rssi vdd period_node rise_node fall_node
run

* ----------------------------------------------------------------------------
* Levels
* ----------------------------------------------------------------------------
* each level averaged over the six periods before the next step
let period = v(period_node)[0]
let rise = v(rise_node)[0]
let fall = v(fall_node)[0]
let stop = time[length(time) - 1]
let reading = v(vdd) - v(rssi)
let low_from = rise - 6*period
let high_from = fall - 6*period
let end_from = stop - 6*period
meas tran low avg reading from=$&low_from to=$&rise
meas tran high avg reading from=$&high_from to=$&fall
meas tran low_end avg reading from=$&end_from to=$&stop
let step_mv = (high - low)*1e3
echo "step_mv = $&step_mv"

* ----------------------------------------------------------------------------
* Settling
* ----------------------------------------------------------------------------
* The time from each step to the last crossing into the band of 10 % of
* the step around the new level.
let band = 0.1*(high - low)
let up_edge = high - band
let down_edge = low_end + band
meas tran up_at when reading=up_edge cross=last from=$&rise to=$&fall
meas tran down_at when reading=down_edge cross=last from=$&fall to=$&stop
let settle_up_us = (up_at - rise)*1e6
let settle_down_us = (down_at - fall)*1e6
let settle_us = max(settle_up_us, settle_down_us)
echo "settle_up_us = $&settle_up_us"
echo "settle_down_us = $&settle_down_us"
echo "settle_us = $&settle_us"
.endc
.end
