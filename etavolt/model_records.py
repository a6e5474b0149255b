# Long sweeps of the real-number model, written as CSV records

import csv
import tempfile
from pathlib import Path

import numpy as np

from .cli import ArgumentParser, MeasurementError, progress, run
from .model_run import MODEL, defparam_text, read_parameters, run_model

SMALL_SIGNAL_DBM = -60.0
COMPRESSION_HZ = 28e9
PIN_DBM = np.arange(-50.0, 0.01, 0.5)
FREQUENCY_HZ = np.arange(20e9, 40e9 + 1, 0.1e9)
TEMPERATURES_C = np.arange(-20.0, 85.01, 5.0)
CODES = range(16)

# The tester trims at 27 C and 1.2 V.
TRIM_TEMP_C = 27.0
TRIM_SUPPLY = 1.2


def corner_of(path):
    """Corner name from a file called etavolt_lna_CORNER.svh."""
    name = Path(path).name
    if not (name.startswith("etavolt_lna_") and name.endswith(".svh")):
        raise MeasurementError(f"{path}: expected a file named etavolt_lna_CORNER.svh")
    return name[len("etavolt_lna_"):-len(".svh")]


def sweeps(parameters):
    """Named point lists (code, vdd, vcc, temp_c, freq_hz, pin_dbm) at the fitted corner and code."""
    code = int(parameters["CODE_FIT"])
    vdd, vcc, temp = parameters["VDD_FIT"], parameters["VCC_FIT"], parameters["TEMP_FIT"]
    return {
        "compression": [(code, vdd, vcc, temp, COMPRESSION_HZ, pin) for pin in PIN_DBM],
        "band": [(code, vdd, vcc, temp, frequency, SMALL_SIGNAL_DBM) for frequency in FREQUENCY_HZ],
        "ic1_temperature": [(code, vdd, vcc, celsius, COMPRESSION_HZ, SMALL_SIGNAL_DBM) for celsius in TEMPERATURES_C],
        "ic1_code": [(trim, TRIM_SUPPLY, TRIM_SUPPLY, TRIM_TEMP_C, COMPRESSION_HZ, SMALL_SIGNAL_DBM) for trim in CODES],
    }


def record_rows(name, rows):
    """Header and rows of one record, with units in the column names."""
    if name == "compression":
        small = rows[0]["pout_dbm"] - rows[0]["pin_dbm"]
        header = ["pin_dbm", "pout_dbm", "gain_db", "compression_db"]
        body = [[row["pin_dbm"], row["pout_dbm"], row["pout_dbm"] - row["pin_dbm"],
                 small - (row["pout_dbm"] - row["pin_dbm"])] for row in rows]
    elif name == "band":
        header = ["freq_ghz", "s21_db", "s21_re", "s21_im", "s11_db", "s22_db", "nf_db"]
        body = [[row["freq_hz"] / 1e9, row["s21_db"], row["s21_re"], row["s21_im"],
                 10 * np.log10(row["s11_re"] ** 2 + row["s11_im"] ** 2),
                 10 * np.log10(row["s22_re"] ** 2 + row["s22_im"] ** 2), row["nf_db"]] for row in rows]
    elif name == "ic1_temperature":
        header = ["temp_c", "ic1_ua", "s21_28ghz_db", "nf_28ghz_db"]
        body = [[row["temp_c"], row["icc"] * 1e6, row["s21_db"], row["nf_db"]] for row in rows]
    else:
        header = ["code", "ic1_ua"]
        body = [[int(row["code"]), row["icc"] * 1e6] for row in rows]
    return header, body


def input_1db(rows):
    """Input power where the gain has fallen 1 dB below that at the first power, or None."""
    if len(rows) < 2:
        raise MeasurementError(f"a compression sweep needs two powers or more, not {len(rows)}")
    header, body = record_rows("compression", rows)
    compression = np.array([line[3] for line in body])
    pin = np.array([line[0] for line in body])
    above = np.nonzero(compression >= 1.0)[0]
    if len(above) == 0:
        return None
    index = above[0]
    return float(np.interp(1.0, compression[index - 1:index + 1], pin[index - 1:index + 1]))


def write_csv(path, header, body):
    with open(path, "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(header)
        for line in body:
            writer.writerow([f"{value:.6g}" if isinstance(value, float) else value for value in line])


def shown_path(path):
    """A path relative to the project where it lies inside it."""
    resolved = Path(path).resolve()
    try:
        return str(resolved.relative_to(MODEL.parent))
    except ValueError:
        return str(resolved)


def main(argv=None):
    parser = ArgumentParser(prog="python -m etavolt.model_records",
                            description="Write the model's long sweeps as CSV files.")
    parser.add_argument("out", nargs="?", default="build/records", help="folder for the CSV files")
    parser.add_argument("--params", nargs="+", default=[str(MODEL / "etavolt_lna_tt.svh")],
                        help="fitted parameter files etavolt_lna_CORNER.svh (default: the committed tt fit)")
    options = parser.parse_args(argv)
    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)

    sources = []
    for params in options.params:
        corner = corner_of(params)
        parameters = read_parameters(params)
        sources.append([corner, int(parameters["CODE_FIT"]), parameters["TEMP_FIT"], parameters["VDD_FIT"],
                        parameters["VCC_FIT"], shown_path(params)])
        named = sweeps(parameters)
        points = [point for name in named for point in named[name]]

        # run every sweep of the corner in one model run
        progress(f"{corner}: running the model at {len(points)} points")
        with tempfile.TemporaryDirectory() as scratch:
            rows = run_model(scratch, defparam_text(parameters), points)

        start = 0
        for name, sweep in named.items():
            part = rows[start:start + len(sweep)]
            start += len(sweep)
            header, body = record_rows(name, part)
            path = out / f"model_{name}_{corner}.csv"
            write_csv(path, header, body)
            progress(f"{corner}: wrote {path} ({len(body)} rows)")

        compression = rows[:len(named["compression"])]
        found = input_1db(compression)
        progress(f"{corner}: input 1 dB compression "
                 + (f"{found:.2f} dBm" if found is not None else f"above {PIN_DBM[-1]:g} dBm") + " (model)")

    # name the fit behind each corner's files
    path = out / "model_sources.csv"
    write_csv(path, ["corner", "code", "temp_c", "vdd_v", "vcc_v", "parameters"], sources)
    progress(f"wrote {path}")


if __name__ == "__main__":
    run(main)
