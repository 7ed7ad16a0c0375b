* output_stage: bandwidth of the output stage between CH3 and the sampler
.include ../cells/bias.spice
.include ../cells/input_stage.spice
.include ../cells/ch_chain.spice
.include ../cells/ch_stage.spice
.include ../cells/output_stage.spice
.include ../cells/offset_loop.spice
.include ../cells/line_driver.spice
.include ../cells/rssi.spice
.include ../cells/rectifier.spice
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
save outp outn xdut.c3p xdut.c3n
ac dec 50 1meg 50g

* The stage's own response is the ratio of its output to CH3's, so the
* chain's poles and the offset loop's high-pass drop out.
let stage = db(abs((v(outp) - v(outn)) / (v(xdut.c3p) - v(xdut.c3n))))
meas ac stage_gain_db find stage at=20e6
let lower = stage_gain_db - 3
let f_high = 0
meas ac f_high when stage=lower fall=1
if f_high > 0
  let bw_mhz = f_high / 1e6
  echo "bw_mhz = $&bw_mhz"
end
.endc
.end
