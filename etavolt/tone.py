# Transducer gain from a transient tone

import numpy as np

from etavolt.cli import ArgumentParser, MeasurementError, print_figures, progress, run
from etavolt.table import check_increasing, read_wrdata
from etavolt.waveform import fundamental

POINTS_PER_CYCLE = 64

# Treat a source fundamental below 1 pV as no source at all.
ZERO_AMPLITUDE = 1e-12


def last_cycles(time, f0, cycles):
    """Uniform grid over the last whole cycles that end at the final time point."""
    period = 1 / f0
    start = time[-1] - cycles * period
    if start < time[0] - 1e-6 * period:
        raise MeasurementError(
            f"run holds {(time[-1] - time[0]) / period:.3g} cycles of {f0:g} Hz, "
            f"{cycles} requested")
    count = cycles * POINTS_PER_CYCLE
    return start + np.arange(count) * period / POINTS_PER_CYCLE


def tone_phasors(table, f0, source, load, cycles):
    table.require_scale("time")
    check_increasing(table)
    grid = last_cycles(table.scale, f0, cycles)
    emf = fundamental(grid, np.interp(grid, table.scale, table.column(source)), f0)
    vload = fundamental(grid, np.interp(grid, table.scale, table.column(load)), f0)
    if abs(emf) < ZERO_AMPLITUDE:
        raise MeasurementError(f"{table.path}: source '{source}' has no amplitude at {f0:g} Hz")
    return emf, vload


def transducer_gain_db(emf, vload):
    """Gain into a load equal to the source resistance."""
    return 20 * np.log10(2 * abs(vload) / abs(emf))


def add_tone_arguments(parser, cycles):
    parser.add_argument("--f0", type=float, required=True, help="tone frequency in Hz")
    parser.add_argument("--source", required=True, help="source EMF column")
    parser.add_argument("--load", required=True, help="load voltage column")
    parser.add_argument("--cycles", type=int, default=cycles)


def check_tone_arguments(parser, args):
    if args.f0 <= 0 or args.cycles < 1:
        parser.error("--f0 must be positive and --cycles at least 1")


def main(argv=None):
    parser = ArgumentParser(prog="python -m etavolt.tone",
                            description="Transducer gain at one tone from transient wrdata output.")
    parser.add_argument("file")
    add_tone_arguments(parser, cycles=20)
    args = parser.parse_args(argv)
    check_tone_arguments(parser, args)

    table = read_wrdata(args.file)
    emf, vload = tone_phasors(table, args.f0, args.source, args.load, args.cycles)
    progress(f"{args.file}: last {args.cycles} cycles, |Vemf| {abs(emf):.4g} V, |Vload| {abs(vload):.4g} V")
    print_figures({"gain_db": float(transducer_gain_db(emf, vload))})


if __name__ == "__main__":
    run(main)
