# ----------------------------------------------------------------------------
# test_model_fit.py: section, loop, limit and corner fits
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from aarhop import model_fit
from aarhop.model_fit import FitError, Loop, Section

CASES = Path(__file__).resolve().parent / "cases"

# the bench's AC grid, 50 points a decade from 1 kHz to 20 GHz
FREQ = np.logspace(3, np.log10(20e9), int(round(50 * np.log10(20e9 / 1e3))) + 1)
LOW  = 20e6
HIGH = 3.4e9

# distinct figures for each stage, so a swap between stages or figures shows
CHAIN = [Section(2.39, 9.99e9, 0.625), Section(3.54, 4.30e9, 0.570),
         Section(3.10, 4.05e9, 0.700), Section(3.55, 3.86e9, 0.553),
         Section(2.57, 27.6e9, 0.255)]
LOOP  = Loop(t0=24.7, fc=9.88e3)

# a one-pole response is 3 dB down a little below its pole, 3.0103 dB at it
THREE_DB = np.sqrt(10 ** 0.3 - 1)


def outputs_of(chain, loop=None):
    total = np.ones(FREQ.size, dtype=complex) if loop is None else loop.response(FREQ)
    outputs = []
    for section in chain:
        total = total * section.response(FREQ)
        outputs.append(total)
    return outputs


def assert_section(fitted, expected, rel=1e-6):
    assert fitted.gain == pytest.approx(expected.gain, rel=rel)
    assert fitted.f0 == pytest.approx(expected.f0, rel=rel)
    assert fitted.q == pytest.approx(expected.q, rel=rel)


# ----------------------------------------------------------------------------
# Sections
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("expected", [Section(3.5, 4.0e9, 0.6), Section(2.4, 9.9e9, 0.31),
                                      Section(-1.7, 1.2e9, 1.4)])
def test_section_known_answer(expected):
    fitted = model_fit.fit_section(FREQ, expected.response(FREQ), LOW, HIGH)
    assert_section(fitted, expected)


@pytest.mark.parametrize("expected", [Section(2.4, 9.9e9, 0.62, 36e-12), Section(3.5, 4.0e9, 0.6, -8e-12)])
def test_section_zero_known_answer(expected):
    fitted = model_fit.fit_section(FREQ, expected.response(FREQ), LOW, HIGH, zero=True)
    assert_section(fitted, expected)
    assert fitted.tz == pytest.approx(expected.tz, rel=1e-6)


def test_section_without_zero_leaves_tz_out():
    fitted = model_fit.fit_section(FREQ, CHAIN[1].response(FREQ), LOW, HIGH, zero=True)
    assert fitted.tz == pytest.approx(0.0, abs=1e-18)
    assert model_fit.fit_section(FREQ, CHAIN[1].response(FREQ), LOW, HIGH).tz == 0.0


def test_section_zero_at_its_time_constant():
    # the zero alone lifts the gain by sqrt(2) at 1 / (2 pi tz)
    section = Section(1.0, 1e15, 0.7, 1e-10)
    assert abs(section.response([1 / (2 * np.pi * 1e-10)])[0]) == pytest.approx(np.sqrt(2), rel=1e-6)


def test_section_response_at_f0():
    section = Section(2.0, 1e9, 0.7)
    assert section.response([1e9])[0] == pytest.approx(-2.0j * 0.7)
    assert section.response([0.0])[0] == pytest.approx(2.0)


def test_chain_fitted_stage_by_stage_in_order():
    ratios = model_fit.stage_ratios(outputs_of(CHAIN))
    for ratio, expected in zip(ratios, CHAIN):
        assert_section(model_fit.fit_section(FREQ, ratio, LOW, HIGH), expected)


def test_far_pole_is_absorbed_within_two_percent():
    # A 60 GHz pole the section cannot hold lowers f0 by 6 %, yet the fitted
    # response stays within 2 % of the true one over the band.
    section = Section(3.54, 4.3e9, 0.57)
    response = section.response(FREQ) / (1 + 1j * FREQ / 60e9)
    fitted = model_fit.fit_section(FREQ, response, LOW, HIGH)
    band = (FREQ >= LOW) & (FREQ <= HIGH)
    assert fitted.gain == pytest.approx(3.54, rel=1e-3)
    assert model_fit.worst_departure(FREQ[band], fitted.response(FREQ[band]),
                                     response[band]) < 0.02


def test_rising_response_has_no_section():
    with pytest.raises(FitError, match="second-order"):
        model_fit.fit_section(FREQ, 2.0 * (1 + 1j * FREQ / 1e9), LOW, HIGH)


def test_narrow_band_fails():
    with pytest.raises(FitError, match="points between"):
        model_fit.fit_section(FREQ, CHAIN[0].response(FREQ), 1e9, 1.05e9)


def test_zero_output_stops_the_ratios():
    outputs = outputs_of(CHAIN)
    outputs[1] = np.zeros_like(outputs[1])
    with pytest.raises(FitError, match="zero"):
        model_fit.stage_ratios(outputs)


# ----------------------------------------------------------------------------
# Offset loop
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("loop", [LOOP, Loop(t0=5.2, fc=21.0e3), Loop(t0=41.0, fc=4.1e3)])
def test_loop_known_answer(loop):
    first = loop.response(FREQ) * CHAIN[0].response(FREQ)
    fitted = model_fit.fit_loop(FREQ, first / CHAIN[0].response(FREQ))
    assert fitted.t0 == pytest.approx(loop.t0, rel=1e-6)
    assert fitted.fc == pytest.approx(loop.fc, rel=1e-6)


def test_loop_lower_cutoff_is_one_plus_t0_times_fc():
    assert LOOP.lower_cutoff == pytest.approx(25.7 * 9.88e3)
    whole = outputs_of(CHAIN, LOOP)[-1]
    assert model_fit.lower_cutoff(FREQ, whole) == pytest.approx(LOOP.lower_cutoff, rel=0.01)


def test_flat_response_has_no_loop():
    with pytest.raises(FitError, match="high-pass"):
        model_fit.fit_loop(FREQ, np.ones(FREQ.size, dtype=complex) * (1 + 1e-9j))


# ----------------------------------------------------------------------------
# Corner frequencies
# ----------------------------------------------------------------------------

def test_one_pole_corner():
    response = 10.0 / (1 + 1j * FREQ / 1.5e9)
    assert model_fit.upper_cutoff(FREQ, response) == pytest.approx(1.5e9 * THREE_DB, rel=1e-4)


def test_high_pass_corner():
    response = 10.0 * (1j * FREQ / 200e3) / (1 + 1j * FREQ / 200e3)
    assert model_fit.lower_cutoff(FREQ, response) == pytest.approx(200e3 / THREE_DB, rel=1e-4)


def shaped(first_dip_db, second_dip_db):
    """Flat gain with two notches below -3 dB, at 100 MHz and 300 MHz, then a pole."""
    gain_db = np.zeros(FREQ.size)
    for centre, depth in ((100e6, first_dip_db), (300e6, second_dip_db)):
        gain_db -= depth * np.exp(-(np.log(FREQ / centre) / 0.1) ** 2)
    return 10 ** (gain_db / 20) / (1 + 1j * FREQ / 2e9)


@pytest.mark.parametrize("first, second", [(5.0, 8.0), (8.0, 5.0)])
def test_upper_corner_is_the_last_fall(first, second):
    assert model_fit.upper_cutoff(FREQ, shaped(first, second)) == pytest.approx(2e9 * THREE_DB,
                                                                              rel=1e-4)


@pytest.mark.parametrize("first, second", [(5.0, 8.0), (8.0, 5.0)])
def test_lower_corner_is_the_first_rise(first, second):
    response = shaped(first, second) * (1j * FREQ / 50e3) / (1 + 1j * FREQ / 50e3)
    assert model_fit.lower_cutoff(FREQ, response) == pytest.approx(50e3 / THREE_DB, rel=1e-4)


def test_response_without_a_corner_fails():
    flat = np.full(FREQ.size, 3.0 + 0j)
    with pytest.raises(FitError, match="does not fall"):
        model_fit.upper_cutoff(FREQ, flat)
    with pytest.raises(FitError, match="does not rise"):
        model_fit.lower_cutoff(FREQ, flat)


def test_sweep_missing_midband_fails():
    short = FREQ < 1e6
    with pytest.raises(FitError, match="misses"):
        model_fit.upper_cutoff(FREQ[short], 1 / (1 + 1j * FREQ[short] / 1e5))


@pytest.mark.parametrize("model, transistors, error", [
    (1800e6, 2000e6, 10.0),
    (2200e6, 2000e6, 10.0),
    (2000e6, 1800e6, 100 / 9),
    (1717.9e6, 1717.9e6, 0.0),
])
def test_bw_error_in_percent_of_the_transistors(model, transistors, error):
    assert model_fit.bw_error_pct(model, transistors) == pytest.approx(error, rel=1e-9, abs=1e-12)


@pytest.mark.parametrize("model, transistors", [(1e9, 0.0), (float("nan"), 1e9), (1e9, -1e9)])
def test_bw_error_refuses_bad_figures(model, transistors):
    with pytest.raises(FitError):
        model_fit.bw_error_pct(model, transistors)


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

SWEEP = np.linspace(-0.8, 0.8, 161)


@pytest.mark.parametrize("level, gain", [(0.6, 2.5), (1.2, 3.5), (0.31, 1.9)])
def test_limit_known_answer(level, gain):
    x = SWEEP / 4
    y = level * np.tanh(gain * x / level)
    assert model_fit.fit_limit(x, y, gain) == pytest.approx(level, rel=1e-5)


def test_limit_of_a_hard_clip_is_its_plateau():
    y = np.clip(3.0 * SWEEP, -0.62, 0.62)
    assert model_fit.fit_limit(SWEEP, y, 3.0) == pytest.approx(0.62, rel=0.05)


def test_linear_stage_does_not_limit():
    with pytest.raises(FitError, match="does not limit"):
        model_fit.fit_limit(SWEEP, 2.0 * SWEEP, 2.0)


@pytest.mark.parametrize("x, y", [
    (SWEEP, np.zeros_like(SWEEP)),
    (SWEEP, np.where(SWEEP > 0.5, np.nan, np.tanh(SWEEP))),
    (SWEEP[:3], np.tanh(SWEEP[:3])),
])
def test_limit_refuses_bad_sweeps(x, y):
    with pytest.raises(FitError):
        model_fit.fit_limit(x, y, 1.0)


# ----------------------------------------------------------------------------
# wrdata files
# ----------------------------------------------------------------------------

def test_ac_case_reads_as_complex():
    freq, columns = model_fit.complex_columns(CASES / "model_ac.txt", ["in", "out"])
    assert freq.tolist() == [1e3, 1e6, 1e9, 1e10]
    assert columns["in"][2] == pytest.approx(2.0 - 0.5j)
    assert columns["out"][3] == pytest.approx(-1.0 + 3.0j)


def test_sweep_case_reads_as_real():
    scale, columns = model_fit.real_columns(CASES / "model_dc.txt", ["source", "out"])
    assert scale.tolist() == [-0.1, 0.0, 0.1]
    assert columns["out"].tolist() == [-0.6, 0.0, 0.6]


@pytest.mark.parametrize("case, names, reason", [
    ("absent.txt",               ["in"],  "cannot read"),
    ("model_ac_nan.txt",         ["in"],  "out is nan"),
    ("model_ac_short_row.txt",   ["in"],  "has 3 fields"),
    ("model_ac_text.txt",        ["in"],  "not numeric"),
    ("model_ac_backwards.txt",   ["in"],  "does not increase"),
    ("model_ac_one_row.txt",     ["in"],  "data rows"),
    ("model_ac.txt",             ["ch1"], "'ch1' is not one real and one imaginary column"),
    ("model_dc.txt",             ["in"],  "not one real and one imaginary"),
])
def test_garbled_ac_files_fail(case, names, reason):
    with pytest.raises(FitError, match=reason):
        model_fit.complex_columns(CASES / case, names)


def test_complex_file_is_not_a_sweep():
    with pytest.raises(FitError, match="appears 2 times"):
        model_fit.real_columns(CASES / "model_ac.txt", ["in"])
