# ----------------------------------------------------------------------------
# start.py: eye-run start check from the ngspice log
# ----------------------------------------------------------------------------
import argparse
import re
import sys

# Filtered-node differential allowed at time zero. A run that stored its
# first bit holds about 40 mV there; a settled loop at zero input holds none.
START_LIMIT_MV = 2.0

FALLBACK_MARKERS = ("Transient op started", "Transient operation point")
START_LINE = re.compile(r"^\s*start_fb_mv\s*=\s*(\S+)\s*$")


class StartError(Exception):
    pass


def check_start(log_text, limit_mv=START_LIMIT_MV):
    """Return the start differential in mV, or raise StartError."""
    for marker in FALLBACK_MARKERS:
        if marker in log_text:
            raise StartError("operating point fell back to a transient")

    values = []
    for line in log_text.splitlines():
        match = START_LINE.match(line)
        if match:
            try:
                values.append(float(match.group(1)))
            except ValueError:
                raise StartError(f"unreadable start line: {line.strip()}")
    if len(values) != 1:
        raise StartError(f"expected one start_fb_mv line, found {len(values)}")

    value = values[0]
    if value != value or abs(value) > limit_mv:
        raise StartError(f"filtered nodes start {value:.3g} mV apart, limit {limit_mv} mV")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="aarhop.start")
    parser.add_argument("log")
    args = parser.parse_args(argv)
    try:
        with open(args.log, encoding="utf-8", errors="replace") as handle:
            check_start(handle.read())
    except (OSError, StartError) as error:
        print(f"aarhop.start: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
