# Bias response to a supply step

import numpy as np

from etavolt.cli import ArgumentParser, MeasurementError, print_figures, progress, run
from etavolt.table import check_increasing, read_wrdata
from etavolt.waveform import crossing, tail, time_mean

# Below this IC1 the core is taken as never started.
STARTED_CURRENT = 10e-6


def find_edges(time, supply):
    """Times where the supply starts its step away from the final level and its step back."""
    final = supply[-1]
    if final <= 0:
        raise MeasurementError(f"supply ends at {final:g} V")

    # skip the power-up ramp
    settled = np.nonzero(np.abs(supply - final) <= 0.01 * final)[0]
    if len(settled) == 0:
        raise MeasurementError("the supply never reaches its final level")
    start = settled[0]

    # cross half the step each way
    offset = supply[start:] - final
    height = np.max(np.abs(offset))
    if height < 0.02 * final:
        raise MeasurementError(f"no supply step after the ramp (largest move {height * 1e3:.3g} mV)")
    beyond = np.abs(offset) > height / 2
    changes = np.nonzero(np.diff(beyond.astype(int)))[0] + start
    if len(changes) != 2:
        raise MeasurementError(f"expected one step and its return, found {len(changes)} supply edges")

    # walk back to where each edge has moved 2% of the step from its old level
    step = np.sign(supply[changes[0] + 1] - final) * height
    edges = []
    for old_level, direction, index in ((final, 1, changes[0]), (final + step, -1, changes[1])):
        level = old_level + direction * 0.02 * step
        moved = direction * np.sign(step) * (supply - level) > 0
        while index > 0 and moved[index]:
            index -= 1
        edges.append(crossing(time, supply, index, level))
    return edges, height


def edge_figures(time, current, edge, end, band_pct, window):
    """Peak, rebound and settling of the current after one edge, up to time end."""
    if end - edge < 3 * window:
        raise MeasurementError(f"only {(end - edge) * 1e6:.3g} us after the edge at {edge * 1e6:.4g} us")
    before_time, before_current = tail(time, current, edge - window)
    keep = before_time <= edge
    before = time_mean(before_time[keep], before_current[keep])

    # take the final value over the last window before the next edge
    inside = (time >= edge) & (time <= end)
    span_time, span_current = time[inside], current[inside]
    late = span_time >= end - window
    final = time_mean(span_time[late], span_current[late])
    if final < STARTED_CURRENT:
        raise MeasurementError(f"IC1 is {final * 1e6:.3g} uA after the edge at {edge * 1e6:.4g} us, "
                               "so the core is off")

    # measure the excursion and any swing back past the final value
    deviation = span_current - final
    peak_index = int(np.argmax(np.abs(deviation)))
    sign = np.sign(deviation[peak_index])
    rebound = max(0.0, float(np.max(-sign * deviation[peak_index:])))

    band = band_pct / 100 * final
    outside = np.nonzero(np.abs(deviation) > band)[0]
    settled = edge
    if len(outside):
        last = outside[-1]
        if last == len(span_time) - 1:
            raise MeasurementError(f"IC1 is still outside +-{band_pct:g}% at {span_time[-1] * 1e6:.4g} us")
        side = np.sign(deviation[last])
        settled = crossing(span_time, span_current, last, final + side * band)
    return {
        "before": before,
        "final": final,
        "peak_pct": 100 * abs(deviation[peak_index]) / final,
        "rebound_pct": 100 * rebound / final,
        "settle_ns": max(0.0, settled - edge) * 1e9,
    }


def step_figures(time, supply, current, band_pct=1.0, window=1e-6):
    edges, height = find_edges(time, supply)

    # Stop 1% of the window short of the return edge, so that its first samples stay out.
    ends = [edges[1] - 0.01 * window, time[-1]]
    results = [edge_figures(time, current, edge, end, band_pct, window) for edge, end in zip(edges, ends)]
    return {
        "settle_ns": max(result["settle_ns"] for result in results),
        "peak_pct": max(result["peak_pct"] for result in results),
        "rebound_pct": max(result["rebound_pct"] for result in results),
        "shift_pct": 100 * (results[0]["final"] - results[0]["before"]) / results[0]["before"],
        "ic1_ua": results[1]["final"] * 1e6,
    }, {"edges": edges, "height": height, "results": results}


def main(argv=None):
    parser = ArgumentParser(prog="python -m etavolt.supply_step",
                            description="IC1 settling, peak and rebound after a supply step and its return.")
    parser.add_argument("file")
    parser.add_argument("--supply", required=True, help="supply voltage column")
    parser.add_argument("--current", required=True, help="IC1 column, positive in amperes")
    parser.add_argument("--band-pct", type=float, default=1.0)
    parser.add_argument("--window", type=float, default=1e-6, help="averaging window in seconds")
    args = parser.parse_args(argv)
    if args.band_pct <= 0 or args.window <= 0:
        parser.error("--band-pct and --window must be positive")

    table = read_wrdata(args.file)
    table.require_scale("time")
    check_increasing(table)
    progress(f"{args.file}: {len(table)} points to {table.scale[-1]:g} s")

    figures, context = step_figures(table.scale, table.column(args.supply), table.column(args.current),
                                    args.band_pct, args.window)
    for edge, result in zip(context["edges"], context["results"]):
        progress(f"edge at {edge * 1e6:.4g} us: IC1 {result['before'] * 1e6:.2f} to {result['final'] * 1e6:.2f} uA, "
                 f"peak {result['peak_pct']:.3g}%, rebound {result['rebound_pct']:.3g}%, "
                 f"settled in {result['settle_ns']:.3g} ns")
    print_figures(figures)


if __name__ == "__main__":
    run(main)
