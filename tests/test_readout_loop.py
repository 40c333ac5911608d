# ============================================================================
# test_readout_loop.py  Known answers for the readout loop figures
# ============================================================================
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

PHASES = ("readout_track", "readout_transfer")
DOMINANT_POLE = 100.0      # Hz
LOOP_GAIN = 1e4            # loaded loop gain at DC


# ----------------------------------------------------------------------------
# Synthetic Tian runs
# ----------------------------------------------------------------------------
def amplifier(frequency, second_pole, sign=1.0):
    """Open-loop gain whose loaded loop gain, with rin equal to ro at the
    break, is half of it."""
    s = 1j * frequency
    return sign * 2 * LOOP_GAIN / ((1 + s / DOMINANT_POLE) * (1 + s / second_pole))


def write_columns(path, frequency, columns):
    names = ["frequency"]
    data = [frequency]
    for name, value in columns.items():
        names += [name, name]
        data += [np.real(value), np.imag(value)]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in np.column_stack(data):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def write_phase(folder, phase, second_pole, sign=1.0):
    """Voltage and current runs of an amplifier -A from b to a, with equal
    output resistance at a and input resistance at b, so that both runs
    count and the loop gain is A / 2."""
    frequency = np.logspace(1, 9, 161)
    gain = amplifier(frequency, second_pole, sign)
    ratio = 1.0
    vb = 1 / (1 + gain + ratio)
    va = vb - 1
    probe_i = (1 + gain) / (1 + 1 + gain)
    tag = measure.PHASE_TAGS[phase]
    write_columns(os.path.join(folder, f"loop_{tag}_v.dat"), frequency, {"probe_a": va, "probe_b": vb})
    write_columns(os.path.join(folder, f"loop_{tag}_i.dat"), frequency, {"probe_i": probe_i})


def write_log(folder, outputs, supply=1.8):
    lines = [f"supply_v = {supply}"]
    lines += [f"out_{phase}_v = {level}" for phase, level in zip(PHASES, outputs)]
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def readout_folder(tmp_path, second_poles, outputs=(0.45, 0.45), sign=1.0):
    for phase, second_pole in zip(PHASES, second_poles):
        write_phase(str(tmp_path), phase, second_pole, sign)
    write_log(str(tmp_path), outputs)
    return str(tmp_path)


def expected(second_pole):
    """Unity crossing and phase margin of LOOP_GAIN over the two poles."""
    def magnitude(frequency):
        return LOOP_GAIN / math.hypot(1, frequency / DOMINANT_POLE) / math.hypot(1, frequency / second_pole)
    low, high = DOMINANT_POLE, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    crossing = math.sqrt(low * high)
    margin = 180 - math.degrees(math.atan(crossing / DOMINANT_POLE) + math.atan(crossing / second_pole))
    return margin, crossing


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_known_margin_and_crossing(tmp_path):
    folder = readout_folder(tmp_path, (1e6, 3e6))
    result = measure.readout_loop(folder)
    margin, crossing = expected(1e6)
    # about 51.8 degrees at 0.79 MHz; reading A in place of A / 2 gives
    # about 38 degrees at 1.3 MHz
    assert result["pm_readout_track_deg"] == pytest.approx(margin, abs=0.3)
    assert result["ugf_readout_track_mhz"] == pytest.approx(crossing / 1e6, rel=0.01)
    margin, crossing = expected(3e6)
    assert result["pm_readout_transfer_deg"] == pytest.approx(margin, abs=0.3)
    assert result["ugf_readout_transfer_mhz"] == pytest.approx(crossing / 1e6, rel=0.01)


def test_positive_feedback_refused(tmp_path):
    folder = readout_folder(tmp_path, (1e6, 3e6), sign=-1.0)
    with pytest.raises(measure.MeasureError):
        measure.readout_loop(folder)


@pytest.mark.parametrize("poles", [(1e6, 3e6), (3e6, 1e6)])
def test_worst_phase_either_order(tmp_path, poles):
    result = measure.readout_loop(readout_folder(tmp_path, poles))
    assert result["phase_margin_deg"] == pytest.approx(expected(1e6)[0], abs=0.3)
    assert result["phase_margin_deg"] == min(result["pm_readout_track_deg"], result["pm_readout_transfer_deg"])
    assert max(result["pm_readout_track_deg"], result["pm_readout_transfer_deg"]) == pytest.approx(
        expected(3e6)[0], abs=0.3)


def test_command_line_prints_margin(tmp_path, capsys):
    folder = readout_folder(tmp_path, (1e6, 3e6))
    assert measure.main(["readout_loop", folder]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["phase_margin_deg"]) == pytest.approx(expected(1e6)[0], abs=0.3)


# ----------------------------------------------------------------------------
# Refused runs
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("outputs", [(0.25, 0.45), (0.45, 0.25), (1.5, 0.45), (0.45, 1.5)])
def test_output_out_of_range_refused(tmp_path, outputs):
    folder = readout_folder(tmp_path, (1e6, 3e6), outputs)
    with pytest.raises(measure.MeasureError, match="outside its range"):
        measure.readout_loop(folder)


@pytest.mark.parametrize("name", ["loop_rk_v.dat", "loop_rt_i.dat", "run.log"])
def test_missing_file_fails(tmp_path, name):
    folder = readout_folder(tmp_path, (1e6, 3e6))
    os.remove(os.path.join(folder, name))
    with pytest.raises(measure.MeasureError):
        measure.readout_loop(folder)
    assert measure.main(["readout_loop", folder]) == 1


def test_garbled_file_fails(tmp_path):
    folder = readout_folder(tmp_path, (1e6, 3e6))
    path = os.path.join(folder, "loop_rt_v.dat")
    with open(path, "a") as handle:
        handle.write("1.0e9 nan? 0 0 0\n")
    with pytest.raises(measure.MeasureError):
        measure.readout_loop(folder)


def test_missing_output_figure_fails(tmp_path):
    folder = readout_folder(tmp_path, (1e6, 3e6))
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write("supply_v = 1.8\nout_readout_track_v = 0.45\n")
    with pytest.raises(measure.MeasureError, match="out_readout_transfer_v"):
        measure.readout_loop(folder)
