* drive: line driver's return loss, input capacitance, tails and headroom
.include ../cells/aarhop_core.spice
.include ../cells/aarhop.spice
.include fixture.spice
* the drawn driver's own extraction, for the copy below (make extract)
.include ../build/extracted/line_driver.own.spice

XDUT inp inn outp outn doutp doutn rssi speed drven iref vdd 0 aarhop

* the amplifier's input idle
VINP sp 0 0.9
VINN sn 0 0.9

* ----------------------------------------------------------------------------
* Return loss: a differential AC current into DOUTP and out of DOUTN
* ----------------------------------------------------------------------------
* The lines end in 50 ohm to VDD, so each presents exactly 50 ohm at the
* driver at every frequency; the driver's own admittance is what remains.
IRL doutn doutp dc 0 ac 1

* ----------------------------------------------------------------------------
* Input capacitance: a copy of the driver on the same master line
* ----------------------------------------------------------------------------
* Driven at the amplifier's output level (set after the operating point)
* with 1 V differential AC, its outputs on 50 ohm to VDD, the lines' input
* impedance. The copy draws no DC current from the master line, and a
* differential drive moves none of its common nodes, so it leaves the
* amplifier's operating point and the return loss as they are. The top is
* one flat cell, so the copy is the drawn driver's own extraction.
VCP cinp 0 dc 1.5 ac 0.5
VCN cinn 0 dc 1.5 ac 0.5 180
XCOPY cinp cinn cdp cdn speed drven iref vdd 0 line_driver
RCP cdp vdd 50
RCN cdn vdd 50

.control
set num_threads=1
op

* ----------------------------------------------------------------------------
* Tail currents
* ----------------------------------------------------------------------------
* real currents of each tail half, fixed halves on NBD, SPEED halves on NBDS
let tail_main_fixed_ma = @m.xdut.xcore_xdrv_xtmf.msky130_fd_pr__nfet_01v8[id] * 1e3
let tail_main_speed_ma = @m.xdut.xcore_xdrv_xtms.msky130_fd_pr__nfet_01v8[id] * 1e3
let tail_pre_fixed_ma = @m.xdut.xcore_xdrv_xtpf.msky130_fd_pr__nfet_01v8[id] * 1e3
let tail_pre_speed_ma = @m.xdut.xcore_xdrv_xtps.msky130_fd_pr__nfet_01v8[id] * 1e3
let driver_ma = tail_main_fixed_ma + tail_main_speed_ma + tail_pre_fixed_ma + tail_pre_speed_ma
echo "tail_main_fixed_ma = $&tail_main_fixed_ma"
echo "tail_main_speed_ma = $&tail_main_speed_ma"
echo "tail_pre_fixed_ma = $&tail_pre_fixed_ma"
echo "tail_pre_speed_ma = $&tail_pre_speed_ma"
echo "driver_ma = $&driver_ma"

* one main-tail unit against the master, and the DRVEN switch's drop
let unit_main_ua = @m.xdut.xcore_xdrv_xtmf.msky130_fd_pr__nfet_01v8[id] / (@m.xdut.xcore_xdrv_xtmf.msky130_fd_pr__nfet_01v8[w] * @m.xdut.xcore_xdrv_xtmf.msky130_fd_pr__nfet_01v8[m]) * 50e-6 * 1e6
let iref_ua = i(vsense) * 1e6
let switch_drop_main_mv = v(xdut.xcore_xdrv_zmf) * 1e3
echo "unit_main_ua = $&unit_main_ua"
echo "iref_ua = $&iref_ua"
echo "switch_drop_main_mv = $&switch_drop_main_mv"

* the copy's inputs at the amplifier's output level
let cm_p = v(outp)
let cm_n = v(outn)
alter vcp dc = $&cm_p
alter vcn dc = $&cm_n

* ----------------------------------------------------------------------------
* Saturation margin, vds - vdsat
* ----------------------------------------------------------------------------
* The source switches work in triode by design and are left out. With SPEED
* low the SPEED halves are off with their sources open, and with DRVEN low
* every tail is, so those are not judged.
set driver_on = 0
if v(drven) > 0.5
  set driver_on = 1
end
if $driver_on = 1
  set lvt_devices = ( xmpp xmpn xmdp xmdn )
  if v(speed) > 0.5
    set std_devices = ( xtpf xtmf xtps xtms )
  else
    set std_devices = ( xtpf xtmf )
  end
  let sat_margin = 10
  set worst = none
  foreach dev $lvt_devices
    let margin = @m.xdut.xcore_xdrv_{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xcore_xdrv_{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    if margin < sat_margin
      let sat_margin = margin
      set worst = $dev
    end
  end
  foreach dev $std_devices
    let margin = @m.xdut.xcore_xdrv_{$dev}.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore_xdrv_{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
    if margin < sat_margin
      let sat_margin = margin
      set worst = $dev
    end
  end
  let sat_margin_mv = sat_margin * 1e3
  echo "least margin at xdrv.$worst"
  echo "sat_margin_mv = $&sat_margin_mv"
end

* ----------------------------------------------------------------------------
* AC
* ----------------------------------------------------------------------------
ac lin 96 50meg 1g

* the copy's input admittance, one side, with the pair driven differentially
let yin = -i(vcp) / 0.5
let cin = imag(yin) / (2 * pi * frequency)
let cin_ff = cin[length(cin) - 1] * 1e15
echo "cin_ff = $&cin_ff"

* the driver's differential admittance, the lines' 100 ohm taken away
if $driver_on = 1
  let ztot = v(doutp) - v(doutn)
  let ydrv = 1 / ztot - 1 / 100
  let gamma = (1 - 100 * ydrv) / (1 + 100 * ydrv)
  let rl = db(gamma)
  let rl_worst_db = vecmax(rl)
  echo "rl_worst_db = $&rl_worst_db"
end
.endc
.end
