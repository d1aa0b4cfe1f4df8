"""Tone level of a code file"""

import argparse

from lasso_notch._command import run
from lasso_notch.files import code_levels, read_codes
from lasso_notch.spectrum import tone_dbfs


def main():
    parser = argparse.ArgumentParser(description="Print the level in dBFS of a tone in a code file.")
    parser.add_argument("codes")
    parser.add_argument("--tone-hz", type=float, required=True)
    parser.add_argument("--skip", type=int, default=0, help="codes to drop at the start")
    arguments = parser.parse_args()

    # Drop start-up codes
    codes = read_codes(arguments.codes)
    if not 0 <= arguments.skip < len(codes):
        raise ValueError(f"--skip {arguments.skip} leaves no codes of {len(codes)}")
    levels = code_levels(codes[arguments.skip:])

    # Measure and print
    print(f"tone_dbfs = {tone_dbfs(levels, arguments.tone_hz):.4f}")


if __name__ == "__main__":
    run(main)
