# Input 1 dB compression point

import numpy as np

from etavolt.cli import ArgumentParser, MeasurementError, print_figures, progress, run
from etavolt.table import read_wrdata
from etavolt.tone import add_tone_arguments, check_tone_arguments, tone_phasors, transducer_gain_db

# The two lowest levels must agree this closely to count as small-signal.
SMALL_SIGNAL_DB = 0.2


def available_power_dbm(emf, rs=50.0):
    return 10 * np.log10(abs(emf) ** 2 / (8 * rs) / 1e-3)


def input_1db_point(pin_dbm, gain_db):
    """Small-signal gain and the input power where gain first drops 1 dB below it."""
    order = np.argsort(pin_dbm, kind="stable")
    pin = np.asarray(pin_dbm, dtype=float)[order]
    gain = np.asarray(gain_db, dtype=float)[order]
    if len(pin) < 2:
        raise MeasurementError("at least two input levels are needed")

    small_signal = gain[0]
    if abs(gain[1] - small_signal) > SMALL_SIGNAL_DB:
        raise MeasurementError(
            f"lowest levels are not small-signal ({gain[0]:.3f} dB at {pin[0]:.2f} dBm, "
            f"{gain[1]:.3f} dB at {pin[1]:.2f} dBm)")

    # interpolate between the levels either side of the first drop
    target = small_signal - 1
    below = np.nonzero(gain <= target)[0]
    if len(below) == 0:
        raise MeasurementError(f"no 1 dB compression up to {pin[-1]:.2f} dBm")
    index = below[0]
    fraction = (target - gain[index - 1]) / (gain[index] - gain[index - 1])
    return small_signal, float(pin[index - 1] + fraction * (pin[index] - pin[index - 1]))


def main(argv=None):
    parser = ArgumentParser(prog="python -m etavolt.compression",
                            description="Input 1 dB compression from transients at several levels.")
    parser.add_argument("files", nargs="+", metavar="FILE")
    add_tone_arguments(parser, cycles=10)
    parser.add_argument("--rs", type=float, default=50.0, help="source resistance in ohm")
    args = parser.parse_args(argv)
    check_tone_arguments(parser, args)
    if args.rs <= 0:
        parser.error("--rs must be positive")

    # measure every level
    pin_dbm, gain_db = [], []
    for path in args.files:
        emf, vload = tone_phasors(read_wrdata(path), args.f0, args.source, args.load, args.cycles)
        pin_dbm.append(available_power_dbm(emf, args.rs))
        gain_db.append(transducer_gain_db(emf, vload))
        progress(f"{path}: Pin {pin_dbm[-1]:.2f} dBm, gain {gain_db[-1]:.3f} dB")

    small_signal, ip1db = input_1db_point(pin_dbm, gain_db)
    print_figures({"ip1db_dbm": ip1db, "gain_small_db": float(small_signal)})


if __name__ == "__main__":
    run(main)
