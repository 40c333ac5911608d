# ============================================================================
# test_channel_model.py  Known answers of the real-number channel model
# ============================================================================
import math
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
CASES = os.path.join(ROOT, "tests", "cases", "model")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402
import model  # noqa: E402

FULL_SCALE = 10e-9


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} not found on PATH")
    return path


@pytest.fixture(scope="module")
def images(tmp_path_factory):
    """The transfer and wake-up testbenches, compiled once."""
    folder = tmp_path_factory.mktemp("model")
    built = {}
    for bench in ("transfer_tb", "wakeup_tb"):
        image = str(folder / f"{bench}.vvp")
        result = subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-o", image, "-c", "rtl/sequencer.f",
                                 "model/channel_model.sv", f"model/{bench}.sv"],
                                cwd=ROOT, capture_output=True, text=True)
        assert result.returncode == 0, result.stderr
        assert result.stderr.strip() == "", f"iverilog warnings:\n{result.stderr}"
        built[bench] = image
    return built


def run(image, parameters=None, *arguments):
    command = [tool("vvp"), "-n", image, *arguments]
    if parameters is not None:
        command.append(f"+channel_parameters={parameters}")
    result = subprocess.run(command, capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def held(images, parameters=None, levels=2, dark=0.0):
    code, output = run(images["transfer_tb"], parameters, f"+levels={levels}", f"+dark={dark:g}")
    assert code == 0, output
    return model.read_held(output)


# ----------------------------------------------------------------------------
# Design values
# ----------------------------------------------------------------------------
def test_design_values_hold_fifty_megaohm(images):
    rows = held(images)
    assert [row[1] for row in rows] == [0.0, FULL_SCALE]
    assert rows[0][2] == pytest.approx(0.0, abs=1e-12)
    assert rows[1][2] == pytest.approx(0.5, rel=1e-9)
    for _, _, output, expected in rows:
        assert output == pytest.approx(expected, abs=1e-12)


def test_dark_current_is_integrated(images):
    rows = held(images, dark=1e-9)
    assert rows[0][2] == pytest.approx(0.05, rel=1e-9)
    assert rows[1][2] == pytest.approx(0.55, rel=1e-9)


# ----------------------------------------------------------------------------
# Stage tables
# ----------------------------------------------------------------------------
def test_bowed_readout_gives_its_endpoint_nonlinearity(images):
    rows = held(images, os.path.join(CASES, "bowed.txt"), levels=5)
    currents = [row[1] for row in rows]
    outputs = [row[2] for row in rows]
    assert currents[2] == pytest.approx(FULL_SCALE / 2)

    # 2 mV above a 0.5 V endpoint line at mid-scale
    assert outputs[2] == pytest.approx(0.252, abs=1e-9)
    slope, inl = measure.endpoint_line(currents, outputs)
    assert slope == pytest.approx(50e6, rel=1e-9)
    assert inl == pytest.approx(100 * 0.002 / 0.5, rel=1e-6)


def test_interpolation_between_levels(images):
    # 2.5 nA lands on a level, 3.75 nA halfway up the segment that rises to
    # the 2 mV bump, so it carries 1 mV
    rows = held(images, os.path.join(CASES, "bowed.txt"), levels=5)
    assert rows[1][2] == pytest.approx(0.125, abs=1e-9)
    code, output = run(images["transfer_tb"], os.path.join(CASES, "bowed.txt"), "+levels=2",
                       "+full_scale=3.75e-9")
    assert code == 0, output
    assert model.read_held(output)[1][2] == pytest.approx(0.1875 + 0.001, abs=1e-9)


@pytest.mark.parametrize("case", ["swapped_level", "missing_level", "garbled_number", "missing_scalar",
                                  "no_such_file"])
def test_faulty_parameter_file_stops_the_model(images, case):
    code, output = run(images["transfer_tb"], os.path.join(CASES, f"{case}.txt"))
    assert code != 0, output
    assert "FATAL" in output
    assert "held" not in output


# ----------------------------------------------------------------------------
# Wake term
# ----------------------------------------------------------------------------
def test_first_frame_after_wake_carries_the_wake_term(images):
    code, output = run(images["wakeup_tb"], os.path.join(CASES, "wake.txt"), "+cycles=3")
    assert code == 0, output
    rows = model.read_wakes(output)
    assert len(rows) == 3
    settled = 1 - math.exp(-0.5)
    for start, first, third in rows:
        assert start == pytest.approx(4e-6, abs=1e-12)
        assert third == pytest.approx(0.5, rel=1e-9)
        assert first / third == pytest.approx(settled, rel=1e-6)


def test_no_wake_term_with_design_values(images):
    code, output = run(images["wakeup_tb"], None, "+cycles=2")
    assert code == 0, output
    for _, first, third in model.read_wakes(output):
        assert first == pytest.approx(third, abs=1e-12)
