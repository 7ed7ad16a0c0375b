# ----------------------------------------------------------------------------
# netlist.py: the lines of a SPICE netlist as ngspice reads them
# ----------------------------------------------------------------------------


def joined_lines(text):
    """Lines stripped, each '+' continuation joined onto the line before it,
    comment and blank lines left out."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines
