# Datasheet plots

import csv
import re
from pathlib import Path

import numpy as np

from etavolt.cli import ArgumentParser, MeasurementError, progress, run
from etavolt.compression import available_power_dbm
from etavolt.noise import noise_figure_db
from etavolt.sparam import read_network
from etavolt.table import read_wrdata
from etavolt.tone import tone_phasors, transducer_gain_db

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold"]
COLOURS = {"tt": "black", "slow_cold": "tab:blue", "slow_hot": "tab:red", "fast_cold": "tab:green"}
BAND_GHZ = (26, 30)
LEVEL = re.compile(r"tone_(-?\d+(?:\.\d+)?)\.txt$")


def run_file(runs, bench, corner, name):
    """A file that signoff sim left in the run folder of one bench at one corner."""
    path = Path(runs) / f"{bench}_{corner}" / "spec" / bench / corner / name
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file; run make datasheet-runs first")
    return path


def read_csv(path, columns):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file; run make records first")
    with open(path, newline="") as file:
        rows = list(csv.DictReader(file))
    if not rows:
        raise MeasurementError(f"{path}: no rows")
    missing = [name for name in columns if name not in rows[0]]
    if missing:
        raise MeasurementError(f"{path}: no column {', '.join(missing)}")
    try:
        return {name: np.array([float(row[name]) for row in rows]) for name in columns}
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{path}: {error}") from None


def figure(pyplot, panels=1, width=6.4, height=3.6):
    shape, axes = pyplot.subplots(1, panels, figsize=(width, height), dpi=100, squeeze=False)
    return shape, list(axes[0])


def finish(pyplot, shape, path, source):
    shape.text(0.01, 0.01, source, fontsize=7, color="dimgray")
    shape.tight_layout(rect=(0, 0.04, 1, 1))
    shape.savefig(path)
    pyplot.close(shape)
    progress(f"wrote {path}")


def shade_band(axis):
    axis.axvspan(*BAND_GHZ, color="0.92", zorder=0)
    axis.grid(True, color="0.85", linewidth=0.5)


# plot each figure

def plot_sparameters(pyplot, runs, out, label):
    shape, axes = figure(pyplot, 3, width=9.6, height=3.4)
    for corner in CORNERS:
        network = read_network(run_file(runs, "sparam", corner, "sparam.s2p"))
        ghz = network.f / 1e9
        keep = (ghz >= 15) & (ghz <= 45)
        for axis, (row, column) in zip(axes, [(1, 0), (0, 0), (1, 1)]):
            axis.plot(ghz[keep], network.s_db[keep, row, column], color=COLOURS[corner], label=corner, linewidth=1)
    for axis, name in zip(axes, ["S21", "S11", "S22"]):
        shade_band(axis)
        axis.set_xlabel("frequency (GHz)")
        axis.set_ylabel(f"|{name}| (dB)")
    axes[0].legend(fontsize=7)
    finish(pyplot, shape, out / "datasheet_sparameters.png", f"extracted lna_core, {label}")


def plot_noise(pyplot, runs, out, label):
    shape, (axis,) = figure(pyplot)
    for corner in CORNERS:
        table = read_wrdata(run_file(runs, "noise_sweep", corner, "noise.txt"))
        table.require_scale("frequency")
        axis.plot(table.scale / 1e9, noise_figure_db(table.column("inoise_spectrum")),
                  color=COLOURS[corner], label=corner, linewidth=1)
    shade_band(axis)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("NF (dB)")
    axis.legend(fontsize=7)
    finish(pyplot, shape, out / "datasheet_noise.png", f"extracted lna_core, {label}")


def plot_startup(pyplot, runs, out, label):
    shape, (axis,) = figure(pyplot)
    supply = axis.twinx()
    for corner in CORNERS:
        table = read_wrdata(run_file(runs, "startup", corner, "startup.txt"))
        table.require_scale("time")
        axis.plot(table.scale * 1e6, table.column("ic1") * 1e6, color=COLOURS[corner], label=corner, linewidth=1)
        supply.plot(table.scale * 1e6, table.column("vdd"), color=COLOURS[corner], linestyle=":", linewidth=0.8)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("IC1 (uA), solid")
    supply.set_ylabel("VDD (V), dotted")
    axis.grid(True, color="0.85", linewidth=0.5)
    axis.legend(fontsize=7, loc="lower right")
    finish(pyplot, shape, out / "datasheet_startup.png", f"extracted lna_core, {label}")


def transistor_compression(runs, corner):
    folder = run_file(runs, "p1db", corner, "tone_-40.txt").parent
    levels = []
    for path in folder.glob("tone_*.txt"):
        if LEVEL.search(path.name):
            emf, vload = tone_phasors(read_wrdata(path), 28e9, "emf", "pout", 10)
            levels.append((available_power_dbm(emf), transducer_gain_db(emf, vload)))
    levels.sort()
    return np.array(levels)


def plot_compression(pyplot, runs, records, out, label):
    shape, (axis,) = figure(pyplot)
    for corner in CORNERS:
        model = read_csv(Path(records) / f"model_compression_{corner}.csv", ["pin_dbm", "gain_db"])
        points = transistor_compression(runs, corner)
        axis.plot(model["pin_dbm"], model["gain_db"], color=COLOURS[corner], linewidth=1, label=f"{corner}, model")
        axis.plot(points[:, 0], points[:, 1], "o", color=COLOURS[corner], markersize=3)
    axis.set_xlabel("available input power (dBm)")
    axis.set_ylabel("gain at 28 GHz (dB)")
    axis.grid(True, color="0.85", linewidth=0.5)
    axis.legend(fontsize=7, title="lines: model, dots: extracted lna_core", title_fontsize=7)
    finish(pyplot, shape, out / "datasheet_compression.png", f"model and extracted lna_core, {label}")


def plot_bias(pyplot, records, out, label):
    shape, (by_temperature, by_code) = figure(pyplot, 2, width=8.4)
    for corner in CORNERS:
        temperature = read_csv(Path(records) / f"model_ic1_temperature_{corner}.csv", ["temp_c", "ic1_ua"])
        code = read_csv(Path(records) / f"model_ic1_code_{corner}.csv", ["code", "ic1_ua"])
        by_temperature.plot(temperature["temp_c"], temperature["ic1_ua"], color=COLOURS[corner], label=corner,
                            linewidth=1)
        by_code.plot(code["code"], code["ic1_ua"], "o-", color=COLOURS[corner], linewidth=1, markersize=3)
    by_temperature.set_xlabel("temperature (C), at the code trimmed on each corner")
    by_code.set_xlabel("trim code, at 27 C and 1.2 V as on the tester")
    by_temperature.legend(fontsize=7)
    for axis in (by_temperature, by_code):
        axis.set_ylabel("IC1 (uA)")
        axis.grid(True, color="0.85", linewidth=0.5)
    finish(pyplot, shape, out / "datasheet_ic1.png", f"model fitted at each corner, {label}")


def plot_model_band(pyplot, records, out, label):
    shape, (gain, noise) = figure(pyplot, 2, width=8.4)
    for corner in CORNERS:
        band = read_csv(Path(records) / f"model_band_{corner}.csv", ["freq_ghz", "s21_db", "nf_db"])
        gain.plot(band["freq_ghz"], band["s21_db"], color=COLOURS[corner], label=corner, linewidth=1)
        noise.plot(band["freq_ghz"], band["nf_db"], color=COLOURS[corner], linewidth=1)
    for axis, name in ((gain, "|S21| (dB)"), (noise, "NF (dB)")):
        shade_band(axis)
        axis.set_xlabel("frequency (GHz)")
        axis.set_ylabel(name)
    gain.legend(fontsize=7)
    finish(pyplot, shape, out / "datasheet_model_band.png", f"model fitted at each corner, {label}")


def main(argv=None):
    parser = ArgumentParser(prog="python -m etavolt.datasheet", description="Draw the datasheet's plots from runs.")
    parser.add_argument("--runs", default="build/datasheet", help="folder of the signoff sim runs")
    parser.add_argument("--records", default="build/records", help="folder of the model's records")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    parser.add_argument("--label", required=True, help="the run, as printed under each plot")
    options = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    out = Path(options.out)
    plot_sparameters(pyplot, options.runs, out, options.label)
    plot_noise(pyplot, options.runs, out, options.label)
    plot_startup(pyplot, options.runs, out, options.label)
    plot_compression(pyplot, options.runs, options.records, out, options.label)
    plot_bias(pyplot, options.records, out, options.label)
    plot_model_band(pyplot, options.records, out, options.label)


if __name__ == "__main__":
    run(main)
