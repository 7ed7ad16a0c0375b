# ----------------------------------------------------------------------------
# test_rssi_fit.py: indicator range fit on written sweeps
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT   = Path(__file__).resolve().parents[1]
CASES  = ROOT / "tests" / "cases"
NAMES  = ["low_end_mvppd", "high_end_mvppd", "width_db", "slope_mv_per_db", "intercept_db",
          "max_error_db"]
OCTAVE = 20 * np.log10(2)


def run_cli(*arguments):
    command = [sys.executable, "-m", "aarhop.rssi_fit"]
    command += [str(CASES / argument) if argument.endswith(".txt") else argument
                for argument in arguments]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)


def fitted(*arguments):
    result = run_cli(*arguments)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    return {name: float(value) for name, value in
            (line.split(" = ") for line in result.stdout.splitlines())}


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_ideal_log_reading_spans_the_sweep():
    # 8 mV/dB x (x + 20) at every octave from 1 to 256 mVppd
    printed = fitted("rssi_ideal.txt")
    assert list(printed) == NAMES
    assert printed["low_end_mvppd"] == 1.0
    assert printed["high_end_mvppd"] == 256.0
    assert printed["width_db"] == pytest.approx(48.16, abs=0.005)
    assert printed["slope_mv_per_db"] == pytest.approx(8.0, abs=1e-3)
    assert printed["intercept_db"] == pytest.approx(-20.0, abs=0.005)
    assert printed["max_error_db"] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("case, slope, intercept", [
    ("rssi_slope_4.txt",  4.0,  -20.0),
    ("rssi_slope_16.txt", 16.0, -10.0),
])
def test_slope_and_intercept(case, slope, intercept):
    printed = fitted(case)
    assert printed["slope_mv_per_db"] == pytest.approx(slope, abs=1e-3)
    assert printed["intercept_db"] == pytest.approx(intercept, abs=0.005)
    assert printed["width_db"] == pytest.approx(8 * OCTAVE, abs=0.005)


def test_square_law_below_the_knee_is_left_out():
    # Below 4 mVppd the reading follows the square of the amplitude, so the
    # 2 mVppd point reads 64.1 mV where the log line reads 208.2 mV, 18 dB low.
    # A fit over 2 to 256 mVppd tilts to 10 mV/dB and still leaves it 8.4 dB
    # off, so the run starts at 4 mVppd and is pure log from there.
    printed = fitted("rssi_square_law.txt")
    assert printed["low_end_mvppd"] == 4.0
    assert printed["high_end_mvppd"] == 256.0
    assert printed["width_db"] == pytest.approx(6 * OCTAVE, abs=0.005)
    assert printed["slope_mv_per_db"] == pytest.approx(8.0, abs=1e-3)
    assert printed["max_error_db"] == pytest.approx(0.0, abs=1e-3)


# On three points a step of d mV on the middle one leaves it 2d/3 off the
# fitted line at an unchanged 8 mV/dB: 22.8 mV is 1.9 dB, 25.2 mV is 2.1 dB.

def test_error_just_inside_the_limit():
    printed = fitted("rssi_bump_inside.txt")
    assert printed["max_error_db"] == pytest.approx(1.9, abs=1e-3)
    assert printed["slope_mv_per_db"] == pytest.approx(8.0, abs=1e-3)
    assert printed["intercept_db"] == pytest.approx(-20.0 - 7.6 / 8.0, abs=0.005)


def test_error_just_outside_the_limit_fails():
    result = run_cli("rssi_bump_outside.txt")
    assert result.returncode == 1
    assert result.stdout == ""
    assert "no run of 3 or more sweep points" in result.stderr


# ----------------------------------------------------------------------------
# Widest run
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case, low, high", [
    ("rssi_glitch_3.txt", 16.0, 256.0),
    ("rssi_glitch_5.txt", 1.0,  16.0),
])
def test_wider_side_of_a_glitch_in_either_order(case, low, high):
    # one point reads zero; the run on its wider side is 4 octaves, the other 2
    printed = fitted(case)
    assert (printed["low_end_mvppd"], printed["high_end_mvppd"]) == (low, high)
    assert printed["width_db"] == pytest.approx(4 * OCTAVE, abs=0.005)


def test_equal_widths_go_to_the_lower_run():
    # a zero at 16 mVppd leaves 1 to 8 and 32 to 256 mVppd, 3 octaves each
    printed = fitted("rssi_glitch_4.txt")
    assert (printed["low_end_mvppd"], printed["high_end_mvppd"]) == (1.0, 8.0)
    assert printed["width_db"] == pytest.approx(3 * OCTAVE, abs=0.005)


# ----------------------------------------------------------------------------
# PRBS against sine
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case, expected", [
    ("rssi_prbs_small_first.txt",    -1.5),
    ("rssi_prbs_small_last.txt",     -1.5),
    ("rssi_prbs_positive_first.txt", 1.5),
    ("rssi_prbs_positive_last.txt",  1.5),
])
def test_prbs_error_of_largest_magnitude_keeps_its_sign(case, expected):
    # rows at 3 and 100 mVppd, off the ideal line by +0.5 and -1.5 dB, or by +1.5 and -0.5 dB
    printed = fitted("rssi_ideal.txt", "--prbs", case)
    assert list(printed) == NAMES + ["prbs_error_db"]
    assert printed["prbs_error_db"] == pytest.approx(expected, abs=1e-3)


def test_prbs_at_the_ends_of_the_sweep():
    printed = fitted("rssi_ideal.txt", "--prbs", "rssi_prbs_ends.txt")
    assert printed["prbs_error_db"] == pytest.approx(-0.75, abs=1e-3)


def test_prbs_is_compared_in_log_amplitude():
    # The one row at 3 mVppd reads what the square-law sweep gives when
    # interpolated in dB between 2 and 4 mVppd; interpolated in mVppd it would
    # read 16 mV, or 2 dB, lower.
    printed = fitted("rssi_square_law.txt", "--prbs", "rssi_prbs_knee.txt")
    assert printed["prbs_error_db"] == pytest.approx(0.0, abs=1e-3)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

PRBS = ["rssi_ideal.txt", "--prbs"]


@pytest.mark.parametrize("arguments, reason", [
    (["rssi_absent.txt"],             "cannot read"),
    (["rssi_empty.txt"],              "empty file"),
    (["rssi_header_only.txt"],        "0 data rows"),
    (["rssi_two_rows.txt"],           "2 sweep points, fewer than 3"),
    (["rssi_missing_column.txt"],     "no column 'reading_mv'"),
    (["rssi_garbled.txt"],            "line 5: '3.0449#398e+02' is not a number"),
    (["rssi_short_row.txt"],          "line 4 has 1 fields"),
    (["rssi_nan.txt"],                "line 6: reading_mv is nan"),
    (["rssi_descending.txt"],         "line 3: amp_mvppd does not increase"),
    (["rssi_not_positive.txt"],       "line 2: amp_mvppd is 0.0, not positive"),
    (["rssi_falling.txt"],            "no run of 3 or more sweep points"),
    ([*PRBS, "rssi_absent.txt"],      "cannot read"),
    ([*PRBS, "rssi_garbled.txt"],     "is not a number"),
    ([*PRBS, "rssi_header_only.txt"], "0 data rows"),
    ([*PRBS, "rssi_prbs_above.txt"],  "line 3: amp_mvppd 300 is outside"),
    ([*PRBS, "rssi_prbs_below.txt"],  "line 2: amp_mvppd 0.5 is outside"),
])
def test_bad_input_fails(arguments, reason):
    result = run_cli(*arguments)
    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
    assert result.stderr.startswith("aarhop.rssi_fit: ")
    assert reason in result.stderr
