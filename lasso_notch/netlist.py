"""SPICE netlist text"""

from pathlib import Path


def spice_lines(path):
    """Return a SPICE file's lines, each continuation line joined to the line before it."""
    lines = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines
