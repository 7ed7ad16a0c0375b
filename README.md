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

| Cell | File | Function |
|---|---|---|
| `aarhop` | `cells/aarhop.spice` | top level, the core closed by the offset loop (INP INN OUTP OUTN SPEED IREF VDD VSS) |
| `aarhop_core` | `cells/aarhop_core.spice` | every block but the offset loop, with the wire loads between blocks (adds C3P C3N FBP FBN) |
| `bias` | `cells/bias.spice` | mirror master, SPEED pass switch and weak sink |
| `input_stage` | `cells/input_stage.spice` | degenerated lvt pair and the offset loop's feedback pair |
| `ch_stage`, `ch_chain` | `cells/ch_stage.spice`, `cells/ch_chain.spice`, drawn by `layout/ch_chain.py` | three modified Cherry-Hooper stages; SPEED shorts Rf1 in each |
| `output_stage` | `cells/output_stage.spice` | lvt pair with 400 ohm loads |
| `offset_loop` | `cells/offset_loop.spice` | differential RC low-pass |

## Results at typical

The figures at tt (1.8 V, 27 C) are given below. The **extracted** column is
from `signoff run signoff/aarhop.toml` on 2026-12-22, where the Cherry-Hooper
chain is the drawn one: Magic's capacitance extraction with the isolated
wells' junctions added (`make extract`). The **schematic** column is from the
same command before the chain was drawn (commit 7c87495), with estimated
wire loads and well junctions. No model figure exists yet.

| Figure | 1.25 Gb/s schematic | 1.25 Gb/s extracted | 622 Mb/s schematic | 622 Mb/s extracted | Limit |
|---|---|---|---|---|---|
| Differential gain | 49.1 dB | 48.8 dB | 41.0 dB | 40.6 dB | at least 30 dB |
| Upper -3 dB frequency | 1929 MHz | 1718 MHz | 1159 MHz | 1071 MHz | at least 1000 / 450 MHz |
| Lower -3 dB frequency | 264 kHz | 254 kHz | 130 kHz | 124 kHz | at most 1000 kHz |
| Output swing, 10 mVppd PRBS7 | 1216 mVppd | 1216 mVppd | 614 mVppd | 610 mVppd | at least 300 mVppd |
| Eye opening | 98.2 % | 98.2 % | 99.6 % | 99.6 % | at least 70 % |
| Jitter, peak to peak | 0.003 UI | 0.004 UI | 0.002 UI | 0.002 UI | at most 0.2 UI |
| Bit errors, one PRBS7 period | 0 | 0 | 0 | 0 | 0 |
| Input-referred noise, 10 kHz to 1 GHz | 154 uVrms | 155 uVrms | 172 uVrms | 172 uVrms | at most 300 uVrms |
| Offset, mean +/- 3 sigma, 30 samples | -0.51 to 0.38 mV | -0.54 to 0.49 mV | -0.93 to 0.69 mV | -0.92 to 0.84 mV | within +/-3 mV |
| Supply current | 12.2 mA | 12.1 mA | 6.3 mA | 6.3 mA | at most 25 / 12 mA |

Every locked row that has its bench is met with the extracted chain at all
five corners, and so are the project's rows at the fast, hot crossing (ff,
1.62 V, 85 C: 31.4 dB in the slow mode) and at ss, 1.62 V, -40 C with low
resistors. The drawn chain alone has an upper -3 dB frequency of 1800 MHz at
tt and 1280 MHz at ss_hot (`signoff run signoff/ch_chain.toml`, extracted),
and is clean in Magic's and KLayout's DRC and in LVS. The worst cases are in
the datasheet, `doc/datasheet.rst`. The design notes (`doc/design_notes.rst`)
hold the level plan, node capacitances, the drawn chain and the design
failures met, and `doc/design_review.rst` the review findings.

![Typical eye at 1.25 Gb/s, extracted chain](doc/eye_tt_fast.png)

![Cherry-Hooper chain as drawn, 171 x 77 um](doc/ch_chain_layout.png)

## Use

The commands below cover the work.

```
make layout      # draw the Cherry-Hooper chain, build/gds/ch_chain.gds
make extract     # Magic's netlist of the chain plus the well junctions
make layout-png  # picture of the drawn chain, doc/ch_chain_layout.png
make eye         # typical PRBS7 eyes in both modes, doc/eye_tt_*.png
make speed-plot  # SPEED changed both ways under data at tt, doc/speed_toggle_tt.png
make test        # pytest, then signoff run on every configuration, then the pending list
```

Each command installs the Python packages it imports with pip when an import
fails: numpy and matplotlib for `make eye` and `make speed-plot`, numpy, pytest and klayout for
`make test`, and klayout for the layout commands. The layout scripts run on
`PYTHON_EXE` when it is set, otherwise on `PYTHON` (default `python3`).
`make test` is what CI runs (`.ci/run`, which also installs make and patch).
The last clean-clone run of `.ci/run` on 2026-12-22, with an empty HOME,
took 382 s of wall time on 8 cores, of which the rows of
`signoff/aarhop.toml` took 348 s (332 s and 296 s in the run before). `make eye` on a clean clone with an empty HOME took 4 min 32 s.

## Tools

The project needs ngspice 45, Magic and netgen, the sky130A kit under
`$PDK_ROOT`, Python 3 with numpy, pytest and the klayout module, and
`signoff`, the sign-off command installed on the machine. `signoff` judges
every row of the specification over the corners; its last line is the
verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that
everything that failed is in `signoff/pending`, which CI prints. The locked limits are copied unchanged in
`signoff/aarhop.limits.toml` and `signoff/ch_chain.limits.toml`.
