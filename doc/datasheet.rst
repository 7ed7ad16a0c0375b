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
section 2), between a degenerated input pair and an output pair. An RC
low-pass around the chain cancels the offset. The circuit uses nfet_01v8,
nfet_01v8_lvt, res_high_po and cap_mim_m3_1 only, with no PMOS and no logic.

::

   INP/INN --> input stage --> CH1 --> CH2 --> CH3 --+--> output stage --> OUTP/OUTN
                   ^ feedback pair                  |
                   +---- RC low-pass, 1 Mohm, 7.5 pF <--+     offset loop
   IREF --> bias master --> every tail; SPEED low turns off half of each tail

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
   * - SPEED
     - input
     - 0 or VDD
     - 1 selects 1.25 Gb/s, 0 selects 622 Mb/s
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
     - the whole amplifier with the Cherry-Hooper chain as drawn: Magic's
       capacitance extraction plus the isolated wells' junctions
       (``make extract``), the netlist that every row of
       ``signoff/aarhop.toml`` judges; the other blocks are simulated from
       their schematics with estimated wire loads
   * - schematic
     - the whole amplifier with every block from its schematic, including
       the chain with estimated wire loads and well junctions
   * - model
     - the Verilog-A model of section 9, fitted at each corner to the
       extracted netlist, or the half-circuit module of section 10

.. list-table:: Runs
   :header-rows: 1

   * - Run
     - Command
   * - S1
     - ``make signoff`` (``signoff run signoff/aarhop.toml`` and
       ``signoff/ch_chain.toml``) at commit 8455afe, 2026-12-23: SIGNOFF PASS
       on both
   * - S0
     - ``signoff run signoff/aarhop.toml`` at commit 7c87495, before the
       chain was drawn
   * - T1
     - ``signoff sim signoff/aarhop.toml speed --corner tt``, and with
       ``--at speed=0``, at commit 25b4c87, 2026-12-23, whose cells and
       layout equal those of S1 (section 8)

5. Typical performance
----------------------

The figures at tt (1.8 V, 27 C) are given in the following table, from run
S1 (extracted unless marked).

.. list-table:: Typical performance
   :header-rows: 1

   * - Parameter
     - 1.25 Gb/s
     - 622 Mb/s
     - Limit
     - Source
   * - Differential gain (dB)
     - 48.8
     - 40.6
     - 30 min
     - extracted
   * - Upper -3 dB frequency (MHz)
     - 1718
     - 1071
     - 1000 / 450 min
     - extracted
   * - Upper -3 dB frequency (MHz)
     - 1723
     - 1078
     - within 10% of extracted
     - model
   * - Lower -3 dB frequency (kHz)
     - 254
     - 124
     - 1000 max
     - extracted
   * - Peaking (dB)
     - below 0.001
     - below 0.001
     - 1 max
     - extracted
   * - Offset-loop phase margin (deg)
     - 92.3
     - 94.9
     - 60 min
     - extracted
   * - Offset-loop gain T0
     - 24.6
     - 11.6
     -
     - extracted
   * - Output swing, 10 mVppd PRBS7 (mVppd)
     - 1216
     - 610
     - 300 min
     - extracted
   * - Vertical eye opening (%)
     - 98.2
     - 99.6
     - 70 min
     - extracted
   * - Peak-to-peak jitter, PRBS7 (UI)
     - 0.004
     - 0.002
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
     - 155
     - 172
     - 300 max
     - extracted
   * - Offset, mean +/- 3 sigma, 30 samples (mV)
     - -0.54 to 0.49
     - -0.92 to 0.84
     - +/-3 max
     - extracted
   * - Supply current (mA)
     - 12.1
     - 6.3
     - 25 / 12 max
     - extracted

Run S0 gave 49.1 / 41.0 dB, 1929 / 1159 MHz, 264 / 130 kHz and 154 / 172
uVrms for the same rows (schematic), so extraction costs 10 to 12% of the
upper -3 dB frequency in the fast mode and 6 to 9% in the slow mode. The
drawn chain alone, driven by the input stage and loaded by the output stage
and the offset loop, has an upper -3 dB frequency of 1800 MHz at tt and at
least 1280 MHz (ss_hot) over the corners in the fast mode (run S1,
``signoff/ch_chain.toml``, extracted).

The AC magnitude at tt in both modes is plotted below (``make ac-plot``,
extracted).

.. image:: ac_tt.png

The PRBS7 eyes at tt, 10 mVppd, are plotted below (``make eye``, extracted).

.. image:: eye_tt_fast.png

.. image:: eye_tt_slow.png

6. Performance over corners
---------------------------

The worst figure of each row over the five corners is given in the following
table, from run S1 (extracted).

.. list-table:: Worst case over corners, extracted
   :header-rows: 1

   * - Row
     - Worst, fast / slow
     - At
   * - Gain (dB)
     - 44.6 / 35.2
     - ss_hot_lowrc
   * - Upper -3 dB frequency (MHz)
     - 1262 / 766
     - ss_hot
   * - Lower -3 dB frequency (kHz)
     - 332 / 171
     - ss_cold
   * - Peaking (dB)
     - 0.0002 / 0.0014
     - ss_cold, ss_hot
   * - Offset-loop phase margin (deg)
     - 91.4 / 92.9
     - ss_cold
   * - Output swing (mVppd)
     - 1123 / 476
     - ss_hot_lowrc
   * - Eye opening (%)
     - 97.4 / 98.8
     - ss_hot, ss_cold
   * - Jitter (UI)
     - 0.012 / 0.004
     - ss_cold
   * - Bit errors
     - 0 / 0
     - every corner
   * - Noise (uVrms)
     - 180 / 214
     - ss_hot
   * - Saturation margin (mV)
     - 44 / 112
     - ss_cold
   * - Saturation margin, ss, 1.62 V, -40 C, low resistors (mV)
     - 18 / 93
     - crossing
   * - Saturation margin, ff, 1.62 V, 85 C (mV)
     - 160 / 227
     - crossing
   * - Gain, ff, 1.62 V, 85 C (dB)
     - 39.7 / 31.4
     - crossing
   * - Model against transistors, -3 dB (%)
     - 1.56 / 0.89
     - ss_cold, ff_cold (model)
   * - PRBS 2^11-1 jitter (UI)
     - 0.012 / 0.009
     - ss_cold (model)

The offset-loop gain T0 spans 6.7 (ss_hot_lowrc, slow) to 39.2 (ss_cold,
fast).

7. Input range
--------------

The largest input that has been run is 400 mVppd. A PRBS7 eye at that level
is kept as a set of project rows at tt (``eye_range`` bench, rows
``range_*``), and the results are given in the following table, from run S1
(extracted).

.. list-table:: PRBS7 at 400 mVppd, tt
   :header-rows: 1

   * - Figure
     - 1.25 Gb/s
     - 622 Mb/s
     - Limit
   * - Bit errors over one PRBS7 period
     - 0
     - 0
     - 0
   * - Vertical eye opening (%)
     - 97.7
     - 97.4
     - 70 min
   * - Peak-to-peak jitter (UI)
     - 0.082
     - 0.089
     - 0.2 max

The jitter is larger than at 10 mVppd because the input stage switches fully
and the offset loop then sees the largest swing at CH3. The corners other
than tt were not run at 400 mVppd.

The ``op`` bench repeats its saturation check with the input common mode at
0.85 V and 1.0 V, at every corner and in both modes (rows ``cm_low_*`` and
``cm_high_*``), and at ss, 1.62 V, -40 C with low resistors for the low end.
The least margins are given in the following table, from run S1
(extracted).

.. list-table:: Least saturation margin over the input common-mode range (mV)
   :header-rows: 1

   * - Common mode
     - Five corners, fast / slow
     - ss, 1.62 V, -40 C, low resistors, fast / slow
   * - 0.85 V
     - 9.5 / 61.6 (ss_hot_lowrc)
     - 12.1 / 52.1
   * - 0.9 V
     - 43.8 (ss_cold) / 103.2 (ss_hot_lowrc)
     - 17.9 / 93.1
   * - 1.0 V
     - 43.8 / 132.0 (ss_cold)
     - 17.9 / 105.2

The figures at corners that no row names, and at 1.0 V on the crossing,
are printed by the same bench in run S1 and judged by no row. The
input-stage tail sets the low end. At 0.8 V it leaves saturation at
ss_cold (-3.2 mV) and at ss, -40 C with low resistors (-18.6 mV) in the
fast mode, from the ``op`` deck run once by hand at those corners, so the
stated range is 0.85 to 1.0 V. Above 1.0 V was not run.

8. Speed change
---------------

SPEED is a static setting, normally changed while the link is idle. A
change under data was simulated at tt with 10 mVppd PRBS7 at 622 Mb/s, which
both modes pass, and SPEED driven through 1 kohm with a 1 ns edge. The run
holds its first mode for 300 bits, changes SPEED, holds the other mode and
changes back. The slow mode is held for 9500 bits (15.3 us) and the fast
mode for 600 bits. A change to the slow mode lasts until the weak sink of
the bias block has drained the switched bias line NBS. A change to the fast
mode settles within 100 ns, but NBS takes its charge from IREF, and the
output swing collapses for 20 to 40 ns.

Times are measured from the midpoint of the SPEED edge. The swing is read
bit by bit as twice the level at the eye centre, and each settled value is
the mean at the eye centres over the last PRBS7 period before the next
change. The figures are given in the following table, from run T1 (extracted).
The last column is the same bench with ``--at speed=0``, which starts in the
slow mode from its operating point, where NBS has drained fully.

.. list-table:: SPEED change under data at tt, extracted
   :header-rows: 1

   * - Parameter
     - To 622 Mb/s
     - To 1.25 Gb/s
     - To 1.25 Gb/s from start-up
   * - Swing within 10 % of its settled value (ns)
     - 5886
     - 82
     - 97
   * - Bits decided wrongly
     - 0
     - 0
     - 8
   * - Last wrong decision (ns)
     -
     -
     - 26
   * - fbp and fbn within 2 mV of their settled values (ns)
     - 9868
     - 254
     - 271
   * - Settled swing, before and after (mVppd)
     - 1191 and 618
     - 618 and 1191
     - 618 and 1191
   * - Least and greatest swing during the change (mVppd)
     - 607 and 1211
     - 0.8 and 1195
     - -1.2 and 1194
   * - Output common mode beyond its two settled levels (mV)
     - 4.8
     - 129.7
     - 151.5

In the change to 622 Mb/s the swing first rises by 2 % as the Rf1 switches
open, then falls smoothly to the slow-mode swing. It is within 20 % after
4.3 us and within 5 % after 7.7 us. No bit is lost. The output common mode
rises by 140 mV to its slow-mode level over the same time, and the feedback
nodes follow CH3's common mode up by 0.31 V.

In the change to 1.25 Gb/s the swing falls below 300 mVppd from 2 to 26 ns
after the edge and below 50 mVppd from 3.5 to 16 ns. The worst bit kept
0.8 mVppd, so whether a bit is lost depends on where the edge falls in the
data: with the edges 100 bits earlier, three bits were lost. From start-up
in the slow mode the collapse is deeper and longer, below 50 mVppd from 2
to 31 ns, and eight bits are lost. The output common mode rises to 1.77 V
(1.79 V from start-up), within 30 mV of VDD, and the feedback nodes rise by
0.12 V (0.18 V) before both settle to the fast-mode levels. Bits must
therefore be expected to be lost when SPEED rises under data.

The loop's differential state moves by less than 0.6 mV in either
direction, so no offset transient follows a change. The default run is
shown below (``make speed-plot``, extracted).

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
stands for two real poles. The offset loop is an internal low-pass node on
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
from the ``model`` bench of run S1 (model, fitted to the extracted chain;
the transistor column is extracted). The 10 % limit of the rows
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
     - 1718 / 1071
     - 1723 / 1078
     - 0.28 / 0.64
     - 254 / 124
     - 0.010 / 0.007
     - 1203 / 584
   * - ss_cold
     - 1726 / 1077
     - 1699 / 1081
     - 1.56 / 0.38
     - 333 / 171
     - 0.012 / 0.009
     - 1204 / 611
   * - ss_hot
     - 1262 / 766
     - 1258 / 771
     - 0.30 / 0.58
     - 196 / 79
     - 0.010 / 0.006
     - 1170 / 527
   * - ss_hot_lowrc
     - 1631 / 1002
     - 1622 / 1009
     - 0.59 / 0.68
     - 215 / 99
     - 0.009 / 0.006
     - 1056 / 446
   * - ff_cold
     - 2485 / 1617
     - 2510 / 1631
     - 1.00 / 0.89
     - 255 / 160
     - 0.008 / 0.007
     - 1149 / 601

The fitted figures at tt are given in the following table (model, run S1).

.. list-table:: Fitted stages at tt, fast / slow
   :header-rows: 1

   * - Stage
     - Gain
     - f0 (GHz)
     - Q
     - Output level (mV)
   * - Input stage
     - 2.39 / 1.99
     - 9.99 / 9.53
     - 0.62 / 0.53
     - 1144 / 540
   * - CH1
     - 3.54 / 3.02
     - 4.30 / 2.85
     - 0.57 / 0.54
     - 1227 / 693
   * - CH2
     - 3.55 / 3.03
     - 4.28 / 2.84
     - 0.57 / 0.54
     - 1207 / 689
   * - CH3
     - 3.55 / 3.02
     - 3.86 / 2.54
     - 0.55 / 0.55
     - 1204 / 688
   * - Output stage
     - 2.57 / 1.94
     - 27.6 / 22.7
     - 0.26 / 0.29
     - 621 / 318

The offset loop fits T0 of 24.7 fast and 11.6 slow at tt with a 9.9 kHz RC
corner, in line with T0 from the ``loop`` bench (24.6 and 11.6). The tanh
is softer than the output pair's own limiting, so the model's swing is up to
about 4 % below the transistors' PRBS7 swing (584 against 610 mVppd at tt,
slow).
``make model-eye`` plots the typical eyes, from the same bench at tt
(model).

.. image:: model_eye_tt_fast.png

.. image:: model_eye_tt_slow.png

10. Half-circuit module
-----------------------

``aarhop/halfcircuit.py`` evaluates equation (2) of the paper cited in
section 1 in its differential form. The ``halfcircuit`` bench takes the
small-signal values of CH2 from the operating point of the whole amplifier
at tt, with the extracted chain, and compares the module's -3 dB frequency
with ngspice's AC of that stage, v(o2p, o2n) over v(o1p, o1n). The results
are given in the following table, from run S1 (model against extracted).

.. list-table:: Half-circuit module against ngspice, CH2 at tt
   :header-rows: 1

   * - Figure
     - 1.25 Gb/s
     - 622 Mb/s
     - Limit
   * - Gain, module / ngspice (dB)
     - 14.2 / 11.0
     -  12.3 / 9.6
     -
   * - -3 dB frequency, module / ngspice (MHz)
     - 3046 / 3384
     - 2197 / 2083
     -
   * - Error of the -3 dB frequency (%)
     - 10.0
     - 5.5
     - 15 max

Equation (2) leaves out the output conductances and the capacitance at the
follower's source, F, which carries the isolated well's junction. The two
omissions cancel in part. With both taken in, a nodal solution of the same
operating point comes within 1.8 and 1.2% of ngspice (design notes,
section 6). The module therefore serves sizing, and the Verilog-A model
takes its parameters from the stage simulations instead.

11. Open items
--------------

The open items are those of ``signoff/pending``, which CI prints. The eye,
noise and offset benches have not been run at the supply and temperature
crossings outside the locked corners. The speed switch changes the
Cherry-Hooper stages' Rf1 segment only, and the stage loads, the input-stage
loads and the output-stage loads stay unswitched, for the reasons given in
that list. No row is out of reach.
