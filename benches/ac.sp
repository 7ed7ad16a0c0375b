* ac: small-signal response with the offset loop closed
.include ../cells/aarhop_core.spice
.include ../cells/aarhop.spice
.include fixture.spice

XDUT inp inn outp outn doutp doutn rssi speed drven iref vdd 0 aarhop

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
VINP sp 0 dc 0.9 ac 0.5
VINN sn 0 dc 0.9 ac 0.5 180

.control
set num_threads=1
save outp outn
ac dec 50 1k 20g
let gain = db(abs(v(outp) - v(outn)))

* magnitude for the datasheet plot
set wr_singlescale
set wr_vecnames
wrdata ac.txt gain

* midband is read at 20 MHz, a decade and more from either corner
meas ac gain_db find gain at=20e6
meas ac gain_max max gain
let peaking_db = gain_max - gain_db
echo "peaking_db = $&peaking_db"

* A corner that is not crossed leaves its figure unprinted, so the row
* fails; the gain above still stands.
let lower = gain_db - 3
let f_low = 0
let f_high = 0
meas ac f_low when gain=lower rise=1
meas ac f_high when gain=lower fall=last
if f_low > 0
  let lf_cutoff_khz = f_low / 1e3
  echo "lf_cutoff_khz = $&lf_cutoff_khz"
end
if f_high > 0
  let bw_mhz = f_high / 1e6
  echo "bw_mhz = $&bw_mhz"
end
.endc
.end
