Aarhop datasheet
================

1. Description
--------------

Aarhop is a DC-coupled limiting post-amplifier for the receive lane of a
SKY130 optical link. It takes the differential output of a transimpedance
stage and drives a CML sampler at 1.25 Gb/s, or at 622 Mb/s on half the
current. The gain stages are three NMOS-only modified Cherry-Hooper stages
with source-follower feedback (Holdenried, Lynch and Haslett, Modified CMOS
Cherry-Hooper Amplifiers with Source Follower Feedback in 0.35 um Technology,
section 2), between a degenerated input pair, with a capacitor across its
degeneration that holds the fast-mode bandwidth, and an output pair. An RC
low-pass around the chain cancels the offset. Half of every tail is switched
at its sources by SPEED, which may change while data flows. The circuit uses
nfet_01v8, nfet_01v8_lvt, res_high_po and cap_mim_m3_1 only, with no PMOS
and no logic, and every block of the amplifier is drawn (section 12).

A CML line driver behind the output stage carries the data into 50 ohm
lines (section 13), and a signal-strength indicator reads the swing at five
points of the signal path (section 14). Both are simulated as their
schematics; they are not drawn yet.

::

   INP/INN --> input stage --> CH1 --> CH2 --> CH3 --+--> output stage --> OUTP/OUTN
                   ^ feedback pair                  |
                   +---- RC low-pass, 1 Mohm, 7.5 pF <--+     offset loop
   OUTP/OUTN --> pre-driver --> line driver --> DOUTP/DOUTN (50 ohm lines, DRVEN)
   input stage, CH1, CH2, CH3, output stage --> five rectifiers --> RSSI
   IREF --> bias master --> every tail; SPEED low opens the sources of half of each tail

2. Ports
--------

The ports of the top cell ``aarhop`` are listed below in netlist order.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - INP, INN
     - input
     - common mode 0.85 to 1.0 V, 10 to 400 mVppd
     - data from the transimpedance stage
   * - OUTP, OUTN
     - output
     - common mode VDD - 0.3 V fast, VDD - 0.15 V slow
     - data to the sampler, 50 fF a side
   * - DOUTP, DOUTN
     - output
     - CML, 50 ohm to VDD on chip a side
     - data into 50 ohm lines, in phase with OUTP/OUTN (section 13)
   * - RSSI
     - output
     - VDD - 0.72 V to VDD
     - signal strength; VDD - V(RSSI) rises with the input in dB (section 14)
   * - SPEED
     - input
     - 0 or VDD, may change under data
     - 1 selects 1.25 Gb/s, 0 selects 622 Mb/s (section 8)
   * - DRVEN
     - input
     - 0 or VDD, may change under data
     - 1 turns the line driver on
   * - IREF
     - input
     - 100 uA into a diode near 0.7 V
     - bias reference
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
     -

IREF must track res_high_po so that every I R drop stays fixed over the
resistor corners. The testbench makes it as 0.6 V across 18.5 squares of
res_high_po (w = 1.41 um), copied into IREF.

3. Operating conditions
-----------------------

The supply range is 1.62 to 1.98 V and the temperature range -40 to 85 C.
The source is 100 ohm a side with 100 ps (10 to 90%) edges and the load
50 fF a side. The corners of section 6 are those of the locked limits. The
input range that has been run is 10 to 400 mVppd differential, and the
input common mode 0.85 to 1.0 V (section 7).

4. Sources of the figures
-------------------------

Every figure is marked with its source. The sources and the runs that made
them are listed in the following table.

.. list-table:: Sources
   :header-rows: 1

   * - Mark
     - Netlist
   * - extracted
     - the whole amplifier with every block of the signal path and the bias
       as drawn: Magic's capacitance extraction, plus the isolated wells'
       junctions in the chain (``make extract``), the netlist that every row
       of ``signoff/aarhop.toml`` and ``signoff/crossings.toml`` judges; up
       to run S3 the wire loads between blocks are estimates and, in run
       S3, the line driver and the indicator their schematics; from run S4
       the whole IP is one drawn cell, ``aarhop``, with its own extraction
   * - schematic
     - the whole amplifier with every block from its schematic, with
       estimated wire loads and well junctions
   * - model
     - the Verilog-A model of section 9, fitted at each corner to the
       extracted netlist, or the half-circuit module of section 10

.. list-table:: Runs
   :header-rows: 1

   * - Run
     - Command
   * - S4
     - ``.ci/run`` (``make test``) on a clean clone with an empty HOME at
       commit 715aea4, 2026-12-23, the whole IP drawn and judged on the
       top's own extraction: SIGNOFF PASS on every configuration but
       ``aarhop`` and ``crossings``, which are SIGNOFF OPEN with only their
       pending rows failing; 860 s wall
   * - S3
     - ``signoff run signoff/aarhop.toml`` at commit 4a80323, 2026-12-23,
       with the line driver and the indicator: every row met but the two
       PRBS rows of the indicator (section 14); the model rows were not run
   * - S2
     - ``make test`` in CI (``.ci/run``) on a clean clone at commit def8ba4,
       2026-12-23: ``signoff run`` on every configuration in ``signoff/``,
       SIGNOFF PASS on all seven
   * - S1
     - ``make signoff`` at commit 8455afe, with only the chain drawn and half
       of each tail switched at its gate
   * - S0
     - ``signoff run signoff/aarhop.toml`` at commit 7c87495, before the
       chain was drawn

5. Typical performance
----------------------

The figures at tt (1.8 V, 27 C) are given in the following table, from run
S4 with DRVEN high (the whole IP drawn, the top's own extraction; the model
fitted to it).

.. list-table:: Typical performance
   :header-rows: 1

   * - Parameter
     - 1.25 Gb/s
     - 622 Mb/s
     - Limit
     - Source
   * - Differential gain (dB)
     - 48.2
     - 40.4
     - 30 min
     - extracted
   * - Upper -3 dB frequency (MHz)
     - 1648
     - 1126
     - 1000 / 450 min
     - extracted
   * - Upper -3 dB frequency (MHz)
     - 1671
     - 1137
     - within 10% of extracted
     - model
   * - Lower -3 dB frequency (kHz)
     - 237
     - 119
     - 1000 max
     - extracted
   * - Peaking (dB)
     - 0.058
     - 0.083
     - 1 max
     - extracted
   * - Offset-loop phase margin (deg)
     - 91.7
     - 94.6
     - 60 min
     - extracted
   * - Offset-loop gain T0
     - 23.6
     - 11.5
     -
     - extracted
   * - Output swing, 10 mVppd PRBS7 (mVppd)
     - 1167
     - 603
     - 300 min
     - extracted
   * - Vertical eye opening (%)
     - 97.3
     - 99.2
     - 70 min
     - extracted
   * - Peak-to-peak jitter, PRBS7 (UI)
     - 0.003
     - 0.003
     - 0.2 max
     - extracted
   * - Peak-to-peak jitter, PRBS 2^11-1 (UI)
     - 0.010
     - 0.007
     - 0.15 max (stretch)
     - model
   * - Bit errors over one PRBS7 period
     - 0
     - 0
     - 0
     - extracted
   * - Input-referred noise, 10 kHz to 1 GHz (uVrms)
     - 148
     - 163
     - 300 max
     - extracted
   * - Offset, mean +/- 3 sigma, 30 samples (mV)
     - -0.49 to 0.51
     - -0.87 to 0.91
     - +/-3 max
     - extracted
   * - Supply current (mA)
     - 20.5
     - 10.9
     - 25 / 12 max
     - extracted

With DRVEN low the supply current at tt is 11.7 mA fast and 6.3 mA slow,
and the upper -3 dB frequency 1660 and 1133 MHz (run S4). In run S3, with
the blocks extracted apart and estimated wire loads, the fast mode reached
1611 MHz at tt; the drawn top's wiring took it to 1427 MHz, and the
capacitor across the input stage's degeneration (Cdeg, design notes,
section 10) brought it to 1648 MHz. The input-referred noise reads 148
uVrms fast against 151 in run S3; what moved it was not traced.

Run S1, with only the chain drawn and the tails switched at their gates,
gave 48.8 / 40.6 dB, 1718 / 1071 MHz, 155 / 172 uVrms and 12.1 / 6.3 mA for
the same rows. The source switches take 8 to 11 % of each switched unit's
current (design notes, section 7), in line with the 0.4 dB and 0.5 mA that
the fast mode lost. The slow-mode bandwidth rose by 8 %, and the input
stage accounts for it: the off half of its pair's tail now keeps its gates
on NBS, which puts the switches' node capacitance across the degeneration
(design notes, section 9). The drawn chain alone, driven by the
input stage and loaded by the output stage and the offset loop, has an
upper -3 dB frequency of 1785 MHz at tt and at least 1272 MHz (ss_hot) over
the corners in the fast mode (run S2, ``signoff/ch_chain.toml``, extracted).

The AC magnitude at tt in both modes is plotted below (``make ac-plot``,
extracted).

.. image:: ac_tt.png

The PRBS7 eyes at tt, 10 mVppd, are plotted below (``make eye``, extracted).

.. image:: eye_tt_fast.png

.. image:: eye_tt_slow.png

6. Performance over corners
---------------------------

The worst figure of each row over the five corners is given in the following
table, from run S4 with DRVEN high (the top's own extraction; the model
fitted to it).

.. list-table:: Worst case over corners, extracted
   :header-rows: 1

   * - Row
     - Worst, fast / slow
     - At
   * - Gain (dB)
     - 43.6 / 35.0
     - ss_hot_lowrc
   * - Upper -3 dB frequency (MHz)
     - 1234 / 824
     - ss_hot
   * - Lower -3 dB frequency (kHz)
     - 300 / 162
     - ss_cold, ff_cold
   * - Peaking (dB)
     - 0.087 / 0.107
     - ss_hot
   * - Offset-loop phase margin (deg)
     - 90.4 / 92.3
     - ss_cold
   * - Output swing (mVppd)
     - 1041 / 466
     - ss_hot_lowrc
   * - Eye opening (%)
     - 96.0 / 98.1
     - ss_hot, ss_cold
   * - Jitter (UI)
     - 0.011 / 0.005
     - ss_cold
   * - Bit errors
     - 0 / 0
     - every corner
   * - Noise (uVrms)
     - 174 / 201
     - ss_hot
   * - Saturation margin (mV)
     - 44 / 104
     - ss_cold
   * - Saturation margin, ss, 1.62 V, -40 C, low resistors (mV)
     - 19 / 84
     - crossing
   * - Saturation margin, ff, 1.62 V, 85 C (mV)
     - 134 / 193
     - crossing
   * - Gain, ff, 1.62 V, 85 C (dB)
     - 40.0 / 31.9
     - crossing
   * - Model against transistors, -3 dB (%)
     - 2.35 / 1.21
     - ss_cold (model)
   * - PRBS 2^11-1 jitter (UI)
     - 0.011 / 0.008
     - ss_cold (model)

The offset-loop gain T0 spans 6.6 (ss_hot_lowrc, slow) to 36.6 (ss_cold,
fast).

The same rows are repeated at five supply, temperature and passive
crossings outside the locked corners (``signoff/crossings.toml``), and the
eye, noise and offset rows at the first two. The figures are given in the
following table, fast / slow, from run S4 (the top's own extraction).
Every one meets its row.

.. list-table:: Crossings, extracted
   :header-rows: 1

   * - Figure
     - ff, 1.62 V, 85 C
     - ss, 1.98 V, -40 C, high R, low C
     - ff, 1.98 V, 85 C
     - tt, high R and C
     - tt, low R and C
   * - Gain (dB)
     - 40.0 / 31.9
     - 54.1 / 47.3
     - 41.6 / 33.5
     - 50.0 / 41.8
     - 45.9 / 38.6
   * - Upper -3 dB frequency (MHz)
     - 1613 / 1101
     - 1764 / 1228
     - 1693 / 1135
     - 1516 / 1012
     - 1834 / 1286
   * - Lower -3 dB frequency (kHz)
     - 132 / 66
     - 446 / 249
     - 155 / 77
     - 223 / 107
     - 247 / 133
   * - Offset-loop phase margin (deg)
     - 95.4 / 102.0
     - 90.1 / 91.7
     - 94.5 / 100.1
     - 91.1 / 93.9
     - 92.6 / 95.7
   * - Saturation margin (mV)
     - 134 / 193
     - 77 / 119
     - 155 / 214
     - 121 / 170
     - 94 / 146
   * - Output swing, 10 mVppd PRBS7 (mVppd)
     - 871 / 362
     - 1241 / 642
     -
     -
     -
   * - Eye opening (%)
     - 99.5 / 99.1
     - 97.0 / 98.0
     -
     -
     -
   * - Jitter (UI)
     - 0.002 / 0.001
     - 0.014 / 0.006
     -
     -
     -
   * - Bit errors
     - 0 / 0
     - 0 / 0
     -
     -
     -
   * - Noise (uVrms)
     - 166 / 194
     - 127 / 134
     -
     -
     -
   * - Offset, mean +/- 3 sigma, 30 samples (mV)
     -
     - -0.25 to 0.26 / -0.42 to 0.44
     -
     -
     -

The least swing of any run is 362 mVppd, in the slow mode at ff, 1.62 V,
85 C, against 300 mVppd. The largest lower cutoff is 446 kHz at the cold,
high-supply crossing, where T0 is largest.

7. Input range
--------------

The largest input that has been run is 400 mVppd. A PRBS7 eye at that level
is kept as a set of project rows (``eye_range`` bench, rows ``range_*``),
run at each of the five corners. The results are given in the following
table, from run S4 (extracted), at tt and as the worst of the five corners.

.. list-table:: PRBS7 at 400 mVppd, first period, run S4
   :header-rows: 1

   * - Figure
     - 1.25 Gb/s, tt
     - 1.25 Gb/s, worst
     - 622 Mb/s, tt
     - 622 Mb/s, worst
     - Limit
   * - Bit errors over one PRBS7 period
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Vertical eye opening (%)
     - 98.6
     - 95.7
     - 98.8
     - 98.6
     - 70 min
   * - Peak-to-peak jitter (UI)
     - 0.086
     - 0.128
     - 0.085
     - 0.122
     - 0.2 max

The jitter is larger than at 10 mVppd because the input stage switches fully
and the offset loop then sees the largest swing at CH3. The jitter is read
over the first PRBS7 period after the start from the operating point, on 63
of its 64 crossings, without the one that ends the run of seven ones. It is
not a settled figure, and later periods, run at 1.25 Gb/s only, read more.

The ``op`` bench repeats its saturation check with the input common mode at
0.85 V and 1.0 V, at every corner and in both modes (rows ``cm_low_*`` and
``cm_high_*``), and at ss, 1.62 V, -40 C with low resistors for the low end.
The least margins are given in the following table, from run S2
(extracted).

.. list-table:: Least saturation margin over the input common-mode range (mV)
   :header-rows: 1

   * - Common mode
     - Five corners, fast / slow
     - ss, 1.62 V, -40 C, low resistors, fast / slow
   * - 0.85 V
     - 6.3 / 55.5 (ss_hot_lowrc)
     - 4.8 / 43.7
   * - 0.9 V
     - 44.1 (ss_hot_lowrc) / 96.8 (ss_hot_lowrc)
     - 19.2 / 84.3
   * - 1.0 V
     - 44.4 (ss_cold) / 129.0 (ss_cold)
     - 19.3 / 102.2

The figures at corners that no row names, and at 1.0 V on the crossing,
are printed by the same bench in run S2 and judged by no row. The
fast-mode margins at 0.85 V fell from 9.5 and 12.1 mV in run S1, partly to
the source switches' drops of 3 to 6 mV. The
input-stage tail sets the low end. At 0.8 V it leaves saturation at
ss_cold (-3.2 mV) and at ss, -40 C with low resistors (-18.6 mV) in the
fast mode, from the ``op`` deck run once by hand at those corners on the
first cut, so the stated range is 0.85 to 1.0 V. Above 1.0 V was not run.

8. Speed change
---------------

SPEED may change while data flows. Half of every tail has its sources on a
net of its own, which an lvt switch with its gate on SPEED joins to VSS, and
the switched halves' gates sit on NBS, fed from the master line through
20 kohm (design notes, section 7). The master line therefore keeps its level
to within 9 mV, and the fixed halves carry at least the slow mode's swing
while the switched halves turn on or off.

A change under data is run at tt and ss_cold with 10 mVppd PRBS7 at
622 Mb/s, which both modes pass, and SPEED driven through 1 kohm with a 1 ns
edge (``speed`` bench, rows ``speed_*``). The run starts in the fast mode,
changes to the slow mode after 1200 bits and back after 1900 more, and ends
1900 bits later. Times are measured from the midpoint of the SPEED edge. The
swing is read bit by bit as twice the level at the eye centre, and each
settled value is the mean at the eye centres over the last two PRBS7
periods before the next change. The figures are given in the following
table, from run S2 (extracted), each with the limit of its row where it has
one.

.. list-table:: SPEED change under data, extracted
   :header-rows: 1

   * - Parameter
     - To 622 Mb/s, tt / ss_cold
     - To 1.25 Gb/s, tt / ss_cold
     - Limit
   * - Bits decided wrongly
     - 0 / 0
     - 0 / 0
     - 0
   * - Swing within 10 % of its settled value (ns)
     - 128 / 11
     - 623 / 694
     - 1000 max
   * - Smallest bit, share of the settled slow swing (%)
     - 98.1 / 97.3
     - 89.9 / 94.2
     - 80 min
   * - Settled swing, before and after (mVppd)
     - 1142 and 619 / 1134 and 621
     - 619 and 1142 / 621 and 1134
     -
   * - fbp and fbn within 2 mV of their settled values (ns)
     - 532 / 619
     - 1790 / 1994
     -
   * - Output common mode beyond its two settled levels (mV)
     - 3.2 / 4.3
     - 12.0 / 9.5
     -
   * - Step of the master line, either edge (mV)
     - 8.9 / 7.6
     - 8.9 / 7.6
     -
   * - Step of NBS, either edge (mV)
     - 263 / 155
     - 263 / 155
     -

In the change to 622 Mb/s the switched halves stop and the swing falls to
the slow level within 130 ns. In the change to 1.25 Gb/s the switched
units' gate charge pulls NBS down, and the swing grows to the fast level as
NBS recovers through its resistor, while the fixed halves keep every bit
above 89.9 % of the slow swing. The output common mode and the offset loop's filtered nodes follow
CH3's common mode between its two levels over 1 to 2 us, and the loop's
differential state moves by less than 0.5 mV. The run at tt is shown below
(``make speed-plot``, extracted).

.. image:: speed_toggle_tt.png

9. Behavioural model
--------------------

``model/aarhop.va`` is a Verilog-A model of the whole amplifier (module
``aarhop_va``), compiled by OpenVAF into ``build/model/aarhop.osdi``
(``make model``) and loaded in ngspice with ``pre_osdi``. It is differential
in and out. Each of the five stages is a tanh limiter, with the stage's
small-signal gain and output level, followed by a second-order section of
unity gain whose two states are internal nodes written with ``ddt``. The
input and output stages are second-order sections too, and a Q below 0.5
stands for two real poles. Ahead of its limiter the input stage adds the
zero of the capacitor across its degeneration, x + tz x', so that its
section is gain (1 + s tz) / (1 + s / (w0 Q) + s^2 / w0^2). The offset loop is an internal low-pass node on
CH3's output, subtracted at the input so that the loop gain is T0. The model
has no SPEED or IREF pin, because each mode at each corner has its own
parameter set. Its ports are listed in the following table.

.. list-table:: Model ports
   :header-rows: 1

   * - Port
     - Function
   * - inp, inn
     - differential input, no current drawn
   * - outp, outn
     - voltage outputs at VDD - out_drop plus or minus half the output
   * - vdd, vss
     - reference of the output common mode

Every parameter is set from a fit at each corner and mode by the ``model``
bench of ``signoff/aarhop.toml``, on the netlist that the rows judge. The
whole amplifier's AC with the loop closed is probed at the input-stage
output (i1), the chain's inner nets (o1, o2), CH3's output (c3) and OUTP -
OUTN. Each stage's transfer is the ratio of successive probes, the input
stage's taken over the source, so the 100 ohm source and the 50 fF load sit
inside the input and output sections. The parameters are listed in the
following table.

.. list-table:: Model parameters and their fits
   :header-rows: 1

   * - Parameter
     - Fit
   * - gain_X, f0_X, q_X (X is in, ch1, ch2, ch3 or out)
     - least squares on the relative complex error of the stage's transfer
       from 20 MHz to twice the whole amplifier's -3 dB frequency
   * - tz_in
     - fitted with gain_in, f0_in and q_in, as the numerator's time
       constant
   * - limit_X
     - least squares of limit tanh(gain x / limit) against a DC sweep of the
       source to +/-0.8 V differential, with the loop opened for the
       difference only
   * - loop_gain, loop_fc
     - T0 and the RC corner, from the input stage's transfer below 10 MHz
       over its fitted section
   * - out_drop
     - VDD less the output common mode at the operating point

The model's AC and its PRBS 2^11-1 eye (10 mVppd, 125 ps edges, starting
from zero differential input) are then simulated with the fitted
parameters. The results at each corner are given in the following table,
from the ``model`` bench of run S2 (model, fitted to the extracted
netlist; the transistor column is extracted). The 10 % limit of the rows
``model_bw_fast`` and ``model_bw_slow`` is met at every corner, and so is
the 0.15 UI stretch limit on jitter.

.. list-table:: Model against the transistors, fast / slow
   :header-rows: 1

   * - Corner
     - Transistors, -3 dB (MHz)
     - Model, -3 dB (MHz)
     - Error (%)
     - Model lower cutoff (kHz)
     - PRBS11 jitter (UI)
     - PRBS11 swing (mVppd)
   * - tt
     - 1685 / 1159
     - 1692 / 1144
     - 0.41 / 1.28
     - 244 / 124
     - 0.010 / 0.007
     - 1150 / 585
   * - ss_cold
     - 1746 / 1218
     - 1705 / 1174
     - 2.31 / 3.59
     - 312 / 169
     - 0.011 / 0.008
     - 1149 / 608
   * - ss_hot
     - 1259 / 842
     - 1253 / 828
     - 0.50 / 1.66
     - 182 / 79
     - 0.009 / 0.006
     - 1106 / 528
   * - ss_hot_lowrc
     - 1602 / 1097
     - 1589 / 1075
     - 0.81 / 1.94
     - 200 / 99
     - 0.008 / 0.006
     - 981 / 446
   * - ff_cold
     - 2390 / 1686
     - 2411 / 1683
     - 0.86 / 0.22
     - 265 / 167
     - 0.008 / 0.007
     - 1136 / 608

The fitted figures at tt are given in the following table (model, run S2).

.. list-table:: Fitted stages at tt, fast / slow
   :header-rows: 1

   * - Stage
     - Gain
     - f0 (GHz)
     - Q
     - Output level (mV)
   * - Input stage
     - 2.41 / 2.01
     - 7.68 / 5.24
     - 0.70 / 1.05
     - 1079 / 540
   * - CH1
     - 3.52 / 3.03
     - 4.21 / 2.86
     - 0.57 / 0.54
     - 1220 / 700
   * - CH2
     - 3.52 / 3.04
     - 4.19 / 2.86
     - 0.57 / 0.54
     - 1199 / 696
   * - CH3
     - 3.52 / 3.03
     - 3.97 / 2.68
     - 0.55 / 0.54
     - 1196 / 695
   * - Output stage
     - 2.50 / 1.91
     - 24.1 / 20.2
     - 0.24 / 0.27
     - 594 / 317

The offset loop fits T0 of 23.8 fast and 11.6 slow at tt with a 9.8 kHz RC
corner, in line with T0 from the ``loop`` bench (23.7 and 11.6). The tanh
is softer than the output pair's own limiting, so the model's swing is up to
about 4 % below the transistors' PRBS7 swing (585 against 611 mVppd at tt,
slow). The drawn input stage's section has a higher Q than the schematic
one had (0.70 fast, 1.05 slow, against 0.62 and 0.53 in run S1).
``make model-eye`` plots the typical eyes, from the same bench at tt
(model).

.. image:: model_eye_tt_fast.png

.. image:: model_eye_tt_slow.png

10. Half-circuit module
-----------------------

``aarhop/halfcircuit.py`` evaluates equation (2) of the paper cited in
section 1 in its differential form. The ``halfcircuit`` bench takes the
small-signal values of CH2 from the operating point of the whole amplifier
at tt, on the top's own extraction, and compares the module's -3 dB
frequency with ngspice's AC of that stage, v(o2p, o2n) over v(o1p, o1n).
The results are given in the following table, from run S4 (model against
extracted).

.. list-table:: Half-circuit module against ngspice, CH2 at tt
   :header-rows: 1

   * - Figure
     - 1.25 Gb/s
     - 622 Mb/s
     - Limit
   * - Gain, module / ngspice (dB)
     - 14.2 / 10.9
     - 12.3 / 9.7
     -
   * - -3 dB frequency, module / ngspice (MHz)
     - 2753 / 3081
     - 2039 / 1983
     -
   * - Error of the -3 dB frequency (%)
     - 10.7
     - 2.8
     - 15 max

The fast-mode error was 9.3 % in run S2, with the blocks extracted apart
and estimated wire loads. On the top, CH2's nodes carry their extracted
wiring (o1 and o2 about 10 fF a side, section 10 of the design notes):
ngspice's -3 dB frequency fell from 3304 to 3081 MHz and the module's
from 2997 to 2753 MHz, so the module's shortfall grew from 307 to
328 MHz. A nodal solution of the same operating point, which keeps the
output conductances and F's capacitance, reads 3128 MHz, within 1.5 % of
ngspice (run S4).

Equation (2) leaves out the output conductances and the capacitance at the
follower's source, F, which carries the isolated well's junction. The two
omissions cancel in part. With both taken in, a nodal solution of the same
operating point came within 1.7 and 1.2% of ngspice in run S2 (1.8 and
1.2 % in the design notes, section 6, from run S1), and within 1.5 and
1.0 % in run S4. The module therefore
serves sizing, and the Verilog-A model takes its parameters from the stage
simulations instead.

11. Open items
--------------

The open items are those of ``signoff/pending``, which CI prints. The
400 mVppd eye and the model are not run at the crossings of section 6, nor
are the line driver's and the indicator's own rows. At ff, 1.98 V, 85 C the
slow mode draws 12.69 mA against the 12 mA that the specification gives at
typical. The speed switch changes the Cherry-Hooper stages' Rf1 segment
only, and the stage loads, the input-stage loads and the output-stage loads
stay unswitched, for the reasons given in that list. The indicator reads
PRBS7 at 10 mVppd 3.4 dB (fast) and 4.8 dB (slow) above a sine of the same
peak-to-peak amplitude in run S4, against 2 dB (section 14); three attempts
are recorded in the design notes, section 3.40, and the two rows stay open
with those figures.

The top's wiring took the fast-mode bandwidth below its budget, and the
capacitor across the input stage's degeneration gave it back: the upper
-3 dB frequency is 1648 MHz at tt on the top's extraction, over the
1500 MHz stretch row, and 1234 MHz at ss_hot against the 1000 MHz limit
and the 1150 MHz budget (run S4, tables of sections 5 and 6). The wiring
capacitance of every signal net is tabled in the design notes, section 10.

12. Layout
----------

Each block is drawn by its own script under ``layout/`` (``make layout``)
and is clean in Magic's full rules, the kit's KLayout deck and netgen LVS,
in its own configuration in ``signoff/``. The blocks are listed in the
following table, with the row that each configuration holds on its block
alone, from run S2 (extracted).

.. list-table:: Drawn blocks
   :header-rows: 1

   * - Block
     - Size (um)
     - Row
     - Worst over the five corners
     - Limit
   * - ``input_stage``
     - 70.4 x 65.2
     - -3 dB frequency from the source to the stage's outputs, fast mode
     - 6170 MHz (ss_hot)
     - 3000 MHz min
   * - ``ch_chain``
     - 171.0 x 82.1
     - -3 dB frequency of the three stages, fast mode
     - 1272 MHz (ss_hot)
     - 1000 MHz min
   * - ``output_stage``
     - 58.7 x 41.0
     - -3 dB frequency from CH3's outputs to OUTP/OUTN, fast mode
     - 5018 MHz (ss_hot)
     - 3000 MHz min
   * - ``bias``
     - 28.2 x 19.0
     - copy ratio of one tail unit on NBS
     - 0.918 (ff_cold) to 0.951 (ss_hot)
     - 0.85 to 1.0
   * - ``offset_loop``
     - 98.1 x 74.7
     - differential corner of the filter, both modes
     - 13.04 kHz (ss_hot_lowrc)
     - 20 kHz max

The line driver (177.4 x 73.4 um) and the indicator (165.0 x 36.4 um as
one block) are drawn too, each with a configuration of its own
(``far_swing_fast``, at least 400 mVppd at the far end, worst 447 mVppd at
ss_hot; ``full_scale``, at most 720 mV with every tap at 400 mVppd, worst
448.6 mV at ff_cold; runs of ``signoff run`` on each while drawing).

The whole IP is one drawn cell, ``aarhop``, assembled by
``layout/aarhop.py`` from the blocks' GDS with straps drawn from their pin
labels, and judged by ``signoff/aarhop_top.toml`` (DRC, LVS, its LEF and
the fast-mode bandwidth at tt). It measures 518.9 by 197.4 um, 0.1024 mm2,
against the 0.05 to 0.07 mm2 that the plan aims at: the second row, the
channel of twelve tracks between the rows and the line driver's own VSS
strap along the south edge take the rest. Every row of
``signoff/aarhop.toml`` and ``signoff/crossings.toml`` judges this cell's
own extraction (``make extract``). The top is pictured below (``make
layout-png``), with the signal row along the top, the offset loop and the
indicator's last tap in the row below, and the supply straps in yellow.

.. image:: aarhop_layout.png

.. image:: blocks_layout.png

.. image:: ch_chain_layout.png

13. Line driver
---------------

The line driver takes OUTP/OUTN through a CML pre-driver (a 6 um lvt pair
with 1.6 kohm loads and 3 + 3 tail units) and drives DOUTP/DOUTN from an lvt
pair, 160 um by 0.25 um a side, into 50 ohm res_high_po back-terminations
to VDD. Each side therefore sees 25 ohm with the line's far-end
termination. The main tail is 49 + 49 units, 8.3 mA fast and 4.3 mA slow
at tt. SPEED opens one half of each tail and DRVEN all of it, at the
sources. The fixed halves' gates sit on NBD and the SPEED halves' on NBDS,
each fed from the master line through 7.5 kohm, so a DRVEN or SPEED edge
kicks only the branch that switches. A 1 pF capacitor from each switch's
gate line to its branch returns most of the units' gate charge. The
pre-driver adds 8.6 fF a side to OUTP/OUTN at tt with DRVEN high (run S4)
and 5.4 fF with DRVEN low (run S4).

The testbench load is, per side, a lossless 50 ohm line of 200 ps into
50 ohm to VDD. The figures are given in the following table, from run S4
(the top's own extraction; the ``drive`` bench's driver is the driver's own
extraction), fast / slow.

.. list-table:: Line driver, 10 mVppd PRBS7 at the input
   :header-rows: 1

   * - Figure
     - tt
     - Worst over the five corners
     - Limit
   * - Far-end swing (mVppd)
     - 526 / 241
     - 458 / 215 (ss_hot)
     - 400 / 200 min
   * - Far-end eye opening (%)
     - 95.6 / 95.1
     - 93.2 / 93.2 (ss_hot, ss_cold)
     - 70 min
   * - Far-end jitter (UI)
     - 0.057 / 0.012
     - 0.079 / 0.021 (ss_hot)
     - 0.2 max
   * - Far-end bit errors
     - 0 / 0
     - 0 / 0
     - 0
   * - Return loss, 50 MHz to 1 GHz (dB)
     - -18.2 / -20.3
     - -13.5 / -14.7 (ff_cold)
     - -10 max
   * - Driver current, idle (mA)
     - 8.83 / 4.57
     - 10.8 / 5.6 (ff_cold, most)
     -
   * - Least saturation margin (mV)
     - 461 / 588
     - 302 / 519 (ss_cold)
     - 0 min

With DRVEN low the driver draws 0.89 nA at ff_cold (limit 10 uA). DRVEN
changed under 1.25 Gb/s data at tt loses no bit at OUTP/OUTN; the smallest
bit is 95.9 % of the swing after DRVEN falls and 89.2 % after it rises,
against 80 %, and the master line steps by 15.9 mV. With SPEED changed
under data and DRVEN high, no bit is lost at the far end at tt or ss_cold,
the far-end swing is within 10 % within 178 ns going slow and 206 ns going
fast, and the smallest far-end bit is at least 94.5 % of the slow swing
(rows ``speed_dout_*``, run S4). The supply current at tt is 20.5 mA fast
and 10.9 mA slow with DRVEN high, within 25 and 12 mA.

The far-end eye at tt is plotted below (``make eye``, the top's own
extraction).

.. image:: eye_dout_tt_fast.png

14. Signal-strength indicator
-----------------------------

The indicator reads the swing at five points: the input stage's output, the
outputs of CH1, CH2 and CH3, and the output stage's output. At each, a
full-wave rectifier of two unbalanced nfet_01v8 pairs (1 um and 2 um wide,
each on a tail of IREF / 40) steers more of its tails into RSSI as its
input grows. The five currents add in one res_high_po load of 9.6 times
the reference resistor, filtered by 0.25 pF to VDD. The reading is
VDD - V(RSSI), at most 0.72 V at every resistor corner, because IREF tracks
res_high_po. The CH3 and output-stage taps reach their rectifiers through
1 pF, with the gates returned to the tap's common mode, so the offsets that
the loop leaves there do not read as signal. The indicator does not halve
with SPEED and draws 24 uA. An AC deck run while designing, not a row,
gave 2.8 fF a side on each direct tap and 4.6 fF on the two coupled taps at
tt, 1 GHz.

A 300 MHz sine is stepped from 0.25 to 256 mVppd in 6 dB steps. The range is
the widest run of steps over which the reading stays within 2 dB of its own
straight line (``aarhop.rssi_fit``). The figures are given in the following
table, from run S4 (the top's own extraction), fast / slow.
The intercept is the input, in dB above 1 mVppd, at which the fitted line
reads zero.

.. list-table:: Indicator range over the corners
   :header-rows: 1

   * - Corner
     - Low end (mVppd)
     - Width (dB)
     - Slope (mV/dB)
     - Intercept (dB)
   * - tt
     - 1 / 2
     - 48.2 / 42.1
     - 5.74 / 6.20
     - -43.9 / -33.5
   * - ss_cold
     - 0.5 / 1
     - 54.2 / 48.2
     - 4.45 / 4.61
     - -47.6 / -40.2
   * - ss_hot
     - 1 / 2
     - 48.2 / 42.1
     - 5.36 / 5.68
     - -41.5 / -31.3
   * - ss_hot_lowrc
     - 1 / 4
     - 48.2 / 36.1
     - 5.66 / 6.39
     - -36.9 / -23.9
   * - ff_cold
     - 1 / 2
     - 48.2 / 42.1
     - 6.19 / 6.77
     - -43.9 / -33.9

The limits are a low end of 5 mVppd or below and a width of at least 30 dB.
Over the corners the slope spans 4.45 to 6.77 mV/dB and the intercept
-47.6 to -23.9 dB. The slope and intercept differ between the modes,
because the chain's gain ahead of each tap changes with SPEED. Over 30
mismatch samples at tt, the low end is at most 2.04 mVppd fast and
2.90 mVppd slow at mean plus 3 sigma, and the reading with no input is
241 mV (sigma 26 mV) fast and 239 mV (sigma 25 mV) slow.

At 400 mVppd, every tap limits. At ff, 1.62 V, 85 C the reading is 591 and
567 mV, and the conducting rectifier devices keep 102 and 98 mV of
saturation margin; at ss_cold the reading is 431 and 409 mV with 319 and
405 mV of margin. After a 20 dB step of the input (5 to 50 mVppd and back)
the reading settles within 10 % in 49 and 46 ns at tt.

PRBS7 at 10 mVppd reads 3.4 dB (fast) and 4.8 dB (slow) above a sine of
the same peak-to-peak amplitude at tt, against 2 dB. The rectifiers respond
to the mean of the rectified signal, and a square-like data signal stands
up to 3.9 dB above a sine of the same peak there. The rows stay open
(section 11).

The reading at tt, ss_cold and ff_cold in the fast mode is plotted below
(``make rssi-plot``, the top's own extraction).

.. image:: rssi_fast.png
