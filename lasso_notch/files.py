"""Code files and sample tables"""

from pathlib import Path

import numpy as np

from lasso_notch import CODE_COUNT

CODE_HEADER = "# lasso-notch codes"


class FormatError(ValueError):
    """A code file or sample table that does not follow its format."""

    def __init__(self, path, line, message):
        self.path = str(path)
        self.line = line
        super().__init__(f"{self.path}:{line}: {message}")


def _read_lines(path):
    text = Path(path).read_text()
    if text.endswith("\n"):
        text = text[:-1]
    if not text:
        raise FormatError(path, 1, "file is empty")
    return text.split("\n")


def read_codes(path):
    """Return the codes of a code file as an integer array.

    The first line is '# lasso-notch codes N' and N lines follow, each one
    integer from 0 to 7. Anything else raises FormatError.
    """
    lines = _read_lines(path)

    # Check header
    header = lines[0].split()
    expected = CODE_HEADER.split()
    if header[:3] != expected or len(header) != 4:
        raise FormatError(path, 1, f"header must be '{CODE_HEADER} N'")
    try:
        count = int(header[3])
    except ValueError:
        raise FormatError(path, 1, f"code count '{header[3]}' is not an integer") from None
    if count < 1:
        raise FormatError(path, 1, f"code count {count} is not positive")

    # Parse codes
    codes = np.empty(len(lines) - 1, dtype=int)
    for index, line in enumerate(lines[1:]):
        number = index + 2
        field = line.strip()
        try:
            code = int(field)
        except ValueError:
            raise FormatError(path, number, f"'{line}' is not an integer code") from None
        if not 0 <= code < CODE_COUNT:
            raise FormatError(path, number, f"code {code} is outside 0 to {CODE_COUNT - 1}")
        codes[index] = code

    # Check count
    if len(codes) != count:
        raise FormatError(path, len(lines), f"header promises {count} codes, file holds {len(codes)}")
    return codes


def write_codes(path, codes):
    """Write codes in the code file format."""
    codes = np.asarray(codes, dtype=int)
    if codes.min() < 0 or codes.max() >= CODE_COUNT:
        raise ValueError("codes must lie in 0 to 7")
    body = "\n".join(str(code) for code in codes)
    Path(path).write_text(f"{CODE_HEADER} {len(codes)}\n{body}\n")


def code_levels(codes):
    """Return quantizer levels in steps (code c stands for c - 3.5)."""
    return np.asarray(codes, dtype=float) - (CODE_COUNT - 1) / 2


def read_table(path, columns):
    """Return the named columns of a sample table as float arrays.

    The first line names the columns, separated by white space, and every
    further line holds one finite number a column. A column named n must
    count up by one from row to row. Anything else raises FormatError.
    """
    lines = _read_lines(path)

    # Check header
    names = lines[0].split()
    if len(set(names)) != len(names):
        raise FormatError(path, 1, "column names repeat")
    for name in columns:
        if name not in names:
            raise FormatError(path, 1, f"no column named '{name}' in header '{lines[0]}'")
    if len(lines) < 2:
        raise FormatError(path, 1, "table has no rows")

    # Parse rows
    values = np.empty((len(lines) - 1, len(names)))
    for index, line in enumerate(lines[1:]):
        number = index + 2
        fields = line.split()
        if len(fields) != len(names):
            raise FormatError(path, number, f"{len(fields)} fields for {len(names)} columns")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise FormatError(path, number, f"'{line}' holds a field that is not a number") from None
        if not np.all(np.isfinite(row)):
            raise FormatError(path, number, "field is not finite")
        values[index] = row

    # Check sample index
    if "n" in names:
        index_column = values[:, names.index("n")]
        expected = round(index_column[0]) + np.arange(len(index_column))
        wrong = np.flatnonzero(index_column != expected)
        if len(wrong):
            raise FormatError(path, int(wrong[0]) + 2, "column n does not count up by one")

    return {name: values[:, names.index(name)] for name in columns}


def write_table(path, columns):
    """Write equal-length columns, given as a dict, as a sample table."""
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    rows = []
    for row in data:
        rows.append(" ".join(str(int(value)) if name == "n" else f"{value:.12g}" for name, value in zip(names, row)))
    Path(path).write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")
