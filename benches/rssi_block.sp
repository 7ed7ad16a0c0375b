* rssi_block: indicator alone, reading with every tap at 400 mVppd
.include ../cells/rssi.spice
.include ../cells/rectifier.spice

XDUT t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n rssi nb vdd 0 rssi

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------
* IREF as the fixture makes it, 0.6 V over the reference resistor, into a
* master unit of the bias block's size
VDD vdd 0 {vdd}
VREF rref 0 0.6
XRREF rref rsense 0 sky130_fd_pr__res_high_po w=1.41 l=26.085
VSENSE rsense 0 0
FREF 0 nb VSENSE 1
XMB nb nb 0 0 sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58

* ----------------------------------------------------------------------------
* Taps
* ----------------------------------------------------------------------------
* Each tap is driven as a limiting stage drives it: 0.6 V below VDD, through
* the 780 ohm of a Cherry-Hooper stage's R1 and R2 a side. The sine starts at
* a zero crossing, so the coupled taps' gates start at their midpoints.
.param freq = 300meg
.param amp = 0.4
BCM cm 0 v = v(vdd) - 0.6
VSP sp cm sin(0 {amp/4} {freq})
VSN sn cm sin(0 {-amp/4} {freq})
RT0P sp t0p 780
RT0N sn t0n 780
RT1P sp t1p 780
RT1N sn t1n 780
RT2P sp t2p 780
RT2N sn t2n 780
RT3P sp t3p 780
RT3N sn t3n 780
RT4P sp t4p 780
RT4N sn t4n 780

* the period as a node, for the control block
VPERIOD period_node 0 {1/freq}

.tran 50p {36/freq}

.control
set num_threads=1
save rssi vdd period_node
run

* ----------------------------------------------------------------------------
* Reading
* ----------------------------------------------------------------------------
* VDD - V(RSSI) at the start and over the last six periods
let period = v(period_node)[0]
let stop = time[length(time) - 1]
let start = stop - 6*period
let reading = v(vdd) - v(rssi)
let reading_idle_mv = reading[0]*1e3
echo "reading_idle_mv = $&reading_idle_mv"
meas tran top_avg avg reading from=$&start to=$&stop
let reading_top_mv = top_avg*1e3
echo "reading_top_mv = $&reading_top_mv"
.endc
.end
