* nodecap: capacitance of each signal node at the operating point
.include ../cells/ch_chain.spice
.include ../cells/aarhop_core.spice
.include ../cells/aarhop.spice
.include fixture.spice

XDUT inp inn outp outn speed iref vdd 0 aarhop

VINP sp 0 0.9
VINN sn 0 0.9

* Each node sums the gate capacitance cgg of the gates on it, |cgd| plus the
* bottom junction of the drains on it, the substrate capacitance of the
* resistor ends on it and its wire loads. Miller multiplication is not
* included. The kit's res_high_po places half of the body's substrate
* capacitance at each end, as c0 of xc0 at its first pin and c0 of xc1 at
* its second. Those elements are read, so the figures follow the cells' w and
* l and the model's effective width.

.control
set num_threads=1
op

* ----------------------------------------------------------------------------
* Input stage output (i1p)
* ----------------------------------------------------------------------------
let in_drain = abs(@m.xdut.xcore.xin.xmin.msky130_fd_pr__nfet_01v8_lvt[cgd]) + @m.xdut.xcore.xin.xmin.msky130_fd_pr__nfet_01v8_lvt[capbd]
let fb_drain = abs(@m.xdut.xcore.xin.xmfp.msky130_fd_pr__nfet_01v8_lvt[cgd]) + @m.xdut.xcore.xin.xmfp.msky130_fd_pr__nfet_01v8_lvt[capbd]
let ch1_gate = @m.xdut.xcore.xch.xch1.xm1a.msky130_fd_pr__nfet_01v8_lvt[cgg]
let rd_end   = @c.xdut.xcore.xin.xrdp.xc1.c0[capacitance]
let wire     = @c.xdut.xcore.cwi1p[capacitance]
let c_i1_ff  = (in_drain + fb_drain + ch1_gate + rd_end + wire) * 1e15
echo "c_input_out_ff = $&c_i1_ff"

* ----------------------------------------------------------------------------
* Cherry-Hooper stage 1 inner nodes
* ----------------------------------------------------------------------------
let m1_drain = abs(@m.xdut.xcore.xch.xch1.xm1a.msky130_fd_pr__nfet_01v8_lvt[cgd]) + @m.xdut.xcore.xch.xch1.xm1a.msky130_fd_pr__nfet_01v8_lvt[capbd]
let m3_gate  = @m.xdut.xcore.xch.xch1.xm3a.msky130_fd_pr__nfet_01v8_lvt[cgg]
let rf_x_end = @c.xdut.xcore.xch.xch1.xrf0a1.xc1.c0[capacitance] + @c.xdut.xcore.xch.xch1.xrf0a2.xc1.c0[capacitance] + @c.xdut.xcore.xch.xch1.xrf0a3.xc1.c0[capacitance] + @c.xdut.xcore.xch.xch1.xrf0a4.xc1.c0[capacitance]
let wire     = @c.xdut.xcore.xch.xch1.cwxa[capacitance]
let c_x_ff   = (m1_drain + m3_gate + rf_x_end + wire) * 1e15
echo "c_ch_x_ff = $&c_x_ff"

let m5_gate  = @m.xdut.xcore.xch.xch1.xm5a.msky130_fd_pr__nfet_01v8_lvt[cgg]
let r1_end   = @c.xdut.xcore.xch.xch1.xr1a1.xc1.c0[capacitance] + @c.xdut.xcore.xch.xch1.xr1a2.xc1.c0[capacitance]
let r2_t_end = @c.xdut.xcore.xch.xch1.xr2a.xc0.c0[capacitance]
let wire     = @c.xdut.xcore.xch.xch1.cwta[capacitance]
let c_t_ff   = (m5_gate + r1_end + r2_t_end + wire) * 1e15
echo "c_ch_t_ff = $&c_t_ff"

* The Rf1 switch is on in the fast mode with its gate at AC ground, so half
* of its cgg is counted on F and half on M; off, it adds only its overlap.
let switch_half = 0.5 * @m.xdut.xcore.xch.xch1.xswa.msky130_fd_pr__nfet_01v8_lvt[cgg]
let switch_drain = @m.xdut.xcore.xch.xch1.xswa.msky130_fd_pr__nfet_01v8_lvt[capbd]
let rf0_m_end = @c.xdut.xcore.xch.xch1.xrf0a1.xc0.c0[capacitance] + @c.xdut.xcore.xch.xch1.xrf0a2.xc0.c0[capacitance] + @c.xdut.xcore.xch.xch1.xrf0a3.xc0.c0[capacitance] + @c.xdut.xcore.xch.xch1.xrf0a4.xc0.c0[capacitance]
let rf1_m_end = @c.xdut.xcore.xch.xch1.xrf1a1.xc1.c0[capacitance] + @c.xdut.xcore.xch.xch1.xrf1a2.xc1.c0[capacitance]
let c_m_ff    = (switch_half + switch_drain + rf0_m_end + rf1_m_end) * 1e15
echo "c_ch_m_ff = $&c_m_ff"

let m5_source = abs(@m.xdut.xcore.xch.xch1.xm5a.msky130_fd_pr__nfet_01v8_lvt[cgs])
let rf1_f_end = @c.xdut.xcore.xch.xch1.xrf1a1.xc0.c0[capacitance] + @c.xdut.xcore.xch.xch1.xrf1a2.xc0.c0[capacitance]
let well      = @c.xdut.xcore.xch.xch1.cjfa[capacitance]
let wire      = @c.xdut.xcore.xch.xch1.cwfa[capacitance]
let c_f_ff    = (m5_source + switch_half + rf1_f_end + well + wire) * 1e15
echo "c_ch_f_ff = $&c_f_ff"

* ----------------------------------------------------------------------------
* Cherry-Hooper stage outputs
* ----------------------------------------------------------------------------
let m3_drain  = abs(@m.xdut.xcore.xch.xch1.xm3a.msky130_fd_pr__nfet_01v8_lvt[cgd]) + @m.xdut.xcore.xch.xch1.xm3a.msky130_fd_pr__nfet_01v8_lvt[capbd]
let r2_o_end  = @c.xdut.xcore.xch.xch1.xr2a.xc1.c0[capacitance]
let next_gate = @m.xdut.xcore.xch.xch2.xm1a.msky130_fd_pr__nfet_01v8_lvt[cgg]
let wire      = @c.xdut.xcore.xch.cwo1p[capacitance]
let c_o1_ff   = (m3_drain + r2_o_end + next_gate + wire) * 1e15
echo "c_ch_out_ff = $&c_o1_ff"

let m3_drain3 = abs(@m.xdut.xcore.xch.xch3.xm3a.msky130_fd_pr__nfet_01v8_lvt[cgd]) + @m.xdut.xcore.xch.xch3.xm3a.msky130_fd_pr__nfet_01v8_lvt[capbd]
let r2_o3_end = @c.xdut.xcore.xch.xch3.xr2a.xc1.c0[capacitance]
let out_gate  = @m.xdut.xcore.xout.xmop.msky130_fd_pr__nfet_01v8_lvt[cgg]
let loop_end  = @c.xdut.xos.xrp.xc0.c0[capacitance]
let wire      = @c.xdut.xcore.cwc3p[capacitance]
let c_c3_ff   = (m3_drain3 + r2_o3_end + out_gate + loop_end + wire) * 1e15
echo "c_ch3_out_ff = $&c_c3_ff"

* ----------------------------------------------------------------------------
* Output, with the sampler load
* ----------------------------------------------------------------------------
let out_drain = abs(@m.xdut.xcore.xout.xmon.msky130_fd_pr__nfet_01v8_lvt[cgd]) + @m.xdut.xcore.xout.xmon.msky130_fd_pr__nfet_01v8_lvt[capbd]
let rl_end    = @c.xdut.xcore.xout.xrlp.xc1.c0[capacitance]
let sampler   = @clp[capacitance]
let c_out_ff  = (out_drain + rl_end + sampler) * 1e15
echo "c_output_ff = $&c_out_ff"
.endc
.end
