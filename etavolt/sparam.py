# S-parameter figures

import warnings

import numpy as np
import skrf

from etavolt.cli import ArgumentParser, MeasurementError, print_figures, progress, run
from etavolt.table import check_line_end, parse_row, read_text

# Clamp magnitudes at -300 dB so that an exact match still prints a number.
FLOOR_DB = -300.0

FIELDS = ["frequency", "re S11", "im S11", "re S21", "im S21",
          "re S12", "im S12", "re S22", "im S22"]

# Allow a band edge to miss the data by this fraction of the local step.
EDGE_TOLERANCE = 1e-3


def check_touchstone(path):
    text = read_text(path)
    option_seen = False
    frequencies = []

    # check every data line of a Touchstone 1 two-port
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("!", 1)[0].strip()
        if not line:
            continue
        if line.startswith("#"):
            if "S" not in line[1:].upper().split():
                raise MeasurementError(f"{path} line {number}: not S-parameter data ({line})")
            option_seen = True
            continue
        if not option_seen:
            raise MeasurementError(f"{path} line {number}: data before the '#' option line")
        frequencies.append(parse_row(line.split(), 9, path, number, FIELDS)[0])

    if not option_seen:
        raise MeasurementError(f"{path}: no '#' option line")
    if not frequencies:
        raise MeasurementError(f"{path}: no data rows")
    if np.any(np.diff(frequencies) <= 0):
        raise MeasurementError(f"{path}: frequencies are not increasing")
    check_line_end(text, path)


def read_network(path):
    check_touchstone(path)
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            network = skrf.Network(str(path))
    except Exception as error:
        raise MeasurementError(f"{path}: scikit-rf cannot read it ({error})") from None
    if network.nports != 2:
        raise MeasurementError(f"{path}: {network.nports} ports, expected 2")
    return network


def edge_tolerance(frequency, edge):
    if len(frequency) < 2:
        return 0.0
    right = int(np.clip(np.searchsorted(frequency, edge), 1, len(frequency) - 1))
    return EDGE_TOLERANCE * (frequency[right] - frequency[right - 1])


def restrict(network, low, high, what="band"):
    """Samples strictly inside [low, high] plus both edges, interpolated in real and imaginary parts."""
    frequency = network.f
    if (low < frequency[0] - edge_tolerance(frequency, low)
            or high > frequency[-1] + edge_tolerance(frequency, high)):
        raise MeasurementError(
            f"{what} {low:g} to {high:g} Hz is not covered by the data "
            f"({frequency[0]:g} to {frequency[-1]:g} Hz)")

    low = max(low, frequency[0])
    high = min(high, frequency[-1])
    inside = frequency[(frequency > low) & (frequency < high)]
    points = np.concatenate(([low], inside, [high]))
    return network.interpolate(skrf.Frequency.from_f(points, unit="hz"),
                               kind="linear", coords="cart")


def magnitude_db(values):
    return np.maximum(20 * np.log10(np.maximum(np.abs(values), 1e-300)), FLOOR_DB)


def determinant(s):
    return s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]


def rollett_k(s):
    """K at every point, +inf where S12 S21 = 0 (unilateral), so such points never set the least K."""
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    numerator = 1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(determinant(s)) ** 2
    denominator = 2 * abs(s12 * s21)
    with np.errstate(divide="ignore", invalid="ignore"):
        k = numerator / denominator
    return np.where(denominator == 0, np.inf, k)


def band_figures(network, low, high):
    band = restrict(network, low, high, "band")
    return {
        "s21_min_db": float(np.min(magnitude_db(band.s[:, 1, 0]))),
        "s11_max_db": float(np.max(magnitude_db(band.s[:, 0, 0]))),
        "s22_max_db": float(np.max(magnitude_db(band.s[:, 1, 1]))),
    }


def stability_figures(network, low, high):
    span = restrict(network, low, high, "stability range")
    k = rollett_k(span.s)
    if np.all(np.isinf(k)):
        raise MeasurementError(
            f"K is unbounded from {low:g} to {high:g} Hz because S12 S21 = 0 at every point")
    return {
        "k_min": float(np.min(k)),
        "delta_max": float(np.max(np.abs(determinant(span.s)))),
    }


def main(argv=None):
    parser = ArgumentParser(prog="python -m etavolt.sparam",
                            description="Band and stability figures of a two-port Touchstone file.")
    parser.add_argument("file")
    parser.add_argument("--band", nargs=2, type=float, default=[26e9, 30e9], metavar=("LOW", "HIGH"))
    parser.add_argument("--stability", nargs=2, type=float, default=[1e9, 60e9],
                        metavar=("LOW", "HIGH"))
    args = parser.parse_args(argv)
    for option, (low, high) in (("--band", args.band), ("--stability", args.stability)):
        if not low < high:
            parser.error(f"{option} needs LOW < HIGH")

    network = read_network(args.file)
    progress(f"{args.file}: {len(network.f)} points, {network.f[0]:g} to {network.f[-1]:g} Hz")

    figures = band_figures(network, *args.band)
    figures.update(stability_figures(network, *args.stability))
    print_figures(figures)


if __name__ == "__main__":
    run(main)
