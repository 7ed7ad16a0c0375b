# ----------------------------------------------------------------------------
# spice_number.py: SPICE numbers with their scale letters
# ----------------------------------------------------------------------------
import re

SCALE   = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
           "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
PATTERN = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?$")


class SpiceNumberError(ValueError):
    """A field that is not a SPICE number."""


def spice_number(text):
    """The value of a number as Magic and ngspice write them (1.15356k, 2.5meg, 3F).

    Unlike SPICE itself, no trailing letters past the scale are taken, so a
    garbled field fails instead of reading as its leading digits."""
    match = PATTERN.match(str(text).strip().lower())
    if not match:
        raise SpiceNumberError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)
