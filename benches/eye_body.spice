* ----------------------------------------------------------------------------
* eye_body.spice: PRBS7 eye testbench, amplitude set by its deck
* ----------------------------------------------------------------------------
.include ../cells/aarhop_core.spice
.include ../cells/aarhop.spice
.include fixture.spice

XDUT inp inn outp outn doutp doutn rssi speed drven iref vdd 0 aarhop
.include prbs7_source.spice

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* 1.25 Gb/s with speed = 1, 622 Mb/s with speed = 0. The pattern starts at
* zero differential, its mean, so the operating point holds no first bit.
.param ui = {speed > 0.5 ? 800p : 1.6077n}
VCM cm 0 0.9
XSRC sp sn cm prbs7_source ui={ui} amp={amp} tr=125p

* the bit period as a node, for the waveform file
VUI uinode 0 {ui}

.tran 5p {150*ui}

.control
set num_threads=1
save outp outn farp farn sp sn uinode xdut.fbp xdut.fbn
run

* start check: the loop's filtered nodes at time zero
let start_fb_mv = (v(xdut.fbp)[0] - v(xdut.fbn)[0]) * 1e3
echo "start_fb_mv = $&start_fb_mv"

let vout = v(outp) - v(outn)
let vin = v(sp) - v(sn)
let ui = v(uinode)
set wr_singlescale
set wr_vecnames
wrdata eye.txt vout vin ui

* far end of the lines, behind the line driver
let vout = v(farp) - v(farn)
wrdata eye_dout.txt vout vin ui
.endc
