# Route loads of the top level from its extraction

from pathlib import Path

from etavolt.cli import ArgumentParser, MeasurementError, print_figures, progress, run
from etavolt.parasitics import node_wiring, read_subcircuit

# Nets between the blocks, and the blocks whose own extraction already holds part of each
ROUTES = {"pbias": ("bias_ptat", "trim_dac"), "iref_cb": ("trim_dac", "lna_core"), "iref_ef": ("trim_dac", "lna_core")}
# Pins of the core that the top level carries on to its edge or to a bump landing
PINS = ("rfin", "emit1", "efoot", "tank", "emit", "efoot2", "rfout")


def wiring(capacitors, net):
    total, _, count = node_wiring(capacitors, {net})
    if count == 0:
        raise MeasurementError(f"no wiring capacitor touches {net}")
    return total


def measure(folder):
    folder = Path(folder)
    netlists = {}
    for cell in ("etavolt_lna", "lna_core", "bias_ptat", "trim_dac"):
        capacitors, _ = read_subcircuit(folder / f"{cell}.spice", cell)
        netlists[cell] = capacitors
        progress(f"{folder / f'{cell}.spice'}: {len(capacitors)} wiring capacitors")
    figures = {}

    # take each block's own share off the macro's
    for net, blocks in ROUTES.items():
        whole = wiring(netlists["etavolt_lna"], net)
        own = {block: wiring(netlists[block], net) for block in blocks}
        route = whole - sum(own.values())
        shares = ", ".join(f"{block} {value * 1e15:.2f} fF" for block, value in own.items())
        progress(f"{net}: {whole * 1e15:.2f} fF in the macro, {shares}, route {route * 1e15:.2f} fF")
        figures[f"cw_{net}_ff"] = route * 1e15

    # print what the top level adds on the core's pins, which the benches do not load
    for net in PINS:
        added = wiring(netlists["etavolt_lna"], net) - wiring(netlists["lna_core"], net)
        progress(f"{net}: {added * 1e15:.2f} fF added by the top level")
        figures[f"{net}_added_ff"] = added * 1e15
    return figures


def main(argv=None):
    parser = ArgumentParser(prog="python -m etavolt.route_loads",
                            description="Capacitance of the top level's routes, from the macro's extraction less "
                                        "the blocks' own, in fF.")
    parser.add_argument("--extracted", default="build/extracted",
                        help="folder of signoff extract's netlists (default: build/extracted)")
    args = parser.parse_args(argv)
    print_figures(measure(args.extracted))


if __name__ == "__main__":
    run(main)
