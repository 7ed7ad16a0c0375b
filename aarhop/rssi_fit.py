# ----------------------------------------------------------------------------
# rssi_fit.py: log-linear range and slope of the indicator
# ----------------------------------------------------------------------------

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from aarhop import eye

AMPLITUDE        = "amp_mvppd"
READING          = "reading_mv"
COLUMNS          = (AMPLITUDE, READING)
MIN_POINTS       = 3
ERROR_LIMIT_DB   = 2.0

# Spans that agree to this count as equal widths. An octave sweep has equal
# spans whose logarithms differ only in the last bits.
WIDTH_TIE_DB     = 1e-9


class RssiError(eye.EyeError):
    """The indicator sweep cannot be fitted."""


@dataclass(frozen=True)
class Readings:
    amplitude: np.ndarray
    level_db:  np.ndarray
    reading:   np.ndarray


@dataclass(frozen=True)
class Fit:
    low_end_mvppd:  float
    high_end_mvppd: float
    width_db:       float
    slope:          float
    intercept_db:   float
    max_error_db:   float


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_levels(path, increasing):
    columns = eye.read_table(path, COLUMNS, increasing=increasing, min_rows=1)
    amplitude, reading = columns[AMPLITUDE], columns[READING]
    bad = np.flatnonzero(amplitude <= 0)
    if bad.size:
        raise RssiError(f"{path}: line {bad[0] + 2}: {AMPLITUDE} is {amplitude[bad[0]]}, "
                        f"not positive")
    return Readings(amplitude=amplitude, level_db=20 * np.log10(amplitude), reading=reading)


def read_sweep(path):
    """The sine sweep: amplitudes positive and increasing, at least MIN_POINTS rows."""
    sweep = read_levels(path, increasing=AMPLITUDE)
    if sweep.amplitude.size < MIN_POINTS:
        raise RssiError(f"{path}: {sweep.amplitude.size} sweep points, "
                        f"fewer than {MIN_POINTS}")
    return sweep


def read_prbs(path):
    """PRBS readings in any order, one row or more."""
    return read_levels(path, increasing=None)


# ----------------------------------------------------------------------------
# Widest log-linear run
# ----------------------------------------------------------------------------

def run_fit(sweep, first, last):
    """Least-squares line of reading against level over points first to last."""
    x = sweep.level_db[first:last + 1]
    y = sweep.reading[first:last + 1]
    dx = x - x.mean()
    slope = float(dx @ (y - y.mean()) / (dx @ dx))
    offset = float(y.mean() - slope * x.mean())
    if slope <= 0:
        return None

    error = (y - (slope * x + offset)) / slope
    return Fit(low_end_mvppd=float(sweep.amplitude[first]),
               high_end_mvppd=float(sweep.amplitude[last]),
               width_db=float(x[-1] - x[0]),
               slope=slope,
               intercept_db=-offset / slope,
               max_error_db=float(np.max(np.abs(error))))


def conforms(fit):
    return fit is not None and fit.max_error_db <= ERROR_LIMIT_DB


def widest_run(sweep):
    """The widest run of MIN_POINTS or more points within ERROR_LIMIT_DB of
    its own rising line; of equal widths, the one that starts lower."""
    x = sweep.level_db
    count = x.size
    best = None
    for first in range(count - MIN_POINTS + 1):
        for last in range(count - 1, first + MIN_POINTS - 2, -1):
            # Starts are taken low to high, so a tie keeps the run found first.
            if best is not None and x[last] - x[first] <= best.width_db + WIDTH_TIE_DB:
                break
            fit = run_fit(sweep, first, last)
            if conforms(fit):
                best = fit
                break

    if best is None:
        raise RssiError(f"no run of {MIN_POINTS} or more sweep points stays within "
                        f"{ERROR_LIMIT_DB} dB of a rising straight line")
    return best


# ----------------------------------------------------------------------------
# PRBS against sine
# ----------------------------------------------------------------------------

def prbs_error_db(sweep, fit, prbs, path):
    """The PRBS reading's largest departure from the sine reading, in dB, with its sign."""
    low, high = sweep.amplitude[0], sweep.amplitude[-1]
    outside = np.flatnonzero((prbs.amplitude < low) | (prbs.amplitude > high))
    if outside.size:
        raise RssiError(f"{path}: line {outside[0] + 2}: {AMPLITUDE} "
                        f"{prbs.amplitude[outside[0]]:g} is outside the sweep, "
                        f"{low:g} to {high:g}")

    sine = np.interp(prbs.level_db, sweep.level_db, sweep.reading)
    error = (prbs.reading - sine) / fit.slope
    return float(error[np.argmax(np.abs(error))])


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

def figures(fit, prbs_error=None):
    """Printed figures as (name, value, digits)."""
    rows = [
        ("low_end_mvppd",   fit.low_end_mvppd,  3),
        ("high_end_mvppd",  fit.high_end_mvppd, 3),
        ("width_db",        fit.width_db,       2),
        ("slope_mv_per_db", fit.slope,          3),
        ("intercept_db",    fit.intercept_db,   2),
        ("max_error_db",    fit.max_error_db,   3),
    ]
    if prbs_error is not None:
        rows.append(("prbs_error_db", prbs_error, 3))
    return rows


def format_figures(fit, prbs_error=None):
    lines = [f"{name} = {eye.plain(value, digits)}"
             for name, value, digits in figures(fit, prbs_error)]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m aarhop.rssi_fit",
                                     description="Log-linear range of an indicator sweep.")
    parser.add_argument("sweepfile", help=f"wrdata file with columns {AMPLITUDE}, {READING}")
    parser.add_argument("--prbs", metavar="FILE",
                        help="readings under PRBS data, same columns, amplitudes within the sweep")
    args = parser.parse_args(argv)

    try:
        sweep = read_sweep(args.sweepfile)
        fit = widest_run(sweep)
        prbs_error = None
        if args.prbs is not None:
            prbs_error = prbs_error_db(sweep, fit, read_prbs(args.prbs), args.prbs)
    except eye.EyeError as exc:
        print(f"aarhop.rssi_fit: {exc}", file=sys.stderr)
        return 1

    sys.stdout.write(format_figures(fit, prbs_error))
    return 0


if __name__ == "__main__":
    sys.exit(main())
