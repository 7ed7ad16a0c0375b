# ----------------------------------------------------------------------------
# test_toggle.py: SPEED toggle settling on synthetic records
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from aarhop import toggle
from aarhop.eye import EyeError
from aarhop.prbs import differential_pwl, looped_bits
from aarhop.toggle import FB_BAND, Record, ToggleError, measure, read_record

ROOT       = Path(__file__).resolve().parents[1]
CASES      = ROOT / "tests" / "cases"
UI         = 1.6077e-9
TR         = 125e-12
AMP_IN     = 10e-3
DELAY_UI   = 0.3
RAMP_UI    = 0.15
EDGE       = 1e-9
VDD        = 1.8

# fast and slow levels
SWING      = {True: 1.2, False: 0.6}
OUT_CM     = {True: 1.50, False: 1.65}
FB_CM      = {True: 1.17, False: 1.47}

# bits held in each segment
FIRST_BITS = 320
LONG_BITS  = 2600
SHORT_BITS = 700


# ----------------------------------------------------------------------------
# Synthetic records
# ----------------------------------------------------------------------------

def synthetic(start_fast=True, swing_delay=(3e-6, 200e-9), fb_tau=(400e-9, 60e-9),
              cm_bump=(0.0, 0.0), fb_bump=(0.0, 0.0), flipped_bits=(), still_moving=False,
              cm_pattern=0.0, speed_edges=None, dip=(0.0, 0.0)):
    """A record with two toggles. Each toggle has its own swing delay, feedback
    time constant, bumps and dip, given in the order of the toggles. A dip
    scales the swing down for the 100 ns after its toggle."""
    hold = (LONG_BITS, SHORT_BITS) if start_fast else (SHORT_BITS, LONG_BITS)
    toggles = np.array([FIRST_BITS * UI, (FIRST_BITS + hold[0]) * UI])
    middles = toggles + EDGE / 2
    end = toggles[1] + hold[1] * UI
    bits = looped_bits(int(end / UI) + 1)
    steps = middles + np.array(swing_delay)

    def fast_in(segment):
        return start_fast == (segment % 2 == 0)

    # time grid: every corner, plus a fine uniform grid
    in_times, in_values = differential_pwl(UI, AMP_IN, TR, bits)
    delay = DELAY_UI * UI + TR / 2
    corners = [np.arange(0.0, end, UI / 8), in_times, in_times + delay,
               toggles, toggles + EDGE, steps, steps - 1e-12, [end]]
    t = np.unique(np.concatenate(corners))
    t = t[t <= end]

    # data
    vin = np.interp(t, in_times, in_values)
    shape = np.interp(t - delay, in_times, in_values / (AMP_IN / 2), left=0.0)

    # SPEED
    segment = np.searchsorted(toggles, t, side="right")
    high, low = (VDD, 0.0) if start_fast else (0.0, VDD)
    speed_times = np.array([0.0, toggles[0], toggles[0] + EDGE, toggles[1], toggles[1] + EDGE])
    speed_levels = np.array([high, high, low, low, high])
    if speed_edges is not None:
        speed_times, speed_levels = speed_edges
    vspeed = np.interp(t, speed_times, speed_levels)

    # The swing keeps its old value for the toggle's delay, then steps. The
    # output common mode overshoots its new level by the bump.
    swing = np.array([SWING[fast_in(number)] for number in segment])
    vcm = np.array([OUT_CM[fast_in(number)] for number in segment])
    fb_cm = np.array([FB_CM[fast_in(number)] for number in segment])
    fbd = np.zeros_like(t)
    for number, middle in enumerate(middles):
        late = (t >= toggles[number]) & (t < steps[number])
        swing[late] = SWING[fast_in(number)]
        dipped = (t >= toggles[number]) & (t < toggles[number] + 100e-9)
        swing[dipped] *= 1 - dip[number]

        inside = segment == number + 1
        decay = np.exp(-np.maximum(t[inside] - middle, 0.0) / fb_tau[number])
        fb_cm[inside] += (FB_CM[fast_in(number)] - fb_cm[inside]) * decay

        bump = np.exp(-0.5 * ((t - middle - 100e-9) / 30e-9) ** 2) * inside
        rising = np.sign(OUT_CM[fast_in(number + 1)] - OUT_CM[fast_in(number)])
        vcm += rising * cm_bump[number] * bump
        fbd += fb_bump[number] * bump
    if still_moving:
        tail = t > end - 300 * UI
        swing[tail] *= 1 + 0.3 * (t[tail] - (end - 300 * UI)) / (300 * UI)
    vout = swing / 2 * shape
    vcm += cm_pattern * (shape > 0)

    # wrong bits on purpose
    for bit in flipped_bits:
        near = np.abs(t - sample_time(bit)) < 0.3 * UI
        vout[near] = -vout[near]

    return Record(time=t, vout=vout, vcm=vcm, vin=vin, pin=vspeed,
                  fbp=fb_cm + fbd / 2, fbn=fb_cm - fbd / 2, ui=UI)


def sample_time(bit):
    """Eye centre of a bit: the input crossing is TR/2 late, the output DELAY_UI + TR/2 more."""
    return (bit + 0.5 + DELAY_UI) * UI + TR


def write_wrdata(path, record, header="time vout vcm vin ui vspeed fbp fbn"):
    table = np.column_stack([record.time, record.vout, record.vcm, record.vin,
                             np.full_like(record.time, record.ui), record.pin,
                             record.fbp, record.fbn])
    lines = [" " + header] + [" ".join(f"{value:.15e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")
    return path


def run_cli(path, *options):
    return subprocess.run([sys.executable, "-m", "aarhop.toggle", *options, str(path)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def expected_fb_settle(tau, fast_before, fast_after):
    return tau * np.log(abs(FB_CM[fast_before] - FB_CM[fast_after]) / FB_BAND)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_settle_times_follow_their_toggle():
    results, errors = measure(synthetic())
    slow, fast = results["fast_to_slow"], results["slow_to_fast"]

    # the first eye-centre sample after the swing steps
    assert slow.settle == pytest.approx(3e-6, abs=UI)
    assert fast.settle == pytest.approx(200e-9, abs=UI)
    assert slow.settle >= 3e-6 and fast.settle >= 200e-9

    assert slow.fb_settle == pytest.approx(expected_fb_settle(400e-9, True, False), rel=0.01)
    assert fast.fb_settle == pytest.approx(expected_fb_settle(60e-9, False, True), rel=0.01)
    assert errors == 0 and slow.errors == 0 and fast.errors == 0
    assert slow.error_free == 0 and fast.error_free == 0


def test_swings_before_and_after():
    results, _ = measure(synthetic())
    slow, fast = results["fast_to_slow"], results["slow_to_fast"]
    assert (slow.swing_before, slow.swing_after) == pytest.approx((1.2, 0.6), abs=1e-4)
    assert (fast.swing_before, fast.swing_after) == pytest.approx((0.6, 1.2), abs=1e-4)

    # the old swing lingers, so the slow mode starts high and the fast one low
    assert slow.swing_high == pytest.approx(1.2, abs=1e-4)
    assert fast.swing_low == pytest.approx(0.6, abs=1e-4)


def test_start_in_the_slow_mode():
    results, _ = measure(synthetic(start_fast=False, swing_delay=(200e-9, 3e-6),
                                   fb_tau=(60e-9, 400e-9)))
    assert results["slow_to_fast"].settle == pytest.approx(200e-9, abs=UI)
    assert results["fast_to_slow"].settle == pytest.approx(3e-6, abs=UI)
    assert results["fast_to_slow"].fb_settle == pytest.approx(
        expected_fb_settle(400e-9, True, False), rel=0.01)


def test_a_toggle_with_no_delay_settles_at_its_first_sample():
    results, _ = measure(synthetic(swing_delay=(0.0, 0.0)))
    for result in results.values():
        assert 0 < result.settle < 1.5 * UI


def test_wrong_bits_set_the_error_free_time():
    toggle_time = FIRST_BITS * UI + EDGE / 2
    flipped = (FIRST_BITS + 40, FIRST_BITS + 95)
    results, errors = measure(synthetic(flipped_bits=flipped))
    slow = results["fast_to_slow"]
    assert slow.errors == 2 and errors == 2
    assert slow.error_free == pytest.approx(sample_time(flipped[-1] + 1) - toggle_time,
                                            abs=0.01 * UI)
    assert results["slow_to_fast"].errors == 0


def test_common_mode_that_follows_the_pattern_is_not_drift():
    results, _ = measure(synthetic(cm_pattern=0.020))
    assert results["fast_to_slow"].cm_excursion == pytest.approx(0.020 * 63 / 127, abs=2e-4)


def test_errors_before_the_first_toggle_count_in_the_total():
    results, errors = measure(synthetic(flipped_bits=(100,)))
    assert errors == 1
    assert all(result.errors == 0 for result in results.values())


# ----------------------------------------------------------------------------
# Worst of the two toggles
# ----------------------------------------------------------------------------

def worst(record, name):
    results, errors = measure(record)
    return {row[0]: row[1] for row in toggle.figures(results, errors)}[name]


@pytest.mark.parametrize("bumps, expected", [((0.030, 0.080), 80.0), ((0.080, 0.030), 80.0)])
def test_cm_excursion_is_the_worst_toggle(bumps, expected):
    assert worst(synthetic(cm_bump=bumps), "cm_excursion_mv") == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("bumps, expected", [((0.001, 0.004), 4.0), ((0.004, 0.001), 4.0)])
def test_fb_excursion_is_the_worst_toggle(bumps, expected):
    assert worst(synthetic(fb_bump=bumps), "fb_excursion_mv") == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("start_fast", [True, False])
def test_worst_settle_in_either_order(start_fast):
    delays = (3e-6, 200e-9) if start_fast else (200e-9, 3e-6)
    taus = (400e-9, 60e-9) if start_fast else (60e-9, 400e-9)
    assert worst(synthetic(start_fast=start_fast, swing_delay=delays, fb_tau=taus),
                 "settle_worst_ns") == pytest.approx(3000, abs=UI * 1e9)


@pytest.mark.parametrize("dips, expected", [((0.6, 0.1), (80.0, 90.0)), ((0.2, 0.3), (100.0, 70.0))])
def test_smallest_bit_against_the_slow_swing(dips, expected):
    # The fast_to_slow dip acts on the old 1.2 V swing and the slow_to_fast one
    # on the old 0.6 V swing, both judged against the slow 0.6 V. A dip that
    # stays above 0.6 V leaves the settled slow swing as the smallest bit.
    results, errors = measure(synthetic(dip=dips))
    figures = {row[0]: row[1] for row in toggle.figures(results, errors)}
    assert figures["swing_low_fast_to_slow_pct"] == pytest.approx(expected[0], abs=0.1)
    assert figures["swing_low_slow_to_fast_pct"] == pytest.approx(expected[1], abs=0.1)
    assert figures["swing_low_worst_pct"] == pytest.approx(min(expected), abs=0.1)


def test_smallest_bit_with_no_dip_is_the_slow_swing():
    results, errors = measure(synthetic(start_fast=False, swing_delay=(200e-9, 3e-6),
                                        fb_tau=(60e-9, 400e-9)))
    figures = {row[0]: row[1] for row in toggle.figures(results, errors)}
    assert figures["swing_low_slow_to_fast_pct"] == pytest.approx(100.0, abs=0.1)
    assert figures["swing_low_fast_to_slow_pct"] == pytest.approx(100.0, abs=0.1)


# ----------------------------------------------------------------------------
# Undecided records
# ----------------------------------------------------------------------------

def test_swing_still_moving_at_the_end_fails():
    with pytest.raises(ToggleError, match="too short"):
        measure(synthetic(still_moving=True))


def test_step_inside_the_settled_window_fails():
    with pytest.raises(ToggleError, match="too short"):
        measure(synthetic(swing_delay=((LONG_BITS - 60) * UI, 200e-9)))


def test_wrong_bit_in_the_settled_window_fails():
    with pytest.raises(ToggleError, match="settled window"):
        measure(synthetic(flipped_bits=(FIRST_BITS + LONG_BITS - 30,)))


def test_one_toggle_only_fails():
    times = np.array([0.0, FIRST_BITS * UI, FIRST_BITS * UI + EDGE])
    with pytest.raises(ToggleError, match="slow_to_fast"):
        measure(synthetic(speed_edges=(times, np.array([VDD, VDD, 0.0]))))


def test_speed_that_never_moves_fails():
    with pytest.raises(ToggleError, match="no toggle"):
        measure(synthetic(speed_edges=(np.array([0.0, 1.0]), np.array([VDD, VDD]))))


def test_wrong_input_pattern_fails():
    record = synthetic()
    vin = record.vin.copy()
    vin[record.time > 500 * UI] *= -1
    with pytest.raises(ToggleError, match="looped PRBS7"):
        measure(Record(**{**record.__dict__, "vin": vin}))


# ----------------------------------------------------------------------------
# Files and command line
# ----------------------------------------------------------------------------

def test_cli_prints_figures(tmp_path):
    result = run_cli(write_wrdata(tmp_path / "speed.txt", synthetic()))
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["settle_fast_to_slow_ns"]) == pytest.approx(3000, abs=UI * 1e9)
    assert float(printed["settle_slow_to_fast_ns"]) == pytest.approx(200, abs=UI * 1e9)
    assert float(printed["swing_after_fast_to_slow_mvppd"]) == pytest.approx(600, abs=0.1)
    assert printed["errors"] == "0"


def test_file_round_trip(tmp_path):
    record = read_record(write_wrdata(tmp_path / "speed.txt", synthetic()))
    assert record.ui == pytest.approx(UI)
    assert measure(record)[0]["fast_to_slow"].settle == pytest.approx(3e-6, abs=UI)


@pytest.mark.parametrize("case", ["toggle_missing_column.txt", "toggle_garbled.txt",
                                  "toggle_empty.txt", "toggle_absent.txt"])
def test_bad_files_fail(case):
    with pytest.raises(EyeError):
        read_record(CASES / case)
    result = run_cli(CASES / case)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "aarhop.toggle:" in result.stderr


def test_truncated_record_fails(tmp_path):
    path = write_wrdata(tmp_path / "speed.txt", synthetic())
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 3]) + "\n")
    result = run_cli(path)
    assert result.returncode == 1
    assert "aarhop.toggle:" in result.stderr


# ----------------------------------------------------------------------------
# Named pin and edges
# ----------------------------------------------------------------------------

DRVEN_HEADER = "time vout vcm vin ui vdrven fbp fbn"
DRVEN        = ("--pin", "vdrven", "--edges", "off,on", "--prefix", "drven_")


@pytest.fixture(scope="module")
def drven_file(tmp_path_factory):
    # The pin falls first: the off edge has the 3 us swing delay and a 60 %
    # dip, the on edge 200 ns and a 10 % dip.
    path = tmp_path_factory.mktemp("drven") / "drven.txt"
    return write_wrdata(path, synthetic(dip=(0.6, 0.1)), header=DRVEN_HEADER)


def test_cli_names_the_pin_edges(drven_file):
    result = run_cli(drven_file, *DRVEN)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert len(printed) == 28
    assert all(name.startswith("drven_") for name in printed)
    assert not any("fast" in name or "slow" in name for name in printed)

    assert float(printed["drven_settle_off_ns"]) == pytest.approx(3000, abs=UI * 1e9)
    assert float(printed["drven_settle_on_ns"]) == pytest.approx(200, abs=UI * 1e9)
    assert float(printed["drven_swing_after_off_mvppd"]) == pytest.approx(600, abs=0.1)
    assert float(printed["drven_swing_after_on_mvppd"]) == pytest.approx(1200, abs=0.1)
    assert float(printed["drven_swing_low_off_pct"]) == pytest.approx(80.0, abs=0.1)
    assert float(printed["drven_swing_low_on_pct"]) == pytest.approx(90.0, abs=0.1)
    assert float(printed["drven_swing_low_worst_pct"]) == pytest.approx(80.0, abs=0.1)
    assert float(printed["drven_settle_worst_ns"]) == pytest.approx(3000, abs=UI * 1e9)
    assert printed["drven_errors_off"] == "0"
    assert printed["drven_errors_on"] == "0"
    assert printed["drven_errors"] == "0"


def test_missing_pin_column_fails(drven_file, tmp_path):
    result = run_cli(drven_file)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "aarhop.toggle:" in result.stderr and "no column 'vspeed'" in result.stderr

    speed_file = write_wrdata(tmp_path / "speed.txt", synthetic())
    result = run_cli(speed_file, *DRVEN)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "aarhop.toggle:" in result.stderr and "no column 'vdrven'" in result.stderr


@pytest.mark.parametrize("options, reason", [
    (("--edges", "off"),         "must be two words"),
    (("--edges", "off,on,idle"), "must be two words"),
    (("--edges", "off,"),        "edge word '' may hold only"),
    (("--edges", "off,o-n"),     "edge word 'o-n' may hold only"),
    (("--edges", "on,on"),       "name both edges alike"),
    (("--edges", "worst,on"),    "'worst' is taken"),
    (("--prefix", "drven-"),     "prefix 'drven-' may hold only"),
])
def test_bad_names_fail(drven_file, options, reason):
    result = run_cli(drven_file, "--pin", "vdrven", *options)
    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
    assert result.stderr.startswith("aarhop.toggle: ")
    assert reason in result.stderr
