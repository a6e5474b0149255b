# Model record tests

import numpy as np
import pytest

from etavolt import model_records
from etavolt.cli import MeasurementError


def compression_rows(levels, knee):
    rows = []
    for level in levels:
        compression = max(0.0, (level - knee) * 0.5)
        rows.append({"pin_dbm": level, "pout_dbm": level + 16.0 - compression})
    return rows


def test_input_1db_known_answer():
    rows = compression_rows(np.arange(-50.0, 0.1, 0.5), -20.0)
    assert model_records.input_1db(rows) == pytest.approx(-18.0, abs=1e-9)


def test_input_1db_moves_with_the_knee():
    rows = compression_rows(np.arange(-50.0, 0.1, 0.5), -30.0)
    assert model_records.input_1db(rows) == pytest.approx(-28.0, abs=1e-9)


def test_input_1db_beyond_the_sweep_is_none():
    rows = compression_rows(np.arange(-50.0, -20.0, 0.5), -20.0)
    assert model_records.input_1db(rows) is None


def test_input_1db_of_a_single_power_fails():
    with pytest.raises(MeasurementError, match="two powers"):
        model_records.input_1db(compression_rows([-50.0], -20.0))


def test_corner_from_the_parameter_file_name():
    assert model_records.corner_of("build/x/etavolt_lna_slow_hot.svh") == "slow_hot"
    with pytest.raises(MeasurementError, match="etavolt_lna_CORNER"):
        model_records.corner_of("params.svh")


def test_records_are_written(tmp_path):
    model_records.main([str(tmp_path)])
    band = (tmp_path / "model_band_tt.csv").read_text().splitlines()
    assert band[0] == "freq_ghz,s21_db,s21_re,s21_im,s11_db,s22_db,nf_db"
    assert len(band) == 1 + len(model_records.FREQUENCY_HZ)
    codes = (tmp_path / "model_ic1_code_tt.csv").read_text().splitlines()
    currents = [float(line.split(",")[1]) for line in codes[1:]]
    assert len(currents) == 16 and all(b > a for a, b in zip(currents, currents[1:]))
    for name in ("compression", "ic1_temperature"):
        assert (tmp_path / f"model_{name}_tt.csv").is_file()
    assert (tmp_path / "model_sources.csv").read_text().startswith("corner,code,")
