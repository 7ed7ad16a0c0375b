* op: saturation margin of every amplifying and bias device, tail currents
.include ../cells/aarhop_core.spice
.include ../cells/aarhop.spice
.include fixture.spice

XDUT inp inn outp outn speed iref vdd 0 aarhop

VINP sp 0 0.9
VINN sn 0 0.9

.control
set num_threads=1
op

* ----------------------------------------------------------------------------
* Tail currents
* ----------------------------------------------------------------------------
* each tail is n units on NB plus n units on the switched line NBS; in the
* drawn chain a unit is four fingers of 12.5 um
let tail_in_ua = 8 * (@m.xdut.xcore.xin.xt1an1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xin.xt1as1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xin.xt1bn1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xin.xt1bs1.msky130_fd_pr__nfet_01v8[id]) * 1e6
let tail_fb_ua = 2 * (@m.xdut.xcore.xin.xt2n1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xin.xt2s1.msky130_fd_pr__nfet_01v8[id]) * 1e6
let tail_ch1_m1_ua = 20 * (@m.xdut.xcore.xch.xxch1_t1n_1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xch.xxch1_t1s_1.msky130_fd_pr__nfet_01v8[id]) * 1e6
let tail_ch1_m3_ua = 36 * (@m.xdut.xcore.xch.xxch1_t3n_1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xch.xxch1_t3s_1.msky130_fd_pr__nfet_01v8[id]) * 1e6
let tail_ch2_m1_ua = 20 * (@m.xdut.xcore.xch.xxch2_t1n_1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xch.xxch2_t1s_1.msky130_fd_pr__nfet_01v8[id]) * 1e6
let tail_ch2_m3_ua = 36 * (@m.xdut.xcore.xch.xxch2_t3n_1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xch.xxch2_t3s_1.msky130_fd_pr__nfet_01v8[id]) * 1e6
let tail_ch3_m1_ua = 20 * (@m.xdut.xcore.xch.xxch3_t1n_1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xch.xxch3_t1s_1.msky130_fd_pr__nfet_01v8[id]) * 1e6
let tail_ch3_m3_ua = 36 * (@m.xdut.xcore.xch.xxch3_t3n_1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xch.xxch3_t3s_1.msky130_fd_pr__nfet_01v8[id]) * 1e6
let tail_out_ua = 8 * (@m.xdut.xcore.xout.xt1a1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xout.xt1b1.msky130_fd_pr__nfet_01v8[id]) * 1e6
echo "tail_in_ua = $&tail_in_ua"
echo "tail_fb_ua = $&tail_fb_ua"
echo "tail_ch1_m1_ua = $&tail_ch1_m1_ua"
echo "tail_ch1_m3_ua = $&tail_ch1_m3_ua"
echo "tail_ch2_m1_ua = $&tail_ch2_m1_ua"
echo "tail_ch2_m3_ua = $&tail_ch2_m3_ua"
echo "tail_ch3_m1_ua = $&tail_ch3_m1_ua"
echo "tail_ch3_m3_ua = $&tail_ch3_m3_ua"
echo "tail_out_ua = $&tail_out_ua"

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
let level_ch_out = v(xdut.xcore.xch.o1p)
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
* The speed switches xbias.xsp and xbias.xsk and the Rf1 switches of the
* chain are left out: they work in triode or cut off by design. The chain is
* the extracted one, whose devices are named by role (layout/extract.py), and
* its first finger stands for every finger on the same nets.
set lvt_devices = ( xin.xmip xin.xmin xin.xmfp xin.xmfn xch.xxch1_m1a_1 xch.xxch1_m1b_1 xch.xxch1_m3a_1 xch.xxch1_m3b_1 xch.xxch1_m5a_1 xch.xxch1_m5b_1 xch.xxch2_m1a_1 xch.xxch2_m1b_1 xch.xxch2_m3a_1 xch.xxch2_m3b_1 xch.xxch2_m5a_1 xch.xxch2_m5b_1 xch.xxch3_m1a_1 xch.xxch3_m1b_1 xch.xxch3_m3a_1 xch.xxch3_m3b_1 xch.xxch3_m5a_1 xch.xxch3_m5b_1 xout.xmop xout.xmon )
set std_devices = ( xbias.xmb xin.xt1an1 xin.xt1as1 xin.xt1bn1 xin.xt1bs1 xin.xt2n1 xin.xt2s1 xch.xxch1_t1n_1 xch.xxch1_t1s_1 xch.xxch1_t3n_1 xch.xxch1_t3s_1 xch.xxch2_t1n_1 xch.xxch2_t1s_1 xch.xxch2_t3n_1 xch.xxch2_t3s_1 xch.xxch3_t1n_1 xch.xxch3_t1s_1 xch.xxch3_t3n_1 xch.xxch3_t3s_1 xout.xt1a1 xout.xt1b1 )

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
