# S-parameter figure tests

import numpy as np
import pytest
import skrf

from conftest import CASES, FILE_FAULTS, cli, cli_error, cli_figures, figures, network, write_s2p
from etavolt import sparam

BAND = (26e9, 30e9)
SPAN = (1e9, 60e9)


def figures_of(path, band=BAND, span=SPAN):
    net = sparam.read_network(path)
    values = sparam.band_figures(net, *band)
    values.update(sparam.stability_figures(net, *span))
    return values


def test_ngspice_layout_is_read_with_its_own_numbers():
    net = sparam.read_network(CASES / "lna_sketch.s2p")
    assert net.f.tolist() == [1e9, 26e9, 28e9, 30e9, 60e9]
    assert net.s[3, 1, 0] == pytest.approx(3.5 - 1.5j)
    assert net.s[3, 0, 1] == pytest.approx(0.01 - 0.01j)
    assert net.z0[0, 0] == 50

    values = figures_of(CASES / "lna_sketch.s2p")
    assert values["s21_min_db"] == pytest.approx(10.0, abs=1e-9)
    assert values["s11_max_db"] == pytest.approx(10 * np.log10(0.25 ** 2 + 0.1 ** 2))
    assert values["s22_max_db"] == pytest.approx(10 * np.log10(0.35 ** 2 + 0.05 ** 2))
    assert values["k_min"] == pytest.approx(np.min(net.stability))
    s11, s21, s12, s22 = 0.8 - 0.1j, 0.1 + 0.2j, 0.001, 0.7 + 0.1j
    assert values["delta_max"] == pytest.approx(abs(s11 * s22 - s12 * s21))


@pytest.mark.parametrize("loss_db", [3.0, 10.0])
def test_matched_attenuator(tmp_path, loss_db):
    frequency = np.linspace(1e9, 60e9, 60)
    s21 = 10 ** (-loss_db / 20)
    path = write_s2p(tmp_path / "pad.s2p", frequency, network(0, s21, s21, 0, len(frequency)))

    values = figures_of(path)
    assert values["s21_min_db"] == pytest.approx(-loss_db, abs=1e-5)
    assert values["k_min"] == pytest.approx((1 + s21 ** 4) / (2 * s21 ** 2), rel=1e-6)
    assert values["delta_max"] == pytest.approx(s21 ** 2, rel=1e-6)
    assert values["s11_max_db"] == sparam.FLOOR_DB


def test_k_agrees_with_scikit_rf():
    rng = np.random.default_rng(3)
    s = 0.4 * (rng.normal(size=(40, 2, 2)) + 1j * rng.normal(size=(40, 2, 2)))
    net = skrf.Network(frequency=skrf.Frequency.from_f(np.linspace(1e9, 60e9, 40), unit="hz"), s=s)
    assert sparam.rollett_k(net.s) == pytest.approx(net.stability, rel=1e-12)


def test_ports_are_not_swapped(tmp_path):
    frequency = np.linspace(20e9, 36e9, 17)
    path = write_s2p(tmp_path / "amp.s2p", frequency,
                     network(0.1, 4.0, 0.01j, -0.3, len(frequency)))

    values = sparam.band_figures(sparam.read_network(path), *BAND)
    assert values["s11_max_db"] == pytest.approx(-20.0, abs=1e-6)
    assert values["s22_max_db"] == pytest.approx(20 * np.log10(0.3), abs=1e-6)
    assert values["s21_min_db"] == pytest.approx(20 * np.log10(4.0), abs=1e-6)


@pytest.mark.parametrize("order", ["worst first", "worst last"])
def test_worst_is_picked_in_either_order(tmp_path, order):
    frequency = np.linspace(1e9, 60e9, 60)
    ramp = np.linspace(0, 1, len(frequency))
    if order == "worst last":
        ramp = ramp[::-1]
    in_band = (frequency >= BAND[0]) & (frequency <= BAND[1])
    s21 = 5.0 - 2.0 * ramp * in_band
    s11 = 0.05 + 0.2 * ramp
    s12 = 0.01 + 0.04 * ramp
    path = write_s2p(tmp_path / "ramp.s2p", frequency, network(s11, s21, s12, 0.1, len(frequency)))

    values = figures_of(path)
    s = network(s11, s21, s12, 0.1, len(frequency))
    k = (1 - abs(s11) ** 2 - 0.01 + abs(s11 * 0.1 - s12 * s21) ** 2) / (2 * abs(s12 * s21))
    assert values["s21_min_db"] == pytest.approx(20 * np.log10(np.min(s21[in_band])), abs=1e-5)
    assert values["s11_max_db"] == pytest.approx(20 * np.log10(np.max(s11[in_band])), abs=1e-5)
    assert values["k_min"] == pytest.approx(np.min(k), rel=1e-5)
    assert values["delta_max"] == pytest.approx(np.max(abs(sparam.determinant(s))), rel=1e-5)


def test_minimum_on_edge_sample(tmp_path):
    frequency = np.arange(26e9, 30.01e9, 0.5e9)
    s21 = 2.0 + (frequency - 26e9) / 1e9
    path = write_s2p(tmp_path / "edge.s2p", frequency, network(0.1, s21, 0.01, 0.1, len(frequency)))
    values = sparam.band_figures(sparam.read_network(path), *BAND)
    assert values["s21_min_db"] == pytest.approx(20 * np.log10(2.0), abs=1e-6)


def test_minimum_between_samples_at_edge_is_interpolated(tmp_path):
    frequency = np.arange(25e9, 31.01e9, 2e9)
    s21 = (frequency - 20e9) / 1e9
    path = write_s2p(tmp_path / "off_grid.s2p", frequency, network(0.1, s21, 0.01, 0.1, len(frequency)))
    values = sparam.band_figures(sparam.read_network(path), *BAND)
    assert values["s21_min_db"] == pytest.approx(20 * np.log10(6.0), abs=1e-6)


def test_unilateral_point_never_sets_k(tmp_path):
    frequency = np.linspace(1e9, 60e9, 5)
    s12 = np.array([0.01, 0.0, 0.02, 0.01, 0.01])
    path = write_s2p(tmp_path / "unilateral.s2p", frequency, network(0.2, 3.0, s12, 0.2, 5))
    k = (1 - 0.08 + abs(0.04 - 0.02 * 3.0) ** 2) / (2 * 0.02 * 3.0)
    assert figures_of(path)["k_min"] == pytest.approx(k, rel=1e-6)


def test_unilateral_everywhere_is_an_error(tmp_path):
    frequency = np.linspace(1e9, 60e9, 5)
    path = write_s2p(tmp_path / "unilateral.s2p", frequency, network(0.2, 3.0, 0, 0.2, 5))
    with pytest.raises(sparam.MeasurementError, match="unbounded"):
        figures_of(path)


def test_band_edge_tolerance(tmp_path):
    frequency = np.arange(26e9, 30.01e9, 0.5e9)
    nearly = write_s2p(tmp_path / "nearly.s2p", frequency + 1e3, network(0.1, 3, 0.01, 0.1, 9))
    sparam.band_figures(sparam.read_network(nearly), *BAND)

    short = write_s2p(tmp_path / "short.s2p", frequency + 0.1e9, network(0.1, 3, 0.01, 0.1, 9))
    with pytest.raises(sparam.MeasurementError, match="not covered"):
        sparam.band_figures(sparam.read_network(short), *BAND)


def test_cli_prints_figures():
    result = cli("sparam", CASES / "lna_sketch.s2p")
    assert result.returncode == 0, result.stderr
    assert list(figures(result.stdout)) == ["s21_min_db", "s11_max_db", "s22_max_db", "k_min", "delta_max"]


def test_cli_rejects_uncovered_range():
    result = cli("sparam", CASES / "lna_sketch.s2p", "--stability", "0.5e9", "60e9")
    assert result.returncode != 0
    assert result.stderr.strip().splitlines()[-1].startswith("error: stability range")
    assert result.stdout == ""


@pytest.mark.parametrize("fault", FILE_FAULTS)
def test_file_faults(tmp_path, fault):
    good = (CASES / "lna_sketch.s2p").read_text()
    lines = good.splitlines()
    path = tmp_path / "fault.s2p"
    if fault == "empty":
        path.write_text("")
    elif fault == "header only":
        path.write_text("\n".join(lines[:5]) + "\n")
    elif fault == "garbled":
        path.write_text(good.replace("4.000000e+00", "4.0000O0e+00"))
    elif fault == "truncated":
        path.write_text(good[: len(good) - 60])
    elif fault == "nan":
        path.write_text(good.replace("4.000000e+00", "nan"))
    elif fault == "cut in last number":
        path.write_text(good.rstrip()[:-1])
    print(f"{fault}: {cli_error(sparam.main, [path])}")


def test_missing_file_through_subprocess(tmp_path):
    result = cli("sparam", tmp_path / "absent.s2p")
    assert result.returncode != 0
    assert result.stderr.strip() == f"error: {tmp_path / 'absent.s2p'}: no such file"


def test_main_prints_in_process(capsys):
    values = cli_figures(sparam.main, [CASES / "lna_sketch.s2p"], capsys)
    assert values["s21_min_db"] == pytest.approx(10.0)


def test_fine_sweep_sees_a_one_point_dip(tmp_path):
    frequency = np.linspace(1e9, 60e9, 1181)
    in_band = (frequency > 26e9) & (frequency < 30e9)
    assert np.count_nonzero(in_band) == 79
    s21 = np.full(len(frequency), 5.0)
    s12 = np.full(len(frequency), 0.01)
    s21[np.argmin(abs(frequency - 27.35e9))] = 2.5
    s12[np.argmin(abs(frequency - 59.95e9))] = 0.08
    path = write_s2p(tmp_path / "fine.s2p", frequency, network(0.1, s21, s12, 0.2, len(frequency)))

    values = figures_of(path)
    print(f"fine sweep: s21_min_db {values['s21_min_db']:.3f}, k_min {values['k_min']:.3f}")
    assert values["s21_min_db"] == pytest.approx(20 * np.log10(2.5), abs=1e-5)
    k = (1 - 0.01 - 0.04 + abs(0.02 - 0.08 * 5.0) ** 2) / (2 * 0.08 * 5.0)
    assert values["k_min"] == pytest.approx(k, rel=1e-5)
