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
let unit_in_fixed_ua = @m.xdut.xcore_xin_xt1an1.msky130_fd_pr__nfet_01v8[id] / (@m.xdut.xcore_xin_xt1an1.msky130_fd_pr__nfet_01v8[w] * @m.xdut.xcore_xin_xt1an1.msky130_fd_pr__nfet_01v8[m]) * 50e-6 * 1e6
let unit_in_switched_ua = @m.xdut.xcore_xin_xt1as1.msky130_fd_pr__nfet_01v8[id] / (@m.xdut.xcore_xin_xt1as1.msky130_fd_pr__nfet_01v8[w] * @m.xdut.xcore_xin_xt1as1.msky130_fd_pr__nfet_01v8[m]) * 50e-6 * 1e6
let unit_ch1_m3_fixed_ua = @m.xdut.xcore_xch_xch1_xt3a1.msky130_fd_pr__nfet_01v8[id] / (@m.xdut.xcore_xch_xch1_xt3a1.msky130_fd_pr__nfet_01v8[w] * @m.xdut.xcore_xch_xch1_xt3a1.msky130_fd_pr__nfet_01v8[m]) * 50e-6 * 1e6
let unit_ch1_m3_switched_ua = @m.xdut.xcore_xch_xch1_xt3b1.msky130_fd_pr__nfet_01v8[id] / (@m.xdut.xcore_xch_xch1_xt3b1.msky130_fd_pr__nfet_01v8[w] * @m.xdut.xcore_xch_xch1_xt3b1.msky130_fd_pr__nfet_01v8[m]) * 50e-6 * 1e6
let unit_out_fixed_ua = @m.xdut.xcore_xout_xt1a1.msky130_fd_pr__nfet_01v8[id] / (@m.xdut.xcore_xout_xt1a1.msky130_fd_pr__nfet_01v8[w] * @m.xdut.xcore_xout_xt1a1.msky130_fd_pr__nfet_01v8[m]) * 50e-6 * 1e6
let unit_out_switched_ua = @m.xdut.xcore_xout_xt1b1.msky130_fd_pr__nfet_01v8[id] / (@m.xdut.xcore_xout_xt1b1.msky130_fd_pr__nfet_01v8[w] * @m.xdut.xcore_xout_xt1b1.msky130_fd_pr__nfet_01v8[m]) * 50e-6 * 1e6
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
let drop_in_a = @m.xdut.xcore_xin_xsta.msky130_fd_pr__nfet_01v8_lvt[vds]
let drop_in_b = @m.xdut.xcore_xin_xstb.msky130_fd_pr__nfet_01v8_lvt[vds]
let drop_fb = @m.xdut.xcore_xin_xst2.msky130_fd_pr__nfet_01v8_lvt[vds]
let drop_out = @m.xdut.xcore_xout_xst1.msky130_fd_pr__nfet_01v8_lvt[vds]
let drop_ch_m1 = @m.xdut.xcore_xch_xch1_xst1.msky130_fd_pr__nfet_01v8_lvt[vds]
let drop_ch_m3 = @m.xdut.xcore_xch_xch1_xst3.msky130_fd_pr__nfet_01v8_lvt[vds]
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
let level_in_tail = v(xdut.xcore_xin_sa)
let level_in_out = v(xdut.xcore_i1p)
let level_ch_t = v(xdut.xcore_xch_xch1_ta)
let level_ch_f = v(xdut.xcore_xch_xch1_fa)
let level_ch_x = v(xdut.xcore_xch_xch1_xa)
let level_ch_m1_tail = v(xdut.xcore_xch_xch1_s1)
let level_ch_m3_tail = v(xdut.xcore_xch_xch1_s3)
let level_ch_out = v(xdut.xcore_o1p)
let level_out_tail = v(xdut.xcore_xout_s1)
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
* sources open, so they are judged in the fast mode only. The top is one
* flat drawn cell whose fingers carry the path of their schematic device,
* xcore_xin_xmip for XMIP of the input stage (layout/extract_top.py), and
* the fingers of one device on the same nets are one instance with m.
set lvt_devices = ( xin_xmip xin_xmin xin_xmfp xin_xmfn xch_xch1_xm1a xch_xch1_xm1b xch_xch1_xm3a xch_xch1_xm3b xch_xch1_xm5a xch_xch1_xm5b xch_xch2_xm1a xch_xch2_xm1b xch_xch2_xm3a xch_xch2_xm3b xch_xch2_xm5a xch_xch2_xm5b xch_xch3_xm1a xch_xch3_xm1b xch_xch3_xm3a xch_xch3_xm3b xch_xch3_xm5a xch_xch3_xm5b xout_xmop xout_xmon )
set fixed_units = ( xbias_xmb xin_xt1an1 xin_xt1bn1 xin_xt2n1 xch_xch1_xt1a1 xch_xch1_xt3a1 xch_xch2_xt1a1 xch_xch2_xt3a1 xch_xch3_xt1a1 xch_xch3_xt3a1 xout_xt1a1 )
set switched_units = ( xin_xt1as1 xin_xt1bs1 xin_xt2s1 xch_xch1_xt1b1 xch_xch1_xt3b1 xch_xch2_xt1b1 xch_xch2_xt3b1 xch_xch3_xt1b1 xch_xch3_xt3b1 xout_xt1b1 )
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
    set pvds = "@m.xdut.xcore_{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds]"
    set pvdsat = "@m.xdut.xcore_{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat]"
    let margin = $pvds - $pvdsat
    if margin < sat_margin
      let sat_margin = margin
      set worst = $dev
    end
  end
  foreach dev $std_devices
    set pvds = "@m.xdut.xcore_{$dev}.msky130_fd_pr__nfet_01v8[vds]"
    set pvdsat = "@m.xdut.xcore_{$dev}.msky130_fd_pr__nfet_01v8[vdsat]"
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
