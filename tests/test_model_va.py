# ----------------------------------------------------------------------------
# test_model_va.py: compiled model against its own sections
# ----------------------------------------------------------------------------

import subprocess
from pathlib import Path

import numpy as np
import pytest

from aarhop import model_fit
from aarhop.model_bench import echoed
from aarhop.model_fit import Loop, Section

ROOT     = Path(__file__).resolve().parents[1]
MODEL_VA = ROOT / "model" / "aarhop.va"
STAGES   = ("in", "ch1", "ch2", "ch3", "out")

# distinct figures in every stage, so a lost or swapped section shows
SECTIONS = dict(zip(STAGES, [Section(2.4, 9.9e9, 0.62, 31e-12), Section(3.5, 4.3e9, 0.57),
                             Section(3.1, 3.6e9, 0.75), Section(3.6, 2.9e9, 0.50),
                             Section(2.6, 27.0e9, 0.26)]))
LIMITS   = dict(zip(STAGES, [1.1, 1.2, 0.9, 0.8, 0.62]))
LOOP     = Loop(t0=24.7, fc=9.9e3)
OUT_DROP = 0.29
VDD      = 1.8


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    target = tmp_path_factory.mktemp("model") / "aarhop.osdi"
    result = subprocess.run(["openvaf", str(MODEL_VA), "-o", str(target)],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return target


def card(loop_gain=LOOP.t0):
    values = []
    for stage in STAGES:
        section = SECTIONS[stage]
        values += [f"gain_{stage}={section.gain}", f"f0_{stage}={section.f0}",
                   f"q_{stage}={section.q}", f"limit_{stage}={LIMITS[stage]}"]
    values += [f"tz_in={SECTIONS['in'].tz}"]
    values += [f"loop_gain={loop_gain}", f"loop_fc={LOOP.fc}", f"out_drop={OUT_DROP}"]
    return ".model amp aarhop_va " + " ".join(values)


def simulate(folder, osdi, body, control, loop_gain=LOOP.t0):
    deck = folder / "deck.sp"
    deck.write_text(f"""* compiled model test
{card(loop_gain)}
VDD vdd 0 {VDD}
NDUT inp inn outp outn vdd 0 amp
{body}
.control
pre_osdi {osdi}
set num_threads=1
{control}
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stdout
    assert "rror" not in result.stdout, result.stdout
    return result.stdout


def test_ac_is_the_product_of_the_sections(tmp_path, osdi):
    simulate(tmp_path, osdi, "VINP inp 0 dc 0.9 ac 0.5\nVINN inn 0 dc 0.9 ac 0.5 180",
             "ac dec 20 1k 20g\nlet out = v(outp) - v(outn)\n"
             "set wr_singlescale\nset wr_vecnames\nwrdata ac.txt out")
    freq, columns = model_fit.complex_columns(tmp_path / "ac.txt", ["out"])

    expected = LOOP.response(freq)
    for stage in STAGES:
        expected = expected * SECTIONS[stage].response(freq)
    assert model_fit.worst_departure(freq, columns["out"], expected) < 1e-3


def tanh_chain(vin):
    level = vin
    for stage in STAGES:
        level = LIMITS[stage] * np.tanh(SECTIONS[stage].gain * level / LIMITS[stage])
    return level


@pytest.mark.parametrize("vin", [0.3, -0.05, 1e-4])
def test_dc_limits_stage_by_stage(tmp_path, osdi, vin):
    source = f"VINP inp 0 dc {0.9 + vin / 2}\nVINN inn 0 dc {0.9 - vin / 2}"
    log = simulate(tmp_path, osdi, source,
                   "op\nlet vd = v(outp) - v(outn)\nlet vc = (v(outp) + v(outn)) / 2\n"
                   "echo \"vd = $&vd\"\necho \"vc = $&vc\"", loop_gain=0)
    assert echoed(log, "vd") == pytest.approx(tanh_chain(vin), rel=1e-6, abs=1e-9)
    assert echoed(log, "vc") == pytest.approx(VDD - OUT_DROP, abs=1e-9)


def test_loop_removes_a_dc_input(tmp_path, osdi):
    log = simulate(tmp_path, osdi, "VINP inp 0 dc 0.9005\nVINN inn 0 dc 0.8995",
                   "op\nlet vd = v(outp) - v(outn)\necho \"vd = $&vd\"")
    gain = np.prod([SECTIONS[stage].gain for stage in STAGES])
    assert echoed(log, "vd") == pytest.approx(1e-3 * gain / (1 + LOOP.t0), rel=1e-3)
