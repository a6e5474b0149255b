# Bias start-up figures

import numpy as np

from etavolt.cli import ArgumentParser, MeasurementError, print_figures, progress, run
from etavolt.table import check_increasing, read_wrdata
from etavolt.waveform import crossing, first_reach, tail, time_mean

# Below this final IC1 the core is taken as never started.
STARTED_CURRENT = 10e-6


def settle_time(time, current, final, band):
    """Time the current last re-enters final +- band, or time[0] if it never leaves."""
    outside = np.nonzero(np.abs(current - final) > band)[0]
    if len(outside) == 0:
        return float(time[0])
    last = outside[-1]
    if last == len(time) - 1:
        return float(time[-1])
    side = np.sign(current[last] - final)
    return crossing(time, current, last, final + side * band)


def startup_figures(time, supply, current, band_pct=2.0, ripple_window=1e-6):
    if time[-1] - time[0] < ripple_window:
        raise MeasurementError(
            f"run of {time[-1] - time[0]:g} s is shorter than the ripple window of {ripple_window:g} s")

    # average IC1 over the last window
    window_time, window_current = tail(time, current, time[-1] - ripple_window)
    final_current = time_mean(window_time, window_current)
    if final_current < STARTED_CURRENT:
        raise MeasurementError(f"core never starts (IC1 = {final_current * 1e6:.3g} uA)")
    final_supply = supply[-1]
    if final_supply <= 0:
        raise MeasurementError(f"supply ends at {final_supply:g} V")

    # find the crossings
    t90 = first_reach(time, supply, 0.9 * final_supply)
    half = first_reach(time, current, 0.5 * final_current)
    settled = settle_time(time, current, final_current, band_pct / 100 * final_current)

    ripple = np.max(window_current) - np.min(window_current)
    return {
        "settle_us": max(0.0, settled - t90) * 1e6,
        "ic1_ua": final_current * 1e6,
        "ripple_pct": ripple / final_current * 100,
        "half_us": half * 1e6,
    }, {"t90": t90, "final_supply": final_supply, "settled": settled}


def main(argv=None):
    parser = ArgumentParser(prog="python -m etavolt.startup",
                            description="Start-up figures from ngspice transient wrdata output.")
    parser.add_argument("file")
    parser.add_argument("--supply", required=True, help="supply voltage column")
    parser.add_argument("--current", required=True, help="IC1 column, positive in amperes")
    parser.add_argument("--band-pct", type=float, default=2.0)
    parser.add_argument("--ripple-window", type=float, default=1e-6, help="seconds")
    args = parser.parse_args(argv)
    if args.band_pct <= 0 or args.ripple_window <= 0:
        parser.error("--band-pct and --ripple-window must be positive")

    table = read_wrdata(args.file)
    table.require_scale("time")
    check_increasing(table)
    supply = table.column(args.supply)
    current = table.column(args.current)
    progress(f"{args.file}: {len(table)} points to {table.scale[-1]:g} s")

    figures, context = startup_figures(table.scale, supply, current, args.band_pct, args.ripple_window)
    progress(f"final supply {context['final_supply']:.4g} V, 90% at {context['t90']:.4g} s, "
             f"IC1 last outside +-{args.band_pct:g}% at {context['settled']:.4g} s")
    print_figures(figures)


if __name__ == "__main__":
    run(main)
