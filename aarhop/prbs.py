# ----------------------------------------------------------------------------
# prbs.py: PRBS patterns and their ngspice stimulus files
# ----------------------------------------------------------------------------

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

LEAD_IN_BITS = 16
RULE         = "* " + "-" * 76


@dataclass(frozen=True)
class Pattern:
    """Maximal-length sequence of x^order + x^tap + 1 from an all-ones register."""
    name:  str
    order: int
    tap:   int

    @property
    def period_bits(self):
        return (1 << self.order) - 1

    @property
    def transmitted_bits(self):
        return LEAD_IN_BITS + self.period_bits

    @property
    def subckt(self):
        return f"{self.name.lower()}_source"

    @property
    def loop_subckt(self):
        return f"{self.name.lower()}_loop"


PRBS7  = Pattern("PRBS7", 7, 6)
PRBS11 = Pattern("PRBS11", 11, 9)
PATTERNS = {pattern.name.lower(): pattern for pattern in (PRBS7, PRBS11)}

PERIOD_BITS      = PRBS7.period_bits
TRANSMITTED_BITS = PRBS7.transmitted_bits

BENCHES     = Path(__file__).resolve().parent.parent / "benches"
SOURCE_FILE = BENCHES / "prbs7_source.spice"


# ----------------------------------------------------------------------------
# Bit sequence
# ----------------------------------------------------------------------------

def prbs_period(pattern=PRBS7):
    """One period of the pattern as a list of 0/1, the feedback bit of each shift."""
    mask = pattern.period_bits
    state = mask
    bits = []
    for _ in range(pattern.period_bits):
        feedback = ((state >> (pattern.order - 1)) ^ (state >> (pattern.tap - 1))) & 1
        state = ((state << 1) | feedback) & mask
        bits.append(feedback)
    return bits


def prbs7_period():
    """One period of x^7 + x^6 + 1 from an all-ones register, as a list of 0/1."""
    return prbs_period(PRBS7)


def transmitted_bits(pattern=PRBS7):
    """The last 16 bits of the period, then the period (143 bits for PRBS7)."""
    period = prbs_period(pattern)
    return np.array(period[-LEAD_IN_BITS:] + period, dtype=np.int8)


def looped_bits(count, pattern=PRBS7):
    """The first count bits of the repeating source: the lead-in, then the period repeated."""
    period = np.array(prbs_period(pattern), dtype=np.int8)
    lead_in = period[-LEAD_IN_BITS:]
    repeats = -(-max(count - LEAD_IN_BITS, 0) // pattern.period_bits)
    return np.concatenate([lead_in, np.tile(period, repeats)])[:count]


# ----------------------------------------------------------------------------
# Differential breakpoints
# ----------------------------------------------------------------------------

def breakpoints(bits):
    """PWL corners as (bit index, ramp end, level), level in units of amp/2.

    Time is bit index * ui, plus tr at a ramp end. The record opens at the
    pattern mean with a half step into bit 0; later points mark only the two
    corners of each level change.
    """
    levels = [1 if bit else -1 for bit in bits]
    points = [(0, False, 0), (0, True, levels[0])]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            points.append((k, False, levels[k - 1]))
            points.append((k, True, levels[k]))
    return points


def differential_pwl(ui, amp, tr, bits=None):
    """Numeric (time, differential voltage) corners of the stimulus."""
    if bits is None:
        bits = transmitted_bits()
    points = breakpoints(bits)
    times  = np.array([k * ui + (tr if ramp_end else 0.0) for k, ramp_end, _ in points])
    values = np.array([level * amp / 2 for _, _, level in points])
    return times, values


# ----------------------------------------------------------------------------
# Stimulus file
# ----------------------------------------------------------------------------

def _time_token(k, ramp_end):
    if k == 0:
        return "{tr}" if ramp_end else "0"
    return f"{{{k}*ui+tr}}" if ramp_end else f"{{{k}*ui}}"


def _value_token(level):
    return {0: "0", 1: "{amp/4}", -1: "{-amp/4}"}[level]


def _pwl_lines(name, node, sign, points, repeat=""):
    # columns of 12, wider where the longest time token would touch its value
    width = max(12, max(len(_time_token(k, ramp_end)) for k, ramp_end, _ in points) + 1)
    lines = [f"{name} {node} cm pwl("]
    for start in range(0, len(points), 2):
        fields = []
        for k, ramp_end, level in points[start:start + 2]:
            fields.append(f"{_time_token(k, ramp_end):<{width}}{_value_token(sign * level):<10}")
        lines.append(("+ " + "".join(fields)).rstrip())
    lines.append(f"+ ) {repeat}".rstrip())
    return lines


def loop_breakpoints(pattern=PRBS7):
    """Breakpoints of the repeating source: the one-shot ones, held to the period's end.

    ngspice repeats a PWL from its r time to its last corner, so the corner at
    the last transmitted bit's end makes the repeated stretch exactly one period.
    """
    points = breakpoints(transmitted_bits(pattern))
    return points + [(pattern.transmitted_bits, False, points[-1][2])]


def render_source(pattern=PRBS7):
    """Text of the stimulus file, benches/prbs7_source.spice for PRBS7."""
    points = breakpoints(transmitted_bits(pattern))
    loop_points = loop_breakpoints(pattern)
    repeat = f"r={{{LEAD_IN_BITS}*ui}}"
    last = pattern.transmitted_bits - 1
    lines = [
        RULE,
        f"* {pattern.subckt}.spice: generated by python3 -m aarhop.prbs, do not edit",
        RULE,
        "",
        f"* bits 0-{LEAD_IN_BITS - 1} lead-in (end of the period), "
        f"bits {LEAD_IN_BITS}-{last} one {pattern.name} period",
        "* v(p, n) = +amp/2 for a 1, -amp/2 for a 0; tr is the 0-100% ramp",
        f".subckt {pattern.subckt} p n cm ui=800p amp=10m tr=125p",
        "",
        "* positive half",
        *_pwl_lines("vp", "p", 1, points),
        "",
        "* negative half",
        *_pwl_lines("vn", "n", -1, points),
        "",
        f".ends {pattern.subckt}",
        "",
        f"* the same lead-in, then bits {LEAD_IN_BITS}-{last} repeated for as long as the run lasts",
        f".subckt {pattern.loop_subckt} p n cm ui=800p amp=10m tr=125p",
        "",
        "* positive half",
        *_pwl_lines("vp", "p", 1, loop_points, repeat),
        "",
        "* negative half",
        *_pwl_lines("vn", "n", -1, loop_points, repeat),
        "",
        f".ends {pattern.loop_subckt}",
    ]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m aarhop.prbs",
                                     description="Write a PRBS ngspice stimulus file.")
    parser.add_argument("--check", action="store_true",
                        help="exit 1 if the file differs from what would be written")
    parser.add_argument("--pattern", choices=sorted(PATTERNS), default="prbs7",
                        help="sequence (default: prbs7)")
    parser.add_argument("--file", type=Path,
                        help="stimulus file (default: benches/PATTERN_source.spice)")
    args = parser.parse_args(argv)

    pattern = PATTERNS[args.pattern]
    if args.file is None:
        args.file = BENCHES / f"{pattern.subckt}.spice"
    text = render_source(pattern)

    if args.check:
        try:
            current = args.file.read_text()
        except OSError as exc:
            print(f"aarhop.prbs: cannot read {args.file}: {exc.strerror}", file=sys.stderr)
            return 1
        if current != text:
            print(f"aarhop.prbs: {args.file} is stale, rerun python3 -m aarhop.prbs",
                  file=sys.stderr)
            return 1
        return 0

    args.file.parent.mkdir(parents=True, exist_ok=True)
    args.file.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
