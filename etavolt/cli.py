# Command-line plumbing

import argparse
import math
import sys


class MeasurementError(Exception):
    pass


class ArgumentParser(argparse.ArgumentParser):
    # Keep usage errors to one line that starts with "error:", like every other failure.
    def error(self, message):
        self.exit(2, f"error: {message} (see --help)\n")


def progress(message):
    print(message, file=sys.stderr)


def print_figures(figures):
    # check every figure before printing any
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is not a finite number ({value})")

    for name, value in figures.items():
        print(f"{name} = {value:.9g}")


def run(main, argv=None):
    try:
        main(argv)
    except MeasurementError as error:
        sys.exit(f"error: {error}")
