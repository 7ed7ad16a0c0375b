* op: saturation margin of every amplifying and bias device, tail currents
.include ../cells/aarhop_core.spice
.include ../cells/aarhop.spice
.include fixture.spice

XDUT inp inn outp outn doutp doutn rssi speed drven iref vdd 0 aarhop

VINP sp 0 0.9
VINN sn 0 0.9

.control
set num_threads=1
op

* ----------------------------------------------------------------------------
* Tail currents
* ----------------------------------------------------------------------------
* Each tail is a number of units on NB and as many on the switched line NBS.
* A device's current over its width and multiplicity gives the current of
* one 50 um unit, so no finger count is typed here; the supply bench gives
* the total.
let unit_in_fixed_ua = @m.xdut.xcore.xin.xt1an1.msky130_fd_pr__nfet_01v8[id] / (@m.xdut.xcore.xin.xt1an1.msky130_fd_pr__nfet_01v8[w] * @m.xdut.xcore.xin.xt1an1.msky130_fd_pr__nfet_01v8[m]) * 50e-6 * 1e6
let unit_in_switched_ua = @m.xdut.xcore.xin.xt1as1.msky130_fd_pr__nfet_01v8[id] / (@m.xdut.xcore.xin.xt1as1.msky130_fd_pr__nfet_01v8[w] * @m.xdut.xcore.xin.xt1as1.msky130_fd_pr__nfet_01v8[m]) * 50e-6 * 1e6
let unit_ch1_m3_fixed_ua = @m.xdut.xcore.xch.xxch1_t3n_1.msky130_fd_pr__nfet_01v8[id] / (@m.xdut.xcore.xch.xxch1_t3n_1.msky130_fd_pr__nfet_01v8[w] * @m.xdut.xcore.xch.xxch1_t3n_1.msky130_fd_pr__nfet_01v8[m]) * 50e-6 * 1e6
let unit_ch1_m3_switched_ua = @m.xdut.xcore.xch.xxch1_t3s_1.msky130_fd_pr__nfet_01v8[id] / (@m.xdut.xcore.xch.xxch1_t3s_1.msky130_fd_pr__nfet_01v8[w] * @m.xdut.xcore.xch.xxch1_t3s_1.msky130_fd_pr__nfet_01v8[m]) * 50e-6 * 1e6
let unit_out_fixed_ua = @m.xdut.xcore.xout.xt1a1.msky130_fd_pr__nfet_01v8[id] / (@m.xdut.xcore.xout.xt1a1.msky130_fd_pr__nfet_01v8[w] * @m.xdut.xcore.xout.xt1a1.msky130_fd_pr__nfet_01v8[m]) * 50e-6 * 1e6
let unit_out_switched_ua = @m.xdut.xcore.xout.xt1b1.msky130_fd_pr__nfet_01v8[id] / (@m.xdut.xcore.xout.xt1b1.msky130_fd_pr__nfet_01v8[w] * @m.xdut.xcore.xout.xt1b1.msky130_fd_pr__nfet_01v8[m]) * 50e-6 * 1e6
echo "unit_in_fixed_ua = $&unit_in_fixed_ua"
echo "unit_in_switched_ua = $&unit_in_switched_ua"
echo "unit_ch1_m3_fixed_ua = $&unit_ch1_m3_fixed_ua"
echo "unit_ch1_m3_switched_ua = $&unit_ch1_m3_switched_ua"
echo "unit_out_fixed_ua = $&unit_out_fixed_ua"
echo "unit_out_switched_ua = $&unit_out_switched_ua"

* ----------------------------------------------------------------------------
* Source switches
* ----------------------------------------------------------------------------
* drain-source drop of each tail's switch
let drop_in_a = @m.xdut.xcore.xin.xsta.msky130_fd_pr__nfet_01v8_lvt[vds]
let drop_in_b = @m.xdut.xcore.xin.xstb.msky130_fd_pr__nfet_01v8_lvt[vds]
let drop_fb = @m.xdut.xcore.xin.xst2.msky130_fd_pr__nfet_01v8_lvt[vds]
let drop_out = @m.xdut.xcore.xout.xst1.msky130_fd_pr__nfet_01v8_lvt[vds]
let drop_ch_m1 = @m.xdut.xcore.xch.xxch1_st1_1.msky130_fd_pr__nfet_01v8_lvt[vds]
let drop_ch_m3 = @m.xdut.xcore.xch.xxch1_st3_1.msky130_fd_pr__nfet_01v8_lvt[vds]
let switch_drop_in_mv = max(drop_in_a, drop_in_b) * 1e3
let switch_drop_fb_mv = drop_fb * 1e3
let switch_drop_out_mv = drop_out * 1e3
let switch_drop_ch_m1_mv = drop_ch_m1 * 1e3
let switch_drop_ch_m3_mv = drop_ch_m3 * 1e3
echo "switch_drop_in_mv = $&switch_drop_in_mv"
echo "switch_drop_fb_mv = $&switch_drop_fb_mv"
echo "switch_drop_out_mv = $&switch_drop_out_mv"
echo "switch_drop_ch_m1_mv = $&switch_drop_ch_m1_mv"
echo "switch_drop_ch_m3_mv = $&switch_drop_ch_m3_mv"

* ----------------------------------------------------------------------------
* Levels
* ----------------------------------------------------------------------------
let level_in_tail = v(xdut.xcore.xin.sa)
let level_in_out = v(xdut.xcore.i1p)
let level_ch_t = v(xdut.xcore.xch.xch1_ta)
let level_ch_f = v(xdut.xcore.xch.xch1_fa)
let level_ch_x = v(xdut.xcore.xch.xch1_xa)
let level_ch_m1_tail = v(xdut.xcore.xch.xch1_s1)
let level_ch_m3_tail = v(xdut.xcore.xch.xch1_s3)
let level_ch_out = v(xdut.xcore.o1p)
let level_out_tail = v(xdut.xcore.xout.s1)
let level_out = v(outp)
let level_nb = v(iref)
echo "level_in_tail = $&level_in_tail"
echo "level_in_out = $&level_in_out"
echo "level_ch_t = $&level_ch_t"
echo "level_ch_f = $&level_ch_f"
echo "level_ch_x = $&level_ch_x"
echo "level_ch_m1_tail = $&level_ch_m1_tail"
echo "level_ch_m3_tail = $&level_ch_m3_tail"
echo "level_ch_out = $&level_ch_out"
echo "level_out_tail = $&level_out_tail"
echo "level_out = $&level_out"
echo "level_nb = $&level_nb"
* ----------------------------------------------------------------------------
* Saturation margin, vds - vdsat
* ----------------------------------------------------------------------------
* The Rf1 switches and the tails' source switches are left out: they work in
* triode by design. In the slow mode the switched units are off with their
* sources open, so they are judged in the fast mode only. The chain is the
* extracted one, whose devices are named by role (layout/extract.py); the
* other blocks' fingers carry their schematic names (layout/rename.py), and
* the fingers of one device on the same nets are one instance with m.
set lvt_devices = ( xin.xmip xin.xmin xin.xmfp xin.xmfn xch.xxch1_m1a_1 xch.xxch1_m1b_1 xch.xxch1_m3a_1 xch.xxch1_m3b_1 xch.xxch1_m5a_1 xch.xxch1_m5b_1 xch.xxch2_m1a_1 xch.xxch2_m1b_1 xch.xxch2_m3a_1 xch.xxch2_m3b_1 xch.xxch2_m5a_1 xch.xxch2_m5b_1 xch.xxch3_m1a_1 xch.xxch3_m1b_1 xch.xxch3_m3a_1 xch.xxch3_m3b_1 xch.xxch3_m5a_1 xch.xxch3_m5b_1 xout.xmop xout.xmon )
set fixed_units = ( xbias.xmb xin.xt1an1 xin.xt1bn1 xin.xt2n1 xch.xxch1_t1n_1 xch.xxch1_t3n_1 xch.xxch2_t1n_1 xch.xxch2_t3n_1 xch.xxch3_t1n_1 xch.xxch3_t3n_1 xout.xt1a1 )
set switched_units = ( xin.xt1as1 xin.xt1bs1 xin.xt2s1 xch.xxch1_t1s_1 xch.xxch1_t3s_1 xch.xxch2_t1s_1 xch.xxch2_t3s_1 xch.xxch3_t1s_1 xch.xxch3_t3s_1 xout.xt1b1 )
if v(speed) > 0.5
  set std_devices = ( $fixed_units $switched_units )
else
  set std_devices = ( $fixed_units )
end

* The nominal input common mode comes first, then the ends of the stated
* input common-mode range; the op above at 0.9 V serves the tails and levels.
set cm_nominal = 0.9
set cm_low = 0.85
set cm_high = 1.0
foreach cm $cm_nominal $cm_low $cm_high
  alter vinp dc = $cm
  alter vinn dc = $cm
  op
  let sat_margin = 10
  set worst = none
  foreach dev $lvt_devices
    set pvds = "@m.xdut.xcore.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds]"
    set pvdsat = "@m.xdut.xcore.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat]"
    let margin = $pvds - $pvdsat
    if margin < sat_margin
      let sat_margin = margin
      set worst = $dev
    end
  end
  foreach dev $std_devices
    set pvds = "@m.xdut.xcore.{$dev}.msky130_fd_pr__nfet_01v8[vds]"
    set pvdsat = "@m.xdut.xcore.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]"
    let margin = $pvds - $pvdsat
    if margin < sat_margin
      let sat_margin = margin
      set worst = $dev
    end
  end
  let sat_margin_mv = sat_margin * 1e3
  echo "least margin at $worst, input common mode $cm V"
  if $cm = $cm_nominal
    echo "sat_margin_mv = $&sat_margin_mv"
  end
  if $cm = $cm_low
    echo "sat_margin_cm_low_mv = $&sat_margin_mv"
  end
  if $cm = $cm_high
    echo "sat_margin_cm_high_mv = $&sat_margin_mv"
  end
end
.endc
.end
