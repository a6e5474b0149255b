# Command-line plumbing

import argparse
import math
import os
import sys
from pathlib import Path


class MeasurementError(Exception):
    pass


class ArgumentParser(argparse.ArgumentParser):
    # Keep usage errors to one line that starts with "error:", like every other failure.
    def error(self, message):
        self.exit(2, f"error: {message} (see --help)\n")


RUN_OPTIONS = {"dir": "run folder", "header": "kit header", "netlist": "cells"}


def add_run_options(parser):
    """The run folder, kit header and cell netlist that signoff hands a command bench."""
    for name, about in RUN_OPTIONS.items():
        variable = f"SIGNOFF_{name.upper()}"
        parser.add_argument(f"--{name}", default=os.environ.get(variable), help=f"{about} (default: ${variable})")


def check_run_options(options):
    for name in RUN_OPTIONS:
        value = getattr(options, name)
        if not value:
            raise MeasurementError(f"no --{name} given and no $SIGNOFF_{name.upper()} set")
        if not Path(value).exists():
            raise MeasurementError(f"{value}: no such file or folder")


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
