# ----------------------------------------------------------------------------
# ngspice.py: batch decks of the command benches
# ----------------------------------------------------------------------------

import re
import subprocess

from aarhop.start import FALLBACK_MARKERS

ERROR_LINE    = re.compile(r"^\s*(error|fatal)\b|\berror:|out of bounds", re.IGNORECASE)

# A failed operating point falls back to a transient one without an error,
# and a parameter out of bounds is reported without the word error.
FAILURE_SIGNS = ("simulation(s) aborted", "timestep too small",
                 *(marker.lower() for marker in FALLBACK_MARKERS))


class BenchError(Exception):
    """A command bench cannot produce its figures."""


def check_log(text, name):
    """Every line of an ngspice log must be free of errors and failed analyses."""
    for line in text.splitlines():
        lowered = line.strip().lower()
        if (lowered.startswith("error") or ERROR_LINE.search(line)
                or any(sign in lowered for sign in FAILURE_SIGNS)):
            raise BenchError(f"{name}: {line.strip()}")


def run_deck(deck, log, outputs=()):
    """Run one written deck in its folder; the log must be clean and every output new."""
    for output in outputs:
        (deck.parent / output).unlink(missing_ok=True)

    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                                stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True, errors="replace")
    except FileNotFoundError:
        raise BenchError("ngspice is not installed") from None
    log.write_text(result.stdout)

    if result.returncode != 0:
        raise BenchError(f"{deck.name}: ngspice exit {result.returncode}, see {log.name}")
    check_log(result.stdout, deck.name)
    for output in outputs:
        if not (deck.parent / output).is_file():
            raise BenchError(f"{deck.name}: {output} was not written, see {log.name}")
    return result.stdout
