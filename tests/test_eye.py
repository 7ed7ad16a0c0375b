# ----------------------------------------------------------------------------
# test_eye.py: eye measurement on synthetic PRBS waveforms
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from aarhop.eye import EyeError, measure, read_table, read_wrdata
from aarhop.prbs import LEAD_IN_BITS, PRBS11, TRANSMITTED_BITS, differential_pwl, transmitted_bits

ROOT     = Path(__file__).resolve().parents[1]
CASES    = ROOT / "tests" / "cases"
UI       = 800e-12
TR       = 125e-12
AMP_IN   = 10e-3
SWING    = 0.6
RAMP_UI  = 0.2
END_UI   = TRANSMITTED_BITS + 4
BITS     = transmitted_bits()
MEASURED = np.arange(LEAD_IN_BITS, TRANSMITTED_BITS)


# ----------------------------------------------------------------------------
# Synthetic waveforms
# ----------------------------------------------------------------------------

def output_levels():
    return np.where(BITS == 1, SWING / 2, -SWING / 2)


def output_corners(levels, delay_ui, rise_shift_ui=0.0, fall_shift_ui=0.0):
    """PWL corners of a delayed copy of the pattern with per-bit plateau levels."""
    times, values = [0.0], [0.0]
    previous = 0.0
    for k, level in enumerate(levels):
        boundary = k + TR / UI / 2 + delay_ui
        if k > 0 and BITS[k] != BITS[k - 1]:
            boundary += rise_shift_ui if BITS[k] else fall_shift_ui
        times += [(boundary - RAMP_UI / 2) * UI, (boundary + RAMP_UI / 2) * UI]
        values += [previous, level]
        previous = level
    return np.array(times), np.array(values)


def waveform(levels=None, delay_ui=0.3, end_ui=END_UI, rows=3000, sign=1.0, **shifts):
    if levels is None:
        levels = output_levels()
    in_times, in_values = differential_pwl(UI, AMP_IN, TR)
    out_times, out_values = output_corners(levels, delay_ui, **shifts)

    end = end_ui * UI
    rng = np.random.default_rng(7)
    steps = rng.uniform(0.5, 1.5, rows)
    grid = np.cumsum(steps) / np.sum(steps) * end
    t = np.unique(np.concatenate([[0.0, end], grid, in_times, out_times]))
    t = t[t <= end]

    vin = np.interp(t, in_times, in_values)
    vout = sign * np.interp(t, out_times, out_values)
    return t, vout, vin


def write_wrdata(path, t, vout, vin, header="time vout vin ui"):
    table = np.column_stack([t, vout, vin, np.full_like(t, UI)])
    lines = [" " + header]
    lines += [" ".join(f"{value:.15e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")
    return path


def measured_file(tmp_path, **options):
    return measure(read_wrdata(write_wrdata(tmp_path / "eye.txt", *waveform(**options))))


def run_cli(path, *options):
    return subprocess.run([sys.executable, "-m", "aarhop.eye", *options, str(path)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def first_and_last_measured(bit):
    indices = MEASURED[BITS[MEASURED] == bit]
    return indices[0], indices[-1]


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_clean_eye(tmp_path):
    figures = measured_file(tmp_path)
    assert figures.swing_mvppd == pytest.approx(600.0, abs=0.1)
    assert figures.opening_pct == pytest.approx(100.0, abs=0.1)
    assert figures.jitter_ui == pytest.approx(0.0, abs=1e-6)
    assert figures.errors == 0


def test_lead_in_bits_are_not_measured(tmp_path):
    levels = output_levels()
    lead_in_ones = np.flatnonzero(BITS[:LEAD_IN_BITS] == 1)
    levels[lead_in_ones] = 0.01
    figures = measured_file(tmp_path, levels=levels)
    assert figures.swing_mvppd == pytest.approx(600.0, abs=0.1)
    assert figures.opening_pct == pytest.approx(100.0, abs=0.1)


@pytest.mark.parametrize("delay_ui, end_ui", [(0.3, END_UI), (2.7, END_UI), (5.4, END_UI + 3)])
def test_latency(tmp_path, delay_ui, end_ui):
    figures = measured_file(tmp_path, delay_ui=delay_ui, end_ui=end_ui)
    assert figures.latency_ui == pytest.approx(delay_ui, abs=1e-3)
    assert figures.errors == 0
    assert figures.swing_mvppd == pytest.approx(600.0, abs=0.1)


def test_late_output_beyond_record_fails(tmp_path):
    with pytest.raises(EyeError, match="before the last centre sample"):
        measured_file(tmp_path, delay_ui=5.4)


def test_inverted_output_is_all_errors(tmp_path):
    figures = measured_file(tmp_path, delay_ui=1.6, sign=-1.0)
    assert figures.errors == 127
    assert figures.swing_mvppd == pytest.approx(-600.0, abs=0.1)
    assert figures.opening_pct == pytest.approx(-100.0, abs=0.1)


@pytest.mark.parametrize("edge", ["rise_shift_ui", "fall_shift_ui"])
def test_jitter_of_one_shifted_edge(tmp_path, edge):
    figures = measured_file(tmp_path, **{edge: 0.05})
    assert figures.jitter_ui == pytest.approx(0.05, abs=1e-4)
    assert figures.errors == 0


# ----------------------------------------------------------------------------
# Worst levels
# ----------------------------------------------------------------------------

def expected_opening(levels):
    high, low = levels[MEASURED][BITS[MEASURED] == 1], levels[MEASURED][BITS[MEASURED] == 0]
    return (high.min() - low.max()) / (high.mean() - low.mean()) * 100


@pytest.mark.parametrize("bit, early, late", [
    (1, 0.20, 0.25),
    (1, 0.25, 0.20),
    (0, -0.20, -0.25),
    (0, -0.25, -0.20),
])
def test_worst_level_in_either_order(tmp_path, bit, early, late):
    levels = output_levels()
    first, last = first_and_last_measured(bit)
    levels[first], levels[last] = early, late

    figures = measured_file(tmp_path, levels=levels)
    assert figures.opening_pct == pytest.approx(expected_opening(levels), abs=0.05)
    assert figures.opening_pct == pytest.approx(0.5 / 0.6 * 100, abs=1.0)
    assert figures.errors == 0


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_cli_prints_four_figures(tmp_path):
    result = run_cli(write_wrdata(tmp_path / "eye.txt", *waveform()))
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    values = [float(line.split(" = ")[1]) for line in result.stdout.splitlines()]
    assert names == ["swing_mvppd", "opening_pct", "jitter_ui", "errors"]
    assert values == pytest.approx([600.0, 100.0, 0.0, 0.0], abs=0.05)


def test_cli_prefix_goes_before_every_name(tmp_path):
    path = write_wrdata(tmp_path / "eye.txt", *waveform())
    plain = run_cli(path)
    prefixed = run_cli(path, "--prefix", "dout_")
    assert prefixed.returncode == 0, prefixed.stderr
    assert prefixed.stdout.splitlines()[0] == "dout_swing_mvppd = 600.0"
    assert prefixed.stdout.splitlines() == ["dout_" + line for line in plain.stdout.splitlines()]


@pytest.mark.parametrize("prefix", ["dout-", "dout ", "dout="])
def test_cli_bad_prefix_fails(tmp_path, prefix):
    result = run_cli(write_wrdata(tmp_path / "eye.txt", *waveform()), "--prefix", prefix)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("aarhop.eye: prefix")


def broken_file(tmp_path, case):
    path = tmp_path / "broken.txt"
    t, vout, vin = waveform()
    middle = t.size // 2

    if case == "missing file":
        return tmp_path / "absent.txt"
    if case == "missing column":
        return write_wrdata(path, t, vout, vin, header="time vout volt ui")
    if case == "nan value":
        vout[middle] = np.nan
        return write_wrdata(path, t, vout, vin)
    if case == "truncated record":
        short = t <= 120 * UI
        return write_wrdata(path, t[short], vout[short], vin[short])
    if case == "flat output":
        return write_wrdata(path, t, np.zeros_like(vout), vin)

    lines = write_wrdata(path, t, vout, vin).read_text().splitlines()
    if case == "truncated row":
        lines = lines[:middle] + [lines[middle][:30]]
    if case == "non-numeric row":
        lines[middle] = " 1.0e-9 abc 0.0 8.0e-10"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("case, reason", [
    ("missing file",     "cannot read"),
    ("missing column",   "no column 'vin'"),
    ("nan value",        "vout is nan"),
    ("truncated record", "record ends at 120.00 UI"),
    ("truncated row",    "has 2 fields"),
    ("non-numeric row",  "'abc' is not a number"),
    ("flat output",      "no vout zero crossing"),
])
def test_cli_fails_on_bad_input(tmp_path, case, reason):
    result = run_cli(broken_file(tmp_path, case))
    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
    assert reason in result.stderr


def test_flat_output_reports_no_crossing(tmp_path):
    t, vout, vin = waveform()
    with pytest.raises(EyeError, match="no vout zero crossing"):
        measure(read_wrdata(write_wrdata(tmp_path / "flat.txt", t, np.full_like(vout, -0.3), vin)))


def test_read_table_checks_the_column_it_is_told_to():
    names = ("amp_mvppd", "reading_mv")
    descending = CASES / "rssi_descending.txt"
    with pytest.raises(EyeError, match="no column 'time'"):
        read_table(descending, names + ("time",))
    with pytest.raises(EyeError, match="line 3: amp_mvppd does not increase"):
        read_table(descending, names, increasing="amp_mvppd")
    columns = read_table(descending, names, increasing=None)
    assert columns["amp_mvppd"][0] == 256.0 and columns["amp_mvppd"][-1] == 1.0


def test_read_table_row_count():
    one_row = CASES / "rssi_prbs_knee.txt"
    names = ("amp_mvppd", "reading_mv")
    with pytest.raises(EyeError, match="1 data rows"):
        read_table(one_row, names, increasing=None)
    assert read_table(one_row, names, increasing=None, min_rows=1)["amp_mvppd"][0] == 3.0


def test_fifty_thousand_rows(tmp_path):
    path = write_wrdata(tmp_path / "big.txt", *waveform(rows=50_000))
    figures = measure(read_wrdata(path))
    assert figures.errors == 0


# ----------------------------------------------------------------------------
# PRBS 2^11-1
# ----------------------------------------------------------------------------

def prbs11_file(tmp_path, delay_ui=1.3, sign=1.0, shifted_bit=None,
                end_bits=PRBS11.transmitted_bits + 4):
    """Input and a delayed, limited copy on a 20-point-a-UI grid; one edge may move 0.08 UI."""
    bits = transmitted_bits(PRBS11)
    in_times, in_values = differential_pwl(UI, AMP_IN, TR, bits)
    times, values, previous = [0.0], [0.0], 0.0
    for k, bit in enumerate(bits):
        level = SWING / 2 if bit else -SWING / 2
        boundary = k + TR / UI / 2 + delay_ui + (0.08 if k == shifted_bit else 0.0)
        times += [(boundary - RAMP_UI / 2) * UI, (boundary + RAMP_UI / 2) * UI]
        values += [previous, level]
        previous = level
    grid = np.concatenate([np.arange(0, end_bits * 20 + 1) * UI / 20, in_times, times])
    t = np.unique(np.round(grid, 18))
    t = t[t <= end_bits * UI]
    vin = np.interp(t, in_times, in_values)
    vout = sign * np.interp(t, np.array(times), np.array(values))
    return write_wrdata(tmp_path / "prbs11.txt", t, vout, vin)


def measured_edge(bits, first):
    """Index of the first bit from first on that starts a new level."""
    return next(k for k in range(first, len(bits)) if bits[k] != bits[k - 1])


def test_prbs11_clean_eye(tmp_path):
    figures = measure(read_wrdata(prbs11_file(tmp_path)), PRBS11)
    assert figures.swing_mvppd == pytest.approx(600.0, abs=0.1)
    assert figures.opening_pct == pytest.approx(100.0, abs=0.1)
    assert figures.jitter_ui == pytest.approx(0.0, abs=1e-6)
    assert figures.errors == 0
    assert figures.latency_ui == pytest.approx(1.3, abs=1e-3)


@pytest.mark.parametrize("where", [LEAD_IN_BITS + 40, PRBS11.transmitted_bits - 40])
def test_prbs11_jitter_of_one_late_edge_early_or_late_in_the_record(tmp_path, where):
    bits = transmitted_bits(PRBS11)
    figures = measure(read_wrdata(prbs11_file(tmp_path, shifted_bit=measured_edge(bits, where))),
                      PRBS11)
    assert figures.jitter_ui == pytest.approx(0.08, abs=1e-3)
    assert figures.errors == 0


def test_prbs11_inverted_output_is_all_errors(tmp_path):
    figures = measure(read_wrdata(prbs11_file(tmp_path, sign=-1.0)), PRBS11)
    assert figures.errors == 2047


def test_patterns_are_not_confused(tmp_path):
    with pytest.raises(EyeError, match="vin differs from the PRBS7 pattern"):
        measure(read_wrdata(prbs11_file(tmp_path)))
    with pytest.raises(EyeError, match="before 2067 UI"):
        measure(read_wrdata(write_wrdata(tmp_path / "eye.txt", *waveform())), PRBS11)


def test_prbs11_cli(tmp_path):
    result = subprocess.run([sys.executable, "-m", "aarhop.eye", "--pattern", "prbs11",
                             str(prbs11_file(tmp_path))],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[2] == "jitter_ui = 0.000"

    result = run_cli(prbs11_file(tmp_path))
    assert result.returncode == 1
    assert "PRBS7 pattern" in result.stderr
