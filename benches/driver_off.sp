* driver_off: the line driver's own supply current with DRVEN low
.include fixture.spice

* the drawn bias and driver, each from its own extraction (make extract),
* because the top is one flat cell
.include ../build/extracted/bias.own.spice
.include ../build/extracted/line_driver.own.spice

* The bias cell gives the master line its level from the fixture's IREF,
* and the driver alone hangs on it. Its VSS is a 0 V source of its own, so
* every current it takes, from VDD, its inputs or the master line, is read
* there; its DRVEN pin is held low whatever the fixture's drven.
XBIAS iref nbs 0 bias
XDRV inp_d inn_d doutp doutn speed drv_off iref vdd vss_d line_driver
VSSD vss_d 0 0
VOFF drv_off 0 0

* inputs at the amplifier's output level, VDD - 0.3 V fast, VDD - 0.15 V slow
.param cm_in = {speed > 0.5 ? vdd - 0.3 : vdd - 0.15}
VIP inp_d 0 {cm_in}
VIN inn_d 0 {cm_in}

* the fixture's amplifier-side nodes, left idle
VINP sp 0 0.9
VINN sn 0 0.9
RIP inp 0 1meg
RIN inn 0 1meg
ROP outp 0 1meg
RON outn 0 1meg

.control
set num_threads=1
op
* all the driver sinks into its VSS, and the share drawn from VDD; the
* master unit and the lines' far ends carry no current of the driver's
let off_ua = i(vssd) * 1e6
let off_vdd_ua = -i(vdd) * 1e6
echo "off_ua = $&off_ua"
echo "off_vdd_ua = $&off_vdd_ua"
.endc
.end
