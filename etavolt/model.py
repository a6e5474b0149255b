# Real-number model bench: fit from block runs and compare with the extracted LNA

import math
import re
import subprocess
from pathlib import Path

from .cli import (ArgumentParser, MeasurementError, add_run_options, check_run_options, print_figures, progress,
                  run)
from .model_decks import COMPARE_HZ, ROOT, bias_names, blocks_deck, lna_deck, sweep_points
from .model_fit import fit_all, fixed_elements
from .model_netlist import (STAGES, assign_capacitors, corner_name, corner_supplies, deck_text,
                            extracted_capacitors, node_capacitance, read_subcircuit, stage_owners,
                            stage_with_capacitors)
from .model_run import defparam_text, parameter_text, run_model

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
NGSPICE_ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|timestep too small", re.I)


# Run logs

def ngspice(folder, deck_name, text):
    (folder / deck_name).write_text(text)
    done = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    log_path = folder / deck_name.replace(".sp", ".log")
    log_path.write_text(log)
    if done.returncode != 0:
        raise MeasurementError(f"ngspice exited with {done.returncode}; see {log_path}")
    return log


def read_figures(text, prefixes):
    figures = {}
    for line in text.splitlines():
        if NGSPICE_ERROR.search(line):
            raise MeasurementError(f"ngspice reported: {line.strip()}")
        match = FIGURE.match(line)
        if match and match.group(1).lower().startswith(prefixes):
            try:
                figures[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise MeasurementError(f"unparsed figure line: {line.strip()}") from None
    return figures


def require(figures, names, what):
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasurementError(f"the {what} run printed no {', '.join(missing)}")
    for name in names:
        if not math.isfinite(figures[name]):
            raise MeasurementError(f"the {what} run printed {name} = {figures[name]}")


def check_bias(figures, nominal_ua=520.0):
    # A sweep point in the core's zero state would pass every later step unnoticed.
    for name in [name for name in bias_names() if name.startswith("bias_")] + ["block_ic1"]:
        if not 0.4 * nominal_ua * 1e-6 < figures[name] < 2.0 * nominal_ua * 1e-6:
            raise MeasurementError(f"{name} is {figures[name] * 1e6:.4g} uA, outside 40% to 200% of {nominal_ua} uA")


# Comparison

def s21_error_db(model, transistors):
    """Difference of |S21| in dB, model minus transistors."""
    if model == 0 or transistors == 0:
        raise MeasurementError("an S21 of exactly zero cannot be compared in dB")
    return 20 * math.log10(abs(model)) - 20 * math.log10(abs(transistors))


def worst_error_pct(pairs):
    """Largest error of (model, transistors) pairs, in percent of the transistors' value."""
    if not pairs:
        raise MeasurementError("no points to compare")
    return max(abs(model / transistors - 1) * 100 for model, transistors in pairs)


# Bench

def extracted_stages(folder, netlist_text):
    """The schematic stages with the extracted capacitance on their nodes, written to the run folder."""
    schematics = {stage: (ROOT / "design" / f"{stage}.sp").read_text() for stage in STAGES}
    owners = stage_owners((ROOT / "design" / "lna_core.sp").read_text(), schematics)
    assigned = assign_capacitors(extracted_capacitors(read_subcircuit(netlist_text, "lna_core")), owners)
    stages_file = folder / "model_stages.spice"
    stages_file.write_text("".join(stage_with_capacitors(schematics[stage], stage, f"{stage}_extracted",
                                                         assigned[stage]) for stage in STAGES))
    for stage, nodes in (("cb_stage", ("emit1", "tank")), ("ef_stage", ("b2_in", "b2", "e2", "emit", "rfout"))):
        for node in nodes:
            progress(f"extracted capacitance on {node}: {node_capacitance(assigned[stage], node) * 1e15:.1f} fF "
                     f"({stage})")
    return stages_file, schematics


def main(argv=None):
    parser = ArgumentParser(prog="python -m etavolt.model",
                            description="Fit the real-number model from block runs and compare its S21 with the LNA.")
    add_run_options(parser)
    parser.add_argument("--fit-supply", type=float, default=None, metavar="VOLTS",
                        help="run the blocks with VDD and VCC at this level instead of the corner's, and compare "
                             "the model off its fit at the corner's supplies")
    options = parser.parse_args(argv)
    check_run_options(options)
    if options.fit_supply is not None and not 0.5 < options.fit_supply < 2.0:
        raise MeasurementError(f"--fit-supply of {options.fit_supply:g} V lies outside 0.5 to 2 V")
    folder = Path(options.dir).resolve()
    options.header = str(Path(options.header).resolve())
    options.netlist = str(Path(options.netlist).resolve())
    netlist_text = Path(options.netlist).read_text()
    corner_vdd, corner_vcc = corner_supplies(options.header)

    # find the code and the transistors' S21 on the whole LNA
    progress(f"running the trim search and the LNA's S21 at {COMPARE_HZ / 1e9:g} GHz in {folder}")
    log = ngspice(folder, "model_lna.sp", lna_deck(options.header, options.netlist))
    lna = read_figures(log, ("lna_", "code", "ic1_ua", "ic2_ua"))
    require(lna, ["lna_s21_re", "lna_s21_im", "code", "ic1_ua", "ic2_ua"], "LNA")
    code = lna["code"]
    if code != int(code) or not 0 <= code <= 15:
        raise MeasurementError(f"the search returned code {code}")
    code = int(code)
    progress(f"code {code}, IC1 {lna['ic1_ua']:.1f} uA, IE2 {lna['ic2_ua']:.1f} uA in the LNA at "
             f"VDD {corner_vdd:g} V, VCC {corner_vcc:g} V")

    # stages with the extracted capacitance, and the bias chain, at the code found
    stages_file, schematics = extracted_stages(folder, netlist_text)
    inductors, elements = fixed_elements(deck_text(ROOT / "bench" / "fixture.sp"),
                                         (ROOT / "bench" / "models" / "pad_bump.sp").read_text())
    supplies = None if options.fit_supply is None else (options.fit_supply, options.fit_supply)
    fit_vdd, fit_vcc = supplies or (corner_vdd, corner_vcc)
    progress(f"running the stages and the bias chain at VDD {fit_vdd:g} V, VCC {fit_vcc:g} V")
    log = ngspice(folder, "model_blocks.sp",
                  blocks_deck(options.header, options.netlist, stages_file, inductors, code, schematics, supplies))
    figures = read_figures(log, ("block_", "bias_", "ie2_"))
    require(figures, ["block_ic1", "block_ie1", "block_ie2", "block_temp"] + bias_names(), "block")
    check_bias(figures)
    progress(f"IC1 {figures['block_ic1'] * 1e6:.1f} uA, IE2 {figures['block_ie2'] * 1e3:.3f} mA in the block run")

    # fit, write the parameters and run the model
    parameters = fit_all(folder, figures, elements)
    corner_temp = figures["block_temp"]
    parameters.update({"TEMP_FIT": corner_temp, "VDD_FIT": fit_vdd, "VCC_FIT": fit_vcc, "CODE_FIT": code})
    corner = corner_name(options.header)
    svh = folder / f"etavolt_lna_{corner}.svh"
    svh.write_text(parameter_text(parameters, corner))
    progress(f"fitted parameters written to {svh}")

    # the comparison point first, then every bias sweep point
    checks = sweep_points(code, fit_vdd, fit_vcc, corner_temp)
    points = [(code, corner_vdd, corner_vcc, corner_temp, COMPARE_HZ, -40.0)]
    points += [(*point, COMPARE_HZ, -40.0) for point in checks.values()]
    rows = run_model(folder, defparam_text(parameters), points)
    result = rows[0]
    emitter = (parameters["BETA2"] + 1) / parameters["BETA2"]
    ic1_error = worst_error_pct([(row["icc"], figures[f"bias_{name}"]) for name, row in zip(checks, rows[1:])])
    ic2_error = worst_error_pct([(row["ic2"] * emitter, figures[f"ie2_{name}"])
                                 for name, row in zip(checks, rows[1:])])
    progress(f"model IC1 {result['icc'] * 1e6:.1f} uA against {lna['ic1_ua']:.1f} uA in the LNA, "
             f"worst {ic1_error:.2f}% over the bias sweeps")
    progress(f"model IE2 {result['ic2'] * emitter * 1e6:.1f} uA against {lna['ic2_ua']:.1f} uA in the LNA, "
             f"worst {ic2_error:.2f}% over the bias sweeps")

    model_s21 = complex(result["s21_re"], result["s21_im"])
    lna_s21 = complex(lna["lna_s21_re"], lna["lna_s21_im"])
    print_figures({
        "s21_err_db": abs(s21_error_db(model_s21, lna_s21)),
        "s21_model_db": 20 * math.log10(abs(model_s21)),
        "s21_lna_db": 20 * math.log10(abs(lna_s21)),
        "code": float(code),
        "ic1_ua": lna["ic1_ua"],
        "ic1_model_ua": result["icc"] * 1e6,
        "ic1_model_err_pct": ic1_error,
        "ie2_ua": lna["ic2_ua"],
        "ie2_model_ua": result["ic2"] * emitter * 1e6,
        "ie2_err_pct": worst_error_pct([(result["ic2"] * emitter * 1e6, lna["ic2_ua"])]),
        "ic2_model_err_pct": ic2_error,
        "nf_model_db": result["nf_db"],
    })


if __name__ == "__main__":
    run(main)
