# ----------------------------------------------------------------------------
# strap_check.py: op runs again with the supply straps' resistance
# ----------------------------------------------------------------------------
import re
import shutil
import subprocess
import sys
from pathlib import Path

from straps import StrapError, place

FIGURE = re.compile(r"^\s*(unit_\w+_ua)\s*=\s*(\S+)\s*$")
LIMIT  = 3.0        # percent
OFF_UA = 1.0        # a unit below this is switched off in that mode


def unit_currents(log_text):
    """The tail unit currents an op run printed, by name."""
    found = {}
    for line in log_text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise StrapError(f"'{line.strip()}' holds no number") from None
    if not found:
        raise StrapError("no tail current in the log")
    return found


def changes(before, after):
    """Percent change of every tail that carries current, the worst last in
    the list; the switched halves of the slow mode carry only leakage."""
    missing = sorted(set(before) ^ set(after))
    if missing:
        raise StrapError("tails printed in one run only: " + ", ".join(missing))
    rows = [(name, before[name], after[name], 100.0 * (after[name] / before[name] - 1.0))
            for name in sorted(before) if before[name] >= OFF_UA]
    if not rows:
        raise StrapError("no tail carries current")
    return sorted(rows, key=lambda row: abs(row[3]))


def run(table, run_dir, out_dir):
    shutil.rmtree(out_dir, ignore_errors=True)
    shutil.copytree(run_dir, out_dir)
    cells = out_dir / "cells.spice"
    text, _ = place(cells.read_text(), table)
    cells.write_text(text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=out_dir, capture_output=True, text=True,
                            timeout=900)
    (out_dir / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise StrapError(f"ngspice failed in {out_dir}")
    return changes(unit_currents((run_dir / "run.log").read_text()), unit_currents(result.stdout))


def main(argv):
    if len(argv) < 3:
        sys.exit("usage: strap_check.py TABLE OUT_DIR RUN_DIR...")
    table, out = Path(argv[0]).read_text(), Path(argv[1])
    worst = 0.0
    for run_dir in map(Path, argv[2:]):
        try:
            rows = run(table, run_dir, out / run_dir.name)
        except (OSError, StrapError, subprocess.TimeoutExpired) as exc:
            sys.exit(f"strap_check: {exc}")
        print(f"== {run_dir.name}")
        for name, before, after, change in rows:
            print(f"{name:28} {before:9.3f} {after:9.3f} {change:+7.2f} %")
        worst = max(worst, abs(rows[-1][3]))
    print(f"worst change {worst:.2f} % (limit {LIMIT:g} %)")
    sys.exit(0 if worst <= LIMIT else 1)


if __name__ == "__main__":
    main(sys.argv[1:])
