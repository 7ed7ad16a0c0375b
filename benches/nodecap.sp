* nodecap: capacitance of each signal node at the operating point
.include ../cells/ch_chain.spice
.include ../cells/aarhop.spice
.include fixture.spice

XDUT inp inn outp outn speed iref vdd 0 aarhop

VINP sp 0 0.9
VINN sn 0 0.9

* Each node sums the gate capacitance cgg of the gates on it, |cgd| plus the
* bottom junction of the drains on it, the resistor bodies' share of the
* poly-to-substrate capacitance (0.106 fF/um2 over w (l + 2.08), half at each
* end) and the estimated wire load. Miller multiplication is not included.

.control
set num_threads=1
op

* ----------------------------------------------------------------------------
* Input stage output (i1p)
* ----------------------------------------------------------------------------
let in_drain = abs(@m.xdut.xin.xmin.msky130_fd_pr__nfet_01v8_lvt[cgd]) + @m.xdut.xin.xmin.msky130_fd_pr__nfet_01v8_lvt[capbd]
let fb_drain = abs(@m.xdut.xin.xmfp.msky130_fd_pr__nfet_01v8_lvt[cgd]) + @m.xdut.xin.xmfp.msky130_fd_pr__nfet_01v8_lvt[capbd]
let ch1_gate = @m.xdut.xch.xch1.xm1a.msky130_fd_pr__nfet_01v8_lvt[cgg]
let resistors = 0.106e-15 * 0.5 * 2.85 * (1.96 + 2.08)
let c_i1_ff = (in_drain + fb_drain + ch1_gate + resistors + 15e-15) * 1e15
echo "c_input_out_ff = $&c_i1_ff"

* ----------------------------------------------------------------------------
* Cherry-Hooper stage 1 inner nodes
* ----------------------------------------------------------------------------
let m1_drain = abs(@m.xdut.xch.xch1.xm1a.msky130_fd_pr__nfet_01v8_lvt[cgd]) + @m.xdut.xch.xch1.xm1a.msky130_fd_pr__nfet_01v8_lvt[capbd]
let m3_gate = @m.xdut.xch.xch1.xm3a.msky130_fd_pr__nfet_01v8_lvt[cgg]
let rf_end = 3 * 0.106e-15 * 0.5 * 5.73 * (1.01 + 2.08)
let c_x_ff = (m1_drain + m3_gate + rf_end + 5e-15) * 1e15
echo "c_ch_x_ff = $&c_x_ff"

let m5_gate = @m.xdut.xch.xch1.xm5a.msky130_fd_pr__nfet_01v8_lvt[cgg]
let r1_end = 2 * 0.106e-15 * 0.5 * 5.73 * (2.24 + 2.08)
let r2_end = 0.106e-15 * 0.5 * 1.41 * (1.74 + 2.08)
let c_t_ff = (m5_gate + r1_end + r2_end + 5e-15) * 1e15
echo "c_ch_t_ff = $&c_t_ff"

let m5_source = abs(@m.xdut.xch.xch1.xm5a.msky130_fd_pr__nfet_01v8_lvt[cgs])
let c_f_ff = (m5_source + rf_end + 5e-15) * 1e15
echo "c_ch_f_ff = $&c_f_ff"

* ----------------------------------------------------------------------------
* Cherry-Hooper stage outputs
* ----------------------------------------------------------------------------
let m3_drain = abs(@m.xdut.xch.xch1.xm3a.msky130_fd_pr__nfet_01v8_lvt[cgd]) + @m.xdut.xch.xch1.xm3a.msky130_fd_pr__nfet_01v8_lvt[capbd]
let next_gate = @m.xdut.xch.xch2.xm1a.msky130_fd_pr__nfet_01v8_lvt[cgg]
let c_o1_ff = (m3_drain + r2_end + next_gate + 15e-15) * 1e15
echo "c_ch_out_ff = $&c_o1_ff"

let out_gate = @m.xdut.xout.xmop.msky130_fd_pr__nfet_01v8_lvt[cgg]
let loop_end = 0.106e-15 * 0.5 * 0.35 * (1075.94 + 2.08)
let m3_drain3 = abs(@m.xdut.xch.xch3.xm3a.msky130_fd_pr__nfet_01v8_lvt[cgd]) + @m.xdut.xch.xch3.xm3a.msky130_fd_pr__nfet_01v8_lvt[capbd]
let c_c3_ff = (m3_drain3 + r2_end + out_gate + loop_end + 15e-15) * 1e15
echo "c_ch3_out_ff = $&c_c3_ff"

* ----------------------------------------------------------------------------
* Output, with the 50 fF sampler load
* ----------------------------------------------------------------------------
let out_drain = abs(@m.xdut.xout.xmon.msky130_fd_pr__nfet_01v8_lvt[cgd]) + @m.xdut.xout.xmon.msky130_fd_pr__nfet_01v8_lvt[capbd]
let rl_end = 0.106e-15 * 0.5 * 2.85 * (2.25 + 2.08)
let c_out_ff = (out_drain + rl_end + 50e-15) * 1e15
echo "c_output_ff = $&c_out_ff"
.endc
.end
