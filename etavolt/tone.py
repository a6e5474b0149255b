# Transducer gain from a transient tone

import numpy as np

from etavolt.cli import ArgumentParser, MeasurementError, print_figures, progress, run
from etavolt.table import check_increasing, read_wrdata
from etavolt.waveform import fundamental

POINTS_PER_CYCLE = 64

# Treat a source fundamental below 1 pV as no source at all.
ZERO_AMPLITUDE = 1e-12

# The tone is judged in blocks of whole cycles counted back from the end of the run, so that
# content at a subharmonic of the analysis frequency still fills whole periods.
BLOCK = 4

# A block is part of the tone while the source's RMS stays within 1% of its largest, so blocks
# cut by the tone's start or end drop out.
SOURCE_FLAT = 1e-2

# The window starts at the first block from which the gain stays within 0.2% (0.017 dB) of the
# tone's last block. The load's envelope still rises for about ten cycles after the tone starts.
SETTLED = 2e-3


def cycle_grid(time, f0):
    """Uniform grids of the whole cycles that end at the final time point, one row a cycle."""
    period = 1 / f0
    count = int(np.floor((time[-1] - time[0]) / period * (1 + 1e-9)))
    if count < 1:
        raise MeasurementError(f"run holds no whole cycle of {f0:g} Hz")
    start = time[-1] - count * period
    offsets = np.arange(POINTS_PER_CYCLE) * period / POINTS_PER_CYCLE
    return start + period * np.arange(count)[:, None] + offsets[None, :]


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
    """Source and load phasors over the last whole cycles of the run."""
    # The compression sweep takes this window, because near compression the gain keeps falling
    # as the bias shifts and never settles within a short tone.
    table.require_scale("time")
    check_increasing(table)
    grid = last_cycles(table.scale, f0, cycles)
    emf = fundamental(grid, np.interp(grid, table.scale, table.column(source)), f0)
    vload = fundamental(grid, np.interp(grid, table.scale, table.column(load)), f0)
    if abs(emf) < ZERO_AMPLITUDE:
        raise MeasurementError(f"{table.path}: source '{source}' has no amplitude at {f0:g} Hz")
    return emf, vload


def settled_blocks(source_rms, gains):
    """Blocks of the settled tone, counted back from the end: (first, last) with first >= last."""
    # the last unbroken run of blocks at full source level
    full = source_rms >= (1 - SOURCE_FLAT) * source_rms.max()
    last = int(np.nonzero(full)[0][0])
    first = last
    while first + 1 < len(full) and full[first + 1]:
        first += 1

    # walk back from the tone's last block while the gain holds its final value
    settled = last
    while settled + 1 <= first and abs(gains[settled + 1] / gains[last] - 1) <= SETTLED:
        settled += 1
    return settled, last


def settled_tone_phasors(table, f0, source, load, cycles):
    """Source and load phasors over the settled tone, which must hold at least the given cycles."""
    table.require_scale("time")
    check_increasing(table)
    grid = cycle_grid(table.scale, f0)
    source_values = np.interp(grid, table.scale, table.column(source))
    load_values = np.interp(grid, table.scale, table.column(load))

    # source level and gain of each block, the last block first
    blocks = [slice(len(grid) - BLOCK * (index + 1), len(grid) - BLOCK * index)
              for index in range(len(grid) // BLOCK)]
    if not blocks:
        raise MeasurementError(f"run holds {len(grid)} cycles of {f0:g} Hz, fewer than one block of {BLOCK}")
    source_rms = np.array([np.std(source_values[block]) for block in blocks])
    source_block = [fundamental(grid[block].ravel(), source_values[block].ravel(), f0) for block in blocks]
    if max(abs(value) for value in source_block) < ZERO_AMPLITUDE:
        raise MeasurementError(f"{table.path}: source '{source}' has no amplitude at {f0:g} Hz")
    gains = np.array([abs(fundamental(grid[block].ravel(), load_values[block].ravel(), f0)) / max(abs(emf), 1e-300)
                      for block, emf in zip(blocks, source_block)])

    settled, last = settled_blocks(source_rms, gains)
    window = slice(blocks[settled].start, blocks[last].stop)
    held = window.stop - window.start
    if held < cycles:
        raise MeasurementError(f"run holds {len(grid)} cycles of {f0:g} Hz, {held} of them in the settled tone, "
                               f"{cycles} requested")
    progress(f"{table.path}: {held} settled cycles from {grid[window.start, 0] * 1e9:.4g} ns")
    emf = fundamental(grid[window].ravel(), source_values[window].ravel(), f0)
    vload = fundamental(grid[window].ravel(), load_values[window].ravel(), f0)
    return emf, vload


def transducer_gain_db(emf, vload):
    """Gain into a load equal to the source resistance."""
    return 20 * np.log10(2 * abs(vload) / abs(emf))


def add_tone_arguments(parser, cycles):
    parser.add_argument("--f0", type=float, required=True, help="tone frequency in Hz")
    parser.add_argument("--source", required=True, help="source EMF column")
    parser.add_argument("--load", required=True, help="load voltage column")
    parser.add_argument("--cycles", type=int, default=cycles, help="least number of settled cycles")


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
    emf, vload = settled_tone_phasors(table, args.f0, args.source, args.load, args.cycles)
    progress(f"{args.file}: |Vemf| {abs(emf):.4g} V, |Vload| {abs(vload):.4g} V")
    print_figures({"gain_db": float(transducer_gain_db(emf, vload))})


if __name__ == "__main__":
    run(main)
