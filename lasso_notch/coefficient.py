"""Effective resonator coefficient from a sample table"""

import argparse

from lasso_notch._command import run
from lasso_notch.files import read_table
from lasso_notch.fits import fit_resonator


def main():
    parser = argparse.ArgumentParser(description="Fit the resonator coefficient from a table with columns n and x1.")
    parser.add_argument("table")
    arguments = parser.parse_args()

    # Fit and print
    columns = read_table(arguments.table, ("n", "x1"))
    a, d, c0, c1 = fit_resonator(columns["x1"])
    print(f"a_eff = {a:.9f}")
    print(f"d_eff = {d:.9f}")


if __name__ == "__main__":
    run(main)
