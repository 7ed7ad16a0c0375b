# ----------------------------------------------------------------------------
# toggle.py: settling of the output after a control pin toggles
# ----------------------------------------------------------------------------

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from aarhop import eye
from aarhop.prbs import LEAD_IN_BITS, looped_bits

PIN              = "vspeed"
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

MIN_PIN_STEP     = 0.5


class ToggleError(eye.EyeError):
    """The toggle record cannot be measured."""


@dataclass(frozen=True)
class Record:
    time:     np.ndarray
    vout:     np.ndarray
    vcm:      np.ndarray
    vin:      np.ndarray
    pin:      np.ndarray
    fbp:      np.ndarray
    fbn:      np.ndarray
    ui:       float
    pin_name: str = PIN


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
    swing_pin_low: float
    cm_excursion:  float
    fb_excursion:  float


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def record_columns(pin=PIN):
    return ("time", "vout", "vcm", "vin", "ui", pin, "fbp", "fbn")


def read_record(path, pin=PIN):
    columns = eye.read_table(path, record_columns(pin))
    ui = eye.common_ui(Path(path), columns["ui"])
    return Record(time=columns["time"], vout=columns["vout"], vcm=columns["vcm"],
                  vin=columns["vin"], pin=columns[pin], fbp=columns["fbp"],
                  fbn=columns["fbn"], ui=ui, pin_name=pin)


def parse_edges(text):
    """The falling and rising edge words from "FALLING,RISING"."""
    words = tuple(text.split(","))
    if len(words) != 2:
        raise ToggleError(f"edges '{text}' must be two words, falling then rising, "
                          f"joined by a comma")
    for word in words:
        if not word or not eye.NAME_PART.fullmatch(word):
            raise ToggleError(f"edge word '{word}' may hold only letters, digits "
                              f"and underscores, and not be empty")
    if words[0] == words[1]:
        raise ToggleError(f"edges '{text}' name both edges alike")

    # A word "worst" would print per-edge names that repeat the worst-case rows.
    if "worst" in words:
        raise ToggleError("edge word 'worst' is taken by the worst-case figures")
    return words


# ----------------------------------------------------------------------------
# Toggles and bits
# ----------------------------------------------------------------------------

def find_toggles(time, pin, edges=DIRECTIONS, pin_name=PIN):
    """Pin edges at the midpoint of its two levels, named by edges (falling,
    rising); one in each direction."""
    low, high = float(pin.min()), float(pin.max())
    if high - low < MIN_PIN_STEP:
        raise ToggleError(f"{pin_name} moves {high - low:.3g} V, no toggle")
    middle = (low + high) / 2
    above = pin > middle
    crossings = np.flatnonzero(above[:-1] != above[1:])

    toggles = []
    for index in crossings:
        t0, t1 = time[index], time[index + 1]
        v0, v1 = pin[index], pin[index + 1]
        crossing = t0 + (middle - v0) * (t1 - t0) / (v1 - v0)
        toggles.append(Toggle(float(crossing), edges[1] if above[index + 1] else edges[0]))

    found = [toggle.direction for toggle in toggles]
    for direction in edges:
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

    def __init__(self, record, edges=DIRECTIONS):
        self.record = record
        self.edges = edges
        self.toggles = find_toggles(record.time, record.pin, edges, record.pin_name)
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
        falling = toggle.direction == self.edges[0]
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
                        swing_pin_low=after.swing if falling else before.swing,
                        cm_excursion=cm_excursion,
                        fb_excursion=fb_excursion)

    def errors(self):
        """Wrong decisions over the whole run after the lead-in."""
        counted = np.arange(self.levels.size) >= LEAD_IN_BITS
        return int(np.count_nonzero(counted & (self.levels <= 0)))


def measure(record, edges=DIRECTIONS):
    run = Run(record, edges)
    results = {}
    for number in range(len(run.toggles)):
        result = run.settling(number)
        results[result.direction] = result
    return results, run.errors()


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

def low_share(result):
    """Smallest bit after the toggle as a share of the settled swing with the
    pin low (for SPEED, the slow mode), in %."""
    return result.swing_low / result.swing_pin_low * 100


def figures(results, errors, edges=DIRECTIONS, prefix=""):
    """Printed figures as (name, value, digits), per direction and then worst."""
    rows = []
    for direction in edges:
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
    every = [results[direction] for direction in edges]
    rows += [
        ("settle_worst_ns",     max(r.settle for r in every) * 1e9,       1),
        ("swing_low_worst_pct", min(low_share(r) for r in every),         1),
        ("fb_settle_worst_ns",  max(r.fb_settle for r in every) * 1e9,    1),
        ("errors",              errors,                                   None),
        ("cm_excursion_mv",     max(r.cm_excursion for r in every) * 1e3, 1),
        ("fb_excursion_mv",     max(r.fb_excursion for r in every) * 1e3, 3),
    ]
    return [(prefix + name, value, digits) for name, value, digits in rows]


def format_figures(results, errors, edges=DIRECTIONS, prefix=""):
    lines = []
    for name, value, digits in figures(results, errors, edges, prefix):
        text = str(value) if digits is None else eye.plain(value, digits)
        lines.append(f"{name} = {text}")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m aarhop.toggle",
                                     description="Settling figures of a pin toggle record.")
    parser.add_argument("wavefile",
                        help="wrdata file with columns " + ", ".join(record_columns("PIN")))
    parser.add_argument("--pin", default=PIN,
                        help=f"column of the toggled pin's voltage (default: {PIN})")
    parser.add_argument("--edges", default=",".join(DIRECTIONS),
                        help="names of the pin's falling and rising edges "
                             f"(default: {','.join(DIRECTIONS)})")
    parser.add_argument("--prefix", default="",
                        help="text put before every printed name (default: none)")
    args = parser.parse_args(argv)

    try:
        edges = parse_edges(args.edges)
        prefix = eye.check_prefix(args.prefix)
        results, errors = measure(read_record(args.wavefile, args.pin), edges)
    except eye.EyeError as exc:
        print(f"aarhop.toggle: {exc}", file=sys.stderr)
        return 1

    sys.stdout.write(format_figures(results, errors, edges, prefix))
    return 0


if __name__ == "__main__":
    sys.exit(main())
