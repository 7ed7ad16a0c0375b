* rssi_prbs: indicator reading with PRBS7 data against sines around 10 mVppd
.include ../cells/aarhop_core.spice
.include ../cells/aarhop.spice
.include fixture.spice

XDUT inp inn outp outn doutp doutn rssi speed drven iref vdd 0 aarhop
.include prbs7_source.spice

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* A 300 MHz sine at 4, 8, 16 and 32 mVppd, each held 27 periods, then
* PRBS7 at 10 mVppd (1.25 Gb/s with speed = 1, 622 Mb/s with speed = 0) for
* two periods of the pattern. The pattern runs from time zero on its own
* nodes and reaches the input at the end of the sine; a whole period of it
* is averaged, so its phase there does not matter.
.param freq   = 300meg
.param hold   = {27/freq}
.param t_prbs = {4*hold}
.param ui     = {speed > 0.5 ? 800p : 1.6077n}
VCM cm 0 0.9
XSRC pp pn cm prbs7_loop ui={ui} amp=10m tr=125p
BENV env 0 v = 4m*pwr(2, floor(time/hold))
BSP sp cm v = time < t_prbs ? v(env)/4*sin(2*pi*freq*time) : v(pp, cm)
BSN sn cm v = time < t_prbs ? -v(env)/4*sin(2*pi*freq*time) : v(pn, cm)

VUI uinode 0 {ui}
VTP tpnode 0 {t_prbs}

.tran 50p {t_prbs + 2*127*ui}

.control
set num_threads=1
save rssi vdd uinode tpnode
run
set run = $curplot

* ----------------------------------------------------------------------------
* Readings
* ----------------------------------------------------------------------------
* Each sine level is averaged over the last six periods of its hold, the
* PRBS over the second period of the pattern.
let period = 1/300e6
let hold = 27*period
let window = 6*period
let reading = v(vdd) - v(rssi)
let amp_list = vector(4)
let reading_list = vector(4)
let k = 0
foreach amp 4 8 16 32
  let stop = (k + 1)*hold
  let start = stop - window
  meas tran level_avg avg reading from=$&start to=$&stop
  let amp_list[k] = $amp
  let reading_list[k] = level_avg*1e3
  let k = k + 1
end

let ui = v(uinode)[0]
let start = v(tpnode)[0] + 127*ui
let stop = start + 127*ui
meas tran prbs_avg avg reading from=$&start to=$&stop
let reading_prbs_mv = prbs_avg*1e3
echo "reading_prbs_mv = $&reading_prbs_mv"

* ----------------------------------------------------------------------------
* Tables
* ----------------------------------------------------------------------------
set wr_singlescale
set wr_vecnames
setplot new
let amp_mvppd = {$run}.amp_list
let reading_mv = {$run}.reading_list
wrdata rssi.txt reading_mv

setplot new
let amp_mvppd = vector(1) + 10
let reading_mv = {$run}.reading_prbs_mv
wrdata prbs.txt reading_mv
.endc
.end
