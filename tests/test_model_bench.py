# ----------------------------------------------------------------------------
# test_model_bench.py: model bench settings, decks, logs and figures
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import numpy as np
import pytest

from aarhop import model_bench
from aarhop.model_bench import BenchError, Fit, Setting
from aarhop.model_fit import Loop, Section


def environment(tmp_path, **changes):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    values = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header),
              "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_CORNER": "tt",
              "SIGNOFF_VDD": "1.8", "SIGNOFF_SPEED": "1.0"}
    values.update(changes)
    return {name: value for name, value in values.items() if value is not None}


def setting(tmp_path, speed=1.0):
    return Setting(run_dir=tmp_path, header=tmp_path / "header.spice",
                   netlist=tmp_path / "cells.spice", corner="tt", vdd=1.8, speed=speed)


# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

def test_setting_from_environment(tmp_path):
    result = model_bench.setting_from(environment(tmp_path, SIGNOFF_SPEED="0.0"))
    assert result.vdd == 1.8
    assert result.ui == pytest.approx(1.6077e-9)
    assert model_bench.setting_from(environment(tmp_path)).ui == pytest.approx(800e-12)


@pytest.mark.parametrize("changes, reason", [
    ({"SIGNOFF_HEADER": None}, "not set: SIGNOFF_HEADER"),
    ({"SIGNOFF_SPEED": None, "SIGNOFF_VDD": None}, "not set: SIGNOFF_VDD, SIGNOFF_SPEED"),
    ({"SIGNOFF_VDD": "high"}, "not a number"),
    ({"SIGNOFF_NETLIST": "/nonexistent/cells.spice"}, "does not exist"),
])
def test_bad_environment_fails(tmp_path, changes, reason):
    with pytest.raises(BenchError, match=reason):
        model_bench.setting_from(environment(tmp_path, **changes))


# ----------------------------------------------------------------------------
# Logs
# ----------------------------------------------------------------------------

def test_echoed_value():
    log = "Doing analysis at TEMP = 27\nout_cm = 1.5095\nNo. of Data Rows : 1\n"
    assert model_bench.echoed(log, "out_cm") == pytest.approx(1.5095)


@pytest.mark.parametrize("log, reason", [
    ("nothing here\n", "found 0"),
    ("out_cm = 1.5\nout_cm = 1.6\n", "found 2"),
    ("out_cm = high\n", "not a number"),
    ("out_cm = nan\n", "is nan"),
])
def test_bad_echo_fails(log, reason):
    with pytest.raises(BenchError, match=reason):
        model_bench.echoed(log, "out_cm")


def test_ngspice_error_fails_the_run(tmp_path):
    deck = "* broken\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nlet x = v(nosuchnode)\n.endc\n.end\n"
    with pytest.raises(BenchError, match="deck.sp"):
        model_bench.run_ngspice(setting(tmp_path), "deck", deck, [])


def test_missing_output_fails_the_run(tmp_path):
    deck = "* quiet\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n"
    with pytest.raises(BenchError, match="out.txt was not written"):
        model_bench.run_ngspice(setting(tmp_path), "deck", deck, ["out.txt"])


def test_stale_output_is_removed_first(tmp_path):
    (tmp_path / "out.txt").write_text("old\n")
    deck = "* quiet\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n"
    with pytest.raises(BenchError, match="was not written"):
        model_bench.run_ngspice(setting(tmp_path), "deck", deck, ["out.txt"])


def test_clean_run_returns_its_log(tmp_path):
    deck = ("* clean\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nlet x = v(a) / 2\n"
            "echo \"half = $&x\"\nwrdata out.txt v(a)\n.endc\n.end\n")
    log = model_bench.run_ngspice(setting(tmp_path), "deck", deck, ["out.txt"])
    assert model_bench.echoed(log, "half") == pytest.approx(0.5)


# ----------------------------------------------------------------------------
# Decks and card
# ----------------------------------------------------------------------------

def test_decks_probe_the_extracted_chain(tmp_path):
    closed = model_bench.transistor_ac_deck(setting(tmp_path))
    opened = model_bench.transistor_dc_deck(setting(tmp_path))
    assert "let ch1 = v(xdut.xcore.o1p) - v(xdut.xcore.o1n)" in closed
    assert "let ch3 = v(xdut.c3p) - v(xdut.c3n)" in closed
    assert "let ch2 = v(xdut.o2p) - v(xdut.o2n)" in opened
    assert " aarhop\n" in closed and " aarhop_core\n" in opened
    for deck in (closed, opened, model_bench.model_ac_deck(setting(tmp_path)),
                 model_bench.model_eye_deck(setting(tmp_path))):
        assert "set num_threads=1" in deck


def test_eye_deck_covers_the_pattern(tmp_path):
    deck = model_bench.model_eye_deck(setting(tmp_path, speed=0.0))
    step, stop = re.search(r"^\.tran (\S+) (\S+)$", deck, re.M).groups()
    assert float(stop) / 1.6077e-9 == pytest.approx(2063 + 6)
    assert float(step) == pytest.approx(1.6077e-9 / 160)
    assert ".param ui = 1.6077e-09" in deck


def test_card_holds_every_parameter_once(tmp_path):
    sections = [Section(2.0 + k, 1e9 * (k + 1), 0.5 + k / 10, 1e-12 * (k + 3)) for k in range(5)]
    fit = Fit(freq=np.array([1.0]), band=np.array([True]), sections=sections,
              limits=[0.1, 0.2, 0.3, 0.4, 0.5], loop=Loop(t0=20.0, fc=1e4), out_drop=0.29,
              bw=1e9, lf_cutoff=2e5, residual=0.0)
    card = model_bench.model_card(setting(tmp_path), fit)
    values = dict(re.findall(r"^\+ (\w+)\s+= (\S+)$", card, re.M))
    assert len(values) == 24
    # the input stage's zero only; the others have none in the model
    assert float(values["tz_in"]) == pytest.approx(3e-12)
    assert float(values["gain_ch1"]) == 3.0
    assert float(values["f0_ch3"]) == 4e9
    assert float(values["q_out"]) == pytest.approx(0.9)
    assert float(values["limit_in"]) == 0.1
    assert float(values["loop_gain"]) == 20.0
    assert float(values["loop_fc"]) == 1e4
    assert float(values["out_drop"]) == 0.29


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def test_figures_print_one_number_each():
    text = model_bench.format_figures([("bw_error_pct", 1.23456, 3), ("prbs11_errors", 0, 0),
                                       ("loop_t0", -0.0001, 2)])
    assert text == "bw_error_pct = 1.235\nprbs11_errors = 0\nloop_t0 = 0.00\n"


# ----------------------------------------------------------------------------
# The drawn top
# ----------------------------------------------------------------------------

def test_flat_top_in_the_netlist_is_found(tmp_path):
    env = environment(tmp_path)
    netlist = Path(env["SIGNOFF_NETLIST"])
    assert not model_bench.setting_from(env).top
    netlist.write_text("* aarhop, extracted by the project\n.subckt aarhop INP INN VDD VSS\n.ends\n")
    assert model_bench.setting_from(env).top


def test_top_decks_probe_the_flat_nets_and_hold_the_loop_open(tmp_path):
    top = Setting(run_dir=tmp_path, header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice",
                  corner="tt", vdd=1.8, speed=1.0, top=True)
    closed = model_bench.transistor_ac_deck(top)
    opened = model_bench.transistor_dc_deck(top)
    assert "let ch1 = v(xdut.xcore_o1p) - v(xdut.xcore_o1n)" in closed
    assert "let ch2 = v(xdut.xcore_o2p) - v(xdut.xcore_o2n)" in opened
    assert "VFB xdut.fbp xdut.fbn 0" in opened and "aarhop_core" not in opened
    for deck in (closed, opened):
        assert "aarhop.spice" not in deck and "fixture.spice" in deck
