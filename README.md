# Aarhop

Aarhop is a limiting post-amplifier for the receive lane of a SKY130 optical
link. It takes the differential output of a transimpedance stage and brings
it to full swing for a CML sampler, at 1.25 Gb/s or, with SPEED low, at
622 Mb/s on half the current. Its gain stages are NMOS-only modified
Cherry-Hooper stages with source-follower feedback, and an RC loop around the
chain cancels the offset. It is built from nfet_01v8, nfet_01v8_lvt,
res_high_po and cap_mim_m3_1 and simulated in ngspice 45.

```
 INP/INN ──► input stage ──► CH1 ──► CH2 ──► CH3 ──┬──► output stage ──┬──► OUTP/OUTN (sampler, 50 fF a side)
 (100 ohm a side,   ▲ feedback pair               │                   └──► pre-driver ──► line driver ──► DOUTP/DOUTN
  VCM 0.9 V)        └──── RC low-pass, 1 Mohm and 7.5 pF ◄─┘                                    (50 ohm lines; DRVEN)
 taps: input stage, CH1, CH2, CH3, output stage ──► five rectifiers ──► load and filter ──► RSSI
 IREF ──► bias master ──► every tail; SPEED low opens the sources of half of each tail
```

SPEED may change while data flows: the switched halves' gates sit on their
own resistor-fed branch of the master line, so no bit is lost either way.
A CML line driver carries the data into 50 ohm lines (DOUTP/DOUTN, turned
off by DRVEN), and a signal-strength indicator reads the swing at five
points of the chain by successive detection (RSSI, referred to VDD). The
whole IP is one drawn cell, `aarhop` (519 x 197 um, 0.10 mm2), assembled
from its seven drawn blocks by `layout/aarhop.py`, clean in DRC and LVS, and
every row judges its own extraction.

## Results

The main figures are given below, from run S4: CI's `make test` on a clean
clone at commit 715aea4 on 2026-12-23, with DRVEN high. **Extracted** is the
whole IP as one drawn cell, `aarhop`, with its own extraction (Magic's
capacitance extraction of the top, plus the isolated wells' junctions in
the chain, `make extract`), the netlist that every row judges. **Model** is
the Verilog-A model fitted to that netlist at each corner, or the
half-circuit module. Worst is the worst of the five corners.

| Figure | 1.25 Gb/s, tt | 1.25 Gb/s, worst | 622 Mb/s, tt | 622 Mb/s, worst | Limit | Source |
|---|---|---|---|---|---|---|
| Differential gain | 48.2 dB | 43.6 dB | 40.4 dB | 35.0 dB | at least 30 dB | extracted |
| Upper -3 dB frequency | 1648 MHz | 1234 MHz | 1126 MHz | 824 MHz | at least 1000 / 450 MHz; 1500 MHz at tt (stretch) | extracted |
| Lower -3 dB frequency | 237 kHz | 300 kHz | 119 kHz | 162 kHz | at most 1000 kHz | extracted |
| Output swing, 10 mVppd PRBS7 | 1167 mVppd | 1041 mVppd | 603 mVppd | 466 mVppd | at least 300 mVppd | extracted |
| Eye opening | 97.3 % | 96.0 % | 99.2 % | 98.1 % | at least 70 % | extracted |
| Jitter, peak to peak | 0.003 UI | 0.011 UI | 0.003 UI | 0.005 UI | at most 0.2 UI | extracted |
| Bit errors, one PRBS7 period | 0 | 0 | 0 | 0 | 0 | extracted |
| Eye at 400 mVppd, first period, not settled: errors, opening, jitter | 0, 98.6 %, 0.086 UI | 0, 95.7 %, 0.128 UI | 0, 98.8 %, 0.085 UI | 0, 98.6 %, 0.122 UI | 0, 70 %, 0.2 UI | extracted |
| Input-referred noise, 10 kHz to 1 GHz | 148 uVrms | 174 uVrms | 163 uVrms | 201 uVrms | at most 300 uVrms | extracted |
| Offset, mean +/- 3 sigma, 30 samples | -0.49 to 0.51 mV | tt only | -0.87 to 0.91 mV | tt only | within +/-3 mV | extracted |
| Supply current, DRVEN high | 20.5 mA | tt only | 10.9 mA | tt only | at most 25 / 12 mA | extracted |
| Far-end swing, 50 ohm lines | 526 mVppd | 458 mVppd | 241 mVppd | 215 mVppd | at least 400 / 200 mVppd | extracted |
| Far-end eye: opening, jitter, errors | 95.6 %, 0.057 UI, 0 | 93.2 %, 0.079 UI, 0 | 95.1 %, 0.012 UI, 0 | 93.2 %, 0.021 UI, 0 | 70 %, 0.2 UI, 0 | extracted |
| Driver return loss, 50 MHz to 1 GHz | -18.2 dB | -13.5 dB | -20.3 dB | -14.7 dB | at most -10 dB | extracted |
| Indicator range within 2 dB: low end, width | 1 mVppd, 48.2 dB | 1 mVppd, 48.2 dB | 2 mVppd, 42.1 dB | 4 mVppd, 36.1 dB | 5 mVppd, 30 dB | extracted |
| Indicator, PRBS7 against a sine at 10 mVppd | +3.4 dB | tt only | +4.8 dB | tt only | within +/-2 dB (open) | extracted |
| Model -3 dB frequency against transistors | 1.47 % | 2.35 % | 0.93 % | 1.21 % | at most 10 % | model |
| Model PRBS 2^11-1 jitter | 0.010 UI | 0.011 UI | 0.007 UI | 0.008 UI | at most 0.15 UI (stretch) | model |
| Half-circuit -3 dB frequency against ngspice, CH2 | 10.7 % | tt only | 2.8 % | tt only | at most 15 % | model |

A change of SPEED under 622 Mb/s data, run at tt and ss_cold with the
driver on, loses no bit at OUTP/OUTN or at the far end of the lines (rows
`speed_*` and `speed_dout_*`). At OUTP/OUTN the swing is within 10 % within
7.2 ns going slow and 699 ns going fast, and the smallest bit is at least
91.8 % of the slow swing, against 1 us and 80 %. A change of DRVEN under
1.25 Gb/s data at tt loses no bit at OUTP/OUTN, with the smallest bit at
89.2 % of the swing (rows `drven_*`).

The same small-signal, loop and headroom rows hold at five crossings outside
the locked corners, and the eye, noise and offset rows at ff, 1.62 V, 85 C
and at ss, 1.98 V, -40 C with high resistors and low capacitors
(`signoff/crossings.toml`); the slow mode's supply current at ff, 1.98 V,
85 C, 12.69 mA against 12 mA, is on the pending list. The input common-mode
range that holds every device in saturation at every corner is 0.85 to
1.0 V. The datasheet, `doc/datasheet.rst`, holds the ports, the worst cases,
the crossings, the input range, the speed change, the model, the
half-circuit module, the layout, the line driver and the indicator. The
design notes (`doc/design_notes.rst`) hold the level plan, node
capacitances, the switched tails, the drawn blocks, the top's assembly and
the design failures met, and `doc/design_review.rst` the review findings.

![AC magnitude at tt, extracted](doc/ac_tt.png)

![Typical eye at 1.25 Gb/s, extracted](doc/eye_tt_fast.png)

![SPEED changed under data at tt, extracted](doc/speed_toggle_tt.png)

![Far-end eye at 1.25 Gb/s behind the line driver, extracted](doc/eye_dout_tt_fast.png)

![Indicator reading at three corners, 1.25 Gb/s](doc/rssi_fast.png)

![Model PRBS 2^11-1 eye at 1.25 Gb/s](doc/model_eye_tt_fast.png)

![The drawn top, 519 x 197 um](doc/aarhop_layout.png)

## Cells

The cells are listed below.

| Cell | File | Function |
|---|---|---|
| `aarhop` | `cells/aarhop.spice`, drawn by `layout/aarhop.py` | top level, the core closed by the offset loop (INP INN OUTP OUTN DOUTP DOUTN RSSI SPEED DRVEN IREF VDD VSS) |
| `aarhop_core` | `cells/aarhop_core.spice` | every block but the offset loop (adds C3P C3N FBP FBN) |
| `line_driver` | `cells/line_driver.spice`, drawn by `layout/line_driver.py` | CML pre-driver and 50 ohm line driver; DRVEN opens all of its tails, SPEED half |
| `rssi`, `rectifier` | `cells/rssi.spice`, `cells/rectifier.spice`, drawn by `layout/rssi.py` | five full-wave rectifiers of unbalanced pairs into one load and filter |
| `bias` | `cells/bias.spice`, drawn by `layout/bias.py` | mirror master and the resistor-fed gate branch NBS of the switched halves |
| `input_stage` | `cells/input_stage.spice`, drawn by `layout/input_stage.py` | lvt pair degenerated by Rdeg with Cdeg across it, and the offset loop's feedback pair |
| `ch_stage`, `ch_chain` | `cells/ch_stage.spice`, `cells/ch_chain.spice`, drawn by `layout/ch_chain.py` | three modified Cherry-Hooper stages; SPEED shorts Rf1 in each |
| `output_stage` | `cells/output_stage.spice`, drawn by `layout/output_stage.py` | lvt pair with 400 ohm loads |
| `offset_loop` | `cells/offset_loop.spice`, drawn by `layout/offset_loop.py` | differential RC low-pass |
| `aarhop_va` | `model/aarhop.va` | Verilog-A model of the whole amplifier |

Every tail is unit mirrors of the bias master, half of them with their
sources on an lvt switch whose gate is SPEED. `layout/draw.py` holds the
drawing helpers that every layout script uses.
`aarhop/halfcircuit.py` is the half-circuit module of a Cherry-Hooper stage.

## Use

The commands below cover the work.

```
make layout      # draw every block and the top, build/gds/*.gds
make lef         # the top's LEF abstract, build/lef/aarhop.lef (Magic)
make extract     # Magic's netlists of every block and the top, with the chain's well junctions
make layout-png  # pictures of the drawn chain, the five amplifier blocks and the top, doc/*_layout.png
make model       # compile the Verilog-A model, build/model/aarhop.osdi
make eye         # typical PRBS7 eyes in both modes and at the lines' far end, doc/eye_*tt_*.png
make ac-plot     # typical AC magnitude in both modes, doc/ac_tt.png
make model-eye   # the model's typical PRBS 2^11-1 eyes, doc/model_eye_tt_*.png
make speed-plot  # SPEED changed both ways under data at tt, doc/speed_toggle_tt.png
make rssi-plot   # indicator reading at tt, ss_cold and ff_cold, doc/rssi_fast.png
make test        # pytest, then signoff run on every configuration, then the pending list
```

Each command installs the Python packages it imports with pip when an import
fails: numpy and matplotlib for the plots, numpy, pytest and klayout for
`make test`, and klayout for the layout commands. The layout scripts run on
`PYTHON_EXE` when it is set, otherwise on `PYTHON` (default `python3`).
`make test` is what CI runs (`.ci/run`, which also installs make and patch).
The last clean-clone run of `.ci/run` on 2026-12-23, at commit 715aea4
(run S4), with an empty HOME, took 860 s of wall time on 8 cores: 364
pytest tests passed, eight configurations gave SIGNOFF PASS, and
`signoff/aarhop.toml` (107 of its 109 rows met, all seven planted faults
caught) and `signoff/crossings.toml` (37 of 38) gave SIGNOFF OPEN, with only
the rows that `signoff/pending` lists failing. On that clone, with an empty
HOME, `make ac-plot`, `make eye`, `make layout-png`, `make speed-plot` and
`make rssi-plot` ran and wrote the committed plots; two titles were
corrected after it, so the indicator's plot was redrawn from that clone's
sweeps and the far-end eye from a fresh `signoff sim signoff/aarhop.toml
eye --corner tt --at speed=1` on the working tree, where `make model-eye`
was run too.

## Tools

The project needs ngspice 45, OpenVAF, Magic and netgen, the sky130A kit
under `$PDK_ROOT`, Python 3 with numpy, pytest and the klayout module, and
`signoff`, the sign-off command installed on the machine. `signoff` judges
every row of the specification over the corners; its last line is the
verdict, and only **SIGNOFF PASS** is signed off. The open items that stay
are in `signoff/pending`, which CI prints. The locked limits are copied
unchanged in `signoff/aarhop.limits.toml` and `signoff/ch_chain.limits.toml`.
The other configurations (`crossings`, `input_stage`, `output_stage`,
`bias`, `offset_loop`, `line_driver`, `rssi`, `aarhop_top`) hold rows of the
project's own.
