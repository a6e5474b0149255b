# Text readers for simulator output

import math

import numpy as np

from etavolt.cli import MeasurementError


def read_text(path):
    try:
        with open(path, encoding="ascii") as file:
            text = file.read()
    except FileNotFoundError:
        raise MeasurementError(f"{path}: no such file") from None
    except UnicodeDecodeError:
        raise MeasurementError(f"{path}: not a text file") from None
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error.strerror})") from None

    if not text.strip():
        raise MeasurementError(f"{path}: file is empty")
    return text


def check_line_end(text, path):
    # Refuse a last row without its line end, because a cut inside the last number
    # would otherwise still parse.
    if not text.endswith("\n"):
        raise MeasurementError(f"{path}: last line has no line end, file is truncated")


def parse_row(tokens, count, path, line_number, names=None):
    if len(tokens) != count:
        raise MeasurementError(
            f"{path} line {line_number}: expected {count} numbers, found {len(tokens)}")

    values = []
    for index, token in enumerate(tokens):
        try:
            value = float(token)
        except ValueError:
            raise MeasurementError(
                f"{path} line {line_number}: '{token}' is not a number") from None
        if not math.isfinite(value):
            column = names[index] if names else f"field {index + 1}"
            raise MeasurementError(f"{path} line {line_number}: {value} in {column}")
        values.append(value)
    return values


def is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def node_name(name):
    name = name.lower()
    if name.startswith("v(") and name.endswith(")"):
        return name[2:-1]
    return name


class Table:
    """Columns of an ngspice wrdata file written with wr_vecnames set."""

    def __init__(self, path, names, rows):
        self.path = path
        self.names = names
        self.data = np.array(rows, dtype=float)

    def __len__(self):
        return len(self.data)

    @property
    def scale(self):
        return self.data[:, 0]

    def column(self, name):
        # Take the first match, because without wr_singlescale the scale name repeats
        # before every vector, and a complex vector repeats its own name (real part first).
        # A node can be given as emf or v(emf) whichever way ngspice wrote it.
        for wanted in (lambda candidate: candidate == name,
                       lambda candidate: candidate.lower() == name.lower(),
                       lambda candidate: node_name(candidate) == node_name(name)):
            for index, candidate in enumerate(self.names):
                if wanted(candidate):
                    return self.data[:, index]
        raise MeasurementError(
            f"{self.path}: no column '{name}' (columns: {' '.join(self.names)})")

    def require_scale(self, name):
        if self.names[0].lower() != name:
            raise MeasurementError(
                f"{self.path}: first column is '{self.names[0]}', expected '{name}'")


def read_wrdata(path):
    text = read_text(path)
    lines = [(number, line.split())
             for number, line in enumerate(text.splitlines(), 1)
             if line.strip()]

    # take names from the first line
    header_number, names = lines[0]
    if all(is_number(token) for token in names):
        raise MeasurementError(
            f"{path} line {header_number}: no header of vector names (set wr_vecnames)")
    if len(lines) == 1:
        raise MeasurementError(f"{path}: header only, no data rows")

    # check every row, then the line end
    rows = [parse_row(tokens, len(names), path, number, names)
            for number, tokens in lines[1:]]
    check_line_end(text, path)
    return Table(path, names, rows)


def check_increasing(table):
    steps = np.diff(table.scale)
    if np.any(steps < 0):
        row = int(np.argmax(steps < 0)) + 2
        raise MeasurementError(f"{table.path}: {table.names[0]} goes backwards at data row {row}")
