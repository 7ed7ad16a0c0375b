Aarhop design review
====================

1. Findings
-----------

The plan was reviewed before design work against the requirements alone
(findings P1 to P10), and a second set of cases was worked from the plan and
the specification by hand (H1 to H3). The first cut was reviewed again once
it ran, because it changes the plan's level plan and speed switching (R1 to
R3). The changed plan, with switched Rf1 segments, the drawn chain and the
model, was reviewed once more by hand (C1 to C5). The plan after the
specification was built, with source-switched tail halves, every block
drawn, the line driver and the signal-strength indicator, was reviewed by
hand and with single-device runs (D1 to D5). The plan with its top assembly
was reviewed once every block was drawn, and the landing after that (E1 to
E4), and the drawn top against the findings on the plan's top assembly
(E5, E6). The 400 mVppd eye's reading was checked on a repeated pattern
(F1). Every finding that held is listed below with its failing case,
severity, fix and the test or run that covers it. Figures are from
``signoff run signoff/aarhop.toml`` of 2026-12-22 with the extracted chain
unless a row names another run.

.. list-table:: Review findings
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - P1
     - The offset loop sensed OUTP/OUTN (common mode VDD - 0.3 V), so the
       feedback pair's source rose above its drain at ss_cold in the slow mode.
     - high
     - The loop senses CH3's outputs, whose common mode equals the feedback
       pair's drains, so Vgd is near zero in both modes.
     - ``op`` (the feedback pair is in the saturation rows) and T0 printed by
       ``loop`` at every corner.
   * - P2
     - Stage gain taken as single-ended: 15.7 dB a stage, 62 dB in all, T0 near
       126 and a lower cutoff near 4.5 MHz.
     - high
     - Budgets use the differential gain gm1 (R1 + R2)(1/gm5 + Rf)/(1/gm3 + R1).
     - ``ac.lf_cutoff_khz`` at every corner (worst 332 kHz); the
       known-answer test of ``aarhop/halfcircuit.py`` in
       ``tests/test_halfcircuit.py``, worked by hand from equation (2) in the
       differential form, which a factor of 2 fails; the ``halfcircuit``
       rows at tt, 10.0 and 5.5% against 15% (datasheet run S1).
   * - P3
     - The bandwidth budget did not multiply out (1.27 to 1.50 GHz, not
       1.6 GHz), and the slow mode had no budget.
     - high
     - Typical schematic targets of 1.7 GHz fast and 0.76 GHz slow, the chain
       taken from the product of real stage responses.
     - ``ac.bw_mhz`` at every corner in both modes (worst 1262 and 766 MHz
       extracted) and the node capacitance tables in the design notes.
   * - P4
     - Series speed switches and the input node overloaded: 80 to 100 fF on
       each output, input-stage pole near 2.5 GHz.
     - high
     - Superseded by R3: no speed switch sits at a signal node.
     - ``ac`` at tt in both modes and the node capacitance table.
   * - P5
     - The pairs could not hold their tails at the budgeted gains (input pair
       at gm/Id 5, output pair 400 to 500 um wide).
     - medium
     - Pairs at 10 to 20 uA/um, the input pair degenerated, the output stage at
       1.6 mA and 400 ohm.
     - ``op`` at ss_cold (44 and 112 mV) and ``ac.bw_mhz``.
   * - P6
     - The lower cutoff reached 1.0 to 1.4 MHz at ff_cold with 2RC = 4.5 us.
     - high
     - 2RC of 15 us (1 Mohm a side, 7.5 pF since C4), T0 between 6.7 and
       39.2.
     - ``ac.lf_cutoff_khz`` at every corner and T0 printed by ``loop``.
   * - P7
     - Resistor pull-downs on the switched bias line took a quarter of IREF.
     - high
     - One weak nfet_01v8 sink of about 0.2 uA mirrored from the master.
     - ``supply`` rows and each tail current printed by ``op`` in both modes.
   * - P8
     - The eye started from an operating point holding the first bit, which
       skewed the threshold of a 10 mVppd eye.
     - medium
     - The pattern starts at zero differential with a half step; the run
       fails if the filtered nodes start more than 2 mV apart or the operating
       point fell back to a transient.
     - ``eye`` start check (``aarhop.start``) and ``tests/test_start.py``,
       which feeds it an unsettled start.
   * - P9
     - The CPU budget was undercounted (10 against 60 to 80 CPU-minutes).
     - medium
     - Recounted; every run is one ngspice thread.
     - The whole ``signoff run`` of ``signoff/aarhop.toml`` took 29.8
       CPU-minutes and 5 min 18 s on 8 cores with the extracted chain; the
       CI wall time is in the README.
   * - P10
     - Offset and noise bases: sigma(Vos) 3.15 mV for a 6 um2 pair, flicker
       noise negligible.
     - medium
     - Offset sets the input area (12 um2 a device).
     - ``offset`` rows, 30 samples (within 0.54 and 0.92 mV), and ``noise``
       rows (worst 180 and 214 uVrms at ss_hot).
   * - H1
     - M3 of each stage leaves saturation at ff, 85 C, 1.62 V, where
       Vds(M3) = Vgs3 + Vgs5 + I1 Rf - I3 R2 nears zero with I3 R2 = 0.80 V.
     - high
     - I3 R2 is 0.58 V in the as-built level plan; the case holds 160 mV
       (fast) and 227 mV (slow).
     - Rows ``saturation_fast_ff_hot`` and ``saturation_slow_ff_hot``.
   * - H2
     - Saturation judged only at ss_cold, whose high resistors give the
       lowest currents; ss, 1.62 V, -40 C with low resistors carries 35% more
       current.
     - high
     - Budgeted at both; the case holds 18 mV (fast) and 93 mV (slow).
     - Rows ``saturation_fast_ss_cold_lowrc`` and
       ``saturation_slow_ss_cold_lowrc``.
   * - H3
     - Fixed gain-setting shunts leave the slow mode near 26 dB at tt and
       17 dB at ss_hot.
     - high
     - No shunt: the input pair is degenerated and the Cherry-Hooper gain is
       set by resistor and gm ratios, so the gain follows the halved tails
       weakly; since C1 the switched Rf1 adds 1.1 dB a stage, 40.6 dB slow
       at tt, 35.2 dB at ss_hot_lowrc.
     - ``gain_slow`` at every corner.
   * - R1
     - Lower cutoff 1034 kHz at ss, -40 C, 1.98 V with high resistors and low
       capacitors, fast mode (T0 near 65).
     - high
     - Follows from R2. With the switches gone and the feedback pair at
       W = 6 um the same crossing gives 570 kHz fast and 252 kHz slow, and T0
       spans 4.7 to 30 over the corners.
     - Crossing run by hand from the ``ac`` deck of ss_cold with the
       capacitor corner and supply changed; ``ac.lf_cutoff_khz`` rows.
   * - R2
     - SPEED-gated shunt switches barely conduct: Vgs is capped at the stage
       drop (0.56 to 0.67 V) against a threshold of 0.61 to 0.71 V; Ron
       5.4 kohm at tt, 345 kohm at ss_cold, a 13.5 dB gain spread.
     - medium
     - Every switch at a load or shunt node is removed; SPEED acts only on
       the switched bias line. Since C1 a segment of M1's load is switched
       where the switch has Vgs; the stage loads stay unswitched
       (``speed_load_segments`` in the pending list).
     - Gain spread 44.6 to 53.6 dB fast; ``gain_*`` and ``bw_*`` rows.
   * - R3
     - The input-stage tail drops into triode with the input common mode at
       0.8 V: -3.2 mV at ss_cold, -18.6 mV at ss, -40 C, low resistors
       (fast mode).
     - low
     - The datasheet states an input common-mode range of 0.85 to 1.0 V,
       inside which every device stays saturated.
     - The ``cm_*`` rows at every corner and at ss, 1.62 V, -40 C with low
       resistors.
   * - C1
     - The Rf1 switch's gate capacitance (about 160 fF for 100 um) would load
       node X and cut the worst fast-mode bandwidth to near 1.07 GHz, below
       1 GHz extracted.
     - high
     - Rf1 and its switch sit at the F end, driven by 1/gm5; the switch is
       50 um (42 fF of cgg on) and its gate capacitance and drain junction are
       in the transistor model.
     - ``bw_fast`` at every corner, extracted (worst 1262 MHz at ss_hot), and
       the extracted capacitance of X and M in the design notes.
   * - C2
     - The isolated p-well's junction at F is lost in Magic's extraction
       (0.12 fF/um2, no edge term) or fails LVS as a junction element.
     - high
     - No junction element in the chain's schematic; the own extraction adds
       the kit's junction less Magic's share from the drawn well, 26.6 fF on
       each F, scaled by the corner's sw_pw_dnw_cj.
     - ``make extract`` prints each F's junction beside the hand figure from
       the well outline (37.2 fF each); every row is judged on that netlist;
       ``tests/test_extract.py`` checks the junction against a hand answer.
   * - C3
     - A model fitted on schematic stages would sit 11 to 25% above the
       extracted chain.
     - high
     - The chain's inner nets o1p, o1n, o2p and o2n are labelled in the top
       cell and survive extraction under those names. The ``model`` bench
       probes them in the whole amplifier with the extracted chain and fits
       each stage there.
     - ``model_bw_fast`` and ``model_bw_slow`` at every corner, worst 1.56 and 0.89% against 10% (datasheet run S1); the planted fault on the output pair's size (then ``output_pair_width_slip``, now ``output_pair_length_slip``) moves CH3's fitted f0 and Q.
   * - C4
     - Rf1 multiplies the slow-mode T0, so the lower cutoff could pass 1 MHz
       at the low-capacitor, cold corners.
     - medium
     - Rf1 sized for 1.1 dB a stage; the fast gain and T0 rose too, so 2RC
       was raised from 10 to 15 us (7.5 pF).
     - ``lf_cutoff_*`` at every corner (worst 332 and 171 kHz) and T0 from
       ``loop`` (6.7 to 39.2); the ss, 1.98 V, -40 C crossing with high
       resistors and low capacitors, 485 kHz fast and 260 kHz slow, in the
       design notes.
   * - C5
     - The blocks' nominal currents add to 13.6 mA, not the 12.2 mA stated.
     - low
     - The plan states the measured total beside the nominal one.
     - ``supply`` rows: 12.1 and 6.3 mA at tt.
   * - D1
     - With the switched units' sources switched, their gate charge (about
       1.4 pC) lands on the master line, a step near 80 mV that every fixed
       half would follow for about 10 ns at each SPEED edge.
     - high
     - The switched units' gates sit on NBS, fed from the master line through
       RNBS (20 kohm), chosen from runs at 15, 20 and 29 kohm (design notes,
       section 7). The master now moves by 7 to 9 mV, a step that hardly
       depends on RNBS.
     - The ``speed_*`` rows at tt and ss_cold: no bit lost, the swing within
       10 % within 1 us, and the smallest bit at least 80 % of the slow swing;
       the ``speed`` bench prints the master and NBS steps.
   * - D2
     - A DRVEN edge of the line driver would put about 2.5 pC on the master
       line.
     - high
     - The driver's and pre-driver's tails sit on two branches of their own,
       NBD and NBDS, each fed from the master line through 7.5 kohm, with
       their DRVEN and SPEED switches at the sources. A 1 pF capacitor from
       each switch gate line to its branch returns most of the units' gate
       charge, and 2 kohm into each gate line keeps the two in step.
     - ``drven_*`` rows at tt (run S3): no bit lost at OUTP/OUTN when DRVEN
       falls or rises, the smallest bit 96.3 and 90.1 % of the swing; the
       ``drven`` bench prints the master line's step, 15.1 mV.
   * - D3
     - The signal-strength output cannot reach a window near VSS at 1.62 V,
       ss, -40 C.
     - medium
     - The reading is VDD - V(RSSI); the load is 9.6 times the reference
       resistor, so the deepest reading is 0.72 V at every resistor corner.
     - ``rssi_saturation_*`` and ``rssi_window_*`` rows at ss_cold and at
       ff, 1.62 V, 85 C, both modes (E3).
   * - D4
     - Four taps give about 44 dB of range from 3 mVppd, not from the noise
       floor.
     - medium
     - A fifth rectifier taps the output stage.
     - ``rssi_low_end_*`` and ``rssi_width_*`` rows at every corner (E2).
   * - D5
     - Judging every row at both DRVEN levels would double the CI time.
     - low
     - The rows that the driver's load can move run with DRVEN high at every
       corner and low at tt (``*_driver_off`` rows); the ``drive`` bench
       prints the pre-driver's input capacitance in both states.
     - ``bw_*_driver_off``, the eye rows and ``idd_*_driver_off`` at tt, and
       ``drv_input_cap`` and ``drv_input_cap_driver_off`` (at most 10 fF); the
       input capacitance is 7.7 fF a side with DRVEN high (run S3) and
       4.4 fF low (``signoff sim signoff/aarhop.toml drive --corner tt
       --at drven=0``), so DRVEN high is the heavier state; CI's wall time
       in the README.
   * - E1
     - With one branch for all the driver's units, a SPEED edge would kick
       the driver's fixed half too: the far-end swing would fall to 25 to
       80 mVppd for 0.7 to 0.8 us.
     - high
     - Two branches: NBD for the fixed halves, NBDS for the SPEED halves,
       whose sources go through a SPEED switch and a DRVEN switch in series.
     - ``speed_dout_*`` rows at tt and ss_cold: the speed bench reads the
       far end of the lines with the same figures as OUTP/OUTN (run S3).
   * - E2
     - The indicator's range cannot start at 3 mVppd at every corner.
     - medium
     - Five taps; the row asks for at least 30 dB whose low end is at
       5 mVppd or below.
     - ``rssi_low_end_*`` and ``rssi_width_*`` at every corner, both modes,
       with the low end, width, slope and intercept printed by
       ``aarhop.rssi_fit`` (run S3).
   * - E3
     - The indicator's window was sized at the corner with the most room.
     - medium
     - The indicator does not halve with SPEED; its full scale is held to
       VDD - 0.72 V by the load's ratio to the reference resistor.
     - ``rssi_saturation_*`` and ``rssi_window_*`` at 400 mVppd, ff, 1.62 V,
       85 C and ss_cold, both modes (run S3).
   * - E4
     - DC offsets at the taps read as signal: 22 mV sigma at CH3's outputs
       and 56 mV at OUTP/OUTN with the loop closed.
     - medium
     - The CH3 and output-stage taps reach their rectifiers through 1 pF
       coupling capacitors, whose gates return to the tap's common mode, so
       neither offset reaches them. The feedback pair was left as it is.
     - ``rssi_low_end_mismatch_*``: 30 samples at tt in both modes, mean
       plus 3 sigma of the low end (run S3).
   * - E5
     - The bias master read a different VSS strap from the tails: 2.8 to
       3.6 mV between them would take 8 to 11 % off the far tails.
     - medium
     - The master's source runs on its own met3 strap, which carries only
       IREF, to the signal row's VSS at the chain's middle, where the VSS
       pin's strap lands too.
     - The strap table of the design notes, section 10 (at most 0.75 mV
       between the master's and any tail's source); the ``op`` bench on a
       netlist copy with the VSS straps (``layout/strap_check.py``) at tt,
       ss -40 C low resistors and ff 1.62 V 85 C, both modes, every tail
       within 1.15 %; the slow gain and swing at ff 1.62 V 85 C on that
       copy (31.93 dB, 361.9 mVppd).
   * - E6
     - The top's wiring would cost the fast bandwidth about 10 %,
       mostly on CH3's sense straps and the taps.
     - medium
     - The loop's heads sit under CH3's outputs and the long straps carry
       FBP/FBN, with SPEED between them and CH3's row; each rectifier sits
       beside its tap. The wiring took the fast mode to 1427 MHz at tt, and
       Cdeg, 0.29 pF across the input stage's Rdeg, gives it back.
     - Every row of ``signoff/aarhop.toml`` and ``signoff/crossings.toml``
       on the top's own extraction in CI (run S4, commit 715aea4): 1648 MHz
       at tt against the 1500 MHz stretch row, 1234 MHz at ss_hot; the
       wiring table and the attempts are in the design notes, section 10.
   * - F1
     - The 400 mVppd jitter reads the first period without its latest
       crossing, about 11 % below the third period.
     - low
     - Stated in the datasheet, section 7.
     - A copy of ``eye_range`` with three periods, run once at 1.25 Gb/s,
       tt and ss_hot.
