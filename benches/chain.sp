* chain: bandwidth of the Cherry-Hooper chain between input and output stages
.include ../cells/bias.spice
.include ../cells/input_stage.spice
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
save xdut.xcore.i1p xdut.xcore.i1n xdut.c3p xdut.c3n
ac dec 50 1meg 20g

* The chain's own response is the ratio of its output to its input, so the
* input stage's pole and the offset loop's high-pass drop out.
let chain = db(abs((v(xdut.c3p) - v(xdut.c3n)) / (v(xdut.xcore.i1p) - v(xdut.xcore.i1n))))
meas ac chain_gain_db find chain at=20e6
let lower = chain_gain_db - 3
let f_high = 0
meas ac f_high when chain=lower fall=last
if f_high > 0
  let bw_mhz = f_high / 1e6
  echo "bw_mhz = $&bw_mhz"
end
.endc
.end
