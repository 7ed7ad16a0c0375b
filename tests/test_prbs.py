# ----------------------------------------------------------------------------
# test_prbs.py: PRBS sequences and generated stimulus files
# ----------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from aarhop.prbs import (LEAD_IN_BITS, PERIOD_BITS, PRBS7, PRBS11, SOURCE_FILE, TRANSMITTED_BITS,
                         differential_pwl, looped_bits, prbs7_period, prbs_period, render_source,
                         transmitted_bits)

ROOT = Path(__file__).resolve().parents[1]
UI   = 800e-12
AMP  = 10e-3
TR   = 125e-12


def run_prbs(*args):
    return subprocess.run([sys.executable, "-m", "aarhop.prbs", *args],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def pwl_points(text, source):
    """Numeric (time, value) pairs of one PWL source at the default parameters."""
    body = re.search(rf"^{source} \S+ cm pwl\((.*?)\)", text, re.S | re.M).group(1)
    tokens = re.sub(r"^\+", " ", body, flags=re.M).split()
    assert all(re.fullmatch(r"0|\{[-0-9a-z*/+]+\}", token) for token in tokens)
    names = {"__builtins__": {}, "ui": UI, "amp": AMP, "tr": TR}
    values = [eval(token.strip("{}"), names) for token in tokens]
    return np.array(values[0::2]), np.array(values[1::2])


# ----------------------------------------------------------------------------
# Sequence
# ----------------------------------------------------------------------------

def test_period_is_127_with_64_ones():
    bits = prbs7_period()
    assert len(bits) == PERIOD_BITS == 127
    assert sum(bits) == 64


def test_period_follows_the_polynomial():
    bits = prbs7_period()
    extended = bits + bits[:7]
    assert all(extended[n] == extended[n - 6] ^ extended[n - 7] for n in range(7, len(extended)))

    windows = {tuple((bits + bits)[n:n + 7]) for n in range(PERIOD_BITS)}
    assert len(windows) == 127


def test_period_ends_with_the_seed():
    assert prbs7_period()[-7:] == [1] * 7


def test_looped_bits_repeat_the_period_after_the_lead_in():
    sent = looped_bits(TRANSMITTED_BITS + 2 * PERIOD_BITS + 5)
    assert np.array_equal(sent[:TRANSMITTED_BITS], transmitted_bits())
    assert np.array_equal(sent[LEAD_IN_BITS + PERIOD_BITS:], sent[LEAD_IN_BITS:-PERIOD_BITS])
    assert looped_bits(10).size == 10


def test_transmitted_bits_are_lead_in_then_period():
    bits = prbs7_period()
    sent = transmitted_bits()
    assert len(sent) == TRANSMITTED_BITS == 143
    assert list(sent[:LEAD_IN_BITS]) == bits[-16:]
    assert list(sent[LEAD_IN_BITS:]) == bits


# ----------------------------------------------------------------------------
# Stimulus file
# ----------------------------------------------------------------------------

def test_committed_file_is_current():
    result = run_prbs("--check")
    assert result.returncode == 0, result.stderr
    assert SOURCE_FILE.read_text() == render_source()


def test_check_fails_on_edited_or_missing_file(tmp_path):
    edited = tmp_path / "prbs7_source.spice"
    edited.write_text(render_source().replace("{amp/4}", "{amp/2}", 1))
    result = run_prbs("--check", "--file", str(edited))
    assert result.returncode == 1
    assert "stale" in result.stderr

    result = run_prbs("--check", "--file", str(tmp_path / "absent.spice"))
    assert result.returncode == 1


def test_pwl_starts_at_zero_with_a_half_step():
    lines = render_source().splitlines()
    first = 1 if transmitted_bits()[0] else -1
    for source, sign in (("vp", 1), ("vn", -1)):
        opening = lines[lines.index(f"{source} {source[1]} cm pwl(") + 1].split()
        assert opening == ["+", "0", "0", "{tr}", "{amp/4}" if sign * first > 0 else "{-amp/4}"]

    times, values = differential_pwl(UI, AMP, TR)
    assert (times[0], values[0]) == (0.0, 0.0)
    assert times[1] == TR
    assert values[1] == first * AMP / 2
    assert np.all(np.abs(np.diff(values[1:])[1::2]) == AMP)


def test_file_matches_pattern():
    text = render_source()
    p_times, p_values = pwl_points(text, "vp")
    n_times, n_values = pwl_points(text, "vn")
    times, values = differential_pwl(UI, AMP, TR)
    assert len(times) == 2 + 2 * np.count_nonzero(np.diff(transmitted_bits()))
    assert np.allclose(p_times, times, rtol=0, atol=1e-18)
    assert np.allclose(n_times, times, rtol=0, atol=1e-18)
    assert np.allclose(p_values - n_values, values, rtol=0, atol=1e-12)

    centres = (np.arange(TRANSMITTED_BITS) + 0.5) * UI
    levels = np.interp(centres, times, values)
    assert np.array_equal(levels > 0, transmitted_bits() == 1)
    assert np.allclose(np.abs(levels), AMP / 2)


# ----------------------------------------------------------------------------
# PRBS 2^11-1
# ----------------------------------------------------------------------------

def test_prbs11_period_is_2047_with_1024_ones():
    bits = prbs_period(PRBS11)
    assert len(bits) == PRBS11.period_bits == 2047
    assert sum(bits) == 1024
    assert PRBS11.transmitted_bits == 2063


def test_prbs11_follows_its_polynomial():
    bits = prbs_period(PRBS11)
    extended = bits + bits[:11]
    assert all(extended[n] == extended[n - 9] ^ extended[n - 11] for n in range(11, len(extended)))
    assert bits[-11:] == [1] * 11

    windows = {tuple((bits + bits)[n:n + 11]) for n in range(PRBS11.period_bits)}
    assert len(windows) == 2047


def test_prbs11_runs_are_eleven_ones_and_ten_zeros_at_most():
    text = "".join(map(str, prbs_period(PRBS11) * 2))
    assert "1" * 11 in text and "1" * 12 not in text
    assert "0" * 10 in text and "0" * 11 not in text


def test_general_generator_keeps_prbs7():
    assert prbs_period(PRBS7) == prbs7_period()
    assert np.array_equal(transmitted_bits(PRBS7), transmitted_bits())


def test_prbs11_file_matches_pattern():
    text = render_source(PRBS11)
    assert ".subckt prbs11_source p n cm ui=800p amp=10m tr=125p" in text
    assert "bits 16-2062 one PRBS11 period" in text
    bits = transmitted_bits(PRBS11)
    p_times, p_values = pwl_points(text, "vp")
    n_times, n_values = pwl_points(text, "vn")
    times, values = differential_pwl(UI, AMP, TR, bits)
    assert np.allclose(p_times, times, rtol=0, atol=1e-18)
    assert np.allclose(p_values - n_values, values, rtol=0, atol=1e-12)

    centres = (np.arange(PRBS11.transmitted_bits) + 0.5) * UI
    assert np.array_equal(np.interp(centres, times, values) > 0, bits == 1)


def test_prbs11_check_on_its_own_file(tmp_path):
    target = tmp_path / "prbs11_source.spice"
    assert run_prbs("--pattern", "prbs11", "--file", str(target)).returncode == 0
    assert target.read_text() == render_source(PRBS11)
    assert run_prbs("--pattern", "prbs11", "--check", "--file", str(target)).returncode == 0

    result = run_prbs("--pattern", "prbs7", "--check", "--file", str(target))
    assert result.returncode == 1
    assert "stale" in result.stderr


def loop_waveform(text):
    """Differential corners of prbs7_loop and its repeat time."""
    section = text[text.index(".subckt prbs7_loop"):]
    p_times, p_values = pwl_points(section, "vp")
    n_times, n_values = pwl_points(section, "vn")
    assert np.array_equal(p_times, n_times)
    repeats = re.findall(r"^\+ \) r=\{(\d+)\*ui\}$", section, re.M)
    assert len(repeats) == 2 and repeats[0] == repeats[1]
    return p_times, p_values - n_values, int(repeats[0]) * UI


def test_loop_repeats_the_period():
    times, values, repeat = loop_waveform(render_source())
    assert repeat == LEAD_IN_BITS * UI
    assert times[-1] == pytest.approx(TRANSMITTED_BITS * UI, abs=1e-18)

    # ngspice runs the corners from the repeat time to the last one over and over
    count = TRANSMITTED_BITS + 3 * PERIOD_BITS
    centres = (np.arange(count) + 0.5) * UI
    folded = np.where(centres > times[-1],
                      repeat + (centres - repeat) % (times[-1] - repeat), centres)
    levels = np.interp(folded, times, values)
    assert np.array_equal(levels > 0, looped_bits(count) == 1)
    assert np.allclose(np.abs(levels), AMP / 2)

    # the wrap joins two equal levels, so the first repeated bit keeps its edge
    assert values[-1] == np.interp(repeat, times, values)
