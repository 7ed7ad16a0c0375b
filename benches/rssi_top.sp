* rssi_top: indicator reading and rectifier saturation at 400 mVppd
.include ../cells/aarhop_core.spice
.include ../cells/aarhop.spice
.include fixture.spice

XDUT inp inn outp outn doutp doutn rssi speed drven iref vdd 0 aarhop

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* 400 mVppd from the first zero crossing, held until the filter has settled
.param freq = 300meg
.param amp = 0.4
VCM cm 0 0.9
VSP sp cm sin(0 {amp/4} {freq})
VSN sn cm sin(0 {-amp/4} {freq})

.tran 50p {36/freq}

* the period as a node, for the control block
VPERIOD period_node 0 {1/freq}

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Rectifier devices
* ----------------------------------------------------------------------------
set rectifiers = ( xrec0 xrec1 xrec2 xrec3 xrec4 )
set devices = ( xma1 xma2 xmb1 xmb2 xta xtb )
save rssi vdd period_node
foreach rec $rectifiers
  foreach dev $devices
    save @m.xdut.xcore_xssi_{$rec}_{$dev}.msky130_fd_pr__nfet_01v8[vds]
    save @m.xdut.xcore_xssi_{$rec}_{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
    save @m.xdut.xcore_xssi_{$rec}_{$dev}.msky130_fd_pr__nfet_01v8[id]
  end
end
run

* ----------------------------------------------------------------------------
* Reading
* ----------------------------------------------------------------------------
* averaged over the last six periods
let period = v(period_node)[0]
let stop = time[length(time) - 1]
let start = stop - 6*period
let reading = v(vdd) - v(rssi)
meas tran top_avg avg reading from=$&start to=$&stop
let reading_top_mv = top_avg*1e3
echo "reading_top_mv = $&reading_top_mv"

* ----------------------------------------------------------------------------
* Saturation margin, vds - vdsat
* ----------------------------------------------------------------------------
* Over the same six periods. A device counts while it carries at least a
* tenth of a microampere, a twenty-fifth of its tail; below that its margin
* is lifted out of the minimum.
let sat_margin = 10
set worst = none
foreach rec $rectifiers
  foreach dev $devices
    set pvds = "@m.xdut.xcore_xssi_{$rec}_{$dev}.msky130_fd_pr__nfet_01v8[vds]"
    set pvdsat = "@m.xdut.xcore_xssi_{$rec}_{$dev}.msky130_fd_pr__nfet_01v8[vdsat]"
    set pid = "@m.xdut.xcore_xssi_{$rec}_{$dev}.msky130_fd_pr__nfet_01v8[id]"
    let margin_wave = $pvds - $pvdsat + 10*(abs($pid) lt 1e-7)
    meas tran margin min margin_wave from=$&start to=$&stop
    if margin < sat_margin
      let sat_margin = margin
      set worst = {$rec}.{$dev}
    end
  end
end
let sat_margin_mv = sat_margin*1e3
echo "least margin at $worst"
echo "sat_margin_mv = $&sat_margin_mv"
.endc
.end
