# ----------------------------------------------------------------------------
# eye.py: eye-diagram figures of a differential waveform
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from aarhop.prbs import LEAD_IN_BITS, PATTERNS, PRBS7, transmitted_bits

COLUMNS          = ("time", "vout", "vin", "ui")
TAIL_BITS        = 4
UI_TOLERANCE     = 1e-6

# The lag search starts below zero so that a delay close to zero does not sit
# on the edge of the range.
MIN_DELAY_UI     = -1.0
MAX_DELAY_UI     = 6.0
GRID_PER_UI      = 16
MIN_CORRELATION  = 0.2

NAME_PART        = re.compile(r"\w*", re.ASCII)


class EyeError(Exception):
    """The waveform cannot be measured."""


@dataclass(frozen=True)
class Waveform:
    time: np.ndarray
    vout: np.ndarray
    vin:  np.ndarray
    ui:   float


@dataclass(frozen=True)
class EyeFigures:
    swing_mvppd: float
    opening_pct: float
    jitter_ui:   float
    errors:      int
    latency_ui:  float
    crossings:   int


# ----------------------------------------------------------------------------
# Reading wrdata
# ----------------------------------------------------------------------------

def read_table(path, names, increasing="time", min_rows=2):
    """Named columns of an ngspice wrdata file written with wr_singlescale and
    wr_vecnames, each finite, with the column named by increasing (if any)
    strictly increasing."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as exc:
        raise EyeError(f"cannot read {path}: {getattr(exc, 'strerror', None) or exc}")

    lines = text.rstrip().splitlines()
    if not lines:
        raise EyeError(f"{path}: empty file")

    header = lines[0].split()
    index = {}
    for name in names:
        count = header.count(name)
        if count == 0:
            raise EyeError(f"{path}: no column '{name}' in header")
        if count > 1:
            raise EyeError(f"{path}: column '{name}' appears {count} times in header")
        index[name] = header.index(name)

    # row shape
    body = lines[1:]
    if len(body) < min_rows:
        raise EyeError(f"{path}: {len(body)} data rows")
    fields = [line.split() for line in body]
    for number, row in enumerate(fields, start=2):
        if len(row) != len(header):
            raise EyeError(f"{path}: line {number} has {len(row)} fields, header has {len(header)}")

    # values
    try:
        data = np.array([value for row in fields for value in row], dtype=float)
    except ValueError:
        for number, row in enumerate(fields, start=2):
            for value in row:
                try:
                    float(value)
                except ValueError:
                    raise EyeError(f"{path}: line {number}: '{value}' is not a number") from None
        raise EyeError(f"{path}: values could not be parsed") from None
    data = data.reshape(len(fields), len(header))

    columns = {name: data[:, index[name]] for name in names}
    for name, values in columns.items():
        bad = np.flatnonzero(~np.isfinite(values))
        if bad.size:
            raise EyeError(f"{path}: line {bad[0] + 2}: {name} is {values[bad[0]]}")

    if increasing is not None:
        backwards = np.flatnonzero(np.diff(columns[increasing]) <= 0)
        if backwards.size:
            raise EyeError(f"{path}: line {backwards[0] + 3}: {increasing} does not increase")
    return columns


def common_ui(path, ui):
    """The bit period of a ui column that must hold one value."""
    if ui[0] <= 0:
        raise EyeError(f"{path}: ui is {ui[0]}")
    if np.max(np.abs(ui - ui[0])) > UI_TOLERANCE * ui[0]:
        raise EyeError(f"{path}: ui is not the same in every row")
    return float(ui[0])


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    columns = read_table(path, COLUMNS)
    ui = common_ui(Path(path), columns["ui"])
    return Waveform(time=columns["time"], vout=columns["vout"], vin=columns["vin"], ui=ui)


# ----------------------------------------------------------------------------
# Crossings and phase
# ----------------------------------------------------------------------------

def zero_crossings(time, values):
    """Times where values change sign, by linear interpolation; zero counts as negative."""
    positive = values > 0
    edges = np.flatnonzero(positive[:-1] != positive[1:])
    t0, t1 = time[edges], time[edges + 1]
    v0, v1 = values[edges], values[edges + 1]
    return t0 - v0 * (t1 - t0) / (v1 - v0)


def crossing_phase(times, ui):
    """Circular mean of crossing times modulo ui, as a fraction of ui in [0, 1)."""
    angle = 2 * np.pi * times / ui
    cosine, sine = np.mean(np.cos(angle)), np.mean(np.sin(angle))
    if np.hypot(cosine, sine) < 1e-6:
        raise EyeError("crossing phase undefined: crossings spread evenly over the UI")
    return float(np.arctan2(sine, cosine) / (2 * np.pi)) % 1.0


def folded_deviation(times, ui, phase):
    """Crossing offsets from phase in UI, folded into [-0.5, 0.5)."""
    return (times / ui - phase + 0.5) % 1.0 - 0.5


def in_window(times, start, stop):
    return times[(times >= start) & (times <= stop)]


# ----------------------------------------------------------------------------
# Delay
# ----------------------------------------------------------------------------

def correlation_delay_ui(wave):
    """Lag of vout behind vin, in UI, at the peak of |normalised cross-correlation|.

    The magnitude is used so that an inverted output still lands on its true
    lag and then shows up as bit errors.
    """
    ui = wave.ui
    step = ui / GRID_PER_UI
    lag_first = int(round(MIN_DELAY_UI * GRID_PER_UI))
    lag_last = int(round(MAX_DELAY_UI * GRID_PER_UI))
    start = -MIN_DELAY_UI * ui
    count = int((wave.time[-1] - MAX_DELAY_UI * ui - start) / step)
    if count < GRID_PER_UI:
        raise EyeError("record too short for the delay search")

    grid = start + step * np.arange(count)
    reference = np.interp(grid, wave.time, wave.vin)
    reference -= reference.mean()

    shifted_grid = start + step * (lag_first + np.arange(count + lag_last - lag_first))
    output = np.interp(shifted_grid, wave.time, wave.vout)
    output -= output.mean()

    windows = np.lib.stride_tricks.sliding_window_view(output, count)
    products = windows @ reference
    energy = np.sqrt(np.sum(windows ** 2, axis=1) * np.sum(reference ** 2))
    if not np.all(energy > 0):
        raise EyeError("vout or vin is flat over the delay search")
    correlation = products / energy

    best = int(np.argmax(np.abs(correlation)))
    if abs(correlation[best]) < MIN_CORRELATION:
        raise EyeError(f"vout does not follow vin (peak correlation {abs(correlation[best]):.2f})")
    return (lag_first + best) / GRID_PER_UI


# ----------------------------------------------------------------------------
# Eye figures
# ----------------------------------------------------------------------------

def measure(wave, pattern=PRBS7):
    """Eye figures over the measured bits, one period after the lead-in."""
    ui = wave.ui
    bits = transmitted_bits(pattern)
    sent = pattern.transmitted_bits
    measured = np.arange(LEAD_IN_BITS, sent)

    required_end = (sent + TAIL_BITS) * ui
    if wave.time[0] > UI_TOLERANCE * ui:
        raise EyeError(f"record starts at {wave.time[0] / ui:.3f} UI, not at 0")
    if wave.time[-1] < required_end * (1 - UI_TOLERANCE):
        raise EyeError(f"record ends at {wave.time[-1] / ui:.2f} UI, "
                       f"before {sent + TAIL_BITS} UI")

    # input phase and pattern
    first, last = measured[0] + 0.5, measured[-1] + 0.5
    input_crossings = in_window(zero_crossings(wave.time, wave.vin), first * ui, last * ui)
    if input_crossings.size == 0:
        raise EyeError("no vin zero crossing in the measured bits")
    input_phase = crossing_phase(input_crossings, ui)
    input_centres = (measured + 0.5 + input_phase) * ui
    mismatched = np.count_nonzero((np.interp(input_centres, wave.time, wave.vin) > 0)
                                  != (bits[measured] == 1))
    if mismatched:
        raise EyeError(f"vin differs from the {pattern.name} pattern on {mismatched} measured bits")

    if in_window(zero_crossings(wave.time, wave.vout), LEAD_IN_BITS * ui, wave.time[-1]).size == 0:
        raise EyeError("no vout zero crossing after the lead-in")

    # The correlation lag only has to fall within half a UI of the true delay: it
    # picks the whole UIs, and the crossing phases give the fraction. The second
    # pass takes the crossings again over the window of the refined delay.
    delay = correlation_delay_ui(wave)
    for _ in range(2):
        start = (first + input_phase + delay) * ui
        stop = (last + input_phase + delay) * ui
        output_crossings = in_window(zero_crossings(wave.time, wave.vout), start, stop)
        if output_crossings.size == 0:
            raise EyeError("no vout zero crossing in the measured bits")
        output_phase = crossing_phase(output_crossings, ui)
        fraction = (output_phase - input_phase) % 1.0
        delay = fraction + round(delay - fraction)

    # centre samples
    centres = (measured + 0.5 + input_phase + delay) * ui
    if centres[-1] > wave.time[-1]:
        raise EyeError(f"record ends at {wave.time[-1] / ui:.2f} UI, "
                       f"before the last centre sample at {centres[-1] / ui:.2f} UI")
    samples = np.interp(centres, wave.time, wave.vout)
    ones = bits[measured] == 1
    high, low = samples[ones], samples[~ones]

    swing = high.mean() - low.mean()
    if swing == 0:
        raise EyeError("zero swing at the eye centre")

    # Divide by |swing| so an inverted output reads as a closed eye, not a clean one.
    opening = (high.min() - low.max()) / abs(swing) * 100
    errors = int(np.count_nonzero(high <= 0) + np.count_nonzero(low >= 0))

    deviation = folded_deviation(output_crossings, ui, output_phase)
    jitter = float(deviation.max() - deviation.min())

    return EyeFigures(swing_mvppd=float(swing * 1e3),
                      opening_pct=float(opening),
                      jitter_ui=jitter,
                      errors=errors,
                      latency_ui=float(delay),
                      crossings=int(output_crossings.size))


def plain(value, digits):
    # Adding 0.0 after rounding turns a -0.0 into 0.0.
    return f"{round(value, digits) + 0.0:.{digits}f}"


def format_figures(figures, prefix=""):
    lines = [
        f"{prefix}swing_mvppd = {plain(figures.swing_mvppd, 1)}",
        f"{prefix}opening_pct = {plain(figures.opening_pct, 1)}",
        f"{prefix}jitter_ui = {plain(figures.jitter_ui, 3)}",
        f"{prefix}errors = {figures.errors}",
    ]
    return "\n".join(lines) + "\n"


def check_prefix(prefix):
    """A prefix for printed names: letters, digits and underscores only."""
    if not NAME_PART.fullmatch(prefix):
        raise EyeError(f"prefix '{prefix}' may hold only letters, digits and underscores")
    return prefix


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m aarhop.eye",
                                     description="Eye figures of an ngspice wrdata file.")
    parser.add_argument("wavefile", help="wrdata file with columns time, vout, vin, ui")
    parser.add_argument("--pattern", choices=sorted(PATTERNS), default="prbs7",
                        help="sequence the input carries (default: prbs7)")
    parser.add_argument("--prefix", default="",
                        help="text put before every printed name (default: none)")
    args = parser.parse_args(argv)

    try:
        prefix = check_prefix(args.prefix)
        figures = measure(read_wrdata(args.wavefile), PATTERNS[args.pattern])
    except EyeError as exc:
        print(f"aarhop.eye: {exc}", file=sys.stderr)
        return 1

    sys.stdout.write(format_figures(figures, prefix))
    return 0


if __name__ == "__main__":
    sys.exit(main())
