"""Table of the crossing runs against their rows: python3 -m lasso_notch.crossings VALUES --config FILE ..."""

import argparse
import csv
import sys
import tomllib
from pathlib import Path


class CrossingsError(ValueError):
    """A values file or configuration that cannot be tabled."""


def read_rows(config):
    """Return the [[spec]] rows of a configuration and of every file it includes."""
    path = Path(config)
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingsError(f"{path}: {error}") from error
    included = data.get("include", [])
    rows = []
    for name in [included] if isinstance(included, str) else included:
        rows += read_rows(name)
    return rows + data.get("spec", [])


def read_values(path):
    """Return {(row, corner): (value, netlist)} from a sign-off values.csv."""
    values = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
                raise CrossingsError(f"{path}: header must hold row, where, value and netlist")
            for number, record in enumerate(reader, start=2):
                try:
                    value = float(record["value"])
                except (TypeError, ValueError):
                    raise CrossingsError(f"{path}:{number}: value {record['value']!r} is not a number") from None
                values[(record["row"], record["where"])] = (value, record["netlist"])
    except OSError as error:
        raise CrossingsError(f"{path}: {error.strerror}") from error
    return values


def limit_text(row):
    """The row's bounds as words."""
    unit = f" {row['unit']}" if "unit" in row else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def holds(row, value):
    """True when value lies inside the row's bounds."""
    return row.get("min", value) <= value <= row.get("max", value)


def table(rows, values, benches, corners):
    """Return the reST list-table and the number of misses, one line a row whose bench ran."""
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Row", "     - Limit"]
    lines += [f"     - {corner}" for corner in corners]
    lines.append("     - Status")
    misses = 0
    for row in rows:
        if row.get("stretch") or row["figure"].split(".")[0] not in benches:
            continue
        cells, missed = [], []
        for corner in corners:
            found = values.get((row["name"], corner))
            if found is None:
                cells.append("no figure")
                missed.append(corner)
            else:
                cells.append(f"{found[0]:.5g}")
                if not holds(row, found[0]):
                    missed.append(corner)
        misses += len(missed)
        status = "met" if not missed else "missed at " + ", ".join(missed)
        lines += [f"   * - {row['name']} ({row['figure'].split('.')[0]})", f"     - {limit_text(row)}"]
        lines += [f"     - {cell}" for cell in cells]
        lines.append(f"     - {status}")
    return "\n".join(lines) + "\n", misses


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="values.csv of the sign-off sim run")
    parser.add_argument("--config", required=True)
    parser.add_argument("--benches", required=True, help="benches run, with commas between them")
    parser.add_argument("--corners", required=True, help="corners run, with commas between them")
    parser.add_argument("--output", help="also write the table here")
    arguments = parser.parse_args(argv)
    benches = arguments.benches.split(",")
    corners = arguments.corners.split(",")
    try:
        rows = read_rows(arguments.config)
        values = read_values(arguments.values)
        print(f"crossings: {len(values)} figures for {len(benches)} benches at {len(corners)} corners")
        text, misses = table(rows, values, benches, corners)
    except CrossingsError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    print(text)
    if arguments.output:
        Path(arguments.output).write_text(text)
        print(f"crossings: wrote {arguments.output}")
    print(f"crossings: {misses} figures missed or missing")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
