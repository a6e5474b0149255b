# Loop gain of the PTAT core and its start-up circuit

import math
import re
import subprocess
from pathlib import Path

import numpy as np

from .cli import (ArgumentParser, MeasurementError, add_run_options, check_run_options, print_figures, progress,
                  run)
from .table import check_increasing, read_wrdata

# Below this supply current an opened core sits in its zero state.
STARTED_CURRENT = 10e-6

# Each loop is opened at the gates of one group of devices, found by their nets so that the
# extracted core, whose devices are numbered, opens as the schematic does.
LOOPS = {
    "core": {"model": "sg13_lv_pmos", "drain": "base", "gate": "pbias", "source": "vdd"},
    "startup": {"model": "sg13_lv_nmos", "drain": "pbias", "gate": "kick", "source": "vss"},
}

CODES = {"0000": (0, 0, 0, 0), "1111": (1, 1, 1, 1)}


def core_subcircuit(netlist, name="bias_ptat"):
    """Lines of one subcircuit, from .subckt to .ends, out of a netlist text."""
    lines = netlist.splitlines()
    start = None
    for index, line in enumerate(lines):
        tokens = line.split()
        if len(tokens) >= 2 and tokens[0].lower() == ".subckt" and tokens[1].lower() == name:
            start = index
        elif start is not None and tokens and tokens[0].lower() == ".ends":
            return lines[start:index + 1]
    raise MeasurementError(f"no subcircuit {name} in the netlist")


def describe(loop):
    group = LOOPS[loop]
    return f"{group['model']} from {group['drain']} to {group['source']}"


def open_core(netlist, loop="core"):
    """Copy of bias_ptat with one device group's gates opened to a port, and replicas on their old node."""
    group = LOOPS[loop]
    driven, drain_net, source_net = group["gate"], group["drain"], group["source"]
    lines = core_subcircuit(netlist)
    header = lines[0].split()
    if [port.lower() for port in header[2:]] != ["pbias", "vdd", "vss"]:
        raise MeasurementError(f"bias_ptat has ports {' '.join(header[2:])}, expected pbias vdd vss")

    # open the gates and keep their load on the driving node
    name = f"bias_ptat_{loop}_open"
    opened = [f".subckt {name} pbias vdd vss gate"]
    replicas = []
    for line in lines[1:]:
        tokens = line.split()
        words = [token.lower() for token in tokens if "=" not in token]
        if len(words) < 6 or words[5] != group["model"] or sorted(words[1:4:2]) != sorted((drain_net, source_net)):
            opened.append(line)
            continue
        if words[2] != driven:
            raise MeasurementError(f"a {describe(loop)} is not driven from {driven}: {line.strip()}")
        bulk, rest = tokens[4], " ".join(tokens[5:])
        opened.append(f"{tokens[0]} {drain_net} gate {source_net} {bulk} {rest}")
        replicas.append(f"{tokens[0]}_replica replica_drain {driven} {source_net} {bulk} {rest}")
    if not replicas:
        raise MeasurementError(f"found no {describe(loop)} in bias_ptat")

    # The inductor closes the loop at DC only, so the gate follows its driver at the operating point.
    # The replicas' drain follows the opened devices' drain, so their gate load on the driver is the real one.
    opened[-1:] = replicas
    opened.append(f"ereplica replica_drain vss {drain_net} vss 1")
    opened.append(f"lbreak {driven} gate 1e6")
    opened.append(f".ends {name}")
    return "\n".join(opened) + "\n"


def circuit(loop):
    """One opened core with its DAC and the RF stages that the DAC feeds."""
    return f"""* {loop} loop, opened at the gates of every {describe(loop)}
* The capacitor drives the gate above 1 mHz. The core's own supply source reads its draw.
x{loop} {loop}_pbias {loop}_supply 0 {loop}_gate bias_ptat_{loop}_open
v{loop}_supply vdd {loop}_supply 0
c{loop} {loop}_inject {loop}_gate 1
v{loop}_inject {loop}_inject 0 dc 0 ac 1
x{loop}_dac {loop}_pbias trim3 trim2 trim1 trim0 {loop}_iref_cb {loop}_iref_ef vdd 0 trim_dac

* both RF stages as the DAC's load, their RF nodes at their DC levels
x{loop}_lna {loop}_rfin {loop}_emit1 {loop}_emit1 vdd {loop}_emit {loop}_emit {loop}_rfout {loop}_iref_cb {loop}_iref_ef vdd 0 lna_core
r{loop}_rfin {loop}_rfin 0 50
r{loop}_rfout {loop}_rfout 0 50
"""


def deck(header, netlist, opened):
    runs = []
    for name, bits in CODES.items():
        levels = "\n".join(f"alter vtrim{3 - index} dc = {'$&const.supply' if bit else 0}"
                           for index, bit in enumerate(bits))
        runs.append(f"""* run both loops at code {name}
reset
{levels}
op
let const.core = i(vcore_supply)
echo "core_{name} = $&const.core"
let const.startup = i(vstartup_supply)
echo "startup_core_{name} = $&const.startup"
let const.core = v(core_gate) - v(core_pbias)
echo "core_gap_{name} = $&const.core"
let const.startup = v(startup_gate) - v(xstartup.kick)
echo "startup_gap_{name} = $&const.startup"
ac dec 40 1k 10g
let loop_real = real(v(core_pbias)/v(core_gate))
let loop_imag = imag(v(core_pbias)/v(core_gate))
wrdata loop_{name}.txt loop_real loop_imag
let loop_real = real(v(xstartup.kick)/v(startup_gate))
let loop_imag = imag(v(xstartup.kick)/v(startup_gate))
wrdata startup_{name}.txt loop_real loop_imag
""")
    body = "\n".join(runs)
    includes = "\n".join(f".include {path}" for path in opened)
    return f"""Etavolt bias loop
.include {header}
.include {netlist}
{includes}

* Tighten reltol to 1e-5 and raise gmin to 1e-10 S, because the operating point ends in NaN or
* in a transient op at some hot and cold corners without them (code 1111 at slow HBT, 1.32 V and
* -20 C with 1e-4). Adding rshunt as well makes slow HBT with fast rppd at 85 C hang.
.option reltol=1e-5 gmin=1e-10

* Start the cores near their running state, because from zero the slow_hot operating point
* diverges in the HBTs' self-heating.
.nodeset v(core_pbias)={{vdd-0.39}} v(startup_pbias)={{vdd-0.39}} v(xcore.base)=0.7 v(xstartup.base)=0.7
.nodeset v(core_iref_cb)=0.84 v(startup_iref_cb)=0.84 v(core_iref_ef)={{vdd-0.13}} v(startup_iref_ef)={{vdd-0.13}}

vdd vdd 0 dc {{vdd}}
vtrim3 trim3 0 dc 0
vtrim2 trim2 0 dc 0
vtrim1 trim1 0 dc 0
vtrim0 trim0 0 dc 0

{circuit("core")}
{circuit("startup")}
.control
set wr_vecnames
set wr_singlescale
setplot const
let supply = 0
let core = 0
let startup = 0
op
let const.supply = v(vdd)

{body}.endc
.end
"""


def read_loop(path):
    table = read_wrdata(path)
    table.require_scale("frequency")
    check_increasing(table)
    frequency = table.scale
    gain = table.column("loop_real") + 1j * table.column("loop_imag")
    return frequency, gain


def check_sweep(frequency, gain):
    if len(frequency) < 10:
        raise MeasurementError(f"only {len(frequency)} frequencies in the sweep")
    if frequency[0] <= 0:
        raise MeasurementError(f"sweep starts at {frequency[0]:g} Hz")
    if np.any(np.abs(gain) == 0):
        raise MeasurementError("the loop gain is zero at some frequency, so the loop is not closed")


def loop_figures(frequency, gain):
    """DC loop gain, peak gain with its phase, margin below unity and bandwidth of a positive-feedback loop."""
    check_sweep(frequency, gain)
    magnitude = np.abs(gain)

    # The core's loop is positive feedback, so at low frequency its phase must be near 0.
    low_phase = math.degrees(np.angle(gain[0]))
    if abs(low_phase) > 45:
        raise MeasurementError(f"loop phase at {frequency[0]:g} Hz is {low_phase:.1f} deg, "
                               "not a positive-feedback loop; check the break point")

    # find where the gain falls 3 dB below its low-frequency value
    db = 20 * np.log10(magnitude)
    below = np.nonzero(db <= db[0] - 3.0103)[0]
    if len(below) == 0:
        raise MeasurementError(f"the loop gain never falls 3 dB below its value at {frequency[0]:g} Hz")
    index = below[0]
    f0, f1 = np.log10(frequency[index - 1]), np.log10(frequency[index])
    y0, y1 = db[index - 1], db[index]
    bandwidth = 10 ** (f0 + (db[0] - 3.0103 - y0) * (f1 - f0) / (y1 - y0))

    peak = int(np.argmax(db))
    return {
        "gain_db": float(db[0]),
        "peak_db": float(db[peak]),
        "peak_phase_deg": math.degrees(np.angle(gain[peak])),
        "margin_db": -float(db[peak]),
        "bandwidth_hz": float(bandwidth),
    }


def startup_figures(frequency, gain):
    """Peak gain of the start-up circuit's loop and its margin below unity, of either sign."""
    check_sweep(frequency, gain)
    db = 20 * np.log10(np.abs(gain))
    peak = int(np.argmax(db))
    return {
        "startup_peak_db": float(db[peak]),
        "startup_margin_db": -float(db[peak]),
    }


def worst(figures_by_code, key="margin_db"):
    """Code and figures with the least margin."""
    code = min(figures_by_code, key=lambda name: figures_by_code[name][key])
    return code, figures_by_code[code]


def main(argv=None):
    parser = ArgumentParser(prog="python -m etavolt.bias_loop",
                            description="Open the PTAT core's loop and its start-up loop at codes 0000 and 1111.")
    add_run_options(parser)
    parser.add_argument("--data", help="judge the loop_*.txt and startup_*.txt files in this folder instead of running")
    options = parser.parse_args(argv)

    if options.data:
        folder = Path(options.data)
        if not folder.is_dir():
            raise MeasurementError(f"{folder}: no such folder")
    else:
        check_run_options(options)

        # write the opened cores and the deck, then run
        folder = Path(options.dir)
        netlist = Path(options.netlist).read_text()
        opened = []
        for loop in LOOPS:
            path = folder / f"bias_ptat_{loop}_open.spice"
            path.write_text(open_core(netlist, loop))
            opened.append(path)
        (folder / "bias_loop.sp").write_text(deck(options.header, options.netlist, opened))
        progress(f"running the opened loops in {folder}")
        done = subprocess.run(["ngspice", "-b", "bias_loop.sp"], cwd=folder, capture_output=True, text=True)
        log = done.stdout + done.stderr
        (folder / "bias_loop.log").write_text(log)
        if done.returncode != 0:
            raise MeasurementError(f"ngspice exited with {done.returncode}; see {folder / 'bias_loop.log'}")
        check_log(log)

    # judge each code, then print the worst of each loop
    core_by_code = {}
    startup_by_code = {}
    for code in CODES:
        figures = loop_figures(*read_loop(folder / f"loop_{code}.txt"))
        progress(f"code {code}: core loop {figures['gain_db']:.2f} dB, peak {figures['peak_db']:.2f} dB "
                 f"at {figures['peak_phase_deg']:.2f} deg, bandwidth {figures['bandwidth_hz']:.4g} Hz")
        core_by_code[code] = figures
        startup = startup_figures(*read_loop(folder / f"startup_{code}.txt"))
        progress(f"code {code}: start-up loop peak {startup['startup_peak_db']:.1f} dB")
        startup_by_code[code] = startup
    code, figures = worst(core_by_code)
    progress(f"least core margin at code {code}")
    code, startup = worst(startup_by_code, "startup_margin_db")
    progress(f"least start-up margin at code {code}")
    print_figures({**figures, **startup})


CORE_LINE = re.compile(r"^((?:startup_)?core)_(\d{4}) = (\S+)$")
GAP_LINE = re.compile(r"^((?:startup|core))_gap_(\d{4}) = (\S+)$")

# The opened gate must sit on its driver at the operating point.
GAP_LIMIT = 1e-3


def check_log(log):
    """Fail on an ngspice error, a transient op, an open break or a core left in its zero state."""
    currents = {}
    gaps = {}
    for line in log.splitlines():
        if re.match(r"^\s*(Error|ERROR|Fatal)\b", line) or "timestep too small" in line:
            raise MeasurementError(f"ngspice reported: {line.strip()}")
        # A transient op leaves the 1 MH break unsettled, so its operating point is not the circuit's.
        if "transient op started" in line.lower():
            raise MeasurementError("an operating point fell back to a transient op")
        match = CORE_LINE.match(line.strip())
        if match:
            currents[(match.group(1), match.group(2))] = float(match.group(3))
        match = GAP_LINE.match(line.strip())
        if match:
            gaps[(match.group(1), match.group(2))] = float(match.group(3))
    for loop in ("core", "startup"):
        for code in CODES:
            if (loop, code) not in gaps:
                raise MeasurementError(f"the run printed no {loop} gate gap at code {code}")
            if abs(gaps[(loop, code)]) > GAP_LIMIT:
                raise MeasurementError(f"the opened {loop} gate sits {gaps[(loop, code)] * 1e3:.3g} mV "
                                       f"from its driver at code {code}")
    for circuit_name, label in (("core", "core"), ("startup_core", "start-up loop's core")):
        for code in CODES:
            if (circuit_name, code) not in currents:
                raise MeasurementError(f"the run printed no {label} current at code {code}")
            if currents[(circuit_name, code)] < STARTED_CURRENT:
                raise MeasurementError(f"the {label} sits in its zero state at code {code} "
                                       f"({currents[(circuit_name, code)] * 1e6:.3g} uA)")


if __name__ == "__main__":
    run(main)
