* noise: input-referred noise from .noise, 10 kHz to 1 GHz
.include ../cells/aarhop_core.spice
.include ../cells/aarhop.spice
.include fixture.spice

XDUT inp inn outp outn doutp doutn rssi speed drven iref vdd 0 aarhop

* one differential source between the stimulus nodes, so the input-referred
* figure is the differential one; both 100 ohm source resistors are counted
VCM sn 0 0.9
VIN sp sn dc 0 ac 1

.control
set num_threads=1
noise v(outp,outn) VIN dec 50 10k 1g
setplot noise2
let in_uvrms = inoise_total * 1e6
let out_mvrms = onoise_total * 1e3
echo "in_uvrms = $&in_uvrms"
echo "out_mvrms = $&out_mvrms"
.endc
.end
