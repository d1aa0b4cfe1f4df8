"""Table of the crossing runs, one column a corner: python3 -m lasso_notch.crossings SPEC_FOLDER --config FILE ..."""

import argparse
import csv
import sys
import tomllib
from pathlib import Path


class CrossingsError(ValueError):
    """A run folder or configuration that cannot be tabled."""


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
    """Return {(row, corner): value} from the run's values.csv."""
    values = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise CrossingsError(f"{path}: header must hold row, where and value")
            for number, record in enumerate(reader, start=2):
                try:
                    values[(record["row"], record["where"])] = float(record["value"])
                except (TypeError, ValueError):
                    raise CrossingsError(f"{path}:{number}: value {record['value']!r} is not a number") from None
    except OSError as error:
        raise CrossingsError(f"{path}: {error.strerror}") from error
    return values


def read_statuses(path):
    """Return {about: status} from the run's table.md, the verdict that sign-off printed."""
    statuses = {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise CrossingsError(f"{path}: {error.strerror}") from error
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) < 8:
            raise CrossingsError(f"{path}: row {line!r} has fewer than eight cells")
        statuses[cells[0]] = cells[-1]
    return statuses


def limit_text(row):
    """The row's bounds as words."""
    unit = f" {row['unit']}" if "unit" in row else ""
    if "min" in row and "max" in row:
        return f"{row['min']} to {row['max']}{unit}"
    if "min" in row:
        return f"at least {row['min']}{unit}"
    return f"at most {row['max']}{unit}"


def table(rows, values, statuses, benches, corners):
    """Return the reST list-table and the number of missing figures.

    Rows with samples are left out, because the crossing runs leave sampled rows out.
    """
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Row (bench)", "     - Limit"]
    lines += [f"     - {corner}" for corner in corners]
    lines.append("     - Sign-off's verdict")
    missing = 0
    for row in rows:
        bench = row["figure"].split(".")[0]
        if row.get("stretch") or "samples" in row or bench not in benches:
            continue
        lines += [f"   * - {row['name']} ({bench})", f"     - {limit_text(row)}"]
        for corner in corners:
            value = values.get((row["name"], corner))
            if value is None:
                missing += 1
            lines.append("     - no figure" if value is None else f"     - {value:.5g}")
        lines.append(f"     - {statuses.get(row.get('about', ''), 'no verdict')}")
    return "\n".join(lines) + "\n", missing


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", help="the spec folder of the sign-off sim run")
    parser.add_argument("--config", required=True)
    parser.add_argument("--benches", required=True, help="benches run, with commas between them")
    parser.add_argument("--corners", required=True, help="corners run, with commas between them")
    parser.add_argument("--output", help="also write the table here")
    arguments = parser.parse_args(argv)
    benches = arguments.benches.split(",")
    corners = arguments.corners.split(",")
    folder = Path(arguments.spec)
    try:
        rows = read_rows(arguments.config)
        values = read_values(folder / "values.csv")
        statuses = read_statuses(folder / "table.md")
        print(f"crossings: {len(values)} figures for {len(benches)} benches at {len(corners)} corners")
        text, missing = table(rows, values, statuses, benches, corners)
    except CrossingsError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    print(text)
    if arguments.output:
        Path(arguments.output).write_text(text)
        print(f"crossings: wrote {arguments.output}")
    if missing:
        print(f"crossings: {missing} figures are missing", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
