# ----------------------------------------------------------------------------
# toggle.py: settling of the output after SPEED toggles
# ----------------------------------------------------------------------------

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from aarhop import eye
from aarhop.prbs import LEAD_IN_BITS, looped_bits

COLUMNS          = ("time", "vout", "vcm", "vin", "ui", "vspeed", "fbp", "fbn")
DIRECTIONS       = ("fast_to_slow", "slow_to_fast")

# Settling bands. The feedback nodes' band also bounds the drift of the
# output common mode in its settled window.
SWING_BAND       = 0.10
FB_BAND          = 2e-3

# The settled value of each quantity is its mean at the eye centres over one
# PRBS7 period that ends LATENCY_BITS before the next toggle. It must agree
# with the mean over the period before to a quarter of the band, or the run
# was too short to settle. Whole periods keep the pattern out of the means.
SETTLED_BITS     = 127
LATENCY_BITS     = 8
FLATNESS         = 0.25

MIN_SPEED_STEP   = 0.5


class ToggleError(eye.EyeError):
    """The toggle record cannot be measured."""


@dataclass(frozen=True)
class Record:
    time:   np.ndarray
    vout:   np.ndarray
    vcm:    np.ndarray
    vin:    np.ndarray
    vspeed: np.ndarray
    fbp:    np.ndarray
    fbn:    np.ndarray
    ui:     float


@dataclass(frozen=True)
class Toggle:
    time:      float
    direction: str


@dataclass(frozen=True)
class Settled:
    swing: float
    vcm:   float
    fbp:   float
    fbn:   float
    fbd:   float


@dataclass(frozen=True)
class Settling:
    direction:     str
    settle:        float
    error_free:    float
    fb_settle:     float
    errors:        int
    swing_before:  float
    swing_after:   float
    swing_low:     float
    swing_high:    float
    swing_slow:    float
    cm_excursion:  float
    fb_excursion:  float


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_record(path):
    columns = eye.read_table(path, COLUMNS)
    ui = eye.common_ui(Path(path), columns["ui"])
    return Record(time=columns["time"], vout=columns["vout"], vcm=columns["vcm"],
                  vin=columns["vin"], vspeed=columns["vspeed"], fbp=columns["fbp"],
                  fbn=columns["fbn"], ui=ui)


# ----------------------------------------------------------------------------
# Toggles and bits
# ----------------------------------------------------------------------------

def find_toggles(time, vspeed):
    """SPEED edges at the midpoint of its two levels; one in each direction."""
    low, high = float(vspeed.min()), float(vspeed.max())
    if high - low < MIN_SPEED_STEP:
        raise ToggleError(f"SPEED moves {high - low:.3g} V, no toggle")
    middle = (low + high) / 2
    above = vspeed > middle
    edges = np.flatnonzero(above[:-1] != above[1:])

    toggles = []
    for index in edges:
        t0, t1 = time[index], time[index + 1]
        v0, v1 = vspeed[index], vspeed[index + 1]
        crossing = t0 + (middle - v0) * (t1 - t0) / (v1 - v0)
        toggles.append(Toggle(float(crossing),
                              "slow_to_fast" if above[index + 1] else "fast_to_slow"))

    found = [toggle.direction for toggle in toggles]
    for direction in DIRECTIONS:
        if found.count(direction) != 1:
            raise ToggleError(f"expected one {direction} toggle, found {found.count(direction)}")
    return toggles


def input_phase(record):
    """Input crossing phase in UI and the bits, checked against the looped pattern."""
    ui = record.ui
    crossings = eye.zero_crossings(record.time, record.vin)
    if crossings.size == 0:
        raise ToggleError("no vin zero crossing")
    phase = eye.crossing_phase(crossings, ui)
    if phase > 0.5:
        phase -= 1.0

    count = int(np.floor(record.time[-1] / ui - 0.5 - phase)) + 1
    bits = looped_bits(count)
    centres = (np.arange(count) + 0.5 + phase) * ui
    wrong = np.flatnonzero((np.interp(centres, record.time, record.vin) > 0) != (bits == 1))
    if wrong.size:
        raise ToggleError(f"vin differs from the looped PRBS7 pattern from bit {wrong[0]} "
                          f"on ({wrong.size} bits)")
    return phase, bits


def window_latency(record, phase, first, last):
    """Output latency in UI over bits first to last, found as the eye finds it."""
    ui = record.ui
    offset = (first - 1) * ui
    keep = (record.time >= offset) & (record.time <= (last + 1 + LATENCY_BITS) * ui)
    wave = eye.Waveform(time=record.time[keep] - offset, vout=record.vout[keep],
                        vin=record.vin[keep], ui=ui)
    delay = eye.correlation_delay_ui(wave)

    start, stop = first + 0.5 + phase, last + 0.5 + phase
    for _ in range(2):
        crossings = eye.in_window(eye.zero_crossings(record.time, record.vout),
                                  (start + delay) * ui, (stop + delay) * ui)
        if crossings.size == 0:
            raise ToggleError(f"no vout zero crossing in bits {first} to {last}")
        fraction = (eye.crossing_phase(crossings, ui) - phase) % 1.0
        delay = fraction + round(delay - fraction)
    return delay


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

def settle_index(outside):
    """Index of the first entry after the last one outside; 0 if none is."""
    flagged = np.flatnonzero(outside)
    return 0 if flagged.size == 0 else int(flagged[-1]) + 1


def steady(values, what, band):
    """Mean of the last SETTLED_BITS values, which must agree with the mean of
    the SETTLED_BITS before them to FLATNESS of the band."""
    drift = abs(values[SETTLED_BITS:].mean() - values[:SETTLED_BITS].mean())
    if drift > FLATNESS * band:
        raise ToggleError(f"{what} still drifts by {drift:.3g} in its settled window; "
                          f"the run is too short")
    return float(values[SETTLED_BITS:].mean())


class Run:
    """A record cut at its toggles, with every bit sampled at its mode's eye centre."""

    def __init__(self, record):
        self.record = record
        self.toggles = find_toggles(record.time, record.vspeed)
        self.phase, bits = input_phase(record)
        ui = record.ui

        # segments by input bit centre
        centres = (np.arange(bits.size) + 0.5 + self.phase) * ui
        segment_of = np.searchsorted([t.time for t in self.toggles], centres, side="right")
        self.bounds = []
        for segment in range(len(self.toggles) + 1):
            index = np.flatnonzero(segment_of == segment)
            last = index[-1] - LATENCY_BITS if index.size else -1
            first_settled = last - SETTLED_BITS + 1
            if index.size == 0 or first_settled - SETTLED_BITS <= index[0]:
                raise ToggleError(f"segment {segment} holds {index.size} bits, too few to settle")
            self.bounds.append((int(index[0]), int(first_settled), int(last)))

        # eye-centre samples
        latency = np.array([window_latency(record, self.phase, first, last)
                            for _, first, last in self.bounds])
        self.latency_ui = latency
        samples = centres + latency[segment_of] * ui
        inside = samples <= record.time[-1]
        self.samples = samples[inside]
        raw = np.interp(self.samples, record.time, record.vout)
        self.levels = np.where(bits[inside] == 1, raw, -raw)
        if self.levels.size <= self.bounds[-1][2]:
            raise ToggleError("the record ends before the last settled window is sampled")
        self.settled = [self.steady_values(segment) for segment in range(len(self.bounds))]

    def steady_values(self, segment):
        _, first, last = self.bounds[segment]
        first -= SETTLED_BITS
        levels = 2 * self.levels[first:last + 1]
        band = SWING_BAND * abs(levels[SETTLED_BITS:].mean())
        swing = steady(levels, f"swing of segment {segment}", band)
        if swing <= 0:
            raise ToggleError(f"segment {segment} settles at {swing * 1e3:.1f} mVppd")
        values = {name: steady(self.at_centres(name, first, last), f"{name} of segment {segment}",
                               FB_BAND)
                  for name in ("vcm", "fbp", "fbn")}
        return Settled(swing=swing, fbd=values["fbp"] - values["fbn"], **values)

    def at_centres(self, name, first, last):
        """A record column at the eye centres of bits first to last, clear of
        the edges' glitches."""
        return np.interp(self.samples[first:last + 1], self.record.time,
                         getattr(self.record, name))

    def settling(self, number):
        toggle = self.toggles[number]
        before, after = self.settled[number], self.settled[number + 1]
        start, first_settled, last = self.bounds[number + 1]
        samples = self.samples[start:last + 1]
        record = self.record

        # swing, bit by bit
        swing = 2 * self.levels[start:last + 1]
        outside = np.abs(swing - after.swing) > SWING_BAND * after.swing
        swing_index = settle_index(outside)
        if swing_index > first_settled - start:
            raise ToggleError(f"swing after the {toggle.direction} toggle leaves its band "
                              f"in the settled window")

        # decisions
        wrong = self.levels[start:last + 1] <= 0
        error_index = settle_index(wrong)
        error_free = 0.0 if error_index == 0 else samples[error_index] - toggle.time

        # feedback nodes, each against its own settled value
        keep = (record.time >= toggle.time) & (record.time <= samples[-1])
        time = record.time[keep]
        fb_outside = ((np.abs(record.fbp[keep] - after.fbp) > FB_BAND)
                      | (np.abs(record.fbn[keep] - after.fbn) > FB_BAND))
        fb_index = settle_index(fb_outside)
        if time[min(fb_index, time.size - 1)] >= samples[first_settled - start]:
            raise ToggleError(f"feedback nodes after the {toggle.direction} toggle leave "
                              f"their band in the settled window")
        fb_settle = 0.0 if fb_index == 0 else time[fb_index] - toggle.time

        # excursions beyond the span between the settled levels
        vcm = self.at_centres("vcm", start, last)
        low, high = min(before.vcm, after.vcm), max(before.vcm, after.vcm)
        cm_excursion = max(float(vcm.max()) - high, low - float(vcm.min()), 0.0)
        fbd = record.fbp[keep] - record.fbn[keep]
        fb_excursion = float(np.max(np.abs(fbd - after.fbd)))

        return Settling(direction=toggle.direction,
                        settle=samples[swing_index] - toggle.time,
                        error_free=error_free,
                        fb_settle=fb_settle,
                        errors=int(np.count_nonzero(wrong)),
                        swing_before=before.swing,
                        swing_after=after.swing,
                        swing_low=float(swing.min()),
                        swing_high=float(swing.max()),
                        swing_slow=after.swing if toggle.direction == "fast_to_slow" else before.swing,
                        cm_excursion=cm_excursion,
                        fb_excursion=fb_excursion)

    def errors(self):
        """Wrong decisions over the whole run after the lead-in."""
        counted = np.arange(self.levels.size) >= LEAD_IN_BITS
        return int(np.count_nonzero(counted & (self.levels <= 0)))


def measure(record):
    run = Run(record)
    results = {}
    for number in range(len(run.toggles)):
        result = run.settling(number)
        results[result.direction] = result
    return results, run.errors()


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

def low_share(result):
    """Smallest bit after the toggle as a share of the slow mode's settled swing, in %."""
    return result.swing_low / result.swing_slow * 100


def figures(results, errors):
    """Printed figures as (name, value, digits), per direction and then worst."""
    rows = []
    for direction in DIRECTIONS:
        result = results[direction]
        rows += [
            (f"settle_{direction}_ns",            result.settle * 1e9,       1),
            (f"error_free_{direction}_ns",        result.error_free * 1e9,   1),
            (f"fb_settle_{direction}_ns",         result.fb_settle * 1e9,    1),
            (f"errors_{direction}",               result.errors,             None),
            (f"swing_before_{direction}_mvppd",   result.swing_before * 1e3, 1),
            (f"swing_after_{direction}_mvppd",    result.swing_after * 1e3,  1),
            (f"swing_low_{direction}_mvppd",      result.swing_low * 1e3,    1),
            (f"swing_high_{direction}_mvppd",     result.swing_high * 1e3,   1),
            (f"swing_low_{direction}_pct",        low_share(result),         1),
            (f"cm_excursion_{direction}_mv",      result.cm_excursion * 1e3, 1),
            (f"fb_excursion_{direction}_mv",      result.fb_excursion * 1e3, 3),
        ]
    every = [results[direction] for direction in DIRECTIONS]
    rows += [
        ("settle_worst_ns",   max(r.settle for r in every) * 1e9,       1),
        ("swing_low_worst_pct", min(low_share(r) for r in every),     1),
        ("fb_settle_worst_ns", max(r.fb_settle for r in every) * 1e9,   1),
        ("errors",            errors,                                   None),
        ("cm_excursion_mv",   max(r.cm_excursion for r in every) * 1e3, 1),
        ("fb_excursion_mv",   max(r.fb_excursion for r in every) * 1e3, 3),
    ]
    return rows


def format_figures(results, errors):
    lines = []
    for name, value, digits in figures(results, errors):
        # adding 0.0 after rounding turns -0.0 into 0.0
        text = str(value) if digits is None else f"{round(value, digits) + 0.0:.{digits}f}"
        lines.append(f"{name} = {text}")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m aarhop.toggle",
                                     description="Settling figures of a SPEED toggle record.")
    parser.add_argument("wavefile",
                        help="wrdata file with columns " + ", ".join(COLUMNS))
    args = parser.parse_args(argv)

    try:
        results, errors = measure(read_record(args.wavefile))
    except eye.EyeError as exc:
        print(f"aarhop.toggle: {exc}", file=sys.stderr)
        return 1

    sys.stdout.write(format_figures(results, errors))
    return 0


if __name__ == "__main__":
    sys.exit(main())
