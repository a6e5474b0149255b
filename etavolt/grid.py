# PVT grid record

import re
from pathlib import Path

import numpy as np

from etavolt.cli import ArgumentParser, MeasurementError, progress, run
from etavolt.sparam import read_network, rollett_k

PROCESSES = ("ss", "tt", "ff")
SUPPLIES = ("1.08", "1.2", "1.32")
TEMPERATURES = (-20.0, 27.0, 85.0)

# Targets of the extracted core at every grid point: figure, bench, bound, sense
TARGETS = (
    ("s21_min_db", "sparam", 11.0, "min"),
    ("s11_max_db", "sparam", -10.0, "max"),
    ("k_min", "sparam", 1.3, "min"),
    ("delta_max", "sparam", 0.9, "max"),
    ("nf_db", "noise", 4.8, "max"),
)
PRINTED = (("ic1_ua", "sparam"), ("ic2_ua", "sparam"), ("s22_max_db", "sparam"))

LINE = re.compile(r"^(\w+) (\S+) temp=(-?[\d.]+): (.*)$")
PAIR = re.compile(r"^(\w+)=(\S+)$")


def corner_name(process, supply):
    return f"{process}_{supply.replace('.', 'v')}"


def parse_log(path, bench, corner):
    """Figures by temperature from one signoff sim log of BENCH at CORNER."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such log")
    points = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        match = LINE.match(line.strip())
        if not match or match.group(1) != bench:
            continue
        if match.group(2) != corner:
            raise MeasurementError(f"{path} line {number}: corner {match.group(2)}, expected {corner}")
        figures = {}
        for item in match.group(4).split(", "):
            pair = PAIR.match(item.strip())
            if not pair:
                raise MeasurementError(f"{path} line {number}: unreadable figure '{item}'")
            try:
                figures[pair.group(1)] = float(pair.group(2))
            except ValueError:
                raise MeasurementError(f"{path} line {number}: unreadable figure '{item}'") from None
        points[float(match.group(3))] = figures
    return points


def collect(folder):
    """Figures of every grid point by (process, supply, temperature), and the points without them."""
    folder = Path(folder)
    grid, missing = {}, []
    for process in PROCESSES:
        for supply in SUPPLIES:
            corner = corner_name(process, supply)
            logs = {bench: parse_log(folder / f"{corner}.{bench}.log", bench, corner)
                    for bench in ("sparam", "noise")}
            for temperature in TEMPERATURES:
                figures = {}
                for bench, points in logs.items():
                    figures.update({f"{bench}.{name}": value
                                    for name, value in points.get(temperature, {}).items()})
                needed = [f"{bench}.{name}" for name, bench, _, _ in TARGETS] + \
                         [f"{bench}.{name}" for name, bench in PRINTED]
                absent = [name for name in needed if name not in figures]
                if absent:
                    missing.append(((process, supply, temperature), absent))
                grid[(process, supply, temperature)] = figures
    return grid, missing


def misses(figures):
    """Targets that a point misses, as 'figure value' strings."""
    found = []
    for name, bench, bound, sense in TARGETS:
        value = figures.get(f"{bench}.{name}")
        if value is None:
            continue
        if (sense == "min" and value < bound) or (sense == "max" and value > bound):
            found.append(f"{name} {value:.3g}")
    return found


def table(grid, missing, label):
    """The grid as an RST list-table, misses named on each row."""
    absent = {point: names for point, names in missing}
    header = ["Process", "VDD (V)", "Temp (C)", "IC1 (uA)", "IC2 (uA)", "S21 min (dB)", "S11 max (dB)",
              "K min", "abs(delta) max", "S22 max (dB)", "NF (dB)", "Misses"]
    columns = ["sparam.ic1_ua", "sparam.ic2_ua", "sparam.s21_min_db", "sparam.s11_max_db", "sparam.k_min",
               "sparam.delta_max", "sparam.s22_max_db", "noise.nf_db"]
    formats = ["{:.0f}", "{:.0f}", "{:.2f}", "{:.2f}", "{:.2f}", "{:.3f}", "{:.2f}", "{:.2f}"]
    lines = [f".. list-table:: Extracted core over the PVT grid ({label})", "   :header-rows: 1", ""]
    lines.append("   * - " + "\n     - ".join(header))
    for (process, supply, temperature), figures in grid.items():
        cells = [process, supply, f"{temperature:g}"]
        cells += [form.format(figures[name]) if name in figures else "no figure"
                  for name, form in zip(columns, formats)]
        notes = misses(figures)
        if (process, supply, temperature) in absent:
            notes.append("run failed: no " + ", ".join(absent[(process, supply, temperature)]))
        cells.append("; ".join(notes) if notes else "none")
        lines.append("   * - " + "\n     - ".join(cells))
    return "\n".join(lines) + "\n"


def k_table(schematic, extracted, frequencies):
    """K of two Touchstone files at the given frequencies, with each file's least K and where."""
    rows = []
    for label, path in (("schematic", schematic), ("extracted", extracted)):
        network = read_network(path)
        k = rollett_k(network.s)
        finite = np.where(np.isfinite(k), k, np.inf)
        least = int(np.argmin(finite))
        values = []
        for frequency in frequencies:
            if not network.f[0] <= frequency <= network.f[-1]:
                raise MeasurementError(f"{path}: {frequency:g} Hz lies outside the data")
            values.append(float(np.interp(frequency, network.f, k)))
        rows.append((label, values, float(k[least]), float(network.f[least])))
    return rows


def main(argv=None):
    parser = ArgumentParser(prog="python -m etavolt.grid", description="Record of the PVT grid runs.")
    commands = parser.add_subparsers(dest="command", required=True)
    report = commands.add_parser("report", help="table of the sparam and noise runs of make grid")
    report.add_argument("folder")
    report.add_argument("--label", default="make grid")
    stability = commands.add_parser("k", help="K against frequency, schematic beside extraction")
    stability.add_argument("schematic")
    stability.add_argument("extracted")
    stability.add_argument("--at", nargs="+", type=float,
                           default=[1e9, 10e9, 20e9, 28e9, 35e9, 40e9, 45e9, 50e9, 60e9])
    args = parser.parse_args(argv)

    if args.command == "k":
        for label, values, least, where in k_table(args.schematic, args.extracted, args.at):
            cells = ", ".join(f"{frequency / 1e9:g} GHz {value:.3g}" for frequency, value in zip(args.at, values))
            print(f"{label}: least K {least:.3g} at {where / 1e9:.2f} GHz; {cells}")
        return

    progress(f"reading the grid runs in {args.folder}")
    grid, missing = collect(args.folder)
    print(table(grid, missing, args.label))
    missed = [point for point, figures in grid.items() if misses(figures)]
    progress(f"{len(grid)} points, {len(missed)} missing a target, {len(missing)} without every figure")
    if missed or missing:
        raise MeasurementError(f"{len(missed)} points miss a target and {len(missing)} lack figures")


if __name__ == "__main__":
    run(main)
