* ----------------------------------------------------------------------------
* line_driver.spice: CML pre-driver and 50 ohm line driver
* ----------------------------------------------------------------------------
.subckt line_driver INP INN DOUTP DOUTN SPEED DRVEN NB VDD VSS

* ----------------------------------------------------------------------------
* Pre-driver
* ----------------------------------------------------------------------------
* qp follows INP and drives the main device on DOUTN, so DOUTP is in phase
* with INP

* 6 um: 7.2 to 8.0 fF a side onto OUTP/OUTN, driven differentially, with the
* tail's 0.26 mA fast; wide enough that the slow mode's smallest input,
* 0.48 Vppd at ss_hot_lowrc, still swings qp/qn past what the main pair needs
XMPP qn INP sp VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPN qp INN sp VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* 1.6 kohm (277.9 + 230.3 l at w = 1.41): 0.26 mA slow gives 0.42 V a side,
* enough to switch the main pair fully at ss_hot; fast it is 0.84 V, and
* with the main pair's 200 fF of gate the edge's time constant is 0.35 ns;
* the fast eye keeps its jitter within 0.07 UI
XRPP VDD qp VSS sky130_fd_pr__res_high_po w=1.41 l=5.741
XRPN VDD qn VSS sky130_fd_pr__res_high_po w=1.41 l=5.741

* 3 + 3 units (0.52 mA fast, 0.26 mA slow at tt): the least that holds the
* slow mode's swing; every unit more costs the main tail 0.09 mA of budget
XTPF sp nbd zpf VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 m=3 mult=3
XTPS sp nbds zps1 VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 m=3 mult=3

* Source switches, lvt L=0.15. The fixed half's DRVEN switch is 12.5 um a
* unit, as the other tails' SPEED switches. The SPEED half has a SPEED and a
* DRVEN switch in series, each 25 um a unit, so that each drops half as much
* and the pair as much as one single switch.
XSPF zpf gd VSS VSS sky130_fd_pr__nfet_01v8_lvt W=12.5 L=0.15 nf=1 ad=3.625 as=3.625 pd=25.58 ps=25.58 m=3 mult=3
XSPS zps1 gs zps2 VSS sky130_fd_pr__nfet_01v8_lvt W=12.5 L=0.15 nf=1 ad=3.625 as=3.625 pd=25.58 ps=25.58 m=6 mult=6
XSPD zps2 gd VSS VSS sky130_fd_pr__nfet_01v8_lvt W=12.5 L=0.15 nf=1 ad=3.625 as=3.625 pd=25.58 ps=25.58 m=6 mult=6

* ----------------------------------------------------------------------------
* Main pair and back-terminations
* ----------------------------------------------------------------------------
* 160 um in 20 fingers of 8 um: the pre-driver's 0.42 V switches the slow
* tail fully at ss_hot. L = 0.25, not 0.15: at 0.15 its output conductance
* (6.8 mS a side at ff_cold) left the return loss at -10.1 dB; at 0.25 it
* is -13.5 dB worst
XMDP DOUTN qp sm VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.25 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=20 mult=20
XMDN DOUTP qn sm VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.25 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=20 mult=20

* 50 ohm a side: four 200 ohm pieces (73 + 56.5 l at w = 5.73) in parallel,
* interdigitated with the other side's
XRBP1 VDD DOUTP VSS sky130_fd_pr__res_high_po w=5.73 l=2.25
XRBP2 VDD DOUTP VSS sky130_fd_pr__res_high_po w=5.73 l=2.25
XRBP3 VDD DOUTP VSS sky130_fd_pr__res_high_po w=5.73 l=2.25
XRBP4 VDD DOUTP VSS sky130_fd_pr__res_high_po w=5.73 l=2.25
XRBN1 VDD DOUTN VSS sky130_fd_pr__res_high_po w=5.73 l=2.25
XRBN2 VDD DOUTN VSS sky130_fd_pr__res_high_po w=5.73 l=2.25
XRBN3 VDD DOUTN VSS sky130_fd_pr__res_high_po w=5.73 l=2.25
XRBN4 VDD DOUTN VSS sky130_fd_pr__res_high_po w=5.73 l=2.25

* 49 + 49 units (4.31 mA slow, 8.34 mA fast at tt, idle). The far-end
* swing is least at ss_hot, 0.9 of tt: IREF falls 14 % with the high
* resistors while the back-terminations' rise counts only against the far
* end's ideal 50 ohm. 49 holds 215 mVppd slow there, 7 % over 200.
XTMF sm nbd zmf VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 m=49 mult=49
XTMS sm nbds zms1 VSS sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 m=49 mult=49

* source switches as the pre-driver's: 12.5 um a unit alone, 25 um a unit
* for each of the series pair
XSMF zmf gd VSS VSS sky130_fd_pr__nfet_01v8_lvt W=12.5 L=0.15 nf=1 ad=3.625 as=3.625 pd=25.58 ps=25.58 m=49 mult=49
XSMS zms1 gs zms2 VSS sky130_fd_pr__nfet_01v8_lvt W=12.5 L=0.15 nf=1 ad=3.625 as=3.625 pd=25.58 ps=25.58 m=98 mult=98
XSMD zms2 gd VSS VSS sky130_fd_pr__nfet_01v8_lvt W=12.5 L=0.15 nf=1 ad=3.625 as=3.625 pd=25.58 ps=25.58 m=98 mult=98

* ----------------------------------------------------------------------------
* Gate branches and switch gate lines
* ----------------------------------------------------------------------------
* 7.5 kohm (962 + 995 l at w = 0.35) for each of the 52-unit branches
* (about 13 pF of gate): after a DRVEN rise the main tail is within 1 % in
* 0.43 to 0.54 us fast and 0.27 to 0.42 us slow; 5 kohm gained 0.14 us for
* a master-line step a third larger
XRBD NB nbd VSS sky130_fd_pr__res_high_po w=0.35 l=6.571
XRBDS NB nbds VSS sky130_fd_pr__res_high_po w=0.35 l=6.571

* 1.0 pF (2 fF/um2, 22.21 um a side) from each switch gate line to its
* branch: a switch edge of 1.8 V puts back about 1.8 pC of the 2.6 pC the
* 52 units' gates take when they turn on, and takes it again when they turn
* off. The branch's kick falls from -190 mV to -75 mV at tt and the master
* line's step on a SPEED edge from 21 mV to 7.8 mV, what the amplifier had
* without the driver (8.5 mV); 1.5 pF overshot, the SPEED half then
* carrying 2.6 times its current for 50 ns
XCCD gd nbd sky130_fd_pr__cap_mim_m3_1 w=22.211 l=22.211
XCCS gs nbds sky130_fd_pr__cap_mim_m3_1 w=22.211 l=22.211

* 2 kohm each: the switches' gates (2 to 3 pF) and the capacitors above move
* together, in about 6 ns, so the capacitors' charge meets the units'
* within the branches' time; the pins see a resistive load
XRGD DRVEN gd VSS sky130_fd_pr__res_high_po w=0.35 l=1.043
XRGS SPEED gs VSS sky130_fd_pr__res_high_po w=0.35 l=1.043
.ends line_driver
