"""Generate the test cases in tests/cases

Run from the repository root as python3 -m tests.cases.generate. Every file
that it writes is generated, so edit this script, not the files.
"""

from pathlib import Path

from lasso_notch.files import write_codes, write_table
from tests.ideal_modulator import run_modulator, sine_input

FOLDER = Path(__file__).parent
CODE_COUNT = 4096
RUN_ROWS = 512
TONE_HZ = 6.4e6
LEVEL_DBFS = -6.0


def ideal_run():
    """Return (u, x1, v) of the ideal loop with a -6 dBFS 6.4 MHz tone."""
    u = sine_input(CODE_COUNT, TONE_HZ, LEVEL_DBFS)
    x1, v = run_modulator(u)
    return u, x1, v


def good_cases():
    """Return the text of the good cases by file name."""
    u, x1, v = ideal_run()
    codes = (v + 3.5).astype(int)
    texts = {}

    # Write through the product writers
    scratch = FOLDER / ".scratch"
    write_codes(scratch, codes)
    texts["ideal_codes.txt"] = scratch.read_text()
    write_table(scratch, {"n": range(RUN_ROWS), "x1": x1[:RUN_ROWS], "v": v[:RUN_ROWS], "u": u[:RUN_ROWS]})
    texts["ideal_run.txt"] = scratch.read_text()
    scratch.unlink()
    return texts


def bad_cases(texts):
    """Return the text of the broken cases, each made from a good one."""
    code_lines = texts["ideal_codes.txt"].splitlines()
    run_lines = texts["ideal_run.txt"].splitlines()
    cases = {}

    # Break code files
    cases["truncated_codes.txt"] = "\n".join(code_lines[:1001]) + "\n"
    cases["missing_header_codes.txt"] = "\n".join(code_lines[1:]) + "\n"
    garbled = list(code_lines)
    garbled[10] = "3.5"
    cases["garbled_codes.txt"] = "\n".join(garbled) + "\n"
    out_of_range = list(code_lines)
    out_of_range[20] = "8"
    cases["out_of_range_codes.txt"] = "\n".join(out_of_range) + "\n"

    # Break sample tables
    cases["truncated_run.txt"] = "\n".join(run_lines[:300]) + "\n" + run_lines[300][: len(run_lines[300]) // 2] + "\n"
    garbled_run = list(run_lines)
    garbled_run[40] = garbled_run[40].replace(" ", " 0.1.2 ", 1).rsplit(" ", 1)[0]
    cases["garbled_run.txt"] = "\n".join(garbled_run) + "\n"
    return cases


def all_cases():
    texts = good_cases()
    texts.update(bad_cases(texts))
    return texts


def main():
    for name, text in all_cases().items():
        (FOLDER / name).write_text(text)
        print(f"generate: wrote tests/cases/{name}")


if __name__ == "__main__":
    main()
