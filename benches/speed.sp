* speed: SPEED toggled twice under PRBS7 at 10 mVppd
.include ../cells/aarhop_core.spice
.include ../cells/aarhop.spice
.include fixture.spice

* The fixture's VSPEED stays on its own node, so the pin is driven only by the
* toggle source below.
XDUT inp inn outp outn speed_pin iref vdd 0 aarhop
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
* SPEED toggles
* ----------------------------------------------------------------------------
* The run starts in the mode of speed, toggles to the other and comes back.
* Each mode is held by bit count: the slow mode waits for the switched tail
* lines to drain through their weak sink, which takes microseconds. A speed
* given with --at is placed after this default and replaces it.
.param speed        = 1
.param bits_first   = 300
.param bits_to_slow = 9500
.param bits_to_fast = 600
.param edge         = 1n
.param t_first      = {bits_first*ui}
.param t_second     = {t_first + (speed > 0.5 ? bits_to_slow : bits_to_fast)*ui}
.param t_stop       = {t_second + (speed > 0.5 ? bits_to_fast : bits_to_slow)*ui}
.param v_start      = {speed*vdd}
.param v_other      = {(1 - speed)*vdd}

VTOG speed_drive 0 pwl(0 {v_start} {t_first} {v_start} {t_first+edge} {v_other}
+ {t_second} {v_other} {t_second+edge} {v_start})
RTOG speed_drive speed_pin 1k

* The step is held to 200 ps, not 5 ps as in the eye bench. The eye-centre
* levels stay within 0.3 % of a 50 ps run at about half the cost.
.tran 10p {t_stop} 0 200p

.control
set num_threads=1
save outp outn sp sn speed_pin uinode xdut.fbp xdut.fbn
run

* start check: the loop's filtered nodes at time zero
let start_fb_mv = (v(xdut.fbp)[0] - v(xdut.fbn)[0]) * 1e3
echo "start_fb_mv = $&start_fb_mv"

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
.endc
.end
