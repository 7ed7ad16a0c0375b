# Aarhop

Aarhop is a limiting post-amplifier for the receive lane of a SKY130 optical
link. It takes the differential output of a transimpedance stage and brings
it to full swing for a CML sampler, at 1.25 Gb/s or, with SPEED low, at
622 Mb/s on half the current. Its gain stages are NMOS-only modified
Cherry-Hooper stages with source-follower feedback, and an RC loop around the
chain cancels the offset. It is built from nfet_01v8, nfet_01v8_lvt,
res_high_po and cap_mim_m3_1 and simulated in ngspice 45.

```
 INP/INN ──► input stage ──► CH1 ──► CH2 ──► CH3 ──┬──► output stage ──► OUTP/OUTN
 (100 ohm a side,   ▲ feedback pair               │         (50 fF a side)
  VCM 0.9 V)        └──── RC low-pass, 1 Mohm and 7.5 pF ◄─┘   offset loop
 IREF ──► bias master ──► every tail; SPEED low turns off half of each tail
```

## Results

The main figures are given below. Each names its source: **extracted** is
the whole amplifier with the Cherry-Hooper chain as drawn (Magic's
capacitance extraction plus the isolated wells' junctions, `make extract`),
the netlist that every row judges; **model** is the Verilog-A model fitted
to that netlist at each corner, or the half-circuit module. Every figure is
from run S1, `make signoff` at commit 8455afe on 2026-12-23, which gave
SIGNOFF PASS on both configurations. Worst is the worst of the five corners.

| Figure | 1.25 Gb/s, tt | 1.25 Gb/s, worst | 622 Mb/s, tt | 622 Mb/s, worst | Limit | Source |
|---|---|---|---|---|---|---|
| Differential gain | 48.8 dB | 44.6 dB | 40.6 dB | 35.2 dB | at least 30 dB | extracted |
| Upper -3 dB frequency | 1718 MHz | 1262 MHz | 1071 MHz | 766 MHz | at least 1000 / 450 MHz | extracted |
| Lower -3 dB frequency | 254 kHz | 332 kHz | 124 kHz | 171 kHz | at most 1000 kHz | extracted |
| Output swing, 10 mVppd PRBS7 | 1216 mVppd | 1123 mVppd | 610 mVppd | 476 mVppd | at least 300 mVppd | extracted |
| Eye opening | 98.2 % | 97.4 % | 99.6 % | 98.8 % | at least 70 % | extracted |
| Jitter, peak to peak | 0.004 UI | 0.012 UI | 0.002 UI | 0.004 UI | at most 0.2 UI | extracted |
| Bit errors, one PRBS7 period | 0 | 0 | 0 | 0 | 0 | extracted |
| Eye at 400 mVppd: errors, opening, jitter | 0, 97.7 %, 0.082 UI | not run | 0, 97.4 %, 0.089 UI | not run | 0, 70 %, 0.2 UI | extracted |
| Input-referred noise, 10 kHz to 1 GHz | 155 uVrms | 180 uVrms | 172 uVrms | 214 uVrms | at most 300 uVrms | extracted |
| Offset, mean +/- 3 sigma, 30 samples | -0.54 to 0.49 mV | tt only | -0.92 to 0.84 mV | tt only | within +/-3 mV | extracted |
| Supply current | 12.1 mA | tt only | 6.3 mA | tt only | at most 25 / 12 mA | extracted |
| Model -3 dB frequency against transistors | 0.28 % | 1.56 % | 0.64 % | 0.89 % | at most 10 % | model |
| Model PRBS 2^11-1 jitter | 0.010 UI | 0.012 UI | 0.007 UI | 0.009 UI | at most 0.15 UI (stretch) | model |
| Half-circuit -3 dB frequency against ngspice, CH2 | 10.0 % | tt only | 5.5 % | tt only | at most 15 % | model |

The input common-mode range that holds every device in saturation at every
corner is 0.85 to 1.0 V. The drawn chain alone has an upper -3 dB frequency
of 1800 MHz at tt and 1280 MHz at ss_hot, and is clean in Magic's and
KLayout's DRC and in LVS. The datasheet, `doc/datasheet.rst`, holds the
ports, the worst cases, the input range, the speed change, the model and the
half-circuit module. The design notes (`doc/design_notes.rst`) hold the level
plan, node capacitances, the drawn chain and the design failures met, and
`doc/design_review.rst` the review findings.

![AC magnitude at tt, extracted chain](doc/ac_tt.png)

![Typical eye at 1.25 Gb/s, extracted chain](doc/eye_tt_fast.png)

![Model PRBS 2^11-1 eye at 1.25 Gb/s](doc/model_eye_tt_fast.png)

![Cherry-Hooper chain as drawn, 171 x 77 um](doc/ch_chain_layout.png)

## Cells

The cells are listed below.

| Cell | File | Function |
|---|---|---|
| `aarhop` | `cells/aarhop.spice` | top level, the core closed by the offset loop (INP INN OUTP OUTN SPEED IREF VDD VSS) |
| `aarhop_core` | `cells/aarhop_core.spice` | every block but the offset loop, with the wire loads between blocks (adds C3P C3N FBP FBN) |
| `bias` | `cells/bias.spice` | mirror master, SPEED pass switch and weak sink |
| `input_stage` | `cells/input_stage.spice` | degenerated lvt pair and the offset loop's feedback pair |
| `ch_stage`, `ch_chain` | `cells/ch_stage.spice`, `cells/ch_chain.spice`, drawn by `layout/ch_chain.py` | three modified Cherry-Hooper stages; SPEED shorts Rf1 in each |
| `output_stage` | `cells/output_stage.spice` | lvt pair with 400 ohm loads |
| `offset_loop` | `cells/offset_loop.spice` | differential RC low-pass |
| `aarhop_va` | `model/aarhop.va` | Verilog-A model of the whole amplifier |

`aarhop/halfcircuit.py` is the half-circuit module of a Cherry-Hooper stage.

## Use

The commands below cover the work.

```
make layout      # draw the Cherry-Hooper chain, build/gds/ch_chain.gds
make extract     # Magic's netlist of the chain plus the well junctions
make layout-png  # picture of the drawn chain, doc/ch_chain_layout.png
make model       # compile the Verilog-A model, build/model/aarhop.osdi
make eye         # typical PRBS7 eyes in both modes, doc/eye_tt_*.png
make ac-plot     # typical AC magnitude in both modes, doc/ac_tt.png
make model-eye   # the model's typical PRBS 2^11-1 eyes, doc/model_eye_tt_*.png
make speed-plot  # SPEED changed both ways under data at tt, doc/speed_toggle_tt.png
make test        # pytest, then signoff run on every configuration, then the pending list
```

Each command installs the Python packages it imports with pip when an import
fails: numpy and matplotlib for the plots, numpy, pytest and klayout for
`make test`, and klayout for the layout commands. The layout scripts run on
`PYTHON_EXE` when it is set, otherwise on `PYTHON` (default `python3`).
`make test` is what CI runs (`.ci/run`, which also installs make and patch).
The last clean-clone run of `.ci/run` on 2026-12-23, at commit f2dc2ae,
with an empty HOME, took 503 s of wall time on 8 cores and gave SIGNOFF
PASS on both configurations. On that clone, each with an empty HOME,
`make layout`, `make extract`, `make layout-png` and `make model` took a few
seconds each, `make eye` 278 s, `make ac-plot` 13 s, `make model-eye` 74 s
and `make speed-plot` 607 s, and every plot came out byte for byte equal to
the committed one. `make speed-plot` is not part of CI.

## Tools

The project needs ngspice 45, OpenVAF, Magic and netgen, the sky130A kit
under `$PDK_ROOT`, Python 3 with numpy, pytest and the klayout module, and
`signoff`, the sign-off command installed on the machine. `signoff` judges
every row of the specification over the corners; its last line is the
verdict, and only **SIGNOFF PASS** is signed off. The open items that stay
are in `signoff/pending`, which CI prints. The locked limits are copied
unchanged in `signoff/aarhop.limits.toml` and `signoff/ch_chain.limits.toml`.
