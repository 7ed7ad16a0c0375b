* drven: DRVEN changed both ways under PRBS7 at 10 mVppd
.include ../cells/aarhop_core.spice
.include ../cells/aarhop.spice
.include fixture.spice

* The fixture's VDRVEN stays on its own node, so the pin is driven only by
* the toggle source below.
XDUT inp inn outp outn doutp doutn rssi speed drven_pin iref vdd 0 aarhop
.include prbs7_source.spice

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
.param ui = {speed > 0.5 ? 800p : 1.6077n}
VCM cm 0 0.9
XSRC sp sn cm prbs7_loop ui={ui} amp=10m tr=125p
VUI uinode 0 {ui}

* ----------------------------------------------------------------------------
* DRVEN changes
* ----------------------------------------------------------------------------
* The driver starts on, is turned off and comes back on. Each state is held
* for 2500 bits, 2 us at 1.25 Gb/s: the master line's step moves the common
* mode of the loop's filtered nodes, which takes more than a microsecond to
* return.
.param bits_first   = 1200
.param bits_held    = 2500
.param edge         = 1n
.param t_first      = {bits_first*ui}
.param t_second     = {t_first + bits_held*ui}
.param t_stop       = {t_second + bits_held*ui}

VTOG drven_drive 0 pwl(0 {vdd} {t_first} {vdd} {t_first+edge} 0
+ {t_second} 0 {t_second+edge} {vdd})
RTOG drven_drive drven_pin 1k

* the step is held to 100 ps, an eighth of the fast bit
.tran 10p {t_stop} 0 100p

.control
set num_threads=1
save outp outn sp sn drven_pin uinode xdut.fbp xdut.fbn iref
run

* start check: the loop's filtered nodes at time zero
let start_fb_mv = (v(xdut.fbp)[0] - v(xdut.fbn)[0]) * 1e3
echo "start_fb_mv = $&start_fb_mv"

* master line: the largest step from its level before each change
meas tran nb_before1 find v(iref) at=1n
meas tran nb_max max v(iref) from=2n
meas tran nb_min min v(iref) from=2n
let master_step_mv = max(nb_max - nb_before1, nb_before1 - nb_min) * 1e3
echo "master_step_mv = $&master_step_mv"

let vout = v(outp) - v(outn)
let vcm = (v(outp) + v(outn)) / 2
let vin = v(sp) - v(sn)
let ui = v(uinode)
let vdrven = v(drven_pin)
let fbp = v(xdut.fbp)
let fbn = v(xdut.fbn)
set wr_singlescale
set wr_vecnames
wrdata drven.txt vout vcm vin ui vdrven fbp fbn
.endc
.end
