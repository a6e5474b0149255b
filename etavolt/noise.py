# Noise figure from .noise

import numpy as np

from etavolt.cli import ArgumentParser, MeasurementError, print_figures, progress, run
from etavolt.table import read_wrdata

BOLTZMANN = 1.380649e-23

# Accept a row whose frequency is within this fraction of --freq.
FREQUENCY_TOLERANCE = 1e-3


def noise_figure_db(inoise, rs=50.0, t0=290.0):
    """NF from the input-referred noise density (V/sqrt(Hz)) of a source of resistance rs."""
    return 10 * np.log10(inoise ** 2 / (4 * BOLTZMANN * t0 * rs))


def pick_row(frequency, wanted, path):
    if wanted is None:
        if len(frequency) != 1:
            raise MeasurementError(f"{path}: {len(frequency)} frequencies, give --freq")
        return 0

    nearest = int(np.argmin(np.abs(frequency - wanted)))
    if abs(frequency[nearest] - wanted) > FREQUENCY_TOLERANCE * abs(wanted):
        raise MeasurementError(
            f"{path}: no row within 0.1% of {wanted:g} Hz "
            f"(data from {frequency.min():g} to {frequency.max():g} Hz)")
    return nearest


def main(argv=None):
    parser = ArgumentParser(prog="python -m etavolt.noise",
                            description="Noise figure from ngspice .noise wrdata output.")
    parser.add_argument("file")
    parser.add_argument("--rs", type=float, default=50.0, help="source resistance in ohm")
    parser.add_argument("--t0", type=float, default=290.0, help="reference temperature in K")
    parser.add_argument("--freq", type=float, help="frequency in Hz, needed for several rows")
    args = parser.parse_args(argv)
    if args.rs <= 0 or args.t0 <= 0:
        parser.error("--rs and --t0 must be positive")

    table = read_wrdata(args.file)
    table.require_scale("frequency")
    inoise = table.column("inoise_spectrum")

    row = pick_row(table.scale, args.freq, args.file)
    progress(f"{args.file}: row {row + 1} of {len(table)}, {table.scale[row]:g} Hz, "
             f"inoise {inoise[row]:.4g} V/sqrt(Hz)")
    if inoise[row] <= 0:
        raise MeasurementError(f"{args.file}: inoise_spectrum is {inoise[row]:g} at {table.scale[row]:g} Hz")

    print_figures({"nf_db": float(noise_figure_db(inoise[row], args.rs, args.t0))})


if __name__ == "__main__":
    run(main)
