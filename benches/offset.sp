* offset: output DC offset over midband gain, loop closed
.include ../cells/aarhop_core.spice
.include ../cells/aarhop.spice
.include fixture.spice

XDUT inp inn outp outn doutp doutn rssi speed drven iref vdd 0 aarhop

VINP sp 0 dc 0.9 ac 0.5
VINN sn 0 dc 0.9 ac 0.5 180

.control
set num_threads=1
op
let vout_dc = v(outp) - v(outn)
ac lin 1 20e6 20e6
let gain = abs(v(outp) - v(outn))
let offset_mv = op1.vout_dc / gain * 1e3
let out_offset_mv = op1.vout_dc * 1e3
echo "out_offset_mv = $&out_offset_mv"
echo "offset_mv = $&offset_mv"
.endc
.end
