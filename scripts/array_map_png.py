"""Assignment map of the first integrator's capacitor array.

Reads the array map from layout/int1.tcl and draws every unit of both sides
with its ring of dummies, one colour a group. This script made
doc/int1_array.png.
"""

import argparse
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

GROUPS = {
    "R": ("own output, 13", "#d62728"),
    "I": ("integrating, 8", "#1f77b4"),
    "X": ("second state, 8", "#2ca02c"),
    "U": ("input, 8", "#9467bd"),
    "D": ("DAC, 7 x 2", "#ff7f0e"),
    "-": ("dummy", "#c7c7c7"),
}


def read_map(script):
    """Return the rows of the p side's map as lists of unit codes."""
    text = open(script).read()
    match = re.search(r"set array_map \{(.*?)\n\}", text, re.S)
    if not match:
        sys.exit(f"array_map_png: no array map in {script}")
    rows = [line.split() for line in re.findall(r'"([^"]+)"', match.group(1))]
    if len(rows) != 5 or any(len(row) != 11 for row in rows):
        sys.exit("array_map_png: the map is not 5 rows of 11 units")
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("script", nargs="?", default="layout/int1.tcl")
    parser.add_argument("png", nargs="?", default="doc/int1_array.png")
    args = parser.parse_args()

    print(f"array_map_png: reading {args.script}")
    rows = read_map(args.script)
    full = [["-"] * 24]
    for row in rows:
        full.append(["-"] + row + row[::-1] + ["-"])
    full.append(["-"] * 24)

    figure, axes = plt.subplots(figsize=(8.0, 3.0), dpi=100)
    for r, row in enumerate(full):
        for c, code in enumerate(row):
            group = "D" if code.isdigit() else code
            ring = r in (0, len(full) - 1) or c in (0, 23)
            colour = GROUPS[group][1]
            axes.add_patch(plt.Rectangle((c, -r), 0.9, 0.9, color=colour, alpha=0.5 if ring else 1.0))
            label = code if code != "-" else ""
            axes.text(c + 0.45, -r + 0.45, label, ha="center", va="center", fontsize=7, color="white")
    axes.axvline(12 - 0.05, color="black", linewidth=0.8)
    axes.text(6, 1.3, "p side", ha="center", fontsize=9)
    axes.text(18, 1.3, "n side", ha="center", fontsize=9)
    handles = [plt.Rectangle((0, 0), 1, 1, color=colour) for _, colour in GROUPS.values()]
    axes.legend(handles, [name for name, _ in GROUPS.values()], loc="upper center",
                bbox_to_anchor=(0.5, -0.02), ncol=6, fontsize=7, frameon=False)
    axes.set_xlim(-0.3, 24.2)
    axes.set_ylim(-len(full) + 0.6, 2.0)
    axes.set_aspect("equal")
    axes.axis("off")
    figure.tight_layout()
    print(f"array_map_png: writing {args.png}")
    figure.savefig(args.png)


if __name__ == "__main__":
    main()
