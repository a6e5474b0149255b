# Noise contributions by instance

import math
import os
import re
import subprocess
from collections import defaultdict
from pathlib import Path

from etavolt.cli import ArgumentParser, MeasurementError, progress, run

NOISE_LINE = re.compile(r"^noise v\(pout\) vsrc lin 1 (\S+) (\S+)$", re.M)
VALUE = re.compile(r"^(onoise_\S.*?) = (\S+)$")
ARRAY_INDEX = re.compile(r"_\d+$")
SOURCE = "rsrc"

# Contributions must add up to the total within this fraction of its power.
SUM_TOLERANCE = 0.01

# Two-terminal devices whose ends the extraction may list in either order
SYMMETRIC = ("rppd", "rsil", "rhigh", "cap_cmim")


def contribution_deck(deck):
    """The noise bench's run deck with every device's contribution printed."""
    text = Path(deck).read_text()
    if len(NOISE_LINE.findall(text)) != 1:
        raise MeasurementError(f"{deck}: expected one 'noise v(pout) vsrc lin 1 F F' line")
    return NOISE_LINE.sub(lambda match: f"{match.group(0)} 1\nsetplot noise1\nprint all > contributions.txt",
                          text, count=1)


def read_contributions(path):
    """Output noise density of every device, and the total, from ngspice's print all."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file (did ngspice run?)")
    values = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.startswith("onoise"):
            continue
        match = VALUE.match(line.strip())
        if not match:
            raise MeasurementError(f"{path} line {number}: unreadable contribution '{line.strip()}'")
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            raise MeasurementError(f"{path} line {number}: unreadable value '{match.group(2)}'") from None
    if "onoise_spectrum" not in values:
        raise MeasurementError(f"{path}: no onoise_spectrum")
    total = values.pop("onoise_spectrum")

    # keep device totals, dropping each device's parts (name_part or 'name_part noise')
    names = set(values)
    devices = {name: value for name, value in values.items()
               if " " not in name and not any(name.startswith(other + "_") for other in names if other != name)}
    if not devices:
        raise MeasurementError(f"{path}: no device contributions")
    return devices, total


def device_path(name):
    """onoise_q.xdut.xcore.x26.qnpn13g2 -> ['xdut', 'xcore', 'x26']; onoise_rsrc -> ['rsrc']."""
    body = name[len("onoise_"):]
    parts = body.split(".")
    if len(parts) == 1:
        return parts
    # drop the type letter in front and the kit's inner device at the end
    return parts[1:-1]


def extracted_signatures(cells):
    """Nets and model of every instance of the flat extracted core, by instance name."""
    cells = Path(cells)
    if not cells.is_file():
        raise MeasurementError(f"{cells}: no such file")
    signatures, inside = {}, None
    for line in cells.read_text(errors="replace").splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1].lower()
        elif words[0].lower() == ".ends":
            inside = None
        elif inside == "lna_core" and words[0][0] in "Xx":
            nets = tuple(word.lower() for word in words[1:] if "=" not in word)
            signatures[words[0].lower()] = canonical(nets)
    return signatures


def canonical(nets):
    """Nets then model, with a two-terminal device's ends in sorted order."""
    if nets and nets[-1] in SYMMETRIC and len(nets) >= 3:
        return tuple(sorted(nets[:2])) + nets[2:]
    return nets


def schematic_signatures(design):
    """(model and nets) of every device in cb_stage and ef_stage, as the extraction names the nets."""
    design = Path(design)
    core = (design / "lna_core.sp").read_text()
    instances = {}
    for line in core.splitlines():
        words = line.lower().split()
        if words and words[0].startswith("x") and words[-1] in ("cb_stage", "ef_stage"):
            instances[words[-1]] = (words[0], words[1:-1])
    names = {}
    for stage, (instance, outer) in instances.items():
        text = (design / f"{stage}.sp").read_text().lower()
        ports = re.search(rf"^\.subckt {stage} (.*)$", text, re.M).group(1).split()
        mapping = dict(zip(ports, outer))
        for line in text.splitlines():
            words = line.split()
            if not words or not words[0].startswith("x") or len(words) < 3:
                continue
            nets = [word for word in words[1:] if "=" not in word]
            model = nets.pop()
            nets = tuple(mapping.get(net, f"{instance}_{net}") for net in nets) + (model,)
            names[canonical(nets)] = f"{instance}.{ARRAY_INDEX.sub('', words[0])}"
    return names


def group_name(path, labels):
    """Instance path with the array index dropped, the extracted core's devices named as in the schematic."""
    if len(path) >= 3 and path[:2] == ["xdut", "xcore"]:
        return labels.get(path[2], "xcore." + ARRAY_INDEX.sub("", path[2]))
    if path[:1] == ["xdut"] and len(path) >= 2:
        return f"xdut.{path[1]}"
    return ".".join(ARRAY_INDEX.sub("", part) for part in path)


def table(devices, total, labels):
    """Share of the output noise power and part of F - 1 of every group, largest first."""
    power = defaultdict(float)
    for name, value in devices.items():
        power[group_name(device_path(name), labels)] += value ** 2
    if SOURCE not in power or power[SOURCE] <= 0:
        raise MeasurementError(f"no contribution of the source {SOURCE}")
    summed = sum(power.values())
    if abs(summed / total ** 2 - 1) > SUM_TOLERANCE:
        raise MeasurementError(f"contributions add up to {summed:.4g} V^2/Hz against a total of {total ** 2:.4g}")
    source = power[SOURCE]
    rows = [(group, value / total ** 2, value / source) for group, value in power.items()]
    return sorted(rows, key=lambda row: -row[1]), total ** 2 / source


def main(argv=None):
    parser = ArgumentParser(prog="python -m etavolt.noise_table",
                            description="Each instance's part of the noise figure, from a noise bench run folder.")
    parser.add_argument("run", help="the noise bench's run folder, holding run.sp and cells.spice")
    parser.add_argument("--init", required=True, help="folder of signoff's .spiceinit for this run")
    parser.add_argument("--design", default="design", help="folder of the stage schematics")
    parser.add_argument("--least", type=float, default=0.002, help="smallest share listed")
    args = parser.parse_args(argv)

    folder = Path(args.run)
    (folder / "contributions.sp").write_text(contribution_deck(folder / "run.sp"))
    progress(f"running the contributions deck in {folder}")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(Path(args.init).resolve()), PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", "contributions.sp"], cwd=folder, env=environment,
                          capture_output=True, text=True)
    (folder / "contributions.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise MeasurementError(f"ngspice exited with {done.returncode}, see {folder / 'contributions.log'}")

    devices, total = read_contributions(folder / "contributions.txt")
    signatures = extracted_signatures(folder / "cells.spice")
    names = schematic_signatures(args.design)
    labels = {instance: names[nets] for instance, nets in signatures.items() if nets in names}
    rows, factor = table(devices, total, labels)
    print(f"{'instance':<28} {'share':>8} {'F - 1':>8}")
    for group, share, part in rows:
        if share >= args.least:
            print(f"{group:<28} {100 * share:7.1f}% {part:8.3f}")
    print(f"noise figure from the sum: {10 * math.log10(factor):.3f} dB")


if __name__ == "__main__":
    run(main)
