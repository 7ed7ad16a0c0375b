# ----------------------------------------------------------------------------
# test_halfcircuit.py: half-circuit module and its bench's parsing
# ----------------------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from aarhop import halfcircuit as hc
from aarhop import halfcircuit_bench as bench
from aarhop import ngspice

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FF    = 1e-15


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
# Worked by hand from equation (2):
#   gm1 = 10 mS, gm3 = 30 mS, gm5 = 10 mS, R1 = 100, R2 = 900, Rf = 100 ohm,
#   C1 = 500 fF, CL = 300 fF, Cgd3 = 62.5 fF
#   gain = 0.01 * 1000 * (100 + 100) / (33.33 + 100)         = 15.0
#   A    = 1000 * (1 + 1) * (1.5e-25 + 3.125e-26 + 1.875e-26) = 4e-22
#   w0^2 = 0.01 * (1 + 3) / 4e-22 = 1e20                      w0 = 1e10 rad/s
#   B    = 1 + 1 + 27 + 100 * 0.03 * 2 + 900 * 0.01 * 4        = 71
#   w0/Q = (500f * 2 + 300f * 10 + 62.5f * 71) / A = 8.4375e-12 / 4e-22
#   Q    = 4e-12 / 8.4375e-12 = 64 / 135                      = 0.474074

def known_stage(**changes):
    values = dict(gm1=10e-3, gm3=30e-3, gm5=10e-3, r1=100.0, r2=900.0, rf=100.0,
                  c1=500 * FF, cl=300 * FF, cgd3=62.5 * FF)
    values.update(changes)
    return hc.Stage(**values)


# Butterworth by construction: with Cgd3 = 0 and C1 (1 + gm5 Rf) = CL gm5
# (R1 + R2) the damping is 2 C1 (1 + gm5 Rf) and Q^2 = (1 + gm3 R1) / 4.
#   gm3 R1 = 1:  Q = 1/sqrt(2), A = 1000 * 2 * 500f * 100f = 1e-22,
#   w0^2 = 0.01 * 2 / 1e-22 = 2e20, and the -3 dB frequency is w0.
#   gm3 R1 = 15: Q = 2, w0^2 = 0.01 * 16 / 1e-22 = 1.6e21, w0 = 4e10 rad/s,
#   and the -3 dB frequency is w0 sqrt(1 - 1/8 + sqrt(0.875^2 + 1)) = 1.484509 w0.

def balanced_stage(gm3, **changes):
    values = dict(gm1=10e-3, gm3=gm3, gm5=10e-3, r1=100.0, r2=900.0, rf=100.0,
                  c1=500 * FF, cl=100 * FF, cgd3=0.0)
    values.update(changes)
    return hc.Stage(**values)


def test_dc_gain_is_differential():
    assert hc.dc_gain(known_stage()) == pytest.approx(15.0, rel=1e-9)
    assert abs(complex(hc.transfer(known_stage(), 0.0))) == pytest.approx(15.0, rel=1e-9)


def test_natural_frequency():
    assert hc.natural_frequency(known_stage()) == pytest.approx(1e10, rel=1e-9)


def test_pole_q():
    assert hc.pole_q(known_stage()) == pytest.approx(64 / 135, rel=1e-9)


def test_terms():
    stage = known_stage()
    assert hc.term_a(stage) == pytest.approx(4e-22, rel=1e-9)
    assert hc.term_b(stage) == pytest.approx(71.0, rel=1e-9)
    assert hc.damping(stage) == pytest.approx(8.4375e-12, rel=1e-9)


def test_r1_and_r2_are_not_interchangeable():
    swapped = known_stage(r1=900.0, r2=100.0)
    assert hc.dc_gain(swapped) == pytest.approx(0.01 * 1000 * 200 / (100 / 3 + 900), rel=1e-9)
    assert hc.natural_frequency(swapped) == pytest.approx(math.sqrt(0.01 * 28 / 4e-22), rel=1e-9)


def test_butterworth_bandwidth_is_w0():
    stage = balanced_stage(gm3=10e-3)
    assert hc.pole_q(stage) == pytest.approx(1 / math.sqrt(2), rel=1e-9)
    assert hc.natural_frequency(stage) == pytest.approx(math.sqrt(2e20), rel=1e-9)
    assert hc.bandwidth(stage) == pytest.approx(math.sqrt(2e20), rel=1e-6)


def test_bandwidth_after_the_peak():
    stage = balanced_stage(gm3=150e-3)
    assert hc.pole_q(stage) == pytest.approx(2.0, rel=1e-9)
    assert hc.natural_frequency(stage) == pytest.approx(4e10, rel=1e-9)
    assert hc.bandwidth(stage) == pytest.approx(1.484509 * 4e10, rel=1e-6)


def test_input_pole_sets_the_bandwidth_when_far_below():
    stage = balanced_stage(gm3=10e-3, rs=100.0, cin=100e-12)
    assert hc.bandwidth(stage) == pytest.approx(1e8, rel=1e-6)
    assert hc.dc_gain(stage) == pytest.approx(abs(complex(hc.transfer(stage, 0.0))), rel=1e-12)


def test_cgd3_zero_is_in_the_numerator():
    stage = known_stage()
    assert abs(complex(hc.transfer(stage, stage.gm3 / stage.cgd3))) == pytest.approx(0.0, abs=1e-9)


def test_feedback_resistance_by_mode():
    assert hc.feedback_resistance(26.0, 59.0, 118.0) == pytest.approx(26.0 + 59.0 * 118.0 / 177.0)
    assert hc.feedback_resistance(26.0, 59.0) == pytest.approx(85.0)


def test_node_x_gain():
    assert hc.node_x_gain(10e-3, 30e-3, 10e-3, 100.0, 100.0) == pytest.approx(-0.5)


@pytest.mark.parametrize("name, value", [("gm5", -1e-3), ("c1", float("nan")), ("r1", 0.0),
                                         ("cgd3", float("inf"))])
def test_bad_stage_value_fails(name, value):
    with pytest.raises(hc.HalfCircuitError):
        known_stage(**{name: value})


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("y", [[1.0, 0.2, 1.0, 0.9, 0.3], [1.0, 0.6, 1.0, 0.9, 0.1]])
def test_last_falling_crossing_after_a_dip(y):
    assert hc.last_falling_crossing([1, 2, 3, 4, 5], y, 0.7) == 3


@pytest.mark.parametrize("y", [[1.0, 1.4, 0.9, 0.5], [1.0, 0.9, 1.4, 0.5]])
def test_last_falling_crossing_after_a_peak(y):
    assert hc.last_falling_crossing([1, 2, 3, 4], y, 0.7) == len(y) - 2


def test_crossing_frequency_is_interpolated_in_db():
    level = 10 ** (-3.0103 / 20)
    assert hc.crossing_frequency([1e9, 1e10], [1.0, 0.1], level) == pytest.approx(math.sqrt(2) * 1e9, rel=1e-4)


@pytest.mark.parametrize("x, y", [([1, 2, 3], [1.0, 0.9, 0.8]), ([1, 2, 3], [0.5, 0.4, 0.3]),
                                  ([1, 3, 2], [1.0, 0.8, 0.1]), ([1, 2, 3], [1.0, float("nan"), 0.1]),
                                  ([1, 2], [1.0])])
def test_undecided_crossing_fails(x, y):
    with pytest.raises(hc.HalfCircuitError):
        hc.last_falling_crossing(x, y, 0.7)


# ----------------------------------------------------------------------------
# Reading name = value lines
# ----------------------------------------------------------------------------

def test_read_values_skips_other_lines():
    text = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nNote: done\ngm1 = 1.5e-3\n  R1=100\n"
    assert hc.read_values(text) == {"gm1": 1.5e-3, "r1": 100.0}


@pytest.mark.parametrize("text", ["gm1 = abc\n", "gm1 = nan\n", "gm1 = inf\n", "gm1 = \n",
                                  "gm1 = 1e-3\ngm1 = 2e-3\n", "gm1 = 1.2.3\n"])
def test_garbled_value_fails(text):
    with pytest.raises(hc.HalfCircuitError):
        hc.read_values(text)


def test_missing_and_negative_values_fail():
    with pytest.raises(hc.HalfCircuitError, match="gm3"):
        hc.require({"gm1": 1.0}, ("gm1", "gm3"))
    with pytest.raises(hc.HalfCircuitError, match="negative"):
        hc.require({"gm1": -1.0}, ("gm1",))
    assert hc.require({"cgs": -1.0}, ("cgs",), signed=True) == {"cgs": -1.0}


def run_module(path, speed):
    return subprocess.run([sys.executable, "-m", "aarhop.halfcircuit", str(path), "--speed", str(speed)],
                          cwd=ROOT, capture_output=True, text=True)


def test_command_line_in_both_modes():
    fast = hc.read_values(run_module(CASES / "halfcircuit_stage.txt", 1).stdout)
    slow = hc.read_values(run_module(CASES / "halfcircuit_stage.txt", 0).stdout)
    assert fast["gain"] == pytest.approx(15.0, rel=1e-5)
    assert fast["f0_mhz"] == pytest.approx(1e10 / (2 * math.pi) / 1e6, rel=1e-5)
    assert fast["q"] == pytest.approx(64 / 135, rel=1e-5)
    assert slow["gain"] == pytest.approx(0.01 * 1000 * 210 / (100 / 3 + 100), rel=1e-5)


@pytest.mark.parametrize("old, new", [("gm5  = 10e-3", "gm5  = ten"), ("gm5  = 10e-3", "gm5  = nan"),
                                      ("gm5  = 10e-3", "gm5  = -10e-3"), ("gm5  = 10e-3\n", ""),
                                      ("ron  = 200\n", "")])
def test_command_line_fails_on_bad_input(tmp_path, old, new):
    text = (CASES / "halfcircuit_stage.txt").read_text()
    assert old in text
    path = tmp_path / "stage.txt"
    path.write_text(text.replace(old, new))
    completed = run_module(path, 1)
    assert completed.returncode != 0
    assert completed.stdout == ""
    assert len(completed.stderr.strip().splitlines()) == 1


def test_command_line_fails_on_missing_file(tmp_path):
    assert run_module(tmp_path / "none.txt", 0).returncode != 0


# ----------------------------------------------------------------------------
# Bench: netlist, fingers and capacitance
# ----------------------------------------------------------------------------

def chain():
    return bench.subckt_elements((CASES / "halfcircuit_chain.spice").read_text(), "ch_chain")


def test_spice_numbers():
    assert bench.spice_number("1p") == pytest.approx(1e-12)
    assert bench.spice_number("5e-15") == pytest.approx(5e-15)
    assert bench.spice_number("3F") == pytest.approx(3e-15)
    assert bench.spice_number("2.5meg") == pytest.approx(2.5e6)
    with pytest.raises(bench.BenchError):
        bench.spice_number("abc")


def test_only_the_named_subckt_is_read():
    elements = chain()
    names = [element.name for element in elements]
    assert "xxch2_m1a_9" not in names
    assert names.count("cw1") == 1
    assert next(e for e in elements if e.name == "cw1").value == pytest.approx(3e-15)
    assert next(e for e in elements if e.name == "cjxch2_fa").value is None
    with pytest.raises(bench.BenchError):
        bench.subckt_elements((CASES / "halfcircuit_chain.spice").read_text(), "ch_stage")


def test_fingers_by_role_and_half():
    groups = bench.fingers(chain(), "xch2")
    assert groups[("m1", "a")] == ["xxch2_m1a_1", "xxch2_m1a_2"]
    assert groups[("m1", "b")] == ["xxch2_m1b_1"]
    assert groups[("sw", "b")] == ["xxch2_swb_1"]
    assert set(groups) == {(role, half) for role in bench.FINGER_ROLES for half in "ab"}
    element = next(e for e in chain() if e.name == "xxch2_m1a_2")
    assert element.nets == ("xch2_xa", "o1p", "xch2_s1", "vss")


def test_finger_sums_in_both_orders():
    values = {"xxch2_m1a_1.gm": 1.5e-3, "xxch2_m1a_2.gm": 2.5e-3}
    assert bench.sum_fingers(values, ["xxch2_m1a_1", "xxch2_m1a_2"], "gm") == pytest.approx(4e-3)
    assert bench.sum_fingers(values, ["xxch2_m1a_2", "xxch2_m1a_1"], "gm") == pytest.approx(4e-3)


def test_resistors_found_by_nets():
    resistors = [element for element in chain() if bench.is_resistor(element)]
    roles = bench.resistor_roles(resistors, "xch2", ("o2p", "o2n"))
    assert [e.name for e in roles[("rf0", "a")]] == ["x0", "x1"]
    assert [e.name for e in roles[("rf1", "a")]] == ["x2"]
    assert [e.name for e in roles[("r1", "b")]] == ["x7"]
    assert [e.name for e in roles[("r2", "b")]] == ["x8"]
    assert bench.parallel([100.0, 100.0, 50.0]) == pytest.approx(25.0)


def test_wire_capacitance_folded_into_the_half_circuit():
    # Each figure is the mean of the two halves: xa and xb to VSS (3 and
    # 5 fF) give 4, xa to xb (1 fF) 2, xa to o2p and xb to o2n (2 and 4 fF)
    # 3 of Cgd3, xa to o2n (1 fF) 1 to each end and -0.5 of Cgd3, o1p to xa
    # 0.25, and o2p to the next X, which swings -0.5 of o2p, 0.5 * 1.5.
    #   C1 = 1.5 + 2.5 + 2 + 0.25 + 1 = 7.25, CL = 0.75 + 1 = 1.75, Cgd3 = 2.5 fF
    elements = [element for element in chain() if element.name.startswith("c")]
    roles = bench.stage_roles("xch2", ("o2p", "o2n"), "xch3", -0.5)
    capacitance = bench.capacitance_matrix({"cjxch2_fa.c": 26.6 * FF}, elements, roles)
    assert capacitance.c1 == pytest.approx(7.25 * FF)
    assert capacitance.cl == pytest.approx(1.75 * FF)
    assert capacitance.cgd3 == pytest.approx(2.5 * FF)
    assert capacitance.to_ground("f") == pytest.approx(13.3 * FF)
    assert capacitance.to_ground("t") == pytest.approx(0.0, abs=1e-30)


def test_device_matrix_and_its_fold():
    # overlaps and junctions only: cgdo 1, cgso 2, capbd 3, capbs 4 fF
    values = {f"m.{name}": 0.0 for name in bench.INTRINSIC}
    values.update({"m.cgdo": 1 * FF, "m.cgso": 2 * FF, "m.cgbo": 0.0, "m.capbd": 3 * FF, "m.capbs": 4 * FF})
    matrix = bench.device_matrix(values, "m")
    assert np.diag(matrix) == pytest.approx(np.array([4, 3, 6, 7]) * FF)
    assert matrix[0, 1] == pytest.approx(-1 * FF)
    assert matrix[3, 0] == pytest.approx(-3 * FF)
    assert matrix.sum(axis=1) == pytest.approx(np.zeros(4), abs=1e-30)

    # as M3 of half A: X carries its gate, OUT its drain, each counted at half
    roles = bench.stage_roles("xch2", ("o2p", "o2n"))
    capacitance = bench.HalfCircuitCapacitance(roles)
    capacitance.add(("o2p", "xch2_xa", "xch2_s3", "vss"), matrix)
    assert capacitance.cgd3 == pytest.approx(0.5 * FF)
    assert capacitance.c1 == pytest.approx(1.0 * FF)
    assert capacitance.cl == pytest.approx(1.5 * FF)


def test_op_output_renamed_after_elements():
    elements = chain()
    devices = [e for e in elements if e.name == "xxch2_m3a_1"]
    resistors = [e for e in elements if e.name == "x4"]
    values = bench.short_values(hc.read_values((CASES / "halfcircuit_op.log").read_text()),
                                devices, resistors, [])
    assert values["xxch2_m3a_1.gm"] == pytest.approx(6.9155754851e-04)
    assert values["xxch2_m3a_1.cgs"] == pytest.approx(-3.901469412e-15)
    assert bench.resistance(values, resistors[0]) == pytest.approx(221.00664622 + 458.32150461)

    matrix = bench.device_matrix(values, "xxch2_m3a_1")
    assert matrix[1, 1] == pytest.approx(4.7531164663e-15 + 1.8860741369e-15 + 1.9538230034e-15 + 1.25785800e-21)


def test_op_output_missing_or_garbled_fails(tmp_path):
    elements = chain()
    devices = [e for e in elements if e.name == "xxch2_m3a_1"]
    text = (CASES / "halfcircuit_op.log").read_text()
    missing = "\n".join(line for line in text.splitlines() if "[cgdo]" not in line)
    with pytest.raises(hc.HalfCircuitError, match="cgdo"):
        bench.short_values(hc.read_values(missing), devices, [], [])
    garbled = text.replace("[gm] = 6.9155754851e-04", "[gm] = 6.91557e-0x")
    with pytest.raises(hc.HalfCircuitError):
        hc.read_values(garbled)


# ----------------------------------------------------------------------------
# Bench: responses
# ----------------------------------------------------------------------------

def second_order(freq, gain, f0, q):
    s = 2j * np.pi * np.asarray(freq) / (2 * np.pi * f0)
    return gain / (1 + s / q + s ** 2)


@pytest.mark.parametrize("q", [0.45, 0.6])
def test_second_order_fit(q):
    freq = np.logspace(6, 11, 501)
    response = second_order(freq, 3.5, 4e9, q)
    gain, bw = bench.simulated_response(freq, response)
    fitted = bench.fit_second_order(freq, response, bw)
    assert gain == pytest.approx(3.5, rel=1e-6)
    assert fitted == pytest.approx((3.5, 2 * np.pi * 4e9, q), rel=1e-6)


def test_simulated_bandwidth_after_the_peak():
    freq = np.logspace(6, 11, 5001)
    gain, bw = bench.simulated_response(freq, second_order(freq, 2.0, 1e9, 2.0))
    assert gain == pytest.approx(2.0, rel=1e-6)
    assert bw == pytest.approx(1.484509e9, rel=1e-3)


def test_fit_of_a_high_pass_fails():
    freq = np.logspace(6, 9, 101)
    s = 1j * freq / 1e8
    with pytest.raises(bench.BenchError):
        bench.fit_second_order(freq, s / (1 + s), 1e9)


def write_ac(path, header, rows):
    path.write_text(header + "\n" + "\n".join(" ".join(str(v) for v in row) for row in rows) + "\n")
    return path


def test_read_ac(tmp_path):
    rows = [(1e6, 3.5, -0.001), (1e7, 3.4, -0.01)]
    freq, response = bench.read_ac(write_ac(tmp_path / "ac.txt", " frequency  stage  stage", rows))
    assert freq == pytest.approx([1e6, 1e7])
    assert response[1] == pytest.approx(3.4 - 0.01j)
    with pytest.raises(bench.BenchError):
        bench.read_ac(write_ac(tmp_path / "ac.txt", " frequency  gain  gain", rows))
    with pytest.raises(bench.BenchError):
        bench.read_ac(write_ac(tmp_path / "ac.txt", " frequency  stage  stage", rows + [(1e8, "nan", 0)]))
    with pytest.raises(bench.BenchError):
        bench.read_ac(tmp_path / "none.txt")


@pytest.mark.parametrize("speed", [0, 1])
def test_nodal_check_reduces_to_equation_2(speed):
    # No output conductance and only C1, CL and Cgd3: the nodal solution
    # must be equation (2) itself, in either mode.
    rf0, rf1, ron = 60.0, 50.0, 200.0
    conductances = bench.Conductances(gm1=10e-3, gm3=30e-3, gm5=10e-3, gds1=0.0, gds3=0.0, gds5=0.0,
                                      r1=100.0, r2=900.0, rf0=rf0, rf1=rf1,
                                      g_switch=1 / ron if speed else 0.0)
    stage = known_stage(rf=hc.feedback_resistance(rf0, rf1, ron if speed else None))
    freq = np.array([1e6, 1e9, 3e9, 1e10])
    nodal = bench.nodal_response(conductances, bench.paper_capacitance(stage), freq)
    assert nodal == pytest.approx(hc.transfer(stage, 2j * np.pi * freq), rel=1e-9)


def test_simulator_log():
    ngspice.check_log((CASES / "halfcircuit_op.log").read_text(), "op")
    for line in ("Error: no such vector @m.xdut[gm]", "Note: Transient op started",
                 "doAnalyses: op simulation(s) aborted"):
        with pytest.raises(bench.BenchError):
            ngspice.check_log("No. of Data Rows : 1\n" + line + "\n", "op")


def test_environment_must_be_complete(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, "/tmp")
    monkeypatch.delenv("SIGNOFF_SPEED", raising=False)
    with pytest.raises(bench.BenchError, match="SIGNOFF_SPEED"):
        bench.environment()
    monkeypatch.setenv("SIGNOFF_SPEED", "0.5")
    with pytest.raises(bench.BenchError):
        bench.environment()
    monkeypatch.setenv("SIGNOFF_SPEED", "1.0")
    assert bench.environment()[3] == 1


# ----------------------------------------------------------------------------
# The flat top seen as the chain
# ----------------------------------------------------------------------------
def top_view():
    return bench.chain_elements((CASES / "halfcircuit_top.spice").read_text())


def test_top_fingers_take_role_names_and_keep_their_paths():
    elements, top = top_view()
    assert top
    named = {element.name: element for element in elements}
    assert named["xxch2_m1a_1"].path == "xdut.xcore_xch_xch2_xm1a"
    assert named["xxch2_m1a_1"].nets == ("xch2_xa", "o1p", "xch2_s1", "vss")
    assert named["xxch2_swb_1"].nets == ("xch2_fb", "speed", "xch2_mb", "xch2_fb")
    assert bench.fingers(elements, "xch2") == {("m1", "a"): ["xxch2_m1a_1"], ("sw", "b"): ["xxch2_swb_1"]}


def test_top_probes_reach_the_flat_instances():
    elements, _ = top_view()
    named = {element.name: element for element in elements}
    assert bench.device_vector(named["xxch2_m1a_1"], "gm") == \
        "@m.xdut.xcore_xch_xch2_xm1a.msky130_fd_pr__nfet_01v8_lvt[gm]"
    assert bench.capacitor_vector(named["cjxch2_fa"]) == "@c.xdut.cjxch2_fa[capacitance]"
    assert "xdut.xcore_o1p" in bench.ac_deck("h.spice", "n.spice", "out.txt", top=True)
    assert "aarhop.spice" not in bench.ac_deck("h.spice", "n.spice", "out.txt", top=True)


def test_chain_netlist_keeps_its_own_paths():
    elements, top = bench.chain_elements((CASES / "halfcircuit_chain.spice").read_text())
    assert not top
    finger = next(element for element in elements if element.name.startswith("xxch2_m1a"))
    assert bench.device_vector(finger, "gm").startswith("@m.xdut.xcore.xch.xxch2_m1a")


def test_netlist_with_neither_cell_fails():
    with pytest.raises(bench.BenchError, match="no subcircuit aarhop"):
        bench.chain_elements(".subckt other a b\n.ends\n")
