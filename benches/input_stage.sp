* input_stage: bandwidth of the input stage inside the amplifier
.include ../cells/bias.spice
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
save xdut.xcore.i1p xdut.xcore.i1n
ac dec 50 1meg 50g

* The source nodes sp and sn carry exactly 1 V differential, so the stage's
* response is its output alone; the offset loop's high-pass sits far below
* the 20 MHz reference.
let stage = db(abs(v(xdut.xcore.i1p) - v(xdut.xcore.i1n)))
meas ac stage_gain_db find stage at=20e6
let lower = stage_gain_db - 3
let f_high = 0
meas ac f_high when stage=lower fall=last
if f_high > 0
  let bw_mhz = f_high / 1e6
  echo "bw_mhz = $&bw_mhz"
end
.endc
.end
