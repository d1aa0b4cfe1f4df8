"""Effective resonator coefficient from a sample table"""

import argparse

from lasso_notch._command import run
from lasso_notch.files import read_table
from lasso_notch.fits import fit_resonator


def main():
    parser = argparse.ArgumentParser(description="Fit the resonator coefficient from a table with columns n and x1.")
    parser.add_argument("table")
    parser.add_argument("--skip", type=int, default=0, help="clocks to drop at the start")
    arguments = parser.parse_args()

    # Drop start-up clocks
    columns = read_table(arguments.table, ("n", "x1"))
    if not 0 <= arguments.skip < len(columns["x1"]):
        raise ValueError(f"--skip {arguments.skip} leaves no samples of {len(columns['x1'])}")

    # Fit and print
    a, d, c0, c1 = fit_resonator(columns["x1"][arguments.skip:])
    print(f"a_eff = {a:.9f}")
    print(f"d_eff = {d:.9f}")


if __name__ == "__main__":
    run(main)
