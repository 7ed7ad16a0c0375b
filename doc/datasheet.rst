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

Every figure here is marked with its source. All are schematic figures until
the Cherry-Hooper chain is drawn and extracted; no model figure exists yet.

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
``signoff run signoff/aarhop.toml`` as run by ``.ci/run`` on 2026-12-22.

.. list-table:: Typical performance, schematic
   :header-rows: 1

   * - Parameter
     - 1.25 Gb/s
     - 622 Mb/s
     - Limit
   * - Differential gain (dB)
     - 46.0
     - 37.0
     - 30 min
   * - Upper -3 dB frequency (MHz)
     - 2075
     - 1345
     - 1000 / 450 min
   * - Lower -3 dB frequency (kHz)
     - 279
     - 127
     - 1000 max
   * - Peaking (dB)
     - 0.0002
     - 0.0002
     - 1 max
   * - Offset-loop phase margin (deg)
     - 93.2
     - 97.5
     - 60 min
   * - Offset-loop gain T0
     - 17.9
     - 7.7
     -
   * - Output swing, 10 mVppd PRBS7 (mVppd)
     - 1182
     - 543
     - 300 min
   * - Vertical eye opening (%)
     - 99.0
     - 99.6
     - 70 min
   * - Peak-to-peak jitter (UI)
     - 0.003
     - 0.001
     - 0.2 max
   * - Bit errors over one PRBS7 period
     - 0
     - 0
     - 0
   * - Input-referred noise, 10 kHz to 1 GHz (uVrms)
     - 157
     - 177
     - 300 max
   * - Offset, abs(mean) + 3 sigma, 30 samples (mV)
     - 0.72
     - 1.40
     - 3 max
   * - Supply current (mA)
     - 12.2
     - 6.3
     - 25 / 12 max

.. image:: eye_tt_fast.png

.. image:: eye_tt_slow.png

5. Performance over corners
---------------------------

The worst figure of each row over the five corners is given in the following
table, from the same run, on the schematic.

.. list-table:: Worst case over corners, schematic
   :header-rows: 1

   * - Row
     - Worst, fast / slow
     - At
   * - Gain (dB)
     - 41.8 / 32.2
     - ss_hot_lowrc
   * - Upper -3 dB frequency (MHz)
     - 1506 / 962
     - ss_hot
   * - Lower -3 dB frequency (kHz)
     - 384 / 169
     - ss_cold
   * - Peaking (dB)
     - 0.0006 / 0.0008
     - ss_cold, ss_hot
   * - Offset-loop phase margin (deg)
     - 91.9 / 94.5
     - ss_cold
   * - Output swing (mVppd)
     - 997 / 373
     - ss_hot_lowrc
   * - Eye opening (%)
     - 97.2 / 99.4
     - ss_cold, ss_hot_lowrc
   * - Jitter (UI)
     - 0.005 / 0.002
     - ss_cold
   * - Bit errors
     - 0 / 0
     - every corner
   * - Noise (uVrms)
     - 183 / 219
     - ss_hot
   * - Saturation margin (mV)
     - 51 / 112
     - ss_cold
   * - Saturation margin, ss, 1.62 V, -40 C, low resistors (mV)
     - 25 / 93
     - crossing
   * - Saturation margin, ff, 1.62 V, 85 C (mV)
     - 160 / 227
     - crossing
   * - Gain, ff, 1.62 V, 85 C (dB)
     - 36.3 / 27.9, slow mode below its 30 dB limit
     - crossing

The offset-loop gain T0 spans 4.7 (ss_hot_lowrc, slow) to 30.0 (ss_cold,
fast).

6. Not yet characterized
------------------------

The half-circuit model, the Verilog-A model and the drawn Cherry-Hooper chain
do not exist yet, so no model or extracted figure is given. The list of open
items is ``signoff/pending``.
