Aarhop design notes
===================

1. Level plan
-------------

Every stage output sits 0.66 V below VDD, set by I R products that stay
fixed over the resistor corners because IREF tracks res_high_po. The
Cherry-Hooper stage splits its drop into I3 R1 = 0.085 V and I3 R2 = 0.58 V,
with I1 Rf = 0.03 V in the fast mode, where Rf is Rf0 plus Rf1 shunted by its
switch. The follower M5 has its body on its source, which requires an
isolated p-well in the layout. The binding headroom is the M3 tail's
switched units, 44.2 mV at ss_cold and 19.2 mV at ss, 1.62 V, -40 C with low
resistors, in the fast mode with every block extracted (datasheet run S2).

The DC levels of the first Cherry-Hooper stage and its neighbours at ss_cold
(ss, 1.62 V, -40 C, high resistors and capacitors) are given in the following
table, from ``signoff sim signoff/aarhop.toml op --corner ss_cold`` on the
schematic before the chain was drawn. With the extracted chain the levels
move by 12 mV at most (the stage output), because the drawn tails are
fingered and carry 2% less current.

.. list-table:: DC levels at ss_cold
   :header-rows: 1

   * - Node
     - Fast mode (V)
     - Slow mode (V)
   * - Input-stage tail (sa)
     - 0.138
     - 0.179
   * - Input-stage output
     - 1.079
     - 1.339
   * - CH tap T
     - 1.549
     - 1.582
   * - CH follower source F
     - 0.859
     - 0.914
   * - CH node X (M3 gate)
     - 0.831
     - 0.895
   * - CH M1 tail
     - 0.277
     - 0.535
   * - CH M3 tail
     - 0.111
     - 0.200
   * - CH output
     - 1.067
     - 1.323
   * - Output-stage tail
     - 0.259
     - 0.525
   * - OUTP
     - 1.344
     - 1.472
   * - Bias line NB (IREF)
     - 0.729
     - 0.729

The loads are not switched, so each output common mode rises by half its drop
in the slow mode, which only widens every margin.

2. Node capacitance
-------------------

The capacitance of each signal node at tt in the fast mode is given in the
following table, from ``signoff sim signoff/aarhop.toml nodecap --corner tt
--at speed=1`` at commit 7c87495, on the schematic. Each figure sums cgg of the gates on the
node, the magnitude of cgd and the bottom junction of the drains, the substrate
capacitance that the res_high_po model places at each resistor end on the
node and the estimated wire loads. The Rf1 switch is on, so half of its
gate capacitance is counted on F and half on M, and F carries the 90 fF
estimate of its well's junction (3.11). Miller multiplication is not
included.
The model uses the effective width, 0.326 um for the 0.35 um loop resistors,
so a hand figure from the drawn width reads 1.4 fF high at the CH3 output.

.. list-table:: Node capacitance, tt, fast mode
   :header-rows: 1

   * - Node
     - Capacitance (fF)
     - Resistance to AC ground
   * - Input-stage output (CH1 input)
     - 65.4
     - 367 ohm load
   * - CH node X
     - 77.7
     - 1/gm5 + Rf, near 150 ohm
   * - CH node M, between Rf0 and Rf1
     - 53.7
     - 1/gm5 + Rf1 || Ron
   * - CH tap T
     - 73.9
     - R1, 100 ohm, lowered by the loop
   * - CH follower source F
     - 170.5
     - 1/gm5
   * - CH output driving the next stage
     - 67.1
     - R2 + R1, 780 ohm, lowered by the loop
   * - CH3 output (output stage and offset loop)
     - 85.4
     - as above
   * - OUTP, with the 50 fF sampler load
     - 59.4
     - 400 ohm

The table above is the schematic before the chain was drawn, from the
``nodecap`` deck of that time, which was retired with the drawing as
failure 3.14 explains. The capacitance that the own extraction of the drawn
chain adds to the first stage's nets is given in the following table, as
printed by
``make extract``. Each figure sums every extracted capacitor on the net,
couplings counted in full, and on F the added junction of its well at tt.
Device capacitances come from the transistor models in both cases.

.. list-table:: Extracted capacitance, first stage, half A
   :header-rows: 1

   * - Net
     - Extracted (fF)
     - Estimate removed (fF)
   * - X (xch1_xa)
     - 26.7
     - 5
   * - M (xch1_ma)
     - 23.5
     - none
   * - F (xch1_fa)
     - 77.2
     - 5 and 90 of junction
   * - T (xch1_ta)
     - 13.2
     - 5
   * - Stage output (o1p)
     - 32.6
     - 15
   * - M1 tail (xch1_s1)
     - 103.6
     - 5
   * - M3 tail (xch1_s3)
     - 192.8
     - 5

3. Design failures
------------------

3.1 Gate-source voltages of the plan
   The plan took Vgs near 0.58 V for the pairs at ss_cold. nfet_01v8_lvt at
   L = 0.15 um needs 0.83 V at gm/Id 10 (35 uA/um) and 0.74 V at 10 uA/um at
   ss, -40 C. With the plan's 0.88 V drop a stage output sits at 0.74 V at
   1.62 V and the next M1 tail has no Vds left. Fix: a 0.66 V drop, pairs at
   10 to 20 uA/um, M3 at 9 uA/um, tails at 2 uA/um, and M5's body on its
   source.

3.2 Speed switch in the load path
   Attempt 1, the plan's switched 2R branch of R2: the switch sees
   Vgs = VDD - V(OUT), the stage drop, and carries I3/2. A single stage at tt
   with a 10 um switch saturated (0.26 V across it, 2.4 kohm) and moved the
   output common mode 0.1 V; 40 um still dropped 0.1 V and added about
   50 fF to the output. Attempt 2 moved the switch into the midpoint of each
   differential shunt, where it carries no DC current. Its Vgs is capped the
   same way, and the review of the first cut found Ron of 5.4 kohm at tt and
   345 kohm at ss_cold, against the 100 to 300 ohm the cell comments claimed.
   The gain then spread from 42.9 to 56.4 dB over the corners and T0 reached
   57.6. Attempt 3, the present design, puts no switch at a load or shunt
   node. SPEED acts on the switched bias line alone, and the gain is held by
   degenerating the input pair and by the Cherry-Hooper stages' ratio-set
   gain. Cause: with NMOS switches driven from VDD a switch needs its
   channel at least 0.85 V below VDD at ss_cold, while the next pair needs its
   gate at least 0.95 V above ground. Attempt 4 (3.10) switches a segment
   of M1's load, where the channel sits near 0.85 V.

3.3 Low-value poly resistors
   Rf of 40 ohm asked for a negative length, because the res_high_po head
   alone is 115 ohm at w = 2.85 um; ngspice set the body to 1 mohm with only a
   warning. Fix: parallel pieces at w = 5.73 um (Rf three 130 ohm pieces, R1
   two 200 ohm pieces, Rdeg one 125 ohm piece).

3.4 Offset in the slow mode
   With a 0.2 mA feedback pair T0 was 3.4 in the slow mode at tt and the
   offset, the magnitude of the mean plus 3 sigma, 3.46 mV against 3 mV. Fix: 0.4 mA in the feedback
   pair; with the final W = 6 um, T0 is 7.7 slow and 17.9 fast at tt, 4.7 to 30
   over corners and modes, and the offset 1.40 mV slow and 0.72 mV fast.

3.5 Slow-mode gain at ss_hot_lowrc
   With fixed loads and shunts the slow mode gave 28.3 dB at ss_hot_lowrc, and
   the output did not limit (249.5 mVppd against 300). Fix: the input pair
   degenerated by 125 ohm (about 2.5/gm) instead of shunted, and the
   Cherry-Hooper shunt removed. The slow mode gives 32.2 dB and 373 mVppd
   there. The fast gain at tt is 46.0 dB, above the 42 dB target, because the
   slow mode still loses about 9 dB to the output stage and the halved gm of
   the Cherry-Hooper stages.

3.6 AC bench voided by the planted fault
   Under the swapped R1 and R2 the lower cutoff had no crossing, the failed
   measure voided the run and the gain row saw no figure, which is no catch.
   Fix: each corner frequency is printed only when its measure succeeded,
   and those measures are listed in ``may_fail``.

3.7 Noise with the degenerated input pair
   Degeneration at 0.8 mA a side raised the noise to 236 and 269 uVrms at
   ss_hot. Fix: the input pair doubled to 1.6 mA a side with halved
   resistors, 183 and 219 uVrms.

3.8 Mirror deficit
   The tails carry 0.86 of their unit ratio at tt, because a tail's Vds of
   0.2 to 0.4 V is well below the master's 0.68 V at L = 0.5 um. Not fixed; the
   drops were set from the measured currents.

3.9 Slow-mode gain at the fast, hot crossing
   At ff, 85 C the slow mode gave 27.9 dB at 1.62 V and 29.4 dB at 1.98 V
   against 30 dB, and the 10 mVppd eye swung 240 mVppd against 300 at
   1.62 V. Cause: gm/Id falls with the fast process and the heat together,
   and the slow mode loses 8 to 9 dB to the output stage and the halved gm of
   the Cherry-Hooper stages. Attempt 1 was the first cut, whose slow gain was
   37.0 dB at tt. Attempt 2, the present design, adds the switched Rf1 of
   3.10: 31.3 dB at the crossing (row ``gain_slow_ff_hot``, met) and 41.0 dB
   slow at tt. An Rf1 of 50 ohm gave 30.6 dB, too little margin, so it was
   lengthened to 59 ohm.

3.10 Switched Rf1 in M1's load
   Attempt 4 of the speed segments (3.2). Rf is split into Rf0 (25 ohm, four
   pieces, next to X) and Rf1 (59 ohm, two pieces, next to F), and an lvt
   switch (W = 50 um, L = 0.15 um, gate SPEED, body in M5's isolated p-well)
   shorts Rf1 in the fast mode. F sits near 0.85 V at ss_cold, so the switch
   gets about 0.75 V of Vgs where a load node gets none. The slow mode then
   sees Rf0 + Rf1 + 1/gm5 and gains 1.1 dB a stage. The fast mode sees
   Rf0 + Rf1 || Ron, about 64 ohm at tt against the first cut's 43 ohm, so
   the fast gain rose from 46.0 to 49.1 dB at tt and T0 with it. The switch's
   gate capacitance (about 42 fF on) and drain junction sit on F and on the
   node M between the two resistors, both driven by 1/gm5, and are in the
   transistor model. The switch's Ron, from the ``op`` deck of each corner in
   the fast mode on the schematic before the chain was drawn, is given in the
   following table.

   .. list-table:: Rf1 switch, fast mode
      :header-rows: 1

      * - Condition
        - V(F) (V)
        - Vgs (V)
        - Ron (ohm)
      * - tt
        - 1.072
        - 0.745
        - 119
      * - ss_cold
        - 0.859
        - 0.777
        - 131
      * - ss_hot
        - 0.920
        - 0.719
        - 204
      * - ss_hot_lowrc
        - 0.905
        - 0.735
        - 174
      * - ff_cold
        - 1.304
        - 0.696
        - 131
      * - ss, 1.62 V, -40 C, low resistors
        - 0.850
        - 0.788
        - 115
      * - ff, 1.62 V, 85 C
        - 1.008
        - 0.633
        - 213

   Ron is largest hot, not cold. With the switch narrowed to W = 30 um, so
   that Ron at the cold rows reaches about 190 ohm, near the largest Ron of
   any condition, MT3 still holds 41.8 mV at ss_cold (43.8 mV as built) and
   16.2 mV at ss, 1.62 V, -40 C with low resistors (17.9 mV as built). This
   was run once by hand on copies of the two ``op`` decks of the extracted
   chain with the switch fingers narrowed.

   The tails' source switches, added later, are tabled beside their own
   drops in section 7.

3.11 Junction element of the isolated p-well
   The kit's pw2dn diode, placed at F as the well's estimated junction,
   stalled every transient at its first step (timestep too small in the
   output-stage tail). Fix: the estimate is a fixed 90 fF capacitor from F to
   VDD, 225 um2 and 60 um of edge at 0.9 V of reverse bias. The diode also
   read 0.8 dB more slow gain at ff, 1.62 V, 85 C than the capacitor, which
   was not explained. Neither element is in the drawn chain's schematic.

3.12 Lower cutoff at the cold, fast-supply crossing
   With Rf1 the fast gain and T0 rose, and ss, 1.98 V, -40 C with high
   resistors and low capacitors reached T0 of 49 and a lower cutoff of
   781 kHz in the fast mode (428 kHz slow). Fix: the loop capacitor raised
   from 5 to 7.5 pF, 2RC = 15 us, which gives 521 and 285 kHz there. The
   capacitor hangs on the filtered nodes, off the signal path.

3.13 Shortest poly resistor in Magic's rules
   Rf0 and Rf1 were first drawn at l = 0.5 um, the kit's least length. Magic
   measures a res_high_po body after its contact heads grow 0.08 um into it,
   so each piece read 0.34 um and failed P+ poly.1a, while the KLayout deck
   passed it. Magic's own generator draws the same. Fix: Rf0 pieces at
   0.55 um (four 104 ohm pieces, 26 ohm) and Rf1 pieces at 0.8 um, with the
   schematic changed to match.

3.14 Device names lost in extraction
   Magic names every finger X0, X1 and so on, so the ``op`` bench's probes of
   the chain (xch1.xm3a) found nothing, and the ``nodecap`` deck, which reads
   each device and resistor of the chain by name, could not run on the
   extracted chain at all. Fix: the own extraction names each transistor by
   its nets (xch1_m3a_1 and so on, with drain and source in their usual
   order), and the ``op`` bench reads the first finger of each device. The
   ``nodecap`` deck was retired and the extracted capacitances are printed by
   ``make extract`` instead.

3.15 Circuit fault hidden by the layout
   The planted fault that swapped R1 and R2 in ``ch_stage`` changes only the
   drawn chain's schematic once the chain is judged extracted, so every run
   stopped on the schematic-to-extraction check and no row went from pass to
   fail. Fix: the circuit fault moved to the input stage, which is still
   simulated from its schematic (its load resistors drawn ten times too
   long), and a layout fault (the followers' wells without their deep
   n-well) guards the chain.

3.16 Extraction command returning the own netlist
   With the ``extracted`` key set, ``signoff extract`` writes the project's
   own netlist, so the junctions were added twice on the next run and the
   simulator stopped on a repeated device. Fix: the key is a variable that
   ``make extract`` empties, so Magic's netlist is written and kept apart.

3.17 Half-circuit bench without its operating point
   The first run of the ``halfcircuit`` bench stopped with no value for any
   finger, although its op log held every one. Cause: the name pattern of
   the value reader did not accept the @ that begins ngspice's device
   vectors (@m.xdut.xcore.xch.xxch2_m1a_1...[gm]). Fix: the pattern accepts
   it, and a test reads an excerpt of a real op log.

3.18 Low-pass equation ahead of CH3 in the Verilog-A model
   The first model read 2728 MHz against the transistors' 1718 MHz at tt in
   the fast mode (58.8% error), while the product of its fitted sections
   gave 1723 MHz. With one section active at a time, CH3's section had no
   dynamics at all: a gain of 2 held to 6 GHz where 0.69 was expected, in AC
   and in transient alike, while the other four sections were exact. Cause:
   OpenVAF dropped CH3's ddt terms when the offset loop's low-pass equation,
   which reads CH3's output, was written ahead of CH3's equations. Fix:
   every equation follows the sections whose outputs it reads. A test
   compiles the model and holds its AC to the product of its sections within
   0.1%, and the bench prints that departure (0.02 to 0.05% at every corner).

3.19 Fit band of the stage sections
   At tt in the fast mode, fitting each section from 20 MHz up to 1, 1.5, 2,
   3 and 5 times the whole amplifier's -3 dB frequency gave bandwidth errors
   of -0.49, -0.21, +0.31, +1.93 and +5.74% for the product of the sections.
   The excess phase of the higher poles raises the fitted f0 as the band
   reaches past the corner, so twice the -3 dB frequency is used.

3.20 PWL columns of the PRBS 2^11-1 stimulus
   Time tokens of 12 characters, such as {2050*ui+tr}, ran into the value
   after them because the stimulus columns are 12 characters wide. ngspice
   still read them correctly, since the eye's input check passed. Fix: the
   columns widen to the longest token plus one, so the PRBS7 file is
   unchanged.

3.21 Model parameter out of range
   ngspice prints "Parameter gain_in is out of bounds!" without the word
   error and then simulates nothing. Fix: the model bench treats that line
   as a failed run.

3.22 Common-mode loop of the op testbench
   The first loop over the input common modes counted its passes in a
   vector, which the next ``op`` left behind in the previous plot, so every
   pass after the first stopped on an unknown name. Fix: the loop compares
   the common mode itself with the three values it steps through.

3.23 Speed testbench too short for the feedback nodes
   The first run of the shortened ``speed`` bench held 300 lead bits and
   900 bits in each mode, and ``toggle.py`` refused it: the output common
   mode still drifted by 0.82 mV in the first mode's settled window, against
   0.5 mV. The drift is the offset loop's filtered nodes taking up CH3's
   common mode under limiting data after the start from the operating point.
   With 600 lead bits the filtered nodes still drifted by 0.58 mV. Fix: 1200
   lead bits and 1900 bits in each mode. The swing itself settles within
   0.7 us.

3.24 Vias of the two tail rows on one bus
   The chain's two tail rows were one cell, the switched row its mirror, so
   their strips and via1 cuts on the shared drain buses fell on each other
   exactly. Once the switched row was drawn as two diffusions of its own,
   the cuts overlapped in part (450 via1 shapes longer than 0.15 um) and the
   strips of the two rows came closer than 0.14 um. Fix: each row reaches
   only the s3 bus next to it and its own half of the s1 bus.

3.25 Switched tail row out of latch-up reach
   The source switches' row moved the VSS bus above the switched tail row up
   by 5 um, and the far side of that row sat more than 15 um from any
   substrate tap (Magic's LU.2, 187 places). Fix: a substrate tap with no
   metal of its own runs over the NB row, under its drain strips.

3.26 Switch strips and tail strips on one source bus
   The source switches' drain strips first reached down to the switched
   sources' met2 bus in met1, where the tail row's source strips arrive too,
   at another pitch (met1 spacing and via1 spacing errors). Fix: the
   switches meet the bus through met2 plates over their own diffusion.

3.27 Resistor model of the offset loop's segments
   Magic extracts a 0.35 um res_high_po as res_high_po_0p35, which in the
   kit's libs.tech/ngspice models is a separate model about 14 % higher. The
   serpentine segments were first cut against it (58.26 um), which gave
   f_RC of 11.2 kHz against 9.86 kHz for the single resistor. ``signoff``
   simulates with the kit's combined models, where res_high_po_0p35 is
   res_high_po at w = 0.35 um. Fix: the segments are 66.34 um, sized in the
   combined models. A netlist simulated with libs.tech/ngspice reads about
   14 % high.

3.28 Loop capacitor under met4
   With met4 over the whole top plate of each MIM plate, Magic extracted
   329 fF of met4 to met3 across the loop capacitor, 4.4 % of it. Fix: met4
   covers only a 4 by 1.2 um tab a plate (12.6 fF in all). With the plates
   ordered A B B A, the two filtered nodes carried about 44 and 39 fF to the
   substrate. Fix: the order A B A B and a tap ring round the block (37.32
   and 37.29 fF).

3.29 Input stage's upper tail row left unconnected
   The upper tail row of the input stage is the lower one mirrored. Its
   gate risers were first placed by mirroring the block's coordinates
   rather than the row's own, so they stopped short, and LVS found the
   row's NB and NBS gates split off. Fix: the risers are mirrored in the
   row's frame.

3.30 Latch-up distance in the input stage
   The first drawing of the input stage left n-diffusion more than 15 um
   from a substrate tap in 172 places (Magic's LU.2). Fix: the VSS straps
   run under the NB lines with taps beside the rows, and the upper strap
   carries a second tap for the input quad, now 14.0 um away.

3.31 Two via rows on the output stage's s1 bus
   The output pair's and the tail's source vias landed on one s1 bus less
   than 0.17 um apart (KLayout via.2). Fix: the bus is 1.4 um wide, the
   tail's vias on its lower 0.5 um and the pair's on its upper 0.5 um.

3.32 Narrow resistor of the bias branch
   resistor_implants() gave the 0.35 um RNBS an RPM 0.75 um wide, under the
   1.27 um least width (rpm.1a), and resistor() found no room for a contact
   slot. Fix: ``narrow_resistor()`` draws one centred slot a head and the
   least RPM. The RPM then came too close to the master's gate bar (Magic's
   rpm.3 and rpm.7), so the gap to the IREF bus was raised from 0.6 to
   1.0 um.

3.33 Simulation time with every block extracted
   With the four new blocks extracted, the netlist held about 1050
   transistor fingers, and one 1.25 Gb/s eye at tt took 6.5 minutes of CPU
   time, of which ngspice spent 37 s only expanding the kit's device
   subcircuits and their parameters, finger by finger. The whole sign-off
   would have passed its time budget. Fix: the own extractions join the
   fingers of one size on the same nets into one instance with m and the
   kit's mult (``merge_parallel`` in ``layout/rename.py``), which leaves
   about 130 instances. The kit scales each instance's mismatch draw by
   1/sqrt(mult), so the merged device varies as its fingers do together,
   and the junction areas and perimeters are the fingers' mean. The ``op``
   bench gave the same figures to the last digit both ways (44.2261 mV at
   ss_cold, fast), and the eye then took 27 s.

3.34 Lines that stalled the step control
   The line load was first two ngspice T elements of 200 ps. Once the driver
   switched the lines, the 1.25 Gb/s eye at tt stopped at 22.4 ns with
   "timestep too small", and the speed bench ran for over 25 minutes
   without finishing. ngspice took thousands of femtosecond steps bunched
   every 200 ps, at the lines' delay breakpoints, and the SPEED and DRVEN
   sources, which carry picofarads of gate and almost no current, failed
   the convergence test there. A 20 ps step limit let the eye finish but
   not the speed bench. Fix: the lines are lossless LTRA lines of the same
   impedance and delay (l = 10 nH, c = 4 pF, one unit long). Where the T
   element did finish, both gave the same eye figures.

3.35 Far-end swing of the planned tail
   A main tail of 40 + 40 units gave 376 mVppd fast and 173 mVppd slow at
   the far end at tt, against 400 and 200. Each unit carries 85 to 88 uA,
   not 100, because its source switches drop about 5 mV, and ss_hot gives
   0.9 of the typical swing. Fix: 49 + 49 units, the least that holds the
   slow mode above 200 mVppd at ss_hot, and a pre-driver of 3 + 3 units
   (0.52 / 0.26 mA instead of the plan's 1.2 / 0.6 mA), so the slow-mode
   supply current stays within 12 mA.

3.36 Return loss of the short main pair
   With the main pair at L = 0.15 um, its output conductance left the
   differential return loss at -10.1 dB at ff_cold, fast. Fix: L = 0.25 um,
   160 um wide a side; the worst is then -13.5 dB at ff_cold.

3.37 SPEED edge through the driver's branch
   On a SPEED edge the SPEED halves' gate charge stepped NBDS, and through
   its 7.5 kohm the master line moved 21 mV instead of 8.5 mV; the
   amplifier's smallest bit after the change fell to 72.5 % of the slow
   swing at tt, below the 80 % of its row. Fix: a 1 pF capacitor from each
   switch gate line to its branch returns most of that charge, and 2 kohm
   into each gate line makes the capacitor's charge arrive in step with the
   switches'. The smallest bit is then at least 87.9 %.

3.38 Tap offsets holding the last rectifiers on
   With the loop closed, the offset left at C3P/C3N (22 mV sigma, 57 mV at
   worst in eight samples) and at OUTP/OUTN (60 and 147 mV) held the CH3 and
   output-stage rectifiers part-way on with no input, and the slow-mode low
   end rose to 4 mVppd in some samples. Fix: those two taps reach their
   rectifiers through 1 pF capacitors, and the gates return through 50 kohm
   to the midpoint of a 2 x 50 kohm divider across the tap. The corner is
   3.2 MHz, below the lowest line of PRBS7 at 622 Mb/s. The low end is then
   1 mVppd fast and 2 mVppd slow in every sample. The feedback pair was not
   changed.

3.39 Indicator current
   The plan gave the indicator 0.4 mA. Each tap may take about 5 fF a side,
   which holds the rectifier devices to about 1 um, and at more than a few
   microamperes they leave weak inversion and stop responding at small
   inputs, which lost the low end at ff, 1.62 V, 85 C in the slow mode. The
   indicator therefore draws ten tails of IREF / 40, 24 uA in all.

3.40 PRBS7 against a sine of the same amplitude (limit missed)
   The row asks that PRBS7 at 10 mVppd reads within 2 dB of a 300 MHz sine
   of the same peak-to-peak amplitude. The rectifiers and their common load
   respond to the mean of the rectified signal, and at the rectifiers that
   are not limiting a square-like data signal has a mean of its peak while
   a sine has 2/pi of it, 3.9 dB less. Attempts:

   1. The indicator as built: +3.89 dB fast and +4.76 dB slow at tt
      (``signoff sim signoff/aarhop.toml rssi_prbs --corner tt``, the
      deck that compares the pattern with its own sines at 4 to 32 mVppd).
      Against a sine of the same rms value the difference is 1.0 dB fast
      and 1.9 dB slow (runs while designing).
   2. A 1 pF capacitor on each pair's common source, meant to hold the
      pair at its peak: the reading no longer moved with amplitude
      (0.11 mV/dB over 4 to 32 mVppd, the same command). Taken out.
   3. The same with 0.1 pF, a tenth of the hold: 0.21 mV/dB fast and
      0.27 mV/dB slow, still no response (the same command). Taken out.

   A peak-responding cell needs room for a hold node below the taps, which
   the fast-mode taps at 1.07 V (1.62 V, ss, -40 C) do not leave. Both rows
   stay pending, with +3.89 dB fast and +4.76 dB slow as built on the
   schematic indicator, and +3.44 dB and +4.78 dB on the drawn top (CI run
   of commit 715aea4).

3.41 Planted fault on the CH3 tap not caught
   The first fault for an open rectifier tap left CH3's coupling capacitors
   out. The indicator lost little: 36.1 dB wide from 4 mVppd fast and from
   2 mVppd slow at tt, and from 2 and 4 mVppd at ss_hot_lowrc, so no row
   failed. CH3's cell covers a slice that its neighbours' cells partly
   overlap. The fault now leaves the output stage's coupling capacitors out,
   which lifts the slow-mode low end to 8 mVppd at ss_hot_lowrc.

3.42 DRVEN testbench too short for the feedback nodes
   With each DRVEN state held 600, then 900 bits at 1.25 Gb/s, the toggle
   measurement stopped: the feedback nodes were still drifting by 1.3 to
   1.4 mV in the settled window. The master line's step on a DRVEN edge
   (15 mV) moves the common mode of CH3's outputs, which the filtered nodes
   follow through 1 Mohm. Fix: each state is held 2500 bits (2 us) after a
   1200-bit lead.

4. Crossings
------------

The crossings outside the locked corners are rows of their own in
``signoff/crossings.toml``: the small-signal, loop and headroom rows at ff,
1.62 V, 85 C, at ss, 1.98 V, -40 C with high resistors and low capacitors,
at ff, 1.98 V, 85 C and at tt with both resistor and capacitor extremes,
and the eye, noise and offset rows at the first two. Their figures are in
the datasheet, section 6 (run S2). Every row is met. The least margins are
the slow-mode swing at ff, 1.62 V, 85 C (369 mVppd against 300) and the
lower cutoff at the cold, high-supply crossing (460 kHz fast against
1000). ss, 1.62 V, -40 C with low resistors stays a set of rows of
``signoff/aarhop.toml`` (the ``*_ss_cold_lowrc`` rows).

The table below is from the first cut's chain, before the tails were
switched at their sources, run once by hand from the ``ac``, ``loop`` and
``op`` decks of the neighbouring corner (2026-12-22). It is kept for the
input common-mode cases, which no crossing row repeats.

.. list-table:: Crossings, fast / slow mode, extracted
   :header-rows: 1

   * - Crossing
     - Gain (dB)
     - Bandwidth (MHz)
     - Lower cutoff (kHz)
     - Saturation margin (mV)
   * - ff, 1.62 V, 85 C
     - 39.7 / 31.4
     - 1727 / 1084
     - 134 / 66
     - 160 / 227
   * - ff, 1.98 V, 85 C
     - 41.2 / 32.9
     - 1811 / 1123
     - 157 / 77
     - 190 / 258
   * - tt, high resistors and capacitors
     - 50.5 / 41.9
     - 1536 / 950
     - 240 / 112
     - 133 / 185
   * - tt, low resistors and capacitors
     - 46.5 / 38.9
     - 1964 / 1238
     - 264 / 138
     - 107 / 162
   * - ss, 1.62 V, -40 C, low resistors and capacitors
     -
     -
     -
     - 18 / 93
   * - ss, 1.98 V, -40 C, high resistors, low capacitors
     - 54.9 / 47.7
     - 1900 / 1160
     - 485 / 260
     -
   * - Input common mode 0.8 V, ss_cold
     -
     -
     -
     - -3.2 (fast)
   * - Input common mode 0.8 V, ss, -40 C, low resistors
     -
     -
     -
     - -18.6 (fast)

At ss, 1.98 V, -40 C with high resistors and low capacitors T0 was 45.5
fast and 23.9 slow, with 91.2 and 92.4 degrees of phase margin.

The 0.8 V input common mode is below the range that the datasheet states.
The ``op`` bench now repeats its saturation check at 0.85 V and 1.0 V, and
rows of the configuration hold both ends at every corner and the low end at
ss, 1.62 V, -40 C with low resistors. The least margins in run S2 of the
datasheet are 6.3 mV (0.85 V, ss_hot_lowrc, fast), 4.8 mV (0.85 V, the
cold crossing, fast) and 44.4 mV (1.0 V, ss_cold, fast). The input-stage
tail's switched units set the low end and CH3's M3 tail the high end.

5. Drawn chain
--------------

The chain is drawn by ``layout/ch_chain.py`` (``make layout``), 171.0 by
82.1 um. The three stages sit in a row with the signal running left to
right, VDD and VSS on straps of metal 1 to 3 along the top and bottom edges.
The tails are two rows of 12.5 um fingers, four to a unit, the NB row on the
VSS strap and the NBS row above it, mirrored over the shared drain buses.
The NB row interleaves MT1's and MT3's units on VSS. The NBS row holds them
on two diffusions, because each tail's units have their sources on their own
net (z1, z3), with a dummy at each end of each diffusion. The two source
switches (20 and 36 lvt fingers of 3.125 um) share one diffusion above the
NBS row, under the second VSS bus, and their gate bus joins the Rf1
switches' SPEED line at the stage's west edge. M1
(four fingers a side) and M3 (twelve a side) are common-centroid pairs in
ABBA order with a dummy at each end. Each follower M5 (ten fingers) and its
Rf1 switch (five fingers) share one diffusion in an isolated p-well, ringed
by n-well over deep n-well and tied to VDD. Each half's resistors mirror the
other half's. DRC is clean in Magic's full rules and the kit's KLayout deck
and LVS matches, from ``signoff run signoff/ch_chain.toml``.

Each isolated p-well is 7.79 by 11.34 um, 88.3 um2 with 38.3 um of edge.
``make extract`` computes its junction from the drawn well with the kit's
pw2dn coefficients at 0.75 V of reverse bias: 37.2 fF at tt, of which
Magic's rules already extract 10.6 fF as area overlap, so 26.6 fF is added
from each F to VDD. The added capacitor scales with the corner's
sw_pw_dnw_cj. The hand figure from the well's outline agrees (37.2 fF). The
estimate carried before the drawing was 90 fF, for a well of 225 um2.

The upper -3 dB frequency of the whole amplifier at each corner is given in
the following table. The schematic figures are from ``signoff run
signoff/aarhop.toml`` before the chain was drawn, with the estimated wire
loads and well junctions; the extracted figures are from the same command
with the extracted chain (both 2026-12-22).

.. list-table:: Upper -3 dB frequency, schematic and extracted
   :header-rows: 1

   * - Corner
     - Fast, schematic (MHz)
     - Fast, extracted (MHz)
     - Slow, schematic (MHz)
     - Slow, extracted (MHz)
   * - tt
     - 1929
     - 1718
     - 1159
     - 1071
   * - ss_cold
     - 1964
     - 1726
     - 1193
     - 1077
   * - ss_hot
     - 1398
     - 1262
     - 820
     - 766
   * - ss_hot_lowrc
     - 1800
     - 1632
     - 1068
     - 1002
   * - ff_cold
     - 2822
     - 2486
     - 1776
     - 1617

Extraction costs 10 to 12% in the fast mode and 6 to 9% in the slow mode.
The capacitance it adds to the first stage's nets is in section 2. The
table is from the chain as first drawn, before the tails were switched at
their sources. With the source-switched tails the chain alone (``chain``
bench, ``signoff sim signoff/ch_chain.toml`` at commit f5f545c) gives
1747 MHz at tt and 1240 MHz at ss_hot extracted, against 1800 and 1280 MHz
before.

6. Half-circuit module
----------------------

``aarhop/halfcircuit.py`` evaluates equation (2) of Modified CMOS
Cherry-Hooper Amplifiers with Source Follower Feedback in 0.35 um Technology
(section 2) in its differential form. The ``halfcircuit`` bench takes gm, R
and the node capacitances of CH2 from the operating point of the whole
amplifier with the extracted chain, folds both halves into one half-circuit
and compares the module's -3 dB frequency with ngspice's AC of
v(o2p, o2n)/v(o1p, o1n). Rs is zero because the stage is measured from its
own input nodes, so C1 takes Cgd1 at its plain value. CL takes the next
stage's Cgd1 with the Miller factor of that stage's node X.

The results at tt are given in the following table, from ``signoff sim
signoff/aarhop.toml halfcircuit --corner tt`` at speed=1 and speed=0. The
ngspice f0 and Q are a second-order fit of the simulated response below its
-3 dB frequency.

.. list-table:: Half-circuit module against ngspice, tt
   :header-rows: 1

   * - Figure
     - Fast
     - Slow
   * - gm1 / gm3 / gm5 (mS)
     - 6.17 / 14.07 / 8.73
     - 4.05 / 8.30 / 4.95
   * - Rf (ohm)
     - 68.7 (Ron 154)
     - 85.1
   * - C1 / CL / Cgd3 (fF)
     - 126.0 / 88.4 / 23.0
     - 123.7 / 87.1 / 22.7
   * - Gain, module / ngspice (dB)
     - 14.2 / 11.0
     - 12.3 / 9.6
   * - f0, module / ngspice (MHz)
     - 5155 / 4280
     - 3650 / 2841
   * - Q, module / ngspice
     - 0.47 / 0.57
     - 0.48 / 0.54
   * - -3 dB, module / ngspice (MHz)
     - 3046 / 3384
     - 2197 / 2083
   * - Error (%)
     - 10.0
     - 5.5

Both rows hold, but the agreement comes from two omissions of equation (2)
that cancel in part. The equation has no output conductance. gds3 (0.98 mS
fast against R1 + R2 = 779 ohm), gds1 and gds5 lower the gain by 3.1 dB
fast and 2.5 dB slow, and with C1, CL and Cgd3 alone they raise the -3 dB
frequency to 3496 and 2475 MHz (``bw_with_gds_mhz``). The equation has no
capacitance at T, F or M either. F carries 121 fF to AC ground fast and
143 fF slow (the well junction, M5's drain junction, the Rf1 switch and its
wiring) against 1/gm5 of 115 and 202 ohm. With T, F and M added, the nodal
solution of the same operating point gives 3444 and 2108 MHz
(``bw_nodal_mhz``), within 1.8 and 1.2% of ngspice, and 11.2 and 9.7 dB of
gain. Without F's capacitance alone it gives 3761 and 2479 MHz, so F sets
most of the loss. The module's gain, w0 and Q are therefore not used for
the Verilog-A model, whose parameters come from the stage simulations.

7. SPEED changes
----------------

Half of every tail is switched by SPEED at its sources. The 68 switched
units (W = 50 um, L = 0.5 um) keep their gates on the line NBS, and their
sources sit on a net of their own in each tail, which an lvt switch with its
gate on SPEED joins to VSS. Each tail has its own switch, because a switch
shared by two tails would couple them through its Ron. No gate line
switches, so the master line keeps its level, and NBS is fed from the master
line through RNBS (res_high_po, w = 0.35 um, l = 22.07 um, 20 kohm).

The switches are 12.5 um of lvt for each switched unit. Their drops in the
fast mode, from the ``op`` bench (``switch_drop_*_mv``), are given in the
following table. The runs at ss_cold and at ss, 1.62 V, 85 C are
``signoff sim signoff/aarhop.toml op`` with the extracted chain and the other
blocks as schematics, at commit f5f545c. The ss_hot_lowrc row is the same
bench with every block as a schematic. Ron is largest hot, as for the Rf1
switch (3.10).

.. list-table:: Tail source switches, fast mode, drop in mV
   :header-rows: 1

   * - Tail
     - Switched units
     - Switch W (um)
     - ss_cold
     - ss, 1.62 V, 85 C
     - ss_hot_lowrc
   * - Input pair, each side
     - 8
     - 100
     - 2.9
     - 4.8
     - 6.1
   * - Feedback pair
     - 2
     - 25
     - 3.1
     - 5.0
     - 6.4
   * - Cherry-Hooper M1
     - 5
     - 62.5
     - 3.2
     - 5.1
     - 6.5
   * - Cherry-Hooper M3
     - 9
     - 112.5
     - 3.0
     - 4.9
     - 6.2
   * - Output stage
     - 8
     - 100
     - 3.1
     - 5.0
     - 6.4

The drop takes 8 to 11 % of a switched unit's current, because the units
run near weak inversion (78.1 against 86.0 uA a unit in the input stage at
tt). The fast mode therefore carries about 5 % less than twice the slow
mode. The least saturation margin, at ss, 1.62 V, -40 C with low resistors,
is 22.3 mV at CH3's switched M3 units (run as above). The switches' drops
take about 4 mV of it.

When SPEED rises, the switched units' sources fall from where they floated
to VSS, and their gate charge kicks NBS down by 160 to 290 mV. The switched
halves then recover with RNBS and the 68 unit gates on NBS, while the fixed
halves carry at least the slow mode's swing. When SPEED falls, the switched
halves simply stop. RNBS was chosen from the runs in the following table,
``signoff sim`` of the ``speed`` bench with every block as a schematic and
RNBS changed on a copy of the bias cell, at commit f5f545c.

.. list-table:: Choice of RNBS, SPEED rising under 622 Mb/s data
   :header-rows: 1

   * - RNBS
     - Corner
     - Master step (mV)
     - NBS step (mV)
     - Swing settled (ns)
     - Smallest bit (% of slow swing)
   * - 29 kohm
     - tt
     - 8.2
     - 287
     - 837
     - 93.4
   * - 20 kohm
     - tt
     - 8.5
     - 278
     - 596
     - 91.2
   * - 20 kohm
     - ss_cold
     - 7.2
     - 163
     - 641
     - 97.3
   * - 15 kohm
     - tt
     - 9.0
     - 271
     - 461
     - 89.0
   * - 15 kohm
     - ss_cold
     - 7.3
     - 160
     - 495
     - 96.3

The master line moves by 7 to 9 mV at either edge whatever RNBS is, so the
step does not come through the NBS branch. The likely path is the
drain-gate capacitance of the fixed units, whose drains move when the tails
change current, but no run has isolated it. RNBS therefore sets the switched halves' settling almost
alone, against the smallest bit, which falls as RNBS falls because more of
the NBS step reaches the master. 20 kohm keeps the settling near 0.6 us, 40 %
inside the 1 us row, with the smallest bit above 90 % of the slow swing.

The ``speed`` bench starts in the fast mode, changes to the slow mode after
1200 bits and back after 1900 more, and ends 1900 bits later, 8.2 us in all
at 622 Mb/s. ``aarhop/toggle.py`` measures each change against the settled
values over the last two PRBS7 periods of each mode. The offset loop's
filtered nodes follow CH3's common mode, which moves by about 0.29 V between
the modes, through their 1 Mohm resistors and about 63 fF each, so they
settle in 1.4 to 2.6 us after a change, longer than the swing. The output
common mode follows them by a few millivolts. A run takes about 2 minutes of
CPU time at tt.

8. Drawn blocks
---------------

Every block is drawn by its own klayout.db script under ``layout/``, with
the drawing helpers of ``layout/draw.py`` (``make layout``). Each has a
configuration of kind analog with one row of its own, and is clean in
Magic's full rules, the kit's KLayout deck and netgen LVS through
``signoff``. In ``signoff/aarhop.toml`` every block is judged extracted:
the chain with its own extraction (section 5), the input stage, output stage
and bias with Magic's netlist whose fingers take the names of their
schematic devices (``layout/rename.py``), so the ``op`` bench probes them as
it probes the schematic, and the offset loop with Magic's netlist as it is.
In every own extraction the parallel fingers of a device are one instance
with m (3.33). The ``op`` bench prints each tail's current as that of one
50 um unit, the probed device's current over its width and multiplicity,
so no finger count of a layout script is typed in a bench.
The wire loads between blocks are gone from ``aarhop_core``, since the
top is drawn (section 10). The blocks' sizes are given in the following
table.

.. list-table:: Drawn blocks
   :header-rows: 1

   * - Block
     - Size (um)
     - Own row
   * - ``input_stage``
     - 70.4 x 65.2
     - ``input_bw_fast``, -3 dB frequency from the source to i1p/i1n, at least 3000 MHz
   * - ``ch_chain``
     - 171.0 x 82.1
     - ``chain_bw_fast``, at least 1000 MHz
   * - ``output_stage``
     - 58.7 x 41.0
     - ``output_bw_fast``, -3 dB frequency from CH3's outputs to OUTP/OUTN, at least 3000 MHz
   * - ``bias``
     - 28.2 x 19.0
     - ``copy_ratio``, one tail unit's current over IREF, 0.85 to 1.0
   * - ``offset_loop``
     - 98.1 x 74.7
     - ``f_rc``, the filter's differential corner, at most 20 kHz
   * - ``line_driver``
     - 177.4 x 73.4
     - ``far_swing_fast``, far-end swing into the lines, at least 400 mVppd
   * - ``rssi``
     - 165.0 x 36.4
     - ``full_scale``, the reading with every tap at 400 mVppd, at most 720 mV

The blocks cover 29,000 um2 in all. Set side by side in signal order with
10 um between them, as in ``doc/blocks_layout.png`` (``make layout-png``),
they take 467 by 84 um, 0.039 mm2. No top assembly is drawn.

The input stage holds its tails in two rows, the upper a mirror of the
lower, over a channel of seven tracks in the symmetric order zb, za, sb,
sa/s2, sb/z2, za, zb. Each row is one diffusion of 18 periods of four
fingers in the order NB, NBS, NBS, NB, so the fixed and switched halves
alternate finger by finger and the halving holds over a gradient. The sa
and sb periods run in ABBA order four times, and the two feedback-tail
periods sit at the right end. The source switches (12.5 um lvt fingers, one
a unit) sit at both ends of each row and feed each za and zb track from
both ends. The input pair is a quad of four islands in A B B A order, each
eight fingers of 5 um with a dummy at both ends, and the feedback pair one
ABBA island beside it. Rdeg is centred under the quad, and the four R_D
pieces (two a side, w = 1.41 um, l = 1.98 um) are interdigitated P N N P
under the VDD strap. Cdeg's two MIM plates sit east of R_D under the same
strap (section 10). The inner nets sa, sb, s2, za, zb and z2 are labelled.

The output stage holds its 8 + 8 tail units in one row of 12.5 um fingers,
interleaved ABBA four times, with each unit's drains outermost, so that a
fixed unit on VSS can sit beside a switched unit on z1 on one diffusion.
The switch (eight 12.5 um lvt fingers) sits at the east end. The pair is
common-centroid (AABBBBAA with end dummies), and the four load pieces (two
a side, w = 1.41 um, l = 2.265 um) are interdigitated P N N P.

The bias master is the centre unit of five units drawn as the tails' are,
the others dummies with every terminal on IREF. RNBS is one straight body
above the row. No MIM is placed on the master line, which already carries
about 17 pF of unit gates.

The offset loop's two 1 Mohm resistors are serpentines of 16 segments
(w = 0.35 um, l = 66.34 um) joined by metal 1, mirrored about the block's
centre line. The 7.5 pF capacitor is four plates (57.725 by 16.05 um)
stacked in the order A B A B, A with its top plate on FBP and B on FBN, so
each filtered node carries one outer and one inner bottom plate (37.3 fF to
the substrate each). A tap ring surrounds the block.

The block configurations' rows at the five corners are given in the
following table, from run S2 of the datasheet.

.. list-table:: Block rows, extracted
   :header-rows: 1

   * - Corner
     - input_bw_fast (MHz)
     - output_bw_fast (MHz)
     - copy_ratio
     - f_rc (kHz)
   * - tt
     - 7047
     - 6155
     - 0.937
     - 9.82
   * - ss_cold
     - 6933
     - 5408
     - 0.935
     - 8.17
   * - ss_hot
     - 6170
     - 5018
     - 0.951
     - 7.69
   * - ss_hot_lowrc
     - 7180
     - 6558
     - 0.949
     - 13.04
   * - ff_cold
     - 8081
     - 7970
     - 0.918
     - 12.96

The input stage lost 16 % of its bandwidth in extraction when first drawn
(7126 MHz against 8456 MHz on the schematic at tt), mostly to its output
lines, which run about 50 um to the block's east edge. Its gain from the source to i1p/i1n is 7.5 dB at 20 MHz
on both netlists, against the 10 dB that the plan gave it. The output stage
went from 7527 MHz on the schematic to 5940 MHz when first drawn, mostly
through 5.8 fF between OUTN and OUTP; spacing the two tracks 1.0 um apart
brought it to 6155 MHz. The copy ratio reads 0.937 drawn against 0.928 on
the schematic at tt, because the drawn master is four 12.5 um fingers and
the probe one 50 um device.


9. Slow-mode bandwidth from run S1 to S2
----------------------------------------

The slow-mode upper -3 dB frequency at tt rose from 1071 MHz in run S1 to
1159 MHz in run S2, while the fast mode fell from 1718 to 1686 MHz. The
``ac`` bench was run at tt in both modes at each commit between the two
runs (``signoff sim signoff/aarhop.toml ac --corner tt --at speed=0,1
--samples 0``, each commit built with ``make extract``), as given in the
following table.

.. list-table:: Upper -3 dB frequency at tt between runs S1 and S2
   :header-rows: 1

   * - Commit
     - Change
     - Slow (MHz)
     - Fast (MHz)
   * - 8455afe (S1)
     - chain drawn, tails switched at their gates
     - 1071.3
     - 1718.3
   * - f5f545c
     - every tail's SPEED half switched at its sources, chain redrawn
     - 1138.4
     - 1671.1
   * - 0d7308d
     - offset loop drawn
     - 1148.8
     - 1685.4
   * - 30ad123
     - input stage drawn
     - 1160.4
     - 1689.5
   * - def8ba4 (S2)
     - every block judged extracted, fingers merged
     - 1159.3
     - 1685.7

The step at f5f545c is in the circuit, not the layout: with every block
simulated from its schematic the slow mode goes from 1263 to 1369 MHz
across that commit (``--schematic``). At f5f545c the source-switched units
of one block at a time were returned to gate switching, gate and source on
VSS, in a scratch copy. The input stage alone moves it back, to 1263.3 MHz,
exactly the S1 figure; the chain and the output stage move nothing, and in
the input stage only the pair's tails do (the feedback pair's tail moves
nothing). Gates on VSS with the sources left on za and zb give the same
1263.3 MHz, so it is the gate bias of the off units that matters.

In the slow mode the input pair's off units keep their gates on NBS while
their switches hold no current, so their drain and source settle together
and the channels stay weakly on. The capacitance of za and zb (the switches'
drains and the units' sources) then hangs on the pair's sources sa and sb.
Across Rdeg that capacitance bypasses the degeneration at high frequency,
which lifts the input stage's gain there and the whole slow-mode
bandwidth with it. In the fast mode the same units carry current in both
designs, and the switches' drop costs the 2.7 % of fast bandwidth. The
offset loop's and the input stage's drawings added 1 % each.

10. Top assembly
----------------

The top, ``aarhop``, places the seven blocks' GDS in two rows
(``layout/aarhop.py``). The signal row holds the input stage, the chain,
the output stage and the line driver, west to east. The row below holds the
bias under the chain's middle, the offset loop under CH3's outputs, the
first three rectifiers under their taps and the last tap's coupling cell,
rectifier and the indicator's load east of the loop. CH3's own tap sits in
the signal row over the output stage, because the loop takes the place
under CH3's pair. A channel of twelve met2 tracks runs between the rows;
vertical straps are met3. The cell is 518.9 by 197.4 um, 0.1024 mm2,
against 0.05 to 0.07 mm2 in the plan.

Supply straps
~~~~~~~~~~~~~

The supply straps are stacks of met4 and met5 (17.7 mohm/sq, Magic's
sky130A sheet resistances of 47 and 29 mohm/sq in parallel) except the
master's, which is met3. Each is given in the following table at the
fast-mode current with the driver on.

.. list-table:: Supply straps
   :header-rows: 1

   * - Strap
     - Net, from and to
     - Length x width (um)
     - Squares
     - R (mohm)
     - Current (mA)
   * - S1 west
     - VSS, chain's middle to the input stage
     - 167.6 x 14
     - 11.97
     - 212
     - 7.8
   * - S1 east
     - VSS, chain's middle to the output stage
     - 152 x 14
     - 10.86
     - 193
     - 5.8
   * - S2
     - VSS pin to the chain's middle
     - 115.3 x 12
     - 9.60
     - 170
     - 13.6
   * - S3
     - the master's source to the chain's middle (met3)
     - 38.3 x 2
     - 19.2
     - 900
     - 0.1
   * - S4, S5, S6
     - the driver's VSS, pin to its tails
     - 239 x 20, 115 x 106, 63 x 12
     - 18.3
     - 326
     - 9.2
   * - S7
     - VDD pin to the amplifier's blocks
     - 74 x 10, then 171 x 10
     - 24.5
     - 434
     - 13.6 falling to 3.6
   * - S8
     - VDD pin to the line driver
     - 177.7 x 11.7
     - 15.2
     - 270
     - 9.2

The master's source and every tail's source differ by at most 0.75 mV (the
input stage's west end), within the 1 mV that the plan allows; the driver's
tails sit 0.09 to 0.25 mV below the master, because S2 lifts the master by
2.40 mV and S4 to S6 lift the driver's tails by 2.14 to 2.31 mV. VDD falls
by 4.15 mV from the pin to the input stage. The drops inside the blocks'
own rails are not included.

Only capacitance is extracted, so the ``op`` bench was run again on a copy
of the top's netlist with the VSS straps placed in it
(``layout/straps.txt``, ``layout/straps.py``, ``layout/strap_check.py`` on
the run folders of ``signoff sim signoff/aarhop.toml op`` at tt, at
ss_hot_lowrc moved to -40 C and at ff_cold moved to 85 C and 1.62 V, both
modes). Every tail that carries current stays within 1.15 % of its current
without the straps (the input stage's fixed units at ss, -40 C, low
resistors, fast mode), against 3 %. The VDD straps were not placed in the
copy. The slow-mode gain and swing at ff, 1.62 V, 85 C on that copy are
31.93 dB and 361.9 mVppd, against 31.91 dB and 361.5 mVppd without the
straps (``signoff sim signoff/crossings.toml ac`` and ``eye --corner
ff_hot --at speed=0``, run again with the straps).

The strap table, ``layout/straps.txt`` and the strap check above come from
the top at 514.3 um wide (commit 6884141). The 2 um gaps around the signal
straps (section 10, attempts on the bandwidth) widened the signal row by
2.2 um between the input stage and the output stage and the whole top by
4.6 um, about 0.7 % of S1's length; the table was not recomputed and the
strap check was not run again on the wider top.

Electromigration
~~~~~~~~~~~~~~~~

The kit's Iavg limits at 90 C (``sky130_fd_sc_hd__nom.tlef``), which cover
85 C, are 2.8 mA/um for met1 and met2, 6.8 mA/um for met3 and met4,
10.17 mA/um for met5, 0.29, 0.48, 0.48 and 2.49 mA a cut for via1 to via4.
No check of the sign-off covers them. The worst loads are given in the
following table, at ff_cold with one side of the driver fully on for the
driver's metal.

.. list-table:: Current density against the limit
   :header-rows: 1

   * - Metal
     - Width
     - Current
     - Share of the limit
   * - S2, S7 (met5 share)
     - 12 and 10 um
     - 13.6 mA
     - 8 %
   * - every other supply strap
     -
     -
     - under 5 %
   * - driver's pair drain and source strips, met1
     - 0.39 um
     - 1.02 mA
     - 94 %
   * - driver's tail bus ``sm``, met2
     - 3.0 um
     - 5.1 mA a side of the pair
     - 61 %
   * - DOUTP/DOUTN, met2 and met3
     - 1.6 + 1.6 um
     - 10.15 mA
     - 66 %
   * - back-termination heads, met1
     - 5.69 um, 85 via1
     - 1.27 mA each
     - 8 %
   * - driver's rails, met1 to met3
     - 3.0 um each
     - 10.8 mA
     - 29 %

Wiring capacitance
~~~~~~~~~~~~~~~~~~

``make extract`` prints each signal net's capacitance in the top's
extraction, less that of the blocks' own extractions on the ports it
joins, against the wire load that ``aarhop_core`` carried before, as given
in the following table (``make extract`` at commit 715aea4).

.. list-table:: Wiring capacitance of the top (fF)
   :header-rows: 1

   * - Net
     - Top
     - Blocks' own
     - Wiring
     - Old estimate
   * - i1p / i1n
     - 52.2 / 50.0
     - 40.5 / 38.4
     - 11.7 / 11.7
     - 15
   * - C3P / C3N
     - 56.0 / 56.3
     - 35.1 / 35.6
     - 20.9 / 20.7
     - 15
   * - FBP / FBN
     - 90.3 / 89.9
     - 54.7 / 53.7
     - 35.6 / 36.2
     - 5
   * - o1p / o1n, o2p / o2n
     - 44.4 / 46.2
     - 34.7 / 36.0
     - 9.7 / 10.2
     - 2
   * - OUTP / OUTN
     - 36.2 / 36.8
     - 16.4 / 17.1
     - 19.8 / 19.7
     - 5

Part of each figure is the coupling between the two sides of a pair, which
counts twice for a differential signal. In the top it is 11.8 fF for i1,
8.0 fF for o1 and for o2, 8.6 fF for C3 and 9.1 fF for OUTP/OUTN, of which
the blocks' own extractions hold 8.4, 5.5, 4.3 and 4.4 fF; the top's straps
and taps add the rest. FBP and FBN are quiet and sit on 7.5 pF.

The fast-mode bandwidth at tt fell from 1611 MHz (run S3, blocks extracted
apart with the old estimates) to 1427 MHz on the top's extraction, below
the 1500 MHz stretch row. With the wiring placed as grounded loads on the
blocks' netlists, taking the OUTP/OUTN, o1/o2 and C3 loads back to the old
estimates one at a time gave back 54, 34 and 28 MHz at tt (``signoff sim
signoff/aarhop.toml ac --corner tt`` on scratch copies). Wider channel
tracks (pitch 2.2 um, not 1.4) gave 1417 MHz, because the risers grew
longer. The straps that carry OUTP/OUTN to the north edge and down to the
last tap, the CH1 and CH2 taps' drops and the CH3 pair's run to the loop's
heads are where the bandwidth went; shortening them means moving the last
tap's cells under the output stage and the north pins beside it, which was
not done.

Bandwidth recovered: Cdeg
~~~~~~~~~~~~~~~~~~~~~~~~~

The stretch row (1500 MHz at tt) and the ss_hot budget (1150 MHz) were
missed on the first top. The attempts, each run with ``signoff sim
signoff/aarhop.toml ac`` on the top's extraction:

.. list-table:: Attempts on the fast-mode bandwidth of the top
   :header-rows: 1

   * - Attempt
     - tt (MHz)
     - ss_hot (MHz)
     - Area (mm2)
   * - First top (CI run of commit 6884141)
     - 1427
     - 1078.8
     - 0.1015
   * - 1: channel pitch 2.2 um, not 1.4
     - 1417
     - not run
     - larger
   * - 2: SPEED between CH3's row and FBP/FBN
     - 1422.9
     - not run
     - 0.1015
   * - 3: pairs and their neighbours 5 um apart in the gaps, the input
       stage's output lines 2 um apart
     - 1445.2
     - not run
     - 0.1069
   * - 4: Cdeg, 0.29 pF across the input stage's Rdeg, gaps 2 um
     - 1647.5
     - 1233.6
     - 0.1024

Attempt 3 showed where the capacitance that matters sits. On a copy of the
top's netlist, deleting only the coupling between the two sides of each
pair gave 1462.5 MHz for OUTP/OUTN (9.0 fF), 1451.2 for C3P/C3N (8.5 fF),
1465.7 for o1 and o2 (8.0 fF each) and 1471.9 for i1 (11.7 fF), against
1422.9 with all of it. Most of that coupling is inside the blocks: the
input stage's two output lines alone couple 6.8 fF over 58 um at 0.3 um,
and 2 um between them took it to 4.1 fF; the chain couples its O1 and O2
lines by 5.5 fF and its outputs by 3.9 fF, the output stage its outputs by
4.3 fF. Spacing every pair apart would have cost area in every block for
some 50 MHz. The 2 um between the input stage's output lines also grew
that block by 1.7 um, after which the ``input_load_length_slip`` fault's
taller block no longer fitted under the top's VDD strap and the fault's
build failed (``signoff run signoff/aarhop.toml``); the lines went back to
0.3 um, and the gaps of the top to 2 um, which kept attempt 3's area off.

Attempt 4 uses the input stage instead. Rdeg (125 ohm) sets the stage's
gain; a capacitor across it bypasses the degeneration at high frequency,
so the stage's gain rises towards the band edge and makes up for the
wiring's poles further on. An ideal capacitor between sa and sb on a copy
of the netlist gave 1565 MHz with 0.2 pF and 1641 MHz with 0.3 pF at tt,
1163 and 1210 MHz at ss_hot, and the peaking stayed at 0.06 to 0.09 dB at
tt, ss_hot, ss_cold and ff_cold in both modes. Cdeg is drawn as two MIM
plates of 13.25 x 5.24 um east of R_D, each with its top plate on the
other side, so that sa and sb carry the same bottom-plate parasitic; the
plates keep 1.36 um from the VDD strap's met3, over the kit's 1.34 um.
The first drawing of the plates failed DRC, with a plate 0.5 um from the
VDD strap's met3 and the first plate's tab 0.84 um from the second plate,
against the kit's 1.34 um (capm.11) and 1.2 um (capm.2b_a); the tab went,
and the plates were made lower and wider. The next failed LVS, because the
second plate's met4 drop crossed the first's; the sa run was moved below
the sb run. The drops that join them cross the OUTP line more often than
the OUTN line, so i1p carries 2.1 fF more than i1n (52.2 against 50.0 fF in the
top's extraction). The input stage's own configuration gives SIGNOFF PASS
with Cdeg (``signoff run signoff/input_stage.toml``).

With Cdeg the model's input section, a second-order low-pass, no longer
fitted the stage: the model's bandwidth missed the transistors' by
11.08 % at ss_cold against the 10 % limit (``signoff run
signoff/aarhop.toml`` before the model change). The input section now
carries the zero as a time constant ahead of its limit, gain (1 + s tz) /
(1 + s / (w0 Q) + s^2 / w0^2), fitted with the other figures, and the
error at ss_cold is 2.35 % (``signoff sim signoff/aarhop.toml model
--corner ss_cold --at speed=1``).

Data on the feedback nodes
~~~~~~~~~~~~~~~~~~~~~~~~~~

The first top failed the speed and DRVEN rows at tt, at ss_cold and at ss,
1.98 V, -40 C with high resistors and low capacitors: the benches' check
that FBP and FBN stay within 2 mV of their settled values over the
settled window tripped, so no figure was given (CI run of commit 6884141).
On the blocks extracted apart the same benches settled. In the speed
bench's record at tt (``signoff sim signoff/aarhop.toml speed --corner
tt``), FBP and FBN moved together by 2.4 mV with the sign of the output
data, within half a bit of each edge, while FBP - FBN moved by 0.5 mV.
The loop's 7.5 pF sits across the two nodes, so their common mode is held
only by the 1 Mohm arms and about 90 fF each, and any unequal coupling to
the two sides of a data pair moves it. The channel's FBP track lay next to
CH3's row, beside C3P over 16 um, and FBN ran over C3P for 46 um and over
C3N for 32 um: 1.95 fF from C3P against 1.28 fF from C3N, on C3's 1 Vppd
swing. Deleting those three capacitors from a copy of the run's netlist
took the data-following step from 2.38 mV to 0.06 mV in a 370 ns run of
the same deck (ngspice, scratch copy).

The fix puts SPEED, a quiet pin whose track spans the whole of CH3's run,
between CH3's row and the loop's filtered nodes. C3P now couples 0.62 fF
to the pair and C3N 0.62 fF, and the speed rows at tt settle in 7.2 ns
(to slow) and 635.8 ns (to fast), the DRVEN rows give 95.7 % and 89 %,
and at ss, 1.98 V, -40 C hrlc the speed change settles in 706.6 ns with
no bit lost (``signoff sim`` of the speed and drven benches at those
corners, after the fix). The fast-mode bandwidth at tt on the top went
from 1427 MHz to 1422.9 MHz (``signoff run signoff/aarhop_top.toml``),
because C3P and C3N now run beside SPEED, a lower-impedance neighbour.

The indicator's mismatch row gave no figure on the first top: its sweep
began at 1 mVppd, the low end at tt, so every one of the 30 samples read
the sweep's first step and signoff refused a spread of zero (CI run of
commit 6884141). The sweep now begins two octaves lower, at 0.25 mVppd,
where the reading sits on the floor (230.2 mV against 228.0 mV idle at
tt). Over the 30 samples at tt, fast mode, the low end reads 0.5 or
1 mVppd, 1.54 mVppd at mean plus 3 sigma (``signoff sim signoff/aarhop.toml
rssi --corner tt --at speed=1 --samples 30``; the slow mode was not run
then). Each run takes 42 s in place of 34 s.

The indicator's open-tap fault (``rectifier_tap_open``) builds and
matches on the top, but signoff's extraction of the patched top names the
last rectifier's two gate nets and its two source nets by position, because
with the coupling capacitors gone the two sides of that rectifier cannot be
told apart, and ``layout/extract_top.py`` first stopped with no schematic
device for its fingers. ``layout/rename.py`` now gives each net that the
extraction names by position the schematic net that it names nowhere and
that puts every transistor on it on a schematic device, the two sides of
a symmetric pair taken in the order of the first device's name. On the
patched top the row then reads a low end of 8 mVppd at ss_hot_lowrc, slow
mode, against 5 (``signoff sim signoff/aarhop.toml rssi --corner
ss_hot_lowrc --at speed=0`` on a patched copy). The output pair's and the
back-terminations' faults now slip a length and a width that keep each
block's outline, because a slip that grows a block moves its rails off the
top's straps.
