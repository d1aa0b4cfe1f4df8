"""Noise-transfer notch from a modulator run"""

import argparse

from lasso_notch._command import run
from lasso_notch.files import read_table
from lasso_notch.fits import fit_notch


def main():
    parser = argparse.ArgumentParser(description="Fit the notch frequency from a table with columns n, x1, v and u.")
    parser.add_argument("table")
    arguments = parser.parse_args()

    # Fit and print
    columns = read_table(arguments.table, ("n", "x1", "v", "u"))
    notch_hz, _ = fit_notch(columns["x1"], columns["v"], columns["u"])
    print(f"notch_mhz = {notch_hz / 1e6:.6f}")


if __name__ == "__main__":
    run(main)
