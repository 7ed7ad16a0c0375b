# ----------------------------------------------------------------------------
# halfcircuit.py: modified Cherry-Hooper stage from its half-circuit
# ----------------------------------------------------------------------------
# Equation (2) of "Modified CMOS Cherry-Hooper Amplifiers with Source Follower
# Feedback in 0.35 um Technology" (Holdenried, Lynch, Haslett, 2003),
# section 2, in differential form: one half-circuit output over one
# half-circuit input, which is the differential gain.

import argparse
import math
import re
import sys
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

SEARCH_DECADES   = 4
GRID_PER_DECADE  = 200
BISECTIONS       = 80
HALF_POWER       = 1 / math.sqrt(2)

STAGE_NAMES      = ("gm1", "gm3", "gm5", "r1", "r2", "c1", "cl", "cgd3")
FEEDBACK_NAMES   = ("rf0", "rf1")
SOURCE_NAMES     = ("cin", "rs")

LINE_PATTERN     = re.compile(r"^\s*([A-Za-z_@][\w.\[\]@]*)\s*=\s*(.*?)\s*$")
MISSING_LISTED   = 3


class HalfCircuitError(Exception):
    """The stage values cannot be read or evaluated."""


# ----------------------------------------------------------------------------
# Stage values
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Stage:
    gm1:  float
    gm3:  float
    gm5:  float
    r1:   float
    r2:   float
    rf:   float
    c1:   float
    cl:   float
    cgd3: float
    cin:  float = 0.0
    rs:   float = 0.0

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise HalfCircuitError(f"{field.name} is {value!r}, not a finite number")
            if value < 0:
                raise HalfCircuitError(f"{field.name} is negative ({value:g})")
        for name in ("gm1", "gm3", "gm5", "r1", "r2"):
            if getattr(self, name) == 0:
                raise HalfCircuitError(f"{name} is zero")
        if self.c1 * self.cl + self.c1 * self.cgd3 + self.cl * self.cgd3 == 0:
            raise HalfCircuitError("at most one of c1, cl and cgd3 may be zero")


def feedback_resistance(rf0, rf1, ron=None):
    """Rf of the fast mode (switch on, ron given) or of the slow mode."""
    for name, value in (("rf0", rf0), ("rf1", rf1), ("ron", ron)):
        if value is None:
            continue
        if not math.isfinite(value) or value < 0:
            raise HalfCircuitError(f"{name} is {value!r}")
    if ron is None:
        return rf0 + rf1
    if rf1 + ron == 0:
        return rf0
    return rf0 + rf1 * ron / (rf1 + ron)


# ----------------------------------------------------------------------------
# Equation (2)
# ----------------------------------------------------------------------------

def term_a(st):
    return (st.r1 + st.r2) * (1 + st.rf * st.gm5) * (st.c1 * st.cl + st.c1 * st.cgd3 + st.cl * st.cgd3)


def term_b(st):
    return (1 + st.rf * st.gm5 + st.r2 * st.gm3 + st.r1 * st.gm3 * (1 + st.gm5 * st.rf)
            + st.r2 * st.gm5 * (1 + st.gm3 * st.rf))


def damping(st):
    """The braced factor of s in the denominator, so that w0 / Q = damping / A."""
    return st.c1 * (st.rf * st.gm5 + 1) + st.cl * st.gm5 * (st.r1 + st.r2) + st.cgd3 * term_b(st)


def dc_gain(st):
    return st.gm1 * (st.r1 + st.r2) * (1 / st.gm5 + st.rf) / (1 / st.gm3 + st.r1)


def w0_squared(st):
    return st.gm5 * (1 + st.gm3 * st.r1) / term_a(st)


def natural_frequency(st):
    """w0 in rad/s."""
    return math.sqrt(w0_squared(st))


def pole_q(st):
    return natural_frequency(st) * term_a(st) / damping(st)


def node_x_gain(gm1, gm3, gm5, r1, rf):
    """DC gain from the stage input to node X, inverting."""
    return -gm1 * (rf + 1 / gm5) / (1 + gm3 * r1)


def transfer(st, s):
    s = np.asarray(s, dtype=complex)
    a = term_a(st)
    numerator = st.gm1 * (st.r1 + st.r2) * (1 + st.gm5 * st.rf) * (st.gm3 - s * st.cgd3)
    denominator = s ** 2 + s * damping(st) / a + w0_squared(st)
    return numerator / (a * (1 + s * st.rs * st.cin) * denominator)


# ----------------------------------------------------------------------------
# -3 dB frequency
# ----------------------------------------------------------------------------

def last_falling_crossing(x, y, level):
    """Index i of the last step where y falls from >= level to < level."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 2:
        raise HalfCircuitError("crossing search needs two equal vectors of two or more points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise HalfCircuitError("crossing search on values that are not finite")
    if np.any(np.diff(x) <= 0):
        raise HalfCircuitError("crossing search on a scale that does not increase")
    if y[-1] >= level:
        raise HalfCircuitError(f"response does not fall below {level:g} by {x[-1]:g}")
    above = np.flatnonzero(y >= level)
    if above.size == 0:
        raise HalfCircuitError(f"response never reaches {level:g}")
    return int(above[-1])


def crossing_frequency(freq, magnitude, level):
    """Last falling crossing, interpolated in dB over log frequency."""
    freq = np.asarray(freq, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if np.any(freq <= 0) or np.any(magnitude <= 0) or level <= 0:
        raise HalfCircuitError("crossing interpolation needs positive frequencies and magnitudes")
    i = last_falling_crossing(freq, magnitude, level)
    x0, x1 = np.log10(freq[i]), np.log10(freq[i + 1])
    y0, y1 = 20 * np.log10(magnitude[i]), 20 * np.log10(magnitude[i + 1])
    target = 20 * np.log10(level)
    return float(10 ** (x0 + (target - y0) * (x1 - x0) / (y1 - y0)))


def bandwidth(st):
    """Upper -3 dB frequency in rad/s from |H(jw)| of the whole of equation (2)."""
    level = HALF_POWER * abs(complex(transfer(st, 0.0)))
    lowest = natural_frequency(st)
    if st.rs * st.cin > 0:
        lowest = min(lowest, 1 / (st.rs * st.cin))
    start, stop = math.log10(lowest) - SEARCH_DECADES, math.log10(natural_frequency(st)) + SEARCH_DECADES
    w = np.logspace(start, stop, int(round((stop - start) * GRID_PER_DECADE)) + 1)
    i = last_falling_crossing(w, np.abs(transfer(st, 1j * w)), level)

    low, high = math.log10(w[i]), math.log10(w[i + 1])
    for _ in range(BISECTIONS):
        middle = (low + high) / 2
        if abs(complex(transfer(st, 1j * 10 ** middle))) >= level:
            low = middle
        else:
            high = middle
    return 10 ** ((low + high) / 2)


@dataclass(frozen=True)
class Prediction:
    gain:   float
    w0:     float
    q:      float
    w3db:   float

    @property
    def gain_db(self):
        return 20 * math.log10(self.gain)

    @property
    def f0_mhz(self):
        return self.w0 / (2 * math.pi) / 1e6

    @property
    def bw_mhz(self):
        return self.w3db / (2 * math.pi) / 1e6


def predict(st):
    return Prediction(gain=dc_gain(st), w0=natural_frequency(st), q=pole_q(st), w3db=bandwidth(st))


# ----------------------------------------------------------------------------
# Reading name = value lines
# ----------------------------------------------------------------------------

def read_values(text, source="input"):
    """Every 'name = value' line of ngspice echo output, as floats."""
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = LINE_PATTERN.match(line)
        if not match:
            continue
        name, field = match.group(1).lower(), match.group(2)
        try:
            value = float(field)
        except ValueError:
            raise HalfCircuitError(f"{source}: line {number}: {name} is '{field}', not a number") from None
        if not math.isfinite(value):
            raise HalfCircuitError(f"{source}: line {number}: {name} is {field}")
        if name in values:
            raise HalfCircuitError(f"{source}: line {number}: {name} given twice")
        values[name] = value
    return values


def require(values, names, source="input", signed=False):
    """The named values, each present and, unless signed, not negative."""
    missing = [name for name in names if name not in values]
    if missing:
        listed = ", ".join(missing[:MISSING_LISTED])
        more = f" and {len(missing) - MISSING_LISTED} more" if len(missing) > MISSING_LISTED else ""
        raise HalfCircuitError(f"{source}: no value for {listed}{more}")
    if not signed:
        for name in names:
            if values[name] < 0:
                raise HalfCircuitError(f"{source}: {name} is negative ({values[name]:g})")
    return {name: values[name] for name in names}


def stage_from_values(values, speed, source="input"):
    """Stage of one mode from gm1 .. cgd3, rf0, rf1, ron (fast mode) and cin, rs."""
    given = require(values, STAGE_NAMES + FEEDBACK_NAMES, source)
    ron = require(values, ("ron",), source)["ron"] if speed else None
    source_values = {}
    present = [name for name in SOURCE_NAMES if name in values]
    if present:
        source_values = require(values, SOURCE_NAMES, source)
    rf = feedback_resistance(given.pop("rf0"), given.pop("rf1"), ron)
    return Stage(rf=rf, **given, **source_values)


def figures(prediction):
    return {
        "gain":    prediction.gain,
        "gain_db": prediction.gain_db,
        "f0_mhz":  prediction.f0_mhz,
        "q":       prediction.q,
        "bw_mhz":  prediction.bw_mhz,
    }


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m aarhop.halfcircuit",
                                     description="Gain, w0, Q and -3 dB frequency of a Cherry-Hooper stage.")
    parser.add_argument("values", help="file of 'name = value' lines (S, ohm, F)")
    parser.add_argument("--speed", type=int, choices=(0, 1), required=True,
                        help="1: Rf1 shorted by the switch (needs ron), 0: Rf0 + Rf1")
    args = parser.parse_args(argv)

    try:
        path = Path(args.values)
        try:
            text = path.read_text()
        except (OSError, UnicodeDecodeError) as exc:
            raise HalfCircuitError(f"cannot read {path}: {getattr(exc, 'strerror', None) or exc}")
        stage = stage_from_values(read_values(text, str(path)), args.speed, str(path))
        result = figures(predict(stage))
    except HalfCircuitError as exc:
        print(f"halfcircuit: {exc}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
