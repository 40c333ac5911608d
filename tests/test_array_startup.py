# ============================================================================
# test_array_startup.py  Known answers for the sink row's start-up figure
# ============================================================================
import os
import shutil
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "array_startup")
US = 1e-6

# timelines of benches/array_startup.spice, as its run log gives them
TIMELINES = {
    "short": {"ramp_end": 2 * US, "wake": 28 * US, "stop": 36 * US},
    "long": {"ramp_end": 101 * US, "wake": 127 * US, "stop": 135 * US},
}
LOADS = [f"i(Vmeas_int{channel})" for channel in range(16)] + \
        [f"i(Vmeas_readout{channel})" for channel in range(16)]
REFERENCES = {"i(Vmeas_ref_int)": 1.95e-6, "i(Vmeas_ref_readout)": 2.05e-6}
RAMP_TAU = 5 * US
WAKE_TAU = 0.5 * US


# ----------------------------------------------------------------------------
# Synthetic runs
# ----------------------------------------------------------------------------
def settled_current(index):
    """Every load settles at its own level, 1.936 to 2.060 uA."""
    return 2e-6 * (1 + 0.002 * (index - 16))


def load_current(time, timeline, settled, ramp_error, wake_error):
    """Off until the supply ramp ends and while powered down, otherwise an
    error decaying from each event that is ramp_error or wake_error percent
    at its check instant, so a read at another instant gives another
    answer."""
    ramp_check = timeline["ramp_end"] + 20 * US
    wake_check = timeline["wake"] + 2 * US
    sleep = timeline["ramp_end"] + 21 * US
    current = np.zeros_like(time)
    running = (time >= timeline["ramp_end"]) & (time < sleep)
    current[running] = settled * (1 + ramp_error / 100 * np.exp(-(time[running] - ramp_check) / RAMP_TAU))
    awake = time >= timeline["wake"]
    current[awake] = settled * (1 + wake_error / 100 * np.exp(-(time[awake] - wake_check) / WAKE_TAU))
    return current


def write_run(folder, errors=None, stuck=(), drop=(), log_lines=None):
    """Both files of one bench run and its log. errors maps (ramp, check,
    load name) to a percentage; loads in stuck sit at 7 pA throughout."""
    errors = errors or {}
    for ramp, timeline in TIMELINES.items():
        events = [timeline[name] for name in ("ramp_end", "wake")]
        checks = [timeline["ramp_end"] + 20 * US, timeline["wake"] + 2 * US]
        fine = np.concatenate([instant + np.arange(-0.5, 0.5, 0.01) * US for instant in events + checks])
        time = np.unique(np.concatenate([np.arange(0.0, timeline["stop"], 0.1 * US), fine,
                                         [timeline["stop"]]]))
        time = time[(time >= 0) & (time <= timeline["stop"])]
        columns = {"time": time}
        for index, name in enumerate(LOADS):
            if name in stuck:
                columns[name] = np.full_like(time, 7e-12)
                continue
            columns[name] = load_current(time, timeline, settled_current(index),
                                         errors.get((ramp, "ramp", name), 0.0),
                                         errors.get((ramp, "wake", name), 0.0))
        for name, value in REFERENCES.items():
            columns[name] = np.where(time >= timeline["ramp_end"], value, 0.0)
        names = [name for name in columns if name not in drop]
        np.savetxt(folder / f"array_startup_{ramp}.dat", np.column_stack([columns[name] for name in names]),
                   fmt="%.12e", header=" ".join(names), comments="")

    with open(os.path.join(CASES, "run.log")) as handle:
        lines = handle.read().splitlines()
    for old, new in (log_lines or {}).items():
        lines = [new if line.startswith(old) else line for line in lines]
    (folder / "run.log").write_text("\n".join(line for line in lines if line) + "\n")


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_known_answer(tmp_path):
    write_run(tmp_path, {("short", "ramp", "i(Vmeas_readout3)"): -0.6,
                         ("long", "wake", "i(Vmeas_int11)"): 0.8})
    results = measure.array_startup(str(tmp_path))
    assert results["settle_error_pct"] == pytest.approx(0.8, rel=1e-3)
    assert results["ramp_error_short_pct"] == pytest.approx(0.6, rel=1e-3)
    assert results["wake_error_long_pct"] == pytest.approx(0.8, rel=1e-3)
    assert results["wake_error_short_pct"] == pytest.approx(0.0, abs=1e-3)
    assert results["ramp_error_long_pct"] == pytest.approx(0.0, abs=1e-3)
    assert results["ramp_check_short_us"] == pytest.approx(22)
    assert results["wake_check_short_us"] == pytest.approx(30)
    assert results["ramp_check_long_us"] == pytest.approx(121)
    assert results["wake_check_long_us"] == pytest.approx(129)
    assert results["ibias_min_ua"] == pytest.approx(1.936, rel=1e-6)
    assert results["ibias_max_ua"] == pytest.approx(2.060, rel=1e-6)
    assert results["bias_output_ua"] == pytest.approx(2.0, rel=1e-6)


@pytest.mark.parametrize("first, second", [
    (("short", "wake", "i(Vmeas_int4)"), ("long", "wake", "i(Vmeas_int4)")),
    (("long", "ramp", "i(Vmeas_int2)"), ("long", "ramp", "i(Vmeas_readout14)")),
    (("short", "ramp", "i(Vmeas_readout0)"), ("short", "wake", "i(Vmeas_readout0)")),
], ids=["ramps", "loads", "checks"])
def test_worst_is_picked_in_either_order(tmp_path, first, second):
    for name, (larger, smaller) in (("a", (first, second)), ("b", (second, first))):
        folder = tmp_path / name
        folder.mkdir()
        write_run(folder, {larger: -0.9, smaller: 0.4})
        assert measure.array_startup(str(folder))["settle_error_pct"] == pytest.approx(0.9, rel=1e-3)


@pytest.mark.parametrize("load", ["i(Vmeas_int0)", "i(Vmeas_int15)", "i(Vmeas_readout0)", "i(Vmeas_readout15)"])
def test_load_that_never_starts_scores_full_error(tmp_path, load):
    write_run(tmp_path, stuck=(load,))
    results = measure.array_startup(str(tmp_path))
    assert results["settle_error_pct"] == 100.0
    assert results["wake_error_long_pct"] == 100.0
    assert results["ibias_min_ua"] == pytest.approx(7e-6)


def test_command_line_prints_the_figure(tmp_path, capsys):
    write_run(tmp_path, {("short", "wake", "i(Vmeas_int0)"): 0.25})
    assert "array_startup" in measure.BENCHES
    assert measure.main(["array_startup", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["settle_error_pct"]) == pytest.approx(0.25, rel=1e-3)


# ----------------------------------------------------------------------------
# Broken runs
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("drop", ["i(Vmeas_readout15)", "i(Vmeas_int0)", "i(Vmeas_ref_readout)"])
def test_missing_column_fails(tmp_path, drop):
    write_run(tmp_path, drop=(drop,))
    with pytest.raises(measure.MeasureError):
        measure.array_startup(str(tmp_path))


@pytest.mark.parametrize("name", ["array_startup_short.dat", "array_startup_long.dat", "run.log"])
def test_missing_file_fails(tmp_path, name):
    write_run(tmp_path)
    os.remove(tmp_path / name)
    with pytest.raises(measure.MeasureError):
        measure.array_startup(str(tmp_path))


@pytest.mark.parametrize("name", ["array_startup_short.dat", "array_startup_long.dat"])
def test_garbled_file_fails(tmp_path, name):
    write_run(tmp_path)
    shutil.copy(os.path.join(CASES, "garbled.dat"), tmp_path / name)
    with pytest.raises(measure.MeasureError):
        measure.array_startup(str(tmp_path))


@pytest.mark.parametrize("old, new", [
    ("wake_long_us", ""),
    ("ramp_end_short_us", ""),
    ("wake_short_us", "wake_short_us = nan"),
    ("wake_short_us", "wake_short_us = 21"),
    ("wake_long_us", "wake_long_us = 134"),
], ids=["no_wake", "no_ramp", "garbled_wake", "wake_before_check", "wake_check_settled"])
def test_missing_or_wrong_times_fail(tmp_path, old, new):
    write_run(tmp_path, log_lines={old: new})
    with pytest.raises(measure.MeasureError):
        measure.array_startup(str(tmp_path))


def test_swapped_files_fail(tmp_path):
    write_run(tmp_path)
    os.rename(tmp_path / "array_startup_short.dat", tmp_path / "short.dat")
    os.rename(tmp_path / "array_startup_long.dat", tmp_path / "array_startup_short.dat")
    os.rename(tmp_path / "short.dat", tmp_path / "array_startup_long.dat")
    with pytest.raises(measure.MeasureError):
        measure.array_startup(str(tmp_path))
