* speed: SPEED changed both ways under PRBS7 at 10 mVppd, driver on
.include ../cells/aarhop_core.spice
.include ../cells/aarhop.spice
.include fixture.spice

* The fixture's VSPEED stays on its own node, so the pin is driven only by the
* toggle source below.
XDUT inp inn outp outn doutp doutn rssi speed_pin drven iref vdd 0 aarhop
.include prbs7_source.spice

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* 622 Mb/s data, valid in both modes, repeated for the whole run
.param ui = 1.6077n
VCM cm 0 0.9
XSRC sp sn cm prbs7_loop ui={ui} amp=10m tr=125p
VUI uinode 0 {ui}

* ----------------------------------------------------------------------------
* SPEED changes
* ----------------------------------------------------------------------------
* The run starts in the mode of speed, changes to the other and comes back.
* Each mode is held by bit count: 900 bits leave 1 us for the swing to settle
* and two whole PRBS7 periods to show it settled. A speed given with --at is
* placed after this default and replaces it.
.param speed        = 1
.param bits_first   = 1200
.param bits_held    = 1900
.param edge         = 1n
.param t_first      = {bits_first*ui}
.param t_second     = {t_first + bits_held*ui}
.param t_stop       = {t_second + bits_held*ui}
.param v_start      = {speed*vdd}
.param v_other      = {(1 - speed)*vdd}

VTOG speed_drive 0 pwl(0 {v_start} {t_first} {v_start} {t_first+edge} {v_other}
+ {t_second} {v_other} {t_second+edge} {v_start})
RTOG speed_drive speed_pin 1k

VT1 t1node 0 {t_first}
VT2 t2node 0 {t_second}

* The step is held to 200 ps, not 5 ps as in the eye bench. The eye-centre
* levels stay within 0.3 % of a 50 ps run at about half the cost.
.tran 10p {t_stop} 0 200p

.control
set num_threads=1
save outp outn farp farn sp sn speed_pin uinode xdut.fbp xdut.fbn iref xdut.xcore_nbs t1node t2node
run

* start check: the loop's filtered nodes at time zero
let start_fb_mv = (v(xdut.fbp)[0] - v(xdut.fbn)[0]) * 1e3
echo "start_fb_mv = $&start_fb_mv"

* Master line and switched-half branch: the largest step from their level
* just before each change, over the 300 ns after it
let t1 = v(t1node)[0]
let t2 = v(t2node)[0]
let t1a = t1 - 2n
let t1b = t1 + 300n
let t2a = t2 - 2n
let t2b = t2 + 300n
meas tran nb_before1 find v(iref) at=t1a
meas tran nb_max1 max v(iref) from=t1 to=t1b
meas tran nb_min1 min v(iref) from=t1 to=t1b
meas tran nb_before2 find v(iref) at=t2a
meas tran nb_max2 max v(iref) from=t2 to=t2b
meas tran nb_min2 min v(iref) from=t2 to=t2b
meas tran nbs_before1 find v(xdut.xcore_nbs) at=t1a
meas tran nbs_max1 max v(xdut.xcore_nbs) from=t1 to=t1b
meas tran nbs_min1 min v(xdut.xcore_nbs) from=t1 to=t1b
meas tran nbs_before2 find v(xdut.xcore_nbs) at=t2a
meas tran nbs_max2 max v(xdut.xcore_nbs) from=t2 to=t2b
meas tran nbs_min2 min v(xdut.xcore_nbs) from=t2 to=t2b
let master_step1 = max(nb_max1 - nb_before1, nb_before1 - nb_min1)
let master_step2 = max(nb_max2 - nb_before2, nb_before2 - nb_min2)
let master_step_mv = max(master_step1, master_step2) * 1e3
let nbs_step1 = max(nbs_max1 - nbs_before1, nbs_before1 - nbs_min1)
let nbs_step2 = max(nbs_max2 - nbs_before2, nbs_before2 - nbs_min2)
let nbs_step_mv = max(nbs_step1, nbs_step2) * 1e3
echo "master_step_mv = $&master_step_mv"
echo "nbs_step_mv = $&nbs_step_mv"

let vout = v(outp) - v(outn)
let vcm = (v(outp) + v(outn)) / 2
let vin = v(sp) - v(sn)
let ui = v(uinode)
let vspeed = v(speed_pin)
let fbp = v(xdut.fbp)
let fbn = v(xdut.fbn)
set wr_singlescale
set wr_vecnames
wrdata speed.txt vout vcm vin ui vspeed fbp fbn

* far end of the lines, behind the line driver
let vout = v(farp) - v(farn)
let vcm = (v(farp) + v(farn)) / 2
wrdata speed_dout.txt vout vcm vin ui vspeed fbp fbn
.endc
.end
