# ----------------------------------------------------------------------------
# model_bench.py: fit the behavioural model, compare it, run its eye
# ----------------------------------------------------------------------------

import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from aarhop import eye, model_fit
from aarhop.model_fit import FitError
from aarhop.prbs import PRBS11, render_source
from aarhop.ngspice import BenchError, run_deck

ROOT      = Path(__file__).resolve().parent.parent
MODEL_VA  = ROOT / "model" / "aarhop.va"
OSDI      = ROOT / "build" / "model" / "aarhop.osdi"
CELLS     = [ROOT / "cells" / "aarhop_core.spice", ROOT / "cells" / "aarhop.spice",
             ROOT / "benches" / "fixture.spice"]
TOP_CELLS = [ROOT / "benches" / "fixture.spice"]
TOP_CELL  = re.compile(r"^\s*\.subckt\s+aarhop\s", re.IGNORECASE | re.MULTILINE)

# stage outputs in the closed amplifier (aarhop) and in the open core
STAGES        = ("in", "ch1", "ch2", "ch3", "out")
CLOSED_PROBES = {
    "in":  ("xdut.xcore.i1p", "xdut.xcore.i1n"),
    "ch1": ("xdut.xcore.o1p", "xdut.xcore.o1n"),
    "ch2": ("xdut.xcore.o2p", "xdut.xcore.o2n"),
    "ch3": ("xdut.c3p", "xdut.c3n"),
    "out": ("outp", "outn"),
}
OPEN_PROBES   = {
    "in":  ("xdut.i1p", "xdut.i1n"),
    "ch1": ("xdut.o1p", "xdut.o1n"),
    "ch2": ("xdut.o2p", "xdut.o2n"),
    "ch3": ("c3p", "c3n"),
    "out": ("outp", "outn"),
}

# the drawn top is one flat aarhop, whose inner nets carry their path
TOP_PROBES    = {
    "in":  ("xdut.xcore_i1p", "xdut.xcore_i1n"),
    "ch1": ("xdut.xcore_o1p", "xdut.xcore_o1n"),
    "ch2": ("xdut.xcore_o2p", "xdut.xcore_o2n"),
    "ch3": ("xdut.c3p", "xdut.c3n"),
    "out": ("outp", "outn"),
}

UI_FAST        = 800e-12
UI_SLOW        = 1.6077e-9
INPUT_VPPD     = 10e-3
EDGE           = 125e-12
STEPS_PER_UI   = 160
SWEEP_HALF     = 0.4
SWEEP_STEP     = 0.01

ECHO_LINE  = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


@dataclass(frozen=True)
class Setting:
    run_dir: Path
    header:  Path
    netlist: Path
    corner:  str
    vdd:     float
    speed:   float
    top:     bool = False

    @property
    def ui(self):
        return UI_FAST if self.speed > 0.5 else UI_SLOW

    @property
    def cells(self):
        return TOP_CELLS if self.top else CELLS


def setting_from(environ):
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                                 "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_SPEED")
               if not environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    try:
        vdd, speed = float(environ["SIGNOFF_VDD"]), float(environ["SIGNOFF_SPEED"])
    except ValueError:
        raise BenchError("SIGNOFF_VDD or SIGNOFF_SPEED is not a number") from None
    netlist = Path(environ["SIGNOFF_NETLIST"])
    for path in (Path(environ["SIGNOFF_DIR"]), Path(environ["SIGNOFF_HEADER"]), netlist, *CELLS):
        if not path.exists():
            raise BenchError(f"{path} does not exist")
    return Setting(run_dir=Path(environ["SIGNOFF_DIR"]), header=Path(environ["SIGNOFF_HEADER"]),
                   netlist=netlist, corner=environ["SIGNOFF_CORNER"], vdd=vdd, speed=speed,
                   top=bool(TOP_CELL.search(netlist.read_text())))


# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------

def run_ngspice(setting, name, text, outputs):
    """Write and run one deck in the run folder."""
    deck = setting.run_dir / f"{name}.sp"
    deck.write_text(text)
    return run_deck(deck, setting.run_dir / f"{name}.log", outputs)


def echoed(log_text, name):
    """The one value that a deck echoed as 'name = number'."""
    values = [match.group(2) for match in map(ECHO_LINE.match, log_text.splitlines())
              if match and match.group(1) == name]
    if len(values) != 1:
        raise BenchError(f"expected one '{name} = ' line in the log, found {len(values)}")
    try:
        value = float(values[0])
    except ValueError:
        raise BenchError(f"'{name}' is '{values[0]}', not a number") from None
    if not np.isfinite(value):
        raise BenchError(f"'{name}' is {value}")
    return value


def transistor_head(setting, title):
    includes = [setting.header, setting.netlist, *setting.cells]
    return "\n".join([f"* {title}", *[f".include {path}" for path in includes]])


def probe_lets(probes):
    return "\n".join(f"let {stage} = v({plus}) - v({minus})"
                     for stage, (plus, minus) in probes.items())


def probe_saves(probes):
    return " ".join(node for pair in probes.values() for node in pair)


# ----------------------------------------------------------------------------
# Transistor decks
# ----------------------------------------------------------------------------

def transistor_ac_deck(setting):
    return f"""{transistor_head(setting, "model fit: AC with the offset loop closed")}

XDUT inp inn outp outn doutp doutn rssi speed drven iref vdd 0 aarhop
VINP sp 0 dc 0.9 ac 0.5
VINN sn 0 dc 0.9 ac 0.5 180

.control
set num_threads=1
save {probe_saves(closed_probes(setting))}
op
let out_cm = (v(outp) + v(outn)) / 2
echo "out_cm = $&out_cm"

ac dec 50 1k 20g
{probe_lets(closed_probes(setting))}
set wr_singlescale
set wr_vecnames
wrdata transistor_ac.txt {" ".join(STAGES)}
.endc
.end
"""


def closed_probes(setting):
    return TOP_PROBES if setting.top else CLOSED_PROBES


def open_loop(setting):
    """The amplifier with its offset loop opened for the difference alone."""
    if setting.top:
        # The drawn top holds the loop: a source across its filtered nodes
        # holds both feedback gates together, and the loop's resistors set
        # their common mode.
        return "XDUT inp inn outp outn doutp doutn rssi speed drven iref vdd 0 aarhop\nVFB xdut.fbp xdut.fbn 0"
    # Both feedback gates sit on the mean of CH3's outputs through two
    # resistors that carry no current.
    return ("XDUT inp inn outp outn doutp doutn rssi c3p c3n fb fb speed drven iref vdd 0 aarhop_core\n"
            "RFBP c3p fb 1meg\nRFBN c3n fb 1meg")


def transistor_dc_deck(setting):
    probes = TOP_PROBES if setting.top else OPEN_PROBES
    return f"""{transistor_head(setting, "model fit: limiting sweep with the offset loop opened")}

{open_loop(setting)}

VCM cm 0 0.9
VHALF sp cm dc 0
EHALF sn cm sp cm -1

.control
set num_threads=1
save sp sn {probe_saves(probes)}
dc vhalf {-SWEEP_HALF} {SWEEP_HALF} {SWEEP_STEP}
let source = v(sp) - v(sn)
{probe_lets(probes)}
set wr_singlescale
set wr_vecnames
wrdata transistor_dc.txt source {" ".join(STAGES)}
.endc
.end
"""


# ----------------------------------------------------------------------------
# Model decks
# ----------------------------------------------------------------------------

def model_card(setting, fit):
    values = []
    for stage, section, limit in zip(STAGES, fit.sections, fit.limits):
        values += [(f"gain_{stage}", section.gain), (f"f0_{stage}", section.f0),
                   (f"q_{stage}", section.q), (f"limit_{stage}", limit)]
    values += [("tz_in", fit.sections[0].tz)]
    values += [("loop_gain", fit.loop.t0), ("loop_fc", fit.loop.fc), ("out_drop", fit.out_drop)]
    lines = [f"* fitted at {setting.corner}, speed = {setting.speed:g}",
             ".model aarhop_fit aarhop_va"]
    lines += [f"+ {name:<10} = {value:.6e}" for name, value in values]
    return "\n".join(lines) + "\n"


def model_head(setting, title):
    return f"""* {title}
.param vdd = {setting.vdd}
.param ui = {setting.ui}
.include model.spice

VDD vdd 0 {{vdd}}
RSP sp inp 100
RSN sn inn 100
CLP outp 0 50f
CLN outn 0 50f
NDUT inp inn outp outn vdd 0 aarhop_fit"""


def model_ac_deck(setting):
    return f"""{model_head(setting, "model AC with the fitted parameters")}
VINP sp 0 dc 0.9 ac 0.5
VINN sn 0 dc 0.9 ac 0.5 180

.control
pre_osdi {OSDI}
set num_threads=1
save outp outn
ac dec 50 1k 20g
let out = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata model_ac.txt out
.endc
.end
"""


def model_eye_deck(setting):
    stop = (PRBS11.transmitted_bits + eye.TAIL_BITS + 2) * setting.ui
    step = setting.ui / STEPS_PER_UI
    return f"""{model_head(setting, "model PRBS 2^11-1 eye with the fitted parameters")}
.include {PRBS11.subckt}.spice

* the pattern opens at zero differential, so the loop holds no first bit
VCM cm 0 0.9
XSRC sp sn cm {PRBS11.subckt} ui={{ui}} amp={INPUT_VPPD} tr={EDGE}
VUI uinode 0 {{ui}}

.tran {step:.6g} {stop:.6g}

.control
pre_osdi {OSDI}
set num_threads=1
save outp outn sp sn uinode
run
let vout = v(outp) - v(outn)
let vin = v(sp) - v(sn)
let ui = v(uinode)
set wr_singlescale
set wr_vecnames
wrdata eye.txt vout vin ui
.endc
.end
"""


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def check_model_build():
    # A copied project need not keep file times, so an older model is only
    # reported; make model rebuilds it.
    if not OSDI.is_file():
        raise BenchError(f"{OSDI.relative_to(ROOT)} is missing, run make model")
    if OSDI.stat().st_mtime < MODEL_VA.stat().st_mtime:
        print(f"aarhop.model_bench: {OSDI.relative_to(ROOT)} is older than "
              f"{MODEL_VA.relative_to(ROOT)}", file=sys.stderr)


@dataclass(frozen=True)
class Fit:
    freq:       np.ndarray
    band:       np.ndarray
    sections:   list
    limits:     list
    loop:       model_fit.Loop
    out_drop:   float
    bw:         float
    lf_cutoff:  float
    residual:   float

    def response(self, freq):
        total = self.loop.response(freq)
        for section in self.sections:
            total = total * section.response(freq)
        return total


def fit_transistors(setting):
    log = run_ngspice(setting, "transistor_ac", transistor_ac_deck(setting), ["transistor_ac.txt"])
    out_drop = setting.vdd - echoed(log, "out_cm")
    freq, probes = model_fit.complex_columns(setting.run_dir / "transistor_ac.txt", STAGES)
    run_ngspice(setting, "transistor_dc", transistor_dc_deck(setting), ["transistor_dc.txt"])
    _, sweep = model_fit.real_columns(setting.run_dir / "transistor_dc.txt", ("source",) + STAGES)

    bw = model_fit.upper_cutoff(freq, probes["out"])
    top = model_fit.FIT_TOP * bw
    band = (freq >= model_fit.MIDBAND_HZ) & (freq <= top)

    # sections over the band, then the loop from what the first leaves
    ratios = model_fit.stage_ratios([probes[stage] for stage in STAGES])
    # the input stage's Cdeg puts a zero in its section; the others have none
    sections = [model_fit.fit_section(freq, ratio, model_fit.MIDBAND_HZ, top, zero=stage == "in")
                for stage, ratio in zip(STAGES, ratios)]
    residual = max(model_fit.worst_departure(freq[band], section.response(freq[band]), ratio[band])
                   for section, ratio in zip(sections, ratios))
    loop = model_fit.fit_loop(freq, ratios[0] / sections[0].response(freq))

    # limits, each stage against the one before
    inputs = ("source",) + STAGES[:-1]
    limits = [model_fit.fit_limit(sweep[before], sweep[stage], section.gain)
              for before, stage, section in zip(inputs, STAGES, sections)]

    return Fit(freq=freq, band=band, sections=sections, limits=limits, loop=loop,
               out_drop=out_drop, bw=bw, lf_cutoff=model_fit.lower_cutoff(freq, probes["out"]),
               residual=residual)


def run(setting):
    check_model_build()

    fit = fit_transistors(setting)
    (setting.run_dir / "model.spice").write_text(model_card(setting, fit))
    figures = []
    for stage, section, limit in zip(STAGES, fit.sections, fit.limits):
        figures += [(f"{stage}_gain", section.gain, 4), (f"{stage}_f0_ghz", section.f0 / 1e9, 4),
                    (f"{stage}_q", section.q, 4), (f"{stage}_limit_mv", limit * 1e3, 1)]
    figures += [("in_tz_ps", fit.sections[0].tz * 1e12, 4)]
    figures += [("loop_t0", fit.loop.t0, 3), ("loop_fc_khz", fit.loop.fc / 1e3, 3),
                ("fit_residual_pct", fit.residual * 100, 3)]

    # model AC against the transistors and against its own sections
    run_ngspice(setting, "model_ac", model_ac_deck(setting), ["model_ac.txt"])
    freq, model = model_fit.complex_columns(setting.run_dir / "model_ac.txt", ["out"])
    model = model["out"]
    if freq.size != fit.freq.size or np.any(np.abs(freq / fit.freq - 1) > 1e-9):
        raise BenchError("model and transistor AC sweeps differ in frequency")
    bw = model_fit.upper_cutoff(freq, model)
    departure = model_fit.worst_departure(freq[fit.band], model[fit.band],
                                          fit.response(freq[fit.band]))
    figures += [("transistor_bw_mhz", fit.bw / 1e6, 2), ("model_bw_mhz", bw / 1e6, 2),
                ("bw_error_pct", model_fit.bw_error_pct(bw, fit.bw), 3),
                ("transistor_lf_cutoff_khz", fit.lf_cutoff / 1e3, 2),
                ("model_lf_cutoff_khz", model_fit.lower_cutoff(freq, model) / 1e3, 2),
                ("model_departure_pct", departure * 100, 3)]

    # PRBS 2^11-1 eye of the model
    (setting.run_dir / f"{PRBS11.subckt}.spice").write_text(render_source(PRBS11))
    run_ngspice(setting, "model_eye", model_eye_deck(setting), ["eye.txt"])
    try:
        result = eye.measure(eye.read_wrdata(setting.run_dir / "eye.txt"), PRBS11)
    except eye.EyeError as error:
        raise BenchError(f"model eye: {error}") from None
    figures += [("prbs11_swing_mvppd", result.swing_mvppd, 1),
                ("prbs11_opening_pct", result.opening_pct, 1),
                ("prbs11_jitter_ui", result.jitter_ui, 4),
                ("prbs11_errors", result.errors, 0)]
    return figures


def format_figures(figures):
    return "".join(f"{name} = {eye.plain(value, digits)}\n" for name, value, digits in figures)


def main(argv=None):
    try:
        setting = setting_from(os.environ)
        figures = run(setting)
    except (BenchError, FitError) as error:
        print(f"aarhop.model_bench: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(format_figures(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
