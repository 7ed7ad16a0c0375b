* rssi: indicator reading against a 300 MHz sine stepped from 0.25 to 256 mVppd
.include ../cells/aarhop_core.spice
.include ../cells/aarhop.spice
.include fixture.spice

XDUT inp inn outp outn doutp doutn rssi speed drven iref vdd 0 aarhop

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* The amplitude doubles every hold, starting at 0.25 mVppd after the idle
* stretch, two octaves under the low end at tt, so that the sweep shows
* where the reading leaves its line over mismatch too. Both stretches are
* whole periods, so each step falls on a zero crossing of the sine; 27
* periods hold a level for five time constants of the filter.
.param freq = 300meg
.param idle = {6/freq}
.param hold = {27/freq}
VCM cm 0 0.9
BENV env 0 v = time < idle ? 0 : 0.25m*pwr(2, floor((time - idle)/hold))
BSP sp cm v = v(env)/4*sin(2*pi*freq*time)
BSN sn cm v = -v(env)/4*sin(2*pi*freq*time)

* the timing as nodes, for the control block
VPERIOD period_node 0 {1/freq}
VIDLE idle_node 0 {idle}
VHOLD hold_node 0 {hold}

.tran 50p {idle + 11*hold}

.control
set num_threads=1
save rssi vdd period_node idle_node hold_node
run
set sweep = $curplot

* ----------------------------------------------------------------------------
* Readings
* ----------------------------------------------------------------------------
* The reading is VDD - V(RSSI), averaged over the last six periods of each
* stretch.
let period = v(period_node)[0]
let idle = v(idle_node)[0]
let hold = v(hold_node)[0]
let window = 6*period
let reading = v(vdd) - v(rssi)

meas tran idle_avg avg reading from=0 to=$&idle
let reading_idle_mv = idle_avg*1e3
echo "reading_idle_mv = $&reading_idle_mv"

let amp_list = vector(11)
let reading_list = vector(11)
let k = 0
foreach tag 0p25 0p5 1 2 4 8 16 32 64 128 256
  let stop = idle + (k + 1)*hold
  let start = stop - window
  meas tran level_avg avg reading from=$&start to=$&stop
  let level_mv = level_avg*1e3
  echo "reading_{$tag}mvppd_mv = $&level_mv"
  let amp_list[k] = 0.25*2^k
  let reading_list[k] = level_mv
  let k = k + 1
end

* ----------------------------------------------------------------------------
* Table
* ----------------------------------------------------------------------------
setplot new
let amp_mvppd = {$sweep}.amp_list
let reading_mv = {$sweep}.reading_list
set wr_singlescale
set wr_vecnames
wrdata rssi.txt reading_mv
.endc
.end
