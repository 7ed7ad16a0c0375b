* bias: copy ratio of one tail unit on the switched-half line
.include ../cells/bias.spice

XDUT iref nbs 0 bias

* ----------------------------------------------------------------------------
* Reference and probe unit
* ----------------------------------------------------------------------------
* the amplifier's reference: 0.6 V over 18.5 squares of res_high_po
VREF rref 0 0.6
XRREF rref rsense 0 sky130_fd_pr__res_high_po w=1.41 l=26.085
VSENSE rsense 0 0
FREF 0 iref VSENSE 1

* one tail unit with its drain held where the tails sit
VDRAIN drain 0 0.3
XUNIT drain nbs 0 0 sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58

.control
set num_threads=1
op
let copy_ratio = -i(vdrain) / i(vsense)
let iref_ua = i(vsense) * 1e6
echo "copy_ratio = $&copy_ratio"
echo "iref_ua = $&iref_ua"
.endc
.end
