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
  VCM 0.9 V)        └──── RC low-pass, 1 Mohm and 5 pF ◄─┘   offset loop
 IREF ──► bias master ──► every tail; SPEED low turns off half of each tail
```

| Cell | File | Function |
|---|---|---|
| `aarhop` | `cells/aarhop.spice` | top level, the core closed by the offset loop (INP INN OUTP OUTN SPEED IREF VDD VSS) |
| `aarhop_core` | `cells/aarhop_core.spice` | every block but the offset loop, with the wire loads between blocks (adds C3P C3N FBP FBN) |
| `bias` | `cells/bias.spice` | mirror master, SPEED pass switch and weak sink |
| `input_stage` | `cells/input_stage.spice` | degenerated lvt pair and the offset loop's feedback pair |
| `ch_stage`, `ch_chain` | `cells/ch_stage.spice`, `cells/ch_chain.spice` | three modified Cherry-Hooper stages |
| `output_stage` | `cells/output_stage.spice` | lvt pair with 400 ohm loads |
| `offset_loop` | `cells/offset_loop.spice` | differential RC low-pass |

## Results at typical

The figures at tt (1.8 V, 27 C) below are from `signoff run
signoff/aarhop.toml` as run by `.ci/run` on 2026-12-22. Every figure is
**schematic**: no layout is drawn yet and no model exists.

| Figure | 1.25 Gb/s | 622 Mb/s | Limit |
|---|---|---|---|
| Differential gain | 46.0 dB (schematic) | 37.0 dB (schematic) | at least 30 dB |
| Upper -3 dB frequency | 2075 MHz (schematic) | 1345 MHz (schematic) | at least 1000 / 450 MHz |
| Lower -3 dB frequency | 279 kHz (schematic) | 127 kHz (schematic) | at most 1000 kHz |
| Output swing, 10 mVppd PRBS7 | 1182 mVppd (schematic) | 543 mVppd (schematic) | at least 300 mVppd |
| Eye opening | 99.0 % (schematic) | 99.6 % (schematic) | at least 70 % |
| Jitter, peak to peak | 0.003 UI (schematic) | 0.001 UI (schematic) | at most 0.2 UI |
| Bit errors, one PRBS7 period | 0 (schematic) | 0 (schematic) | 0 |
| Input-referred noise, 10 kHz to 1 GHz | 157 uVrms (schematic) | 177 uVrms (schematic) | at most 300 uVrms |
| Offset, abs(mean) + 3 sigma, 30 samples | 0.72 mV (schematic) | 1.40 mV (schematic) | at most 3 mV |
| Supply current | 12.2 mA (schematic) | 6.3 mA (schematic) | at most 25 / 12 mA |

Every locked row that has its bench is met on the schematic at all five
corners; the half-circuit and model rows wait for their models. At the
fast, hot crossing (ff, 1.62 V, 85 C), outside the locked corners, the slow
mode gives 27.9 dB and stands in the pending list. The worst
cases are in the datasheet, `doc/datasheet.rst`. The design notes
(`doc/design_notes.rst`) hold the level plan, node capacitances and the design
failures met, and `doc/design_review.rst` the review findings.

![Typical eye at 1.25 Gb/s](doc/eye_tt_fast.png)

## Use

Two commands cover the work:

```
make eye     # typical PRBS7 eyes in both modes, plotted to doc/eye_tt_*.png
make test    # pytest, then signoff run on every configuration, then the pending list
```

Each command installs the Python packages it imports with pip when an import
fails, for the interpreter in `PYTHON` (default `python3`): numpy and
matplotlib for `make eye`, numpy and pytest for `make test`. `make test` is
what CI runs (`.ci/run`, which also installs make and patch). The clean-clone
run of `.ci/run` on 2026-12-22 took 116 s of wall time on 8 cores and 11
CPU-minutes, of which `signoff run` took 103 s.

## Tools

The project needs ngspice 45, the sky130A kit under `$PDK_ROOT`, Python 3
with numpy and pytest, and `signoff`, the sign-off command installed on the
machine. `signoff` judges every row of the specification over the corners;
its last line is the verdict, and only **SIGNOFF PASS** is signed off.
SIGNOFF OPEN means that everything that failed is in `signoff/pending`, which
CI prints. The locked limits are copied unchanged in
`signoff/aarhop.limits.toml`.
