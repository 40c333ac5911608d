# ============================================================================
# test_model_bench.py  Known answers for the model bench readings
# ============================================================================
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402
import model  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 1.8
US = 1e-6
NS = 1e-9


# ----------------------------------------------------------------------------
# Synthetic sweeps
# ----------------------------------------------------------------------------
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


def steps(time, instants, values, initial):
    level = np.full_like(time, initial)
    for instant, value in zip(instants, values):
        level = np.where(time >= instant, value, level)
    return level


def integrator_sweep(slopes):
    """vint - vsum ramps at slopes[k] from the fall of reset and keeps
    ramping until reset rises 51 us later."""
    time = np.arange(0.0, 14 * US + 64 * US * len(slopes), 0.02 * US)
    starts = [14 * US + 64 * US * k for k in range(len(slopes))]
    edges = []
    for start in starts:
        edges += [start, start + 51 * US]
    ramp = np.zeros_like(time)
    for start, slope in zip(starts, slopes):
        inside = (time >= start) & (time < start + 51 * US)
        ramp = np.where(inside, slope * (time - start), ramp)
    return {"time": time, "v(reset_integrator)": logic(time, edges, True),
            "v(in)": np.full_like(time, 0.45), "v(vint)": 0.45 + ramp}


def readout_sweep(inputs, outputs, step=0.02 * US):
    """vint - vsum holds inputs[k] until zero falls and moves after it;
    ro_out - vref holds outputs[k] until sample falls and moves after it."""
    time = np.arange(0.0, 26 * US * len(inputs), step)
    falls = [14 * US + 26 * US * k for k in range(len(inputs))]
    zero = logic(time, [edge for fall in falls for edge in (fall, fall + 12 * US)], True)
    sample = logic(time, [edge for fall in falls for edge in (fall + US, fall + 10 * US)], False)
    vint = steps(time, [fall + 0.1 * US for fall in falls], [-1.0] * len(falls), inputs[0])
    vint = np.where(time < falls[0], inputs[0], vint)
    for fall, value in zip(falls, inputs):
        vint = np.where((time >= fall - 13 * US) & (time < fall + 0.1 * US), value, vint)
    ro_out = np.zeros_like(time)
    for fall, value in zip(falls, outputs):
        ro_out = np.where((time >= fall + US) & (time < fall + 10 * US + 0.1 * US), value, ro_out)
    return {"time": time, "v(zero)": zero, "v(sample)": sample, "v(vsum)": np.full_like(time, 0.45),
            "v(vint)": 0.45 + vint, "v(vref)": np.full_like(time, 0.45), "v(ro_out)": 0.45 + ro_out}


def hold_sweep(inputs, outputs, step=0.02 * US):
    """ro_out - vref holds inputs[k] while sample is high; out - vref holds
    outputs[k] only from 1 us after the sample falls."""
    time = np.arange(0.0, 2 * US + 16 * US * len(inputs), step)
    rises = [2 * US + 16 * US * k for k in range(len(inputs))]
    sample = logic(time, [edge for rise in rises for edge in (rise, rise + 9 * US)], False)
    ro_out = np.zeros_like(time)
    out = np.full_like(time, -1.0)
    for rise, level, held in zip(rises, inputs, outputs):
        ro_out = np.where((time >= rise - US) & (time < rise + 9.5 * US), level, ro_out)
        out = np.where((time >= rise + 10 * US) & (time < rise + 16 * US), held, out)
    return {"time": time, "v(sample)": sample, "v(vref)": np.full_like(time, 0.45),
            "v(ro_out)": 0.45 + ro_out, "v(out)": 0.45 + out}


def bias_run(settling):
    """Bias output currents 2 uA (1 - exp(-(t - release - delay) / tau)),
    one (delay, tau) per output, sunk so negative in the sense source."""
    time = np.arange(0.0, 10 * US, 1 * NS)
    table = {"time": time}
    for name, (delay, tau) in zip(("i(vsense_int)", "i(vsense_readout)"), settling):
        elapsed = np.clip(time - model.BIAS_RELEASE - delay, 0.0, None)
        table[name] = -2e-6 * (1.0 - np.exp(-elapsed / tau))
    return table


# ----------------------------------------------------------------------------
# Stage tables
# ----------------------------------------------------------------------------
def test_stage_table_splits_offset_from_levels():
    inputs = [0.1, 0.2, 0.3, 0.4, 0.5]
    outputs = [0.003 + 2 * x + (0.001 if x == 0.3 else 0.0) for x in inputs]
    offset, levels = model.stage_table(inputs, outputs)
    assert offset == pytest.approx(0.003, abs=1e-12)
    assert [x for x, _ in levels] == inputs
    assert levels[2][1] == pytest.approx(0.601, abs=1e-12)
    assert levels[4][1] == pytest.approx(1.0, abs=1e-12)


@pytest.mark.parametrize("inputs, outputs", [
    ([0.0, 0.1, 0.2, 0.3], [0.0, 0.1, 0.2, 0.3]),
    ([0.0, 0.2, 0.1, 0.3, 0.4], [0.0, 0.2, 0.1, 0.3, 0.4]),
    ([0.0, 0.1, 0.2, 0.3, 0.4], [0.0, 0.1, float("nan"), 0.3, 0.4]),
    ([0.0, 0.1, 0.2, 0.3, 0.4], [0.0, 0.1, 0.2, 0.3]),
], ids=["four_levels", "swapped", "not_finite", "unequal_lengths"])
def test_stage_table_refuses_bad_levels(inputs, outputs):
    with pytest.raises(MeasureError):
        model.stage_table(inputs, outputs)


def test_parameters_are_read_by_the_model(tmp_path):
    stages = {
        "integrator": model.stage_table([0.0, 1.5e-13, 3e-13, 4.5e-13, 6e-13],
                                        [0.001, 0.149, 0.297, 0.445, 0.593]),
        "readout": model.stage_table([0.0, 0.2, 0.4, 0.6, 0.8], [0.0, 0.2, 0.4, 0.6, 0.8]),
        "hold": model.stage_table([0.0, 0.2, 0.4, 0.6, 0.8], [-0.001, 0.199, 0.399, 0.599, 0.799]),
    }
    parameters = str(tmp_path / "channel_parameters.txt")
    model.write_parameters(parameters, "tt", stages, (100 * NS, 50 * NS))
    image = str(tmp_path / "transfer_tb.vvp")
    compiled = subprocess.run([shutil.which("iverilog") or "iverilog", "-g2012", "-o", image, "-c",
                               "rtl/sequencer.f", "model/channel_model.sv", "model/transfer_tb.sv"],
                              cwd=ROOT, capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    result = subprocess.run(["vvp", "-n", image, f"+channel_parameters={parameters}"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    rows = model.read_held(result.stdout)

    # integrator 1 mV plus 0.148 V per 0.15 pC, unity readout, hold 1 mV low
    integrated = 0.001 + 0.148 * (10e-9 * 50 * US) / 1.5e-13
    assert rows[0][2] == pytest.approx(0.0, abs=1e-9)
    assert rows[1][2] == pytest.approx(integrated - 0.001, abs=1e-9)


# ----------------------------------------------------------------------------
# Sweep readings
# ----------------------------------------------------------------------------
def test_integrator_reads_fifty_microseconds_after_reset_falls():
    slopes = [1e3, 3e3, 5e3, 7e3, 9e3]         # V/s
    charges, outputs = model.integrator_levels(integrator_sweep(slopes), VDD,
                                               [0.0, 2e-9, 4e-9, 6e-9, 8e-9], 5e-12)
    assert charges[0] == pytest.approx(5e-12 * 50 * US)
    assert charges[4] == pytest.approx((8e-9 + 5e-12) * 50 * US)
    for slope, output in zip(slopes, outputs):
        assert output == pytest.approx(slope * 50 * US, rel=1e-3)


def test_integrator_needs_a_reset_edge_for_every_level():
    with pytest.raises(MeasureError):
        model.integrator_levels(integrator_sweep([1e3, 2e3, 3e3, 4e3]), VDD, [0.0] * 5, 0.0)


def test_readout_reads_input_at_zero_fall_and_output_at_sample_fall():
    inputs = [0.0, 0.1, 0.2, 0.3, 0.4]
    outputs = [0.001, 0.101, 0.2, 0.299, 0.398]
    read_in, read_out = model.readout_levels(readout_sweep(inputs, outputs), VDD, 5)
    assert read_in == pytest.approx(inputs, abs=1e-9)
    assert read_out == pytest.approx(outputs, abs=1e-9)


def test_readout_levels_are_read_ahead_of_the_kicks_of_their_edges():
    inputs = [0.0, 0.1, 0.2, 0.3, 0.4]
    outputs = [0.001, 0.101, 0.2, 0.299, 0.398]
    table = readout_sweep(inputs, outputs, step=2 * NS)
    time = table["time"]
    for name, node in (("v(zero)", "v(vsum)"), ("v(sample)", "v(vref)")):
        for fall in measure.crossings(time, table[name], VDD / 2, "fall"):
            kick = (time >= fall - 2 * NS) & (time < fall + 10 * NS)
            table[node] = np.where(kick, table[node] - 1e-3, table[node])
    read_in, read_out = model.readout_levels(table, VDD, 5)
    assert read_in == pytest.approx(inputs, abs=1e-9)
    assert read_out == pytest.approx(outputs, abs=1e-9)


def test_hold_reads_three_and_a_half_microseconds_after_sample_falls():
    inputs = [0.0, 0.15, 0.3, 0.45, 0.6]
    outputs = [-0.0001, 0.1499, 0.3, 0.4502, 0.6003]
    read_in, read_out = model.hold_levels(hold_sweep(inputs, outputs), VDD, 5)
    assert read_in == pytest.approx(inputs, abs=1e-9)
    assert read_out == pytest.approx(outputs, abs=1e-9)


def test_hold_input_is_read_ahead_of_the_kick_of_the_sample_edge():
    inputs = [0.0, 0.15, 0.3, 0.45, 0.6]
    table = hold_sweep(inputs, inputs, step=2 * NS)
    time = table["time"]
    falls = measure.crossings(time, table["v(sample)"], VDD / 2, "fall")
    for fall in falls:
        kick = (time >= fall - 2 * NS) & (time < fall + 10 * NS)
        table["v(vref)"] = np.where(kick, table["v(vref)"] - 1e-3, table["v(vref)"])
    read_in, _ = model.hold_levels(table, VDD, 5)
    assert read_in == pytest.approx(inputs, abs=1e-9)


def test_hold_sweep_with_a_missing_column_fails():
    table = hold_sweep([0.0, 0.1, 0.2, 0.3, 0.4], [0.0, 0.1, 0.2, 0.3, 0.4])
    del table["v(out)"]
    with pytest.raises(MeasureError):
        model.hold_levels(table, VDD, 5)


@pytest.mark.parametrize("order", [0, 1])
def test_bias_settling_takes_the_slower_output(order):
    fast, slow = (100 * NS, 50 * NS), (50 * NS, 80 * NS)
    settling = [fast, slow] if order == 0 else [slow, fast]
    delay, tau = model.bias_settling(bias_run(settling), model.BIAS_RELEASE)
    assert delay == pytest.approx(50 * NS, abs=2 * NS)
    assert tau == pytest.approx(80 * NS, rel=0.02)


def test_bias_that_never_starts_fails():
    table = bias_run([(100 * NS, 50 * NS), (50 * NS, 80 * NS)])
    table["i(vsense_int)"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError):
        model.bias_settling(table, model.BIAS_RELEASE)


# ----------------------------------------------------------------------------
# Model output and figures
# ----------------------------------------------------------------------------
HELD = """VCD info: nothing
held 1 0.000000000e+00 -6.6e-04 -6.6e-04
held 2 1.000000000e-08 4.934e-01 4.934e-01
"""


def test_held_lines_are_read():
    rows = model.read_held(HELD)
    assert rows == [(1, 0.0, -6.6e-4, -6.6e-4), (2, 1e-8, 0.4934, 0.4934)]
    assert model.transimpedance([row[1] for row in rows], [row[2] for row in rows]) == \
        pytest.approx((0.4934 + 6.6e-4) / 1e-8)


@pytest.mark.parametrize("text", [
    "held 1 0.0 -6.6e-04 -6.6e-04\nheld 2 1e-08 4.9x4e-01 4.9e-01\n",
    "held 1 0.0 -6.6e-04 -6.6e-04\nheld 2 1e-08 4.9e-01\n",
    "held 1 0.0 -6.6e-04 -6.6e-04\n",
    "held 2 1e-08 4.9e-01 4.9e-01\nheld 1 0.0 -6.6e-04 -6.6e-04\n",
    "held 1 0.0 nan -6.6e-04\nheld 2 1e-08 4.9e-01 4.9e-01\n",
    "",
], ids=["garbled", "short_line", "one_frame", "out_of_order", "not_finite", "empty"])
def test_bad_held_lines_fail(text):
    with pytest.raises(MeasureError):
        model.read_held(text)


@pytest.mark.parametrize("model_value, transistors, expected", [
    (49.0e6, 50.0e6, 2.0),
    (51.0e6, 50.0e6, 2.0),
    (49.405e6, 49.364e6, 100 * (49.405 / 49.364 - 1)),
])
def test_gain_error_is_a_magnitude(model_value, transistors, expected):
    assert model.gain_error(model_value, transistors) == pytest.approx(expected, rel=1e-9)


def test_gain_error_refuses_a_reversed_transfer():
    with pytest.raises(MeasureError):
        model.gain_error(-49e6, 49e6)


def test_wake_errors_compare_first_and_third_frames():
    rows = model.read_wakes("wake 0 4e-06 0.49 0.5 0.5\nwake 1 4e-06 0.5005 0.5 0.5\n")
    assert model.wake_errors(rows) == pytest.approx([2.0, 0.1])
    with pytest.raises(MeasureError):
        model.read_wakes("wake 0 4e-06 0.49 0.5\n")
    with pytest.raises(MeasureError):
        model.read_wakes("")


def test_dark_current_doubles_every_six_degrees():
    assert model.dark_current(27) == pytest.approx(5e-12)
    assert model.dark_current(33) == pytest.approx(10e-12)
    assert model.dark_current(70) == pytest.approx(5e-12 * 2 ** (43 / 6))


# ----------------------------------------------------------------------------
# Decks and runs
# ----------------------------------------------------------------------------
def test_pwl_steps_with_five_nanosecond_edges():
    assert model.pwl(0, [(1e-6, 2.5)]) == "PWL(0 0 1e-06 0 1.005e-06 2.5)"
    assert model.pwl("{vdd}", [(2e-6, 0)]) == "PWL(0 {vdd} 2e-06 {vdd} 2.005e-06 0)"


def test_fixture_is_inlined_without_the_blocks():
    body = model.channel_deck({"bias", "integrator", "readout", "sample_hold", "ota"})[0]
    assert ".include" not in body.lower()
    assert "$ROOT" not in body
    assert ".subckt channel " in body
    assert ".subckt photodetector" in body
    assert 'sim_args = ["./sequencer.vvp"]' in body


def test_block_includes_stay_without_a_netlist_that_holds_them():
    text = model.inline(os.path.join(ROOT, "circuits", "integrator.spice"))
    assert ".subckt ota " in text


def test_load_ota_comes_from_the_schematic_only_when_the_netlist_has_none():
    assert ".subckt ota " in model.load_cells({"bias", "integrator", "readout", "sample_hold"})
    assert model.load_cells({"bias", "integrator", "readout", "sample_hold", "ota"}) == ""


def test_missing_deck_or_replacement_fails():
    with pytest.raises(MeasureError):
        model.inline(os.path.join(ROOT, "benches", "no_such_deck.spice"))
    with pytest.raises(MeasureError):
        model.inline(os.path.join(ROOT, "benches", "photodetector.spice"), (), {"$ROOT/nothing": "x"})


def test_failed_simulation_fails(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not found on PATH")
    with pytest.raises(MeasureError):
        model.simulate(str(tmp_path), "broken", "Vdd vdd 0 1.8\nXmissing vdd 0 no_such_cell\n", 1e-6,
                       ["v(vdd)"], str(tmp_path / "no_header.spice"), str(tmp_path / "no_netlist.spice"))


def test_bench_without_its_environment_prints_nothing(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model.main([]) == 1
    assert capsys.readouterr().out == ""


def test_linearity_without_a_model_run_fails(tmp_path, capsys):
    assert model.main(["linearity", str(tmp_path / "no_run"), str(tmp_path / "linearity.txt")]) == 1
    assert capsys.readouterr().out == ""


def test_linearity_record_of_a_bowed_model(tmp_path, monkeypatch, capsys):
    # The 64 levels straddle the 2 mV bump at 5 nA, 31.5 steps up. The 5 pA
    # dark current lifts every level by 0.25 mV, so the worst level lies half
    # a step less 0.25 mV short of the bump.
    cases = os.path.join(ROOT, "tests", "cases", "model")
    monkeypatch.chdir(tmp_path)
    assert model.main(["linearity", os.path.relpath(os.path.join(cases, "run")), "record/linearity.txt",
                       os.path.join(cases, "transfer")]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    short = 0.5 * 10e-9 / 63 * 50 * US / 1e-12 - 0.25e-3
    assert float(figures["model_inl_pct"]) == pytest.approx(100 * 0.002 * (1 - short / 0.125) / 0.5,
                                                           rel=1e-4)
    assert float(figures["wake_error_max_pct"]) == pytest.approx(0.0, abs=1e-9)
    assert float(figures["wake_start_min_us"]) == pytest.approx(4.0)
    assert float(figures["transistor_inl_pct"]) == pytest.approx(0.0105265)
    assert (tmp_path / "record" / "linearity.txt").is_file()
