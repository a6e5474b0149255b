# Trim DAC step figures

import numpy as np

from etavolt.cli import ArgumentParser, MeasurementError, print_figures, progress, run
from etavolt.table import read_wrdata

CODES = 16


def step_errors(current):
    """Each code step less the mean step, in mean steps (LSB), from code 0 to code 15."""
    current = np.asarray(current, dtype=float)
    if current.shape != (CODES,):
        raise MeasurementError(f"expected {CODES} codes, found {current.size}")
    lsb = (current[-1] - current[0]) / (CODES - 1)
    if not lsb > 0:
        raise MeasurementError(f"the output does not rise from code 0 to code {CODES - 1} "
                               f"({current[0]:.6g} A to {current[-1]:.6g} A)")
    return np.diff(current) / lsb - 1, lsb


def dac_figures(outputs):
    """Figures of every output, {name: currents by code}, and the worst step over all of them."""
    figures = {}
    worst = None
    for name, current in outputs.items():
        errors, lsb = step_errors(current)
        largest = float(np.max(np.abs(errors)))
        figures[f"{name}_lsb_ua"] = lsb * 1e6
        figures[f"{name}_step_error_lsb"] = largest
        figures[f"{name}_falling_steps"] = float(np.sum(errors <= -1))
        worst = largest if worst is None else max(worst, largest)
    if worst is None:
        raise MeasurementError("no output to measure")
    figures["step_error_lsb"] = worst
    return figures


def parse_output(text):
    name, separator, column = text.partition("=")
    if not separator or not name or not column:
        raise MeasurementError(f"--output '{text}' is not NAME=COLUMN")
    return name, column


def main(argv=None):
    parser = ArgumentParser(prog="python -m etavolt.dac",
                            description="Step errors of the trim DAC from an ngspice wrdata sweep of its 16 codes.")
    parser.add_argument("file")
    parser.add_argument("--output", action="append", required=True, metavar="NAME=COLUMN",
                        help="an output's name and its current column, positive in amperes")
    args = parser.parse_args(argv)
    outputs = dict(parse_output(text) for text in args.output)
    if len(outputs) != len(args.output):
        raise MeasurementError("an output is named twice")

    # check the sweep is the 16 codes in order
    table = read_wrdata(args.file)
    if len(table) != CODES or np.any(np.abs(table.scale - np.arange(CODES)) > 1e-6):
        raise MeasurementError(f"{args.file}: the sweep is not codes 0 to {CODES - 1} in order")
    currents = {name: table.column(column) for name, column in outputs.items()}
    progress(f"{args.file}: {len(table)} codes, outputs {', '.join(outputs)}")

    print_figures(dac_figures(currents))


if __name__ == "__main__":
    run(main)
