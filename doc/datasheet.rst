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

Every figure here is marked with its source. Figures marked extracted come
from the whole amplifier with the Cherry-Hooper chain as drawn: Magic's
capacitance extraction plus the isolated wells' junctions, the netlist that
every row of ``signoff/aarhop.toml`` judges. The other blocks are simulated
from their schematics. No model figure exists yet.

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
     - common mode 0.9 V, 10 mVppd and up
     - data from the transimpedance stage
   * - OUTP, OUTN
     - output
     - common mode VDD - 0.3 V fast, VDD - 0.15 V slow
     - data to the sampler, 50 fF a side
   * - SPEED
     - input
     - 0 or VDD, static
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
50 fF a side. The corners of section 5 are those of the locked limits.

4. Typical performance
----------------------

The figures at tt (1.8 V, 27 C) are given in the following table, from
``signoff run signoff/aarhop.toml`` run on 2026-12-22 with the extracted
chain (extracted).

.. list-table:: Typical performance, extracted
   :header-rows: 1

   * - Parameter
     - 1.25 Gb/s
     - 622 Mb/s
     - Limit
   * - Differential gain (dB)
     - 48.8
     - 40.6
     - 30 min
   * - Upper -3 dB frequency (MHz)
     - 1718
     - 1071
     - 1000 / 450 min
   * - Lower -3 dB frequency (kHz)
     - 254
     - 124
     - 1000 max
   * - Peaking (dB)
     - below 0.001
     - below 0.001
     - 1 max
   * - Offset-loop phase margin (deg)
     - 92.3
     - 94.9
     - 60 min
   * - Offset-loop gain T0
     - 24.6
     - 11.6
     -
   * - Output swing, 10 mVppd PRBS7 (mVppd)
     - 1216
     - 610
     - 300 min
   * - Vertical eye opening (%)
     - 98.2
     - 99.6
     - 70 min
   * - Peak-to-peak jitter (UI)
     - 0.004
     - 0.002
     - 0.2 max
   * - Bit errors over one PRBS7 period
     - 0
     - 0
     - 0
   * - Input-referred noise, 10 kHz to 1 GHz (uVrms)
     - 155
     - 172
     - 300 max
   * - Offset, mean +/- 3 sigma, 30 samples (mV)
     - -0.54 to 0.49
     - -0.92 to 0.84
     - +/-3 max
   * - Supply current (mA)
     - 12.1
     - 6.3
     - 25 / 12 max

The drawn chain alone, driven by the input stage and loaded by the output
stage and the offset loop, has an upper -3 dB frequency of 1800 MHz at tt and
at least 1280 MHz (ss_hot) over the corners in the fast mode, from ``signoff
run signoff/ch_chain.toml`` (extracted).

.. image:: eye_tt_fast.png

.. image:: eye_tt_slow.png

5. Performance over corners
---------------------------

The worst figure of each row over the five corners is given in the following
table, from the same run (extracted).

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

The offset-loop gain T0 spans 6.7 (ss_hot_lowrc, slow) to 39.2 (ss_cold,
fast). The input common mode of 0.9 V is the one run at every corner; at
0.8 V the input-stage tail leaves saturation at ss_cold (-3.2 mV) and at ss,
-40 C with low resistors (-18.6 mV), so 0.9 V is the stated level.

6. Changing SPEED
-----------------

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
change. The figures are given in the following table, from ``signoff sim
signoff/aarhop.toml speed --corner tt`` (extracted). The last column is the
same bench with ``--at speed=0``, which starts in the slow mode from its
operating point, where NBS has drained fully.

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
shown below.

.. image:: speed_toggle_tt.png

7. Not yet characterized
------------------------

The half-circuit module and the Verilog-A model do not exist yet, so no
model figure is given. The SPEED change of section 6 was simulated at tt
only, and no row judges it. The list of open items is ``signoff/pending``.
