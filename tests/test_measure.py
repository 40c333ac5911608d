# ============================================================================
# test_measure.py  Known answers for the bench figures
# ============================================================================
import math
import os
import shutil
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 1.8
US = 1e-6
RELEASE = 5 * US           # power_down release after the reset and run synchronizers


# ----------------------------------------------------------------------------
# Synthetic channel runs
# ----------------------------------------------------------------------------
def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in data:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def logic(time, edges, start_high):
    """A logic waveform toggling at the given instants, 5 ns edges."""
    before = VDD if start_high else 0.0
    level = np.full_like(time, before)
    for edge in edges:
        after = VDD - before
        ramp = np.clip((time - edge) / 5e-9, 0.0, 1.0)
        level = np.where(time >= edge, before + (after - before) * ramp, level)
        before = after
    return level


def channel_run(release, frames, held, vsum_cycle49=None, supply=None, step=0.05 * US):
    """power_down falls at release, frames start 4 us later, out - vref takes
    held[k] from cycle 60 of frame k."""
    stop = release + 4 * US + 64 * US * frames + 2 * US
    time = np.arange(0.0, stop, step)
    starts = [release + 4 * US + 64 * US * k for k in range(frames)]
    resets = []
    for start in starts:
        resets += [start, start + 51 * US]
    power_down = logic(time, [release], True)
    reset = logic(time, resets, True)
    vref = np.full_like(time, 0.45)
    out = np.full_like(time, 0.45)
    vsum = np.full_like(time, 0.45)
    for k, start in enumerate(starts):
        out = np.where(time >= start + 60 * US, 0.45 + held[k], out)
        if vsum_cycle49 is not None:
            # half a step of margin, so rounding of the grid never drops an end sample
            window = (time >= start + 49 * US - step / 2) & (time <= start + 50 * US + step / 2)
            vsum = np.where(window, 0.45 + vsum_cycle49[k], vsum)
    columns = {
        "time": time,
        "v(power_down)": power_down,
        "v(reset_integrator)": reset,
        "v(out)": out,
        "v(vref)": vref,
        "v(in)": vsum,
        "v(ro_out)": 0.45 + 0.3 * np.sin(time / US),
    }
    if supply is not None:
        columns["i(vdd)"] = -supply(time)
    return columns, starts


# ----------------------------------------------------------------------------
# Primitives
# ----------------------------------------------------------------------------
def test_crossings_rise_and_fall():
    time = np.linspace(0, 4, 401)
    value = np.sin(2 * math.pi * time / 4)
    assert measure.crossings(time, value, 0.5, "rise") == pytest.approx([1 / 3], abs=2e-3)
    assert measure.crossings(time, value, 0.5, "fall") == pytest.approx([5 / 3], abs=2e-3)


def test_mean_over_ramp():
    time = np.linspace(0, 10, 11)
    assert measure.mean_over(time, time * 2, 2.5, 4.5) == pytest.approx(7.0)


def test_mean_over_outside_run_fails():
    time = np.linspace(0, 10, 11)
    with pytest.raises(measure.MeasureError):
        measure.mean_over(time, time, 9, 11)


def test_endpoint_line_known_slope_and_bow():
    currents = [0, 2e-9, 4e-9, 6e-9, 8e-9, 10e-9]
    outputs = [50e6 * i for i in currents]
    outputs[2] += 0.005
    slope, inl = measure.endpoint_line(currents, outputs)
    assert slope == pytest.approx(50e6)
    assert inl == pytest.approx(1.0)


def test_endpoint_line_deviation_sign_either_way():
    currents = [0, 5, 10]
    low = measure.endpoint_line(currents, [0, 4, 10])[1]
    high = measure.endpoint_line(currents, [0, 6, 10])[1]
    assert low == pytest.approx(10.0) and high == pytest.approx(10.0)


def test_phase_margin_two_pole_loop():
    frequency = np.logspace(0, 9, 2000)
    s = 1j * frequency
    gain = 1e4 / ((1 + s / 100.0) * (1 + s / 1e6))
    margin, crossing = measure.phase_margin(frequency, gain)
    # unity near 1e6 * 0.786, so the second pole gives about 51.8 degrees
    expected_crossing = 1e6 * math.sqrt((-1 + math.sqrt(1 + 4 * (1e4 * 100 / 1e6) ** 2)) / 2)
    assert crossing == pytest.approx(expected_crossing, rel=0.01)
    assert margin == pytest.approx(90 - math.degrees(math.atan(expected_crossing / 1e6)), abs=0.5)


def test_phase_margin_rejects_positive_feedback():
    frequency = np.logspace(0, 6, 200)
    gain = -100 / (1 + 1j * frequency / 100)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, gain)


def test_tian_loop_gain_with_loading():
    # Amplifier -A from b to a with output resistance ro, input resistance
    # rin at b: the loaded loop gain is A rin / (rin + ro).
    gain, ro, rin = 100.0, 1e3, 1e4
    r = ro / rin
    vb = 1 / (1 + gain + r)
    va = vb - 1
    merged = 1 / (1 / rin + (1 + gain) / ro)
    ip = merged * (1 + gain) / ro
    voltage_run = {"probe_a": np.array([va]), "probe_b": np.array([vb])}
    current_run = {"probe_i": np.array([ip])}
    loop = measure.tian_loop_gain(voltage_run, current_run)
    assert loop[0] == pytest.approx(gain * rin / (rin + ro))


# ----------------------------------------------------------------------------
# Benches on synthetic runs
# ----------------------------------------------------------------------------
def transfer_run(folder, settling, held, moves=None, settling_move=0.0):
    """Release at 5 us, one settling frame, then a frame at each current."""
    vsum = None if moves is None else [settling_move] + moves
    columns, _ = channel_run(RELEASE, 1 + len(held), [settling] + held, vsum_cycle49=vsum)
    write_table(folder / "transfer.dat", columns)
    return measure.transfer(str(folder))


def test_transfer_known_answers(tmp_path):
    currents = measure.TRANSFER_CURRENTS
    held = [0.002 + 50e6 * i for i in currents]
    held[3] -= 0.0025                      # 0.5 % of the 0.5 V span
    moves = [0, 0, 0, 0, 0, -300e-6]
    result = transfer_run(tmp_path, 0.002, held, moves)
    assert result["transimpedance_mohm"] == pytest.approx(50.0, rel=1e-3)
    assert result["inl_pct"] == pytest.approx(0.5, rel=1e-2)
    assert result["input_move_uv"] == pytest.approx(300, rel=1e-2)
    assert result["dark_output_mv"] == pytest.approx(2.0, rel=1e-3)
    assert result["ro_out_max_v"] == pytest.approx(0.75, abs=2e-3)


def test_transfer_skips_settling_frame(tmp_path):
    held = [0.002 + 50e6 * i for i in measure.TRANSFER_CURRENTS]
    moves = [0, 0, 0, 0, 0, -300e-6]
    (tmp_path / "settled").mkdir()
    (tmp_path / "wrong").mkdir()
    settled = transfer_run(tmp_path / "settled", held[0], held, moves)
    wrong = transfer_run(tmp_path / "wrong", 0.2, held, moves, settling_move=-800e-6)
    assert wrong == pytest.approx(settled, rel=1e-9)
    assert wrong["dark_output_mv"] == pytest.approx(2.0, rel=1e-3)
    assert wrong["input_move_uv"] == pytest.approx(300, rel=1e-2)


def test_transfer_reads_falling_reset_edges(tmp_path):
    # Reading at rising edges would land 51 us late, in the next frame's hold.
    held = [0.1 * k for k in range(6)]
    assert transfer_run(tmp_path, 0.0, held)["transimpedance_mohm"] == pytest.approx(50.0, rel=1e-3)


def test_transfer_without_settling_frame_fails(tmp_path):
    # Six frames are the six currents alone, with no frame to discard.
    columns, _ = channel_run(RELEASE, 6, [0.1 * k for k in range(6)])
    write_table(tmp_path / "transfer.dat", columns)
    with pytest.raises(measure.MeasureError):
        measure.transfer(str(tmp_path))


def test_offset_sign_kept(tmp_path):
    columns, _ = channel_run(RELEASE, 1, [-0.004])
    write_table(tmp_path / "offset.dat", columns)
    assert measure.offset(str(tmp_path))["zero_output_pct"] == pytest.approx(-0.8, rel=1e-3)


def in_offset_run(offset, vref_step=0.0):
    """in sits offset above vref over cycle 25 and elsewhere at vref, and
    vref itself steps by vref_step at the frame start."""
    columns, starts = channel_run(RELEASE, 1, [0.0])
    time = columns["time"]
    vref = np.where(time >= starts[0], 0.45 + vref_step, 0.45)
    window = (time >= starts[0] + 24.9 * US) & (time <= starts[0] + 26.1 * US)
    columns["v(vref)"] = vref
    columns["v(in)"] = np.where(window, vref + offset, vref + 0.010)
    return columns


@pytest.mark.parametrize("offset", [-2.7e-3, 1.3e-3])
def test_in_offset_against_vref_at_cycle_25(tmp_path, offset):
    # in is 10 mV off outside cycle 25 and vref has moved by 40 mV, so a
    # wrong cycle, a missing vref or a swapped sign each miss by far.
    write_table(tmp_path / "offset.dat", in_offset_run(offset, vref_step=0.04))
    result = measure.offset(str(tmp_path))
    assert result["in_offset_mv"] == pytest.approx(offset * 1e3, abs=0.05)


@pytest.mark.parametrize("first", [0.495, 0.505])
def test_wakeup_known_answers(tmp_path, first):
    def supply(time):
        return np.where(time < 50.1 * US, 40e-9, 45e-6)
    columns, starts = channel_run(50 * US, 3, [first, 0.5, 0.5], supply=supply)
    write_table(tmp_path / "wakeup.dat", columns)
    result = measure.wakeup(str(tmp_path))
    assert result["wake_start_us"] == pytest.approx(4.0, abs=0.01)
    assert result["wake_error_pct"] == pytest.approx(1.0, rel=1e-3)
    assert "idd_active_ua" not in result and "idd_pd_na" not in result


def wakeup_supply(time):
    return np.where(time < 50.1 * US, 40e-9, 45e-6)


def test_wakeup_refuses_power_down_rising_again(tmp_path):
    columns, starts = channel_run(50 * US, 3, [0.5, 0.5, 0.5], supply=wakeup_supply)
    columns["v(power_down)"] = logic(columns["time"], [50 * US, 150 * US], True)
    write_table(tmp_path / "wakeup.dat", columns)
    with pytest.raises(measure.MeasureError):
        measure.wakeup(str(tmp_path))


def test_wakeup_accepts_power_down_rising_at_reset(tmp_path):
    # The sequencer's outputs start low and rise under reset, before the run.
    columns, starts = channel_run(50 * US, 3, [0.5, 0.5, 0.5], supply=wakeup_supply)
    columns["v(power_down)"] = logic(columns["time"], [0.3 * US, 50 * US], False)
    write_table(tmp_path / "wakeup.dat", columns)
    assert measure.wakeup(str(tmp_path))["wake_start_us"] == pytest.approx(4.0, abs=0.01)


def test_wakeup_refuses_a_short_frame(tmp_path):
    # Frame 2 starts one cycle early, as when the controller skips a count.
    columns, starts = channel_run(50 * US, 3, [0.5, 0.5, 0.5], supply=wakeup_supply)
    resets = [starts[0], starts[0] + 51 * US, starts[1] - US, starts[1] + 51 * US,
              starts[2], starts[2] + 51 * US]
    columns["v(reset_integrator)"] = logic(columns["time"], resets, True)
    write_table(tmp_path / "wakeup.dat", columns)
    with pytest.raises(measure.MeasureError):
        measure.wakeup(str(tmp_path))


# ----------------------------------------------------------------------------
# Lag bench
# ----------------------------------------------------------------------------
def lag_run(folder, held, vref_levels=(0.0,) * 4, settling=(0.0,) * 4, vint_offsets=(0.0,) * 4):
    """Four frames. From 2 us before the start of frame k to 1 us after,
    vref takes 0.45 V + vref_levels[k], in - vref takes settling[k] and
    vint - in takes vint_offsets[k]. in also jumps by 3 mV at each start,
    as the edge of reset_integrator kicks it."""
    columns, starts = channel_run(RELEASE, len(held), held, step=0.01 * US)
    time = columns["time"]
    vref = np.full_like(time, 0.45)
    vin = np.full_like(time, 0.45)
    vint = np.full_like(time, 0.45)
    for start, base, level, offset in zip(starts, vref_levels, settling, vint_offsets):
        window = (time > start - 2 * US) & (time < start + US)
        vref = np.where(window, 0.45 + base, vref)
        vin = np.where(window, 0.45 + base + level, vin)
        vin = np.where((time >= start) & (time < start + US), vin + 3e-3, vin)
        vint = np.where(window, vin + offset, vint)
    columns["v(vref)"] = vref
    columns["v(in)"] = vin
    columns["v(vint)"] = vint
    write_table(folder / "lag.dat", columns)
    return columns


def test_lag_known_answers(tmp_path):
    lag_run(tmp_path, [0.004, 0.001, 0.494, 0.0007], vref_levels=(0.0, 1e-6, 0.0, 41e-6),
            settling=(1e-3, 2e-3, 5e-3, 2.05e-3), vint_offsets=(9e-6, 3e-6, 7e-6, -2e-6))
    result = measure.lag(str(tmp_path))
    assert result["lag_held_reference_mv"] == pytest.approx(1.0, rel=1e-6)
    assert result["lag_held_after_mv"] == pytest.approx(0.7, rel=1e-6)
    assert result["lag_pct"] == pytest.approx(-0.06, rel=1e-6)
    assert result["lag_in_reference_mv"] == pytest.approx(2.0, rel=1e-6)
    assert result["lag_in_after_mv"] == pytest.approx(2.05, rel=1e-6)
    assert result["lag_vref_step_uv"] == pytest.approx(40.0, rel=1e-6)
    assert result["lag_in_step_uv"] == pytest.approx(50.0, rel=1e-6)
    assert result["lag_vint_reference_uv"] == pytest.approx(3.0, rel=1e-6)
    assert result["lag_vint_after_uv"] == pytest.approx(-2.0, rel=1e-6)


def test_lag_sign_follows_the_later_frame(tmp_path):
    lag_run(tmp_path, [0.0, 0.0007, 0.494, 0.001])
    assert measure.lag(str(tmp_path))["lag_pct"] == pytest.approx(0.06, rel=1e-6)


def test_lag_with_three_frames_fails(tmp_path):
    lag_run(tmp_path, [0.0, 0.001, 0.494])
    with pytest.raises(measure.MeasureError):
        measure.lag(str(tmp_path))


def test_lag_refuses_a_short_frame(tmp_path):
    columns = lag_run(tmp_path, [0.0, 0.001, 0.494, 0.001])
    starts = measure.frame_starts(columns)
    resets = []
    for k, start in enumerate(starts):
        shift = -US if k == 3 else 0.0
        resets += [start + shift, start + shift + 51 * US]
    columns["v(reset_integrator)"] = logic(columns["time"], resets, True)
    write_table(tmp_path / "lag.dat", columns)
    with pytest.raises(measure.MeasureError):
        measure.lag(str(tmp_path))


def test_lag_missing_vint_fails(tmp_path):
    columns = lag_run(tmp_path, [0.0, 0.001, 0.494, 0.001])
    del columns["v(vint)"]
    write_table(tmp_path / "lag.dat", columns)
    with pytest.raises(measure.MeasureError):
        measure.lag(str(tmp_path))


def test_lag_garbled_file_fails(tmp_path):
    shutil.copy(os.path.join(CASES, "garbled.dat"), tmp_path / "lag.dat")
    with pytest.raises(measure.MeasureError):
        measure.lag(str(tmp_path))


# ----------------------------------------------------------------------------
# Supply benches with the routed sequencer
# ----------------------------------------------------------------------------
def power_down_run(supply, run_edges=(), stop=30 * US, step=0.01 * US):
    time = np.arange(0.0, stop + step / 2, step)
    return {
        "time": time,
        "v(power_down)": np.full_like(time, VDD),
        "v(run)": logic(time, list(run_edges), False),
        "i(vdd)": -supply(time),
    }


def test_power_down_mean_of_last_10_us(tmp_path):
    # 79 nA while the reset synchronizer is clocked, then 11 nA, 12 nA
    def supply(time):
        return np.select([time < 5 * US, time < 20 * US], [79e-9, 11e-9], 12e-9)
    write_table(tmp_path / "power_down.dat", power_down_run(supply))
    assert measure.power_down(str(tmp_path))["idd_pd_na"] == pytest.approx(12.0, rel=1e-3)


def test_power_down_refuses_a_run_in_which_run_rises(tmp_path):
    # A clocked synchronizer after run's edge adds its current to the window.
    def supply(time):
        return np.where(time < 25 * US, 11e-9, 90e-9)
    write_table(tmp_path / "power_down.dat", power_down_run(supply, run_edges=[25 * US]))
    with pytest.raises(measure.MeasureError, match="run rose"):
        measure.power_down(str(tmp_path))


def test_power_down_refuses_run_rising_before_the_window(tmp_path):
    def supply(time):
        return np.full_like(time, 11e-9)
    write_table(tmp_path / "power_down.dat", power_down_run(supply, run_edges=[12 * US]))
    with pytest.raises(measure.MeasureError):
        measure.power_down(str(tmp_path))


def test_power_down_refuses_a_released_channel(tmp_path):
    columns = power_down_run(lambda time: np.full_like(time, 11e-9))
    columns["v(power_down)"] = logic(columns["time"], [22 * US], True)
    write_table(tmp_path / "power_down.dat", columns)
    with pytest.raises(measure.MeasureError, match="power_down fell"):
        measure.power_down(str(tmp_path))


def test_power_down_short_run_fails(tmp_path):
    columns = power_down_run(lambda time: np.full_like(time, 11e-9), stop=20 * US)
    write_table(tmp_path / "power_down.dat", columns)
    with pytest.raises(measure.MeasureError):
        measure.power_down(str(tmp_path))


def test_power_down_missing_current_fails(tmp_path):
    columns = power_down_run(lambda time: np.full_like(time, 11e-9))
    del columns["i(vdd)"]
    write_table(tmp_path / "power_down.dat", columns)
    with pytest.raises(measure.MeasureError):
        measure.power_down(str(tmp_path))


ACTIVE_RUN = 2.5 * US


def active_run(frame_edges=None, supply=None, step=0.01 * US):
    """run rises at 2.5 us, power_down falls at 5 us, frames start at 9 and
    73 us, and the phases follow the sequencer's cycles."""
    time = np.arange(0.0, 75 * US + step / 2, step)
    starts = [9 * US, 73 * US]
    edges = frame_edges or {}

    def at(name, default):
        return [start + cycle * US for start in starts for cycle in edges.get(name, default)]

    columns = {
        "time": time,
        "v(run)": logic(time, [ACTIVE_RUN], False),
        "v(power_down)": logic(time, [RELEASE], True),
        "v(reset_integrator)": logic(time, at("reset_integrator", (0, 51)), True),
        "v(zero)": logic(time, at("zero", (50, 61)), True),
        "v(sample)": logic(time, at("sample", (51, 60)), False),
        "v(sample_valid)": logic(time, at("sample_valid", (62, 64)), False),
    }
    if supply is None:
        def supply(time):
            return np.where(time < 9 * US, 1e-6, np.where(time < 73 * US, 45e-6, 60e-6))
    columns["i(vdd)"] = -supply(time)
    return columns


def test_active_known_answers(tmp_path):
    write_table(tmp_path / "active.dat", active_run())
    result = measure.active(str(tmp_path))
    assert result["idd_active_ua"] == pytest.approx(45.0, rel=1e-3)
    assert result["wake_start_routed_us"] == pytest.approx(4.0, abs=0.01)
    assert result["wake_from_run_us"] == pytest.approx(6.5, abs=0.01)
    assert result["frame_cycles"] == pytest.approx(64.0, abs=0.01)


def test_active_mean_is_over_the_frame_alone(tmp_path):
    # half the frame at 30 uA, half at 50 uA: the wake before it and the
    # next frame after it stay out
    def supply(time):
        return np.select([time < 9 * US, time < 41 * US, time < 73 * US], [1e-6, 30e-6, 50e-6], 90e-6)
    write_table(tmp_path / "active.dat", active_run(supply=supply))
    assert measure.active(str(tmp_path))["idd_active_ua"] == pytest.approx(40.0, rel=1e-3)


@pytest.mark.parametrize("name, cycles", [
    ("zero", (49, 61)),
    ("zero", (50, 62)),
    ("sample", (51, 59)),
    ("sample_valid", (61, 64)),
    ("reset_integrator", (0, 52)),
])
def test_active_refuses_a_lost_count(tmp_path, name, cycles):
    write_table(tmp_path / "active.dat", active_run(frame_edges={name: cycles}))
    with pytest.raises(measure.MeasureError, match=name):
        measure.active(str(tmp_path))


def test_active_refuses_frames_other_than_64_cycles_apart(tmp_path):
    columns = active_run()
    time = columns["time"]
    columns["v(reset_integrator)"] = logic(time, [9 * US, 60 * US, 72 * US], True)
    write_table(tmp_path / "active.dat", columns)
    with pytest.raises(measure.MeasureError, match="apart"):
        measure.active(str(tmp_path))


def test_active_refuses_power_down_moving_again(tmp_path):
    columns = active_run()
    columns["v(power_down)"] = logic(columns["time"], [RELEASE, 40 * US], True)
    write_table(tmp_path / "active.dat", columns)
    with pytest.raises(measure.MeasureError, match="moved again"):
        measure.active(str(tmp_path))


def test_active_with_one_frame_fails(tmp_path):
    columns = active_run()
    columns["v(reset_integrator)"] = logic(columns["time"], [9 * US, 60 * US], True)
    write_table(tmp_path / "active.dat", columns)
    with pytest.raises(measure.MeasureError):
        measure.active(str(tmp_path))


def test_active_garbled_file_fails(tmp_path):
    shutil.copy(os.path.join(CASES, "garbled.dat"), tmp_path / "active.dat")
    with pytest.raises(measure.MeasureError):
        measure.active(str(tmp_path))


def test_startup_worst_of_both_outputs(tmp_path):
    time = np.linspace(0, 80 * US, 8001)
    settle_a = np.where(time < 22 * US, 2e-6 * 1.004, 2e-6)
    settle_b = np.where((time > 40 * US) & (time < 56 * US), 2e-6 * 0.99, 2e-6)
    for first, second, name in ((settle_a, settle_b, "x"), (settle_b, settle_a, "y")):
        folder = tmp_path / name
        folder.mkdir()
        write_table(folder / "startup.dat", {"time": time, "i(Vmeas_int)": first, "i(Vmeas_readout)": second})
        (folder / "run.log").write_text("ramp_end_us = 2\nwake_us = 53\n")
        assert measure.startup(str(folder))["settle_error_pct"] == pytest.approx(1.0, rel=1e-3)


def noise_case(folder, replace=None):
    with open(os.path.join(CASES, "noise.log")) as handle:
        lines = handle.read().splitlines()
    if replace:
        old, new = replace
        lines = [new if line.startswith(old) else line for line in lines]
    (folder / "run.log").write_text("\n".join(line for line in lines if line) + "\n")


def test_noise_adds_phases_in_power(tmp_path):
    noise_case(tmp_path)
    results = measure.noise(str(tmp_path))
    assert results["input_noise_pa"] == pytest.approx(130e-6 / 65e6 * 1e12)
    assert results["noise_reset_release_pa"] == pytest.approx(30e-6 / 65e6 * 1e12)
    assert results["noise_hold_pa"] == pytest.approx(120e-6 / 65e6 * 1e12)


@pytest.mark.parametrize("name, line", [("noise_hold_uv", ""),
                                        ("noise_transimpedance_mohm", ""),
                                        ("noise_reset_release_uv", "noise_reset_release_uv = nan")])
def test_noise_missing_or_garbled_figure_fails(tmp_path, name, line):
    noise_case(tmp_path, (name, line))
    with pytest.raises(measure.MeasureError):
        measure.noise(str(tmp_path))


@pytest.mark.parametrize("line", ["noise_integration_end_uv = -40",
                                  "noise_transimpedance_mohm = -65",
                                  "noise_transimpedance_mohm = 0"])
def test_noise_negative_figure_fails(tmp_path, line):
    noise_case(tmp_path, (line.split()[0], line))
    with pytest.raises(measure.MeasureError):
        measure.noise(str(tmp_path))


# ----------------------------------------------------------------------------
# Broken inputs
# ----------------------------------------------------------------------------
def test_garbled_file_fails(tmp_path):
    shutil.copy(os.path.join(CASES, "garbled.dat"), tmp_path / "offset.dat")
    with pytest.raises(measure.MeasureError):
        measure.offset(str(tmp_path))


def test_missing_column_fails(tmp_path):
    shutil.copy(os.path.join(CASES, "missing_column.dat"), tmp_path / "offset.dat")
    with pytest.raises(measure.MeasureError):
        measure.offset(str(tmp_path))


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.transfer(str(tmp_path))


def test_missing_figure_in_log_fails(tmp_path):
    time = np.linspace(0, 80 * US, 81)
    write_table(tmp_path / "startup.dat", {"time": time, "i(Vmeas_int)": time * 0 + 2e-6,
                                           "i(Vmeas_readout)": time * 0 + 2e-6})
    shutil.copy(os.path.join(CASES, "startup_no_wake.log"), tmp_path / "run.log")
    with pytest.raises(measure.MeasureError):
        measure.startup(str(tmp_path))


def test_command_line_exit_codes(tmp_path, capsys):
    assert measure.main(["transfer", str(tmp_path)]) == 1
    assert measure.main(["nobench", str(tmp_path)]) == 2
    columns, _ = channel_run(RELEASE, 1, [0.001])
    write_table(tmp_path / "offset.dat", columns)
    assert measure.main(["offset", str(tmp_path)]) == 0
    assert "zero_output_pct = 0.2" in capsys.readouterr().out


# ----------------------------------------------------------------------------
# Stability bench
# ----------------------------------------------------------------------------
def write_loop(folder, phase, gain_dc, pole, second_pole):
    frequency = np.logspace(1, 9, 400)
    s = 1j * frequency
    loop = gain_dc / ((1 + s / pole) * (1 + s / second_pole))
    # an ideal amplifier input: vb = 1 / (1 + T), va = vb - 1, and the
    # whole injected current leaves through the probe
    vb = 1 / (1 + loop)
    va = vb - 1
    for suffix, columns in (("v", {"probe_a": va, "probe_b": vb}), ("i", {"probe_i": np.full_like(loop, 1 - 1e-9)})):
        names = ["frequency"]
        data = [frequency]
        for name, value in columns.items():
            names += [name, name]
            data += [np.real(value), np.imag(value)]
        tag = measure.PHASE_TAGS[phase]
        with open(os.path.join(folder, f"loop_{tag}_{suffix}.dat"), "w") as handle:
            handle.write(" ".join(names) + "\n")
            for row in np.column_stack(data):
                handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def stability_folder(tmp_path, second_poles, outputs):
    phases = ["integrator_reset", "integrator_integrate", "readout_zero", "readout_transfer", "readout_unloaded"]
    for phase, second in zip(phases, second_poles):
        write_loop(str(tmp_path), phase, 1e4, 100.0, second)
    lines = ["supply_v = 1.8"] + [f"out_{phase}_v = {level}" for phase, level in zip(phases, outputs)]
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("order", [(1e6, 3e6), (3e6, 1e6)])
def test_stability_takes_worst_phase(tmp_path, order):
    stability_folder(tmp_path, [order[0], order[1], 3e6, 3e6, 3e6], [0.45] * 5)
    result = measure.stability(str(tmp_path))
    assert result["pm_integrator_deg"] == pytest.approx(51.8, abs=0.7)
    assert result["pm_readout_deg"] > 70


def test_stability_readout_worst_of_three_phases(tmp_path):
    stability_folder(tmp_path, [3e6, 3e6, 3e6, 3e6, 1e6], [0.45] * 5)
    assert measure.stability(str(tmp_path))["pm_readout_deg"] == pytest.approx(51.8, abs=0.7)


def test_stability_output_out_of_range_fails(tmp_path):
    stability_folder(tmp_path, [3e6] * 5, [0.45, 1.6, 0.45, 0.45, 0.45])
    with pytest.raises(measure.MeasureError):
        measure.stability(str(tmp_path))


def test_startup_bias_that_never_starts_scores_full_error(tmp_path):
    time = np.linspace(0, 80 * US, 8001)
    leakage = np.full_like(time, 7e-12)
    write_table(tmp_path / "startup.dat", {"time": time, "i(Vmeas_int)": leakage, "i(Vmeas_readout)": leakage})
    (tmp_path / "run.log").write_text("ramp_end_us = 2\nwake_us = 53\n")
    result = measure.startup(str(tmp_path))
    assert result["settle_error_pct"] == 100.0
    assert result["ibias_int_ua"] == pytest.approx(7e-6)


# ----------------------------------------------------------------------------
# Hold bench
# ----------------------------------------------------------------------------
HOLD_STEP = 0.12           # V, ro_out level step of benches/hold.spice


def hold_run(folder, held, tracking=0.05, samples=6, step=0.01 * US):
    """Samples as benches/hold.spice makes them: ro_out steps to level k at
    2 + 15k us and back to vref 11 us later, sample is high from 3 + 15k to
    12 + 15k us, out - vref sits at level + tracking while sample is high
    and at held[k] from the fall."""
    time = np.arange(0.0, 92 * US, step)
    level = np.zeros_like(time)
    out = np.full_like(time, 0.9)
    edges = []
    for k in range(samples):
        start = 2 * US + 15 * US * k
        level = np.where((time >= start) & (time < start + 11 * US), HOLD_STEP * k, level)
        out = np.where((time >= start + US) & (time < start + 10 * US), 0.45 + HOLD_STEP * k + tracking, out)
        out = np.where(time >= start + 10 * US, 0.45 + held[k], out)
        edges += [start + US, start + 10 * US]
    columns = {
        "time": time,
        "v(out)": out,
        "v(vref)": np.full_like(time, 0.45),
        "v(sample)": logic(time, edges, False),
        "v(ro_out_source)": 0.45 + level,
        "v(vref_source)": np.full_like(time, 0.45),
    }
    write_table(folder / "hold.dat", columns)
    return columns


def test_hold_known_answers(tmp_path):
    held = [0.001 + HOLD_STEP * k for k in range(6)]
    held[2] += 0.0025                      # 0.5 % of the 0.5 V full scale
    hold_run(tmp_path, held)
    result = measure.hold(str(tmp_path))
    assert result["inl_pct"] == pytest.approx(0.5, rel=1e-3)
    assert result["gain"] == pytest.approx(1.0, rel=1e-6)
    assert result["held_1_mv"] == pytest.approx(1.0, rel=1e-6)
    assert result["held_3_mv"] == pytest.approx(243.5, rel=1e-6)
    assert result["held_6_mv"] == pytest.approx(601.0, rel=1e-6)


@pytest.mark.parametrize("bumps", [(0.002, -0.003), (-0.003, 0.002)])
def test_hold_takes_worst_deviation(tmp_path, bumps):
    held = [HOLD_STEP * k for k in range(6)]
    held[1] += bumps[0]
    held[3] += bumps[1]
    hold_run(tmp_path, held)
    assert measure.hold(str(tmp_path))["inl_pct"] == pytest.approx(0.6, rel=1e-3)


def test_hold_reads_after_the_falling_edge(tmp_path):
    # Read 3.5 us after the rise, the tracking values would give a gain of
    # one and no deviation.
    held = [0.5 * HOLD_STEP * k for k in range(6)]
    hold_run(tmp_path, held, tracking=0.0)
    with pytest.raises(measure.MeasureError, match="times ro_out"):
        measure.hold(str(tmp_path))


def test_hold_refuses_a_hold_that_does_not_track(tmp_path):
    # A top switch that never closes holds one value, which is a straight line.
    hold_run(tmp_path, [0.3 + 1e-4 * k for k in range(6)], tracking=-0.15)
    with pytest.raises(measure.MeasureError, match="times ro_out"):
        measure.hold(str(tmp_path))


def test_hold_with_five_samples_fails(tmp_path):
    hold_run(tmp_path, [HOLD_STEP * k for k in range(6)], samples=5)
    with pytest.raises(measure.MeasureError, match="5 falls"):
        measure.hold(str(tmp_path))


def test_hold_missing_source_fails(tmp_path):
    columns = hold_run(tmp_path, [HOLD_STEP * k for k in range(6)])
    del columns["v(ro_out_source)"]
    write_table(tmp_path / "hold.dat", columns)
    with pytest.raises(measure.MeasureError, match="ro_out_source"):
        measure.hold(str(tmp_path))


@pytest.mark.parametrize("case", ["hold_cut_short.dat", "garbled.dat"])
def test_hold_broken_run_fails(tmp_path, case):
    # hold_cut_short.dat ends at 89 us, before the read of the last sample.
    shutil.copy(os.path.join(CASES, case), tmp_path / "hold.dat")
    with pytest.raises(measure.MeasureError):
        measure.hold(str(tmp_path))


# ----------------------------------------------------------------------------
# Edge charge
# ----------------------------------------------------------------------------
def edge_run(path, drop=None, stop=80 * US, early_dip=False):
    """Frame from 4 us; a 100 ns dip at 10 us, half of it with x and p off."""
    time = np.linspace(0, stop, int(round(stop / (1e-3 * US))) + 1)
    dip = (time >= 10 * US) & (time < 10.1 * US)
    if early_dip:
        dip |= (time >= 1 * US) & (time < 1.1 * US)
    columns = {"time": time, "v(power_down)": logic(time, [2 * US], True),
               "v(reset_integrator)": logic(time, [4 * US, 55 * US], True),
               "ro_out": np.where(dip, 0.43, 0.5),
               "phi_z1": np.where((time >= 10.05 * US) | (time < 2 * US), 0.0, VDD),
               "phi_top": np.zeros_like(time)}
    for node in ("x", "p", "out"):
        columns[f"{node}_id"] = np.full_like(time, 1e-9)
        columns[f"{node}_ibd"] = np.full_like(time, -1e-9 if node == "p" else 0.0)
    if drop:
        del columns[drop]
    write_table(path / "edge_charge.dat", columns)


def test_edge_charge_counts_off_switches_under_floor(tmp_path):
    edge_run(tmp_path)
    results = measure.edge_charge(str(tmp_path))
    assert results["edge_ro_out_min_v"] == pytest.approx(0.43)
    assert results["edge_under_floor_ns"] == pytest.approx(100, rel=0.02)
    assert results["edge_charge_x_ac"] == pytest.approx(50, rel=0.02)
    assert results["edge_charge_p_ac"] == pytest.approx(100, rel=0.02)
    assert results["edge_charge_out_ac"] == pytest.approx(100, rel=0.02)
    error = 150e-18 / 0.88e-12 + 100e-18 / 2.76e-12
    assert results["edge_error_uv"] == pytest.approx(error * 1e6, rel=0.02)


def test_edge_charge_ignores_dip_before_frame(tmp_path):
    edge_run(tmp_path, early_dip=True)
    results = measure.edge_charge(str(tmp_path))
    assert results["edge_under_floor_ns"] == pytest.approx(100, rel=0.02)
    assert results["edge_charge_p_ac"] == pytest.approx(100, rel=0.02)


def test_edge_charge_short_run_fails(tmp_path):
    edge_run(tmp_path, stop=60 * US)
    with pytest.raises(measure.MeasureError):
        measure.edge_charge(str(tmp_path))


def test_edge_charge_missing_current_fails(tmp_path):
    edge_run(tmp_path, drop="p_ibd")
    with pytest.raises(measure.MeasureError):
        measure.edge_charge(str(tmp_path))
