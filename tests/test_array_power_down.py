# ============================================================================
# test_array_power_down.py  Known answers for the array's power-down figure
# ============================================================================
import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "array_power_down")


def measured(tmp_path, case):
    shutil.copy(os.path.join(CASES, case), tmp_path / "array_power_down.dat")
    return measure.array_power_down(str(tmp_path))


# ----------------------------------------------------------------------------
# Known answer
# ----------------------------------------------------------------------------
# The case draws 300 nA until 2.5 us, 84 nA over the first half of the
# window and 85 nA over the second, in 50 ns samples, with i(vdd) negative
# as ngspice writes a sourcing supply. The mean is 42 + 4.225 + 38.25 nA.
def test_mean_over_the_window(tmp_path):
    results = measured(tmp_path, "settled.dat")
    assert results["idd_pd_na"] == pytest.approx(84.475, rel=1e-4)


def test_drift_is_the_second_half_less_the_first(tmp_path):
    results = measured(tmp_path, "settled.dat")
    assert results["idd_pd_drift_pct"] == pytest.approx(100 * 0.95 / 84.475, rel=1e-3)


def test_command_line_prints_the_figure(tmp_path, capsys):
    shutil.copy(os.path.join(CASES, "settled.dat"), tmp_path / "array_power_down.dat")
    assert measure.main(["array_power_down", str(tmp_path)]) == 0
    assert "idd_pd_na = 84.475" in capsys.readouterr().out


# ----------------------------------------------------------------------------
# Refused runs
# ----------------------------------------------------------------------------
def test_refuses_run_rising(tmp_path):
    with pytest.raises(measure.MeasureError, match="run rose"):
        measured(tmp_path, "run_rose.dat")


def test_refuses_power_down_falling(tmp_path):
    with pytest.raises(measure.MeasureError, match="^power_down fell"):
        measured(tmp_path, "power_down_fell.dat")


def test_refuses_far_column_released(tmp_path):
    with pytest.raises(measure.MeasureError, match="xarray.power_down15 fell"):
        measured(tmp_path, "far_line_fell.dat")


def test_refuses_open_input_gate(tmp_path):
    with pytest.raises(measure.MeasureError, match="input gate is open"):
        measured(tmp_path, "gate_open.dat")


def test_refuses_unsettled_window(tmp_path):
    # 84 nA then 100 nA, 17% of the mean apart
    with pytest.raises(measure.MeasureError, match="not settled"):
        measured(tmp_path, "unsettled.dat")


def test_refused_run_prints_no_figure(tmp_path, capsys):
    shutil.copy(os.path.join(CASES, "power_down_fell.dat"), tmp_path / "array_power_down.dat")
    assert measure.main(["array_power_down", str(tmp_path)]) == 1
    assert "idd_pd_na" not in capsys.readouterr().out


# ----------------------------------------------------------------------------
# Broken inputs
# ----------------------------------------------------------------------------
def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing file"):
        measure.array_power_down(str(tmp_path))


def test_missing_current_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="i\\(vdd\\) missing"):
        measured(tmp_path, "missing_current.dat")


def test_garbled_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="not a number"):
        measured(tmp_path, "garbled.dat")


def test_short_run_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="before 3.5 us"):
        measured(tmp_path, "short.dat")
