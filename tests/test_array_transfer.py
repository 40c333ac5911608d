# ============================================================================
# test_array_transfer.py  Known answers for the array's transfer figures
# ============================================================================
import os
import shutil
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
from test_measure import write_table  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 1.8
US = 1e-6
NS = 1e-9
RELEASE = 5 * US
VREF = 0.45


# ----------------------------------------------------------------------------
# Synthetic array runs
# ----------------------------------------------------------------------------
def ramp_line(time, edges, start_high, edge):
    """A logic line toggling at the given instants with linear ramps whose
    10 to 90% time is edge."""
    full = edge / 0.8
    before = VDD if start_high else 0.0
    level = np.full_like(time, before)
    for instant in edges:
        after = VDD - before
        ramp = np.clip((time - instant) / full, 0.0, 1.0)
        level = np.where(time >= instant, before + (after - before) * ramp, level)
        before = after
    return level


def array_run(held, in_offsets=None, supply=(500e-6, 600e-6), edges_ns=None, frames=4):
    """Frames start 4 us after the release and 64 us apart. out_c - vref
    takes held[k][c] from cycle 60 of frame k. The supply draws supply[1]
    over frame 3 (index 2) and supply[0] elsewhere."""
    edges_ns = edges_ns or {}
    starts = [RELEASE + 4 * US + 64 * US * k for k in range(frames)]
    stop = starts[-1] + 0.5 * US
    coarse = np.arange(0.0, stop, 50 * NS)
    fine_at = [RELEASE] + starts + [start + 51 * US for start in starts] \
        + [start + cycle * US for start in starts for cycle in (50, 60, 61)]
    fine = np.concatenate([instant + np.arange(-2, 30, 0.1) * NS for instant in fine_at])
    time = np.unique(np.concatenate([coarse, fine[(fine > 0) & (fine < stop)], [stop]]))

    resets = []
    for start in starts:
        resets += [start, start + 51 * US]
    zeros = []
    for start in starts:
        zeros += [start + 50 * US, start + 61 * US]
    samples = []
    for start in starts:
        samples += [start + 51 * US, start + 60 * US]

    def edge(line):
        return edges_ns.get(line, 2.0) * NS

    vref = np.full_like(time, VREF)
    columns = {
        "time": time,
        "v(vref)": vref,
        "v(power_down)": ramp_line(time, [RELEASE], True, 2 * NS),
        "v(xarray.power_down15)": ramp_line(time, [RELEASE + 1 * NS], True, edge("power_down")),
        "v(xarray.reset_integrator15)": ramp_line(time, resets, True, edge("reset_integrator")),
        "v(xarray.zero15)": ramp_line(time, zeros, True, edge("zero")),
        "v(xarray.sample15)": ramp_line(time, samples, False, edge("sample")),
    }
    in_offsets = in_offsets if in_offsets is not None else [0.0] * 16
    for channel in range(16):
        out = np.full_like(time, VREF)
        for k, start in enumerate(starts[:len(held)]):
            out = np.where(time >= start + 60 * US, VREF + held[k][channel], out)
        columns[f"v(out{channel})"] = out
        columns[f"v(in{channel})"] = vref + in_offsets[channel]
    frame3 = (time >= starts[2]) & (time < starts[3]) if frames >= 4 else np.zeros_like(time, bool)
    columns["i(vdd)"] = -np.where(frame3, supply[1], supply[0])
    return columns


GAINS = [50e6 + 0.1e6 * k for k in range(15)]      # ohm, the other 15


def frames_for(victim_levels, zeros_pct=None, gains=GAINS, victim=7):
    """held[frame][channel] for frames 1 to 3."""
    zeros_pct = zeros_pct or [0.01 * k for k in range(15)]
    others = [channel for channel in range(16) if channel != victim]
    held = [[0.0] * 16 for _ in range(3)]
    for frame in range(3):
        held[frame][victim] = victim_levels[frame]
    for index, channel in enumerate(others):
        zero = zeros_pct[index] / 100 * 0.5
        held[0][channel] = zero
        held[1][channel] = zero
        held[2][channel] = zero + gains[index] * 10e-9
    return held


def run(tmp_path, columns):
    write_table(tmp_path / "array_frames.dat", columns)
    return measure.array_transfer(str(tmp_path))


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_array_known_answer(tmp_path):
    held = frames_for([0.4915, 0.49, 0.49 + 0.0002])
    offsets = [0.001 * (k % 4) for k in range(16)]
    result = run(tmp_path, array_run(held, in_offsets=offsets, edges_ns={"zero": 4.0}))
    assert result["crosstalk_pct"] == pytest.approx(0.04, rel=1e-3)
    assert result["crosstalk_shift_pct"] == pytest.approx(0.04, rel=1e-3)
    expected_sigma = 100 * np.std(GAINS, ddof=1) / np.mean(GAINS)
    assert result["gain_sigma_pct"] == pytest.approx(expected_sigma, rel=1e-3)
    assert result["transimpedance_mean_mohm"] == pytest.approx(np.mean(GAINS) / 1e6, rel=1e-4)
    assert result["zero_output_pct"] == pytest.approx(0.14, rel=1e-3)
    assert result["wake_start_us"] == pytest.approx(4.0, abs=0.01)
    assert result["wake_error_pct"] == pytest.approx(100 * 0.0015 / 0.49, rel=1e-3)
    assert result["idd_active_ua"] == pytest.approx(600, rel=1e-3)
    assert result["in_offset_sigma_mv"] == pytest.approx(np.std(offsets, ddof=1) * 1e3, rel=1e-3)
    assert result["in_offset_range_mv"] == pytest.approx(3.0, rel=1e-3)
    assert result["phase_edge_ns"] == pytest.approx(4.0, rel=0.02)


def test_crosstalk_sign_and_victim(tmp_path):
    # Channel 7 falls while its neighbour 8 moves by far more: only the
    # victim's own shift counts, and a fall reads as a positive figure.
    held = frames_for([0.49, 0.49, 0.49 - 0.0001])
    held[2][8] += 0.01
    result = run(tmp_path, array_run(held))
    assert result["crosstalk_shift_pct"] == pytest.approx(-0.02, rel=1e-3)
    assert result["crosstalk_pct"] == pytest.approx(0.02, rel=1e-3)


@pytest.mark.parametrize("pair", [(-0.9, 0.7), (0.9, -0.7)])
def test_zero_output_worst_in_both_orders(tmp_path, pair):
    zeros = [0.01] * 15
    zeros[3], zeros[11] = pair
    result = run(tmp_path, array_run(frames_for([0.49, 0.49, 0.49], zeros_pct=zeros)))
    assert result["zero_output_pct"] == pytest.approx(pair[0], rel=1e-3)


@pytest.mark.parametrize("slow", ["reset_integrator", "sample", "power_down"])
def test_phase_edge_worst_of_lines(tmp_path, slow):
    result = run(tmp_path, array_run(frames_for([0.49, 0.49, 0.49]), edges_ns={slow: 7.0}))
    assert result["phase_edge_ns"] == pytest.approx(7.0, rel=0.02)


def test_wake_error_reads_frame_one_against_two(tmp_path):
    # frame 3 differs too; a wrong reference frame would give 2% or 0%
    result = run(tmp_path, array_run(frames_for([0.50, 0.49, 0.4802])))
    assert result["wake_error_pct"] == pytest.approx(100 * 0.01 / 0.49, rel=1e-3)


# ----------------------------------------------------------------------------
# Broken runs
# ----------------------------------------------------------------------------
def test_missing_frame_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        run(tmp_path, array_run(frames_for([0.49, 0.49, 0.49]), frames=3))


def test_victim_off_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        run(tmp_path, array_run(frames_for([0.01, 0.01, 0.01])))


def test_channel_that_did_not_rise_fails(tmp_path):
    gains = list(GAINS)
    gains[5] = 0.0
    with pytest.raises(measure.MeasureError):
        run(tmp_path, array_run(frames_for([0.49, 0.49, 0.49], gains=gains)))


def test_missing_output_column_fails(tmp_path):
    columns = array_run(frames_for([0.49, 0.49, 0.49]))
    del columns["v(out12)"]
    with pytest.raises(measure.MeasureError):
        run(tmp_path, columns)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.array_transfer(str(tmp_path))
    shutil.copy(os.path.join(CASES, "garbled.dat"), tmp_path / "array_frames.dat")
    with pytest.raises(measure.MeasureError):
        measure.array_transfer(str(tmp_path))


# ----------------------------------------------------------------------------
# Equal frames
# ----------------------------------------------------------------------------
def equal_run(tmp_path, shifts):
    held = frames_for([0.49, 0.49, 0.49], gains=[0.0] * 15)
    for channel, shift in shifts.items():
        held[2][channel] += shift
    write_table(tmp_path / "array_frames.dat", array_run(held))
    return measure.array_equal(str(tmp_path))


@pytest.mark.parametrize("pair", [(3, 12), (12, 3)])
def test_equal_frames_worst_channel(tmp_path, pair):
    result = equal_run(tmp_path, {pair[0]: -20e-6, pair[1]: 8e-6, 7: 5e-6})
    assert result["equal_frames_pct"] == pytest.approx(0.004, rel=1e-3)
    assert result["equal_frames_victim_pct"] == pytest.approx(0.001, rel=1e-3)


def test_equal_frames_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.array_equal(str(tmp_path))
