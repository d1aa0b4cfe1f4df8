"""Own-output gain of the first integrator from a sample table"""

import argparse

from lasso_notch._command import run
from lasso_notch.files import read_table
from lasso_notch.fits import fit_own_gain


def main():
    parser = argparse.ArgumentParser(description="Fit INT1's own-output gain from a table with columns n, x1 and x2.")
    parser.add_argument("table")
    arguments = parser.parse_args()

    # Fit and print
    columns = read_table(arguments.table, ("n", "x1", "x2"))
    gain, weight, offset = fit_own_gain(columns["x1"], columns["x2"])
    print(f"gain = {gain:.9f}")
    print(f"x2_weight = {weight:.9f}")
    print(f"offset_mv = {offset * 1e3:.6f}")


if __name__ == "__main__":
    run(main)
