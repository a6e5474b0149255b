# PTAT loop gain tests

import numpy as np
import pytest

from conftest import FILE_FAULTS, cli_error, cli_figures, write_wrdata
from etavolt import bias_loop
from etavolt.cli import MeasurementError

FREQUENCY = np.logspace(3, 10, 281)

CORE = """* bias_ptat
.subckt bias_ptat pbias vdd vss
xmp_base base pbias vdd vdd sg13_lv_pmos w=384u l=1u ng=96
xmp_diode pbias pbias vdd vdd sg13_lv_pmos w=384u l=1u ng=96
xq1_1 base base vss vss npn13G2 nx=1
xmn_kick pbias kick vss vss sg13_lv_nmos w=1u l=0.5u ng=1
.ends bias_ptat
"""


def single_pole(gain, pole):
    return gain / (1 + 1j * FREQUENCY / pole)


def test_single_pole_loop():
    figures = bias_loop.loop_figures(FREQUENCY, single_pole(0.3, 1e6))
    assert figures["gain_db"] == pytest.approx(20 * np.log10(0.3), abs=1e-3)
    assert figures["peak_db"] == pytest.approx(20 * np.log10(0.3), abs=1e-3)
    assert figures["margin_db"] == pytest.approx(-20 * np.log10(0.3), abs=1e-3)
    assert figures["bandwidth_hz"] == pytest.approx(1e6, rel=0.01)
    # the peak is at the first point, 1 kHz, where the pole has turned 0.057 deg
    assert figures["peak_phase_deg"] == pytest.approx(-np.degrees(np.arctan(1e-3)), rel=1e-3)


def test_twice_the_gain_costs_six_db():
    figures = bias_loop.loop_figures(FREQUENCY, single_pole(0.6, 1e6))
    assert figures["margin_db"] == pytest.approx(-20 * np.log10(0.6), abs=1e-3)


def test_resonance_above_unity_gives_a_negative_margin():
    ratio = FREQUENCY / 1e8
    gain = 0.3 / (1 - ratio ** 2 + 1j * ratio / 10)
    figures = bias_loop.loop_figures(FREQUENCY, gain)
    assert figures["gain_db"] == pytest.approx(20 * np.log10(0.3), abs=1e-3)
    assert figures["peak_db"] == pytest.approx(20 * np.log10(3.0), abs=0.05)
    assert figures["margin_db"] < 0
    # the resonance peaks where its phase passes -90 deg
    assert figures["peak_phase_deg"] == pytest.approx(-90, abs=3)


def test_inverted_loop_fails():
    with pytest.raises(MeasurementError, match="not a positive-feedback loop"):
        bias_loop.loop_figures(FREQUENCY, single_pole(-0.3, 1e6))


def test_open_loop_fails():
    with pytest.raises(MeasurementError, match="not closed"):
        bias_loop.loop_figures(FREQUENCY, np.zeros_like(FREQUENCY, dtype=complex))


def test_flat_loop_has_no_bandwidth():
    with pytest.raises(MeasurementError, match="never falls"):
        bias_loop.loop_figures(FREQUENCY, np.full_like(FREQUENCY, 0.3, dtype=complex))


@pytest.mark.parametrize("order", [("0000", "1111"), ("1111", "0000")])
def test_worst_code_is_the_least_margin(order):
    margins = {"0000": 9.0, "1111": 7.5}
    code, figures = bias_loop.worst({name: {"margin_db": margins[name]} for name in order})
    assert code == "1111"
    assert figures["margin_db"] == 7.5


@pytest.mark.parametrize("order", [("0000", "1111"), ("1111", "0000")])
def test_worst_start_up_code_is_the_least_margin(order):
    margins = {"0000": 80.0, "1111": 120.0}
    code, figures = bias_loop.worst({name: {"startup_margin_db": margins[name]} for name in order},
                                    "startup_margin_db")
    assert code == "0000"
    assert figures["startup_margin_db"] == 80.0


@pytest.mark.parametrize("sign", [1, -1], ids=["positive", "negative"])
def test_start_up_loop_of_either_sign(sign):
    figures = bias_loop.startup_figures(FREQUENCY, single_pole(sign * 1e-5, 1e6))
    assert figures["startup_peak_db"] == pytest.approx(-100, abs=1e-3)
    assert figures["startup_margin_db"] == pytest.approx(100, abs=1e-3)


def test_start_up_loop_above_unity_has_a_negative_margin():
    figures = bias_loop.startup_figures(FREQUENCY, single_pole(-2.0, 1e6))
    assert figures["startup_margin_db"] == pytest.approx(-20 * np.log10(2.0), abs=1e-3)


def test_open_start_up_loop_fails():
    with pytest.raises(MeasurementError, match="not closed"):
        bias_loop.startup_figures(FREQUENCY, np.zeros_like(FREQUENCY, dtype=complex))


def test_open_core_breaks_the_gate_and_keeps_its_load():
    opened = bias_loop.open_core(CORE).splitlines()
    assert opened[0] == ".subckt bias_ptat_core_open pbias vdd vss gate"
    assert "xmp_base base gate vdd vdd sg13_lv_pmos w=384u l=1u ng=96" in opened
    assert "xmp_base_replica replica_drain pbias vdd vdd sg13_lv_pmos w=384u l=1u ng=96" in opened
    assert "ereplica replica_drain vss base vss 1" in opened
    assert "xmp_diode pbias pbias vdd vdd sg13_lv_pmos w=384u l=1u ng=96" in opened
    assert "xmn_kick pbias kick vss vss sg13_lv_nmos w=1u l=0.5u ng=1" in opened
    assert opened[-2:] == ["lbreak pbias gate 1e6", ".ends bias_ptat_core_open"]


def test_open_start_up_breaks_the_kick_gate():
    opened = bias_loop.open_core(CORE, "startup").splitlines()
    assert opened[0] == ".subckt bias_ptat_startup_open pbias vdd vss gate"
    assert "xmn_kick pbias gate vss vss sg13_lv_nmos w=1u l=0.5u ng=1" in opened
    assert "xmn_kick_replica replica_drain kick vss vss sg13_lv_nmos w=1u l=0.5u ng=1" in opened
    assert "ereplica replica_drain vss pbias vss 1" in opened
    assert "xmp_base base pbias vdd vdd sg13_lv_pmos w=384u l=1u ng=96" in opened
    assert opened[-2:] == ["lbreak kick gate 1e6", ".ends bias_ptat_startup_open"]


@pytest.mark.parametrize("netlist, message", [
    (CORE.replace("xmp_base base pbias", "xmp_base other pbias"), "found no sg13_lv_pmos from base to vdd"),
    (CORE.replace("xmp_base base pbias", "xmp_base base vss"), "not driven from pbias"),
    (CORE.replace("bias_ptat", "other_core"), "no subcircuit bias_ptat"),
    (CORE.replace("pbias vdd vss\n", "pbias vss vdd\n", 1), "expected pbias vdd vss"),
], ids=["no device", "other gate", "no core", "ports swapped"])
def test_open_core_refuses_a_changed_core(netlist, message):
    with pytest.raises(MeasurementError, match=message):
        bias_loop.open_core(netlist)


@pytest.mark.parametrize("netlist, message", [
    (CORE.replace("xmn_kick pbias", "xmn_kick sense"), "found no sg13_lv_nmos from pbias to vss"),
    (CORE.replace("xmn_kick pbias kick", "xmn_kick pbias sense"), "not driven from kick"),
], ids=["no kick", "other gate"])
def test_open_start_up_refuses_a_changed_core(netlist, message):
    with pytest.raises(MeasurementError, match=message):
        bias_loop.open_core(netlist, "startup")


# Extracted cores number their devices and may list a channel's terminals either way round.
EXTRACTED = """* bias_ptat, extracted
.subckt bias_ptat pbias vdd vss
X0 base pbias vdd vdd sg13_lv_pmos w=4u l=1u ng=1
X1 vdd pbias base vdd sg13_lv_pmos w=4u l=1u ng=1
X2 pbias pbias vdd vdd sg13_lv_pmos w=4u l=1u ng=1
X3 vss kick pbias vss sg13_lv_nmos w=1u l=0.5u ng=1
.ends bias_ptat
"""


def test_open_core_opens_every_unit_of_an_extracted_mirror():
    opened = bias_loop.open_core(EXTRACTED).splitlines()
    assert "X0 base gate vdd vdd sg13_lv_pmos w=4u l=1u ng=1" in opened
    assert "X1 base gate vdd vdd sg13_lv_pmos w=4u l=1u ng=1" in opened
    assert "X0_replica replica_drain pbias vdd vdd sg13_lv_pmos w=4u l=1u ng=1" in opened
    assert "X1_replica replica_drain pbias vdd vdd sg13_lv_pmos w=4u l=1u ng=1" in opened
    assert "X2 pbias pbias vdd vdd sg13_lv_pmos w=4u l=1u ng=1" in opened
    assert opened.count("ereplica replica_drain vss base vss 1") == 1


def test_open_start_up_of_an_extracted_core():
    opened = bias_loop.open_core(EXTRACTED, "startup").splitlines()
    assert "X3 pbias gate vss vss sg13_lv_nmos w=1u l=0.5u ng=1" in opened
    assert "X0 base pbias vdd vdd sg13_lv_pmos w=4u l=1u ng=1" in opened
    assert opened[-2:] == ["lbreak kick gate 1e6", ".ends bias_ptat_startup_open"]


GAPS = "core_gap_0000 = 1e-9\ncore_gap_1111 = -2e-9\nstartup_gap_0000 = 3e-9\nstartup_gap_1111 = 1e-9\n"
STARTED = "startup_core_0000 = 7.3e-05\nstartup_core_1111 = 7.3e-05\n" + GAPS


@pytest.mark.parametrize("log, message", [
    ("core_0000 = 7.3e-05\ncore_1111 = 2e-09\n" + STARTED, "core sits in its zero state at code 1111"),
    ("core_0000 = 7.3e-05\n" + STARTED, "no core current at code 1111"),
    ("core_0000 = 7.3e-05\ncore_1111 = 7.3e-05\nstartup_core_0000 = 1e-9\nstartup_core_1111 = 7e-05\n" + GAPS,
     "start-up loop's core sits in its zero state at code 0000"),
    ("core_0000 = 7.3e-05\ncore_1111 = 7.3e-05\nstartup_core_0000 = 7e-05\n" + GAPS,
     "no start-up loop's core current at code 1111"),
    ("core_0000 = 7.3e-05\ncore_1111 = 7.3e-05\n" + STARTED + "Error: no such vector\n", "no such vector"),
    ("core_0000 = 7.3e-05\ncore_1111 = 7.3e-05\n" + STARTED + "Note: Transient op started\n", "transient op"),
    ("core_0000 = 7.3e-05\ncore_1111 = 7.3e-05\n" + STARTED.replace("startup_gap_1111 = 1e-9", "startup_gap_1111 = -1.08"),
     "startup gate sits -1.08e\\+03 mV from its driver at code 1111"),
    ("core_0000 = 7.3e-05\ncore_1111 = 7.3e-05\n" + STARTED.replace("core_gap_0000 = 1e-9\n", ""),
     "no core gate gap at code 0000"),
], ids=["zero state", "missing", "start-up zero state", "start-up missing", "ngspice error", "transient op",
        "open break", "no gap"])
def test_bad_log_fails(log, message):
    with pytest.raises(MeasurementError, match=message):
        bias_loop.check_log(log)


def test_started_log_passes():
    bias_loop.check_log("core_0000 = 7.3e-05\ncore_1111 = 7.4e-05\n" + STARTED)


def write_loop(path, gain):
    return write_wrdata(path, ["frequency", "loop_real", "loop_imag"], [FREQUENCY, gain.real, gain.imag])


def write_loops(folder, core=(0.3, 0.4), startup=(-1e-5, -1e-4)):
    for code, core_gain, startup_gain in zip(("0000", "1111"), core, startup):
        write_loop(folder / f"loop_{code}.txt", single_pole(core_gain, 1e6 * core_gain / 0.2))
        write_loop(folder / f"startup_{code}.txt", single_pole(startup_gain, 1e6))


@pytest.mark.parametrize("core, startup", [((0.3, 0.4), (-1e-5, -1e-4)), ((0.4, 0.3), (-1e-4, -1e-5))],
                         ids=["worse 1111", "worse 0000"])
def test_cli_prints_the_worse_code(tmp_path, capsys, core, startup):
    write_loops(tmp_path, core, startup)
    values = cli_figures(bias_loop.main, ["--data", tmp_path], capsys)
    assert list(values) == ["gain_db", "peak_db", "peak_phase_deg", "margin_db", "bandwidth_hz",
                            "startup_peak_db", "startup_margin_db"]
    assert values["margin_db"] == pytest.approx(-20 * np.log10(0.4), abs=1e-3)
    assert values["bandwidth_hz"] == pytest.approx(2e6, rel=0.01)
    assert values["startup_margin_db"] == pytest.approx(80, abs=1e-3)


def test_cli_fails_without_the_start_up_loop(tmp_path):
    write_loops(tmp_path)
    (tmp_path / "startup_1111.txt").unlink()
    assert "startup_1111.txt: no such file" in cli_error(bias_loop.main, ["--data", tmp_path])


@pytest.mark.parametrize("fault", FILE_FAULTS)
def test_file_faults(tmp_path, file_faults, fault):
    good = write_loop(tmp_path / "good.txt", single_pole(0.3, 1e6))
    broken = file_faults(good)[fault]
    folder = tmp_path / "run"
    folder.mkdir()
    write_loops(folder)
    (folder / "loop_0000.txt").unlink()
    if broken.exists():
        (folder / "loop_0000.txt").write_text(broken.read_text())
    print(f"{fault}: {cli_error(bias_loop.main, ['--data', folder])}")
