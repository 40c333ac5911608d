#!/usr/bin/env python3
# ============================================================================
# measure.py  Channel figures from bench waveforms
# ============================================================================
"""A missing file, column, edge or value stops the script with a non-zero
exit, so a broken run never prints a figure."""

import math
import os
import re
import sys

import numpy as np


class MeasureError(Exception):
    """A waveform or log that cannot give the figure."""


# ----------------------------------------------------------------------------
# Frame timing of the sequencer, in clock cycles of 1 us
# ----------------------------------------------------------------------------
CYCLE = 1e-6
READ_CYCLE = 63.5          # held output read in the middle of cycle 63
MOVE_CYCLE = 49            # input node averaged over cycle 49
FRAME_CYCLES = 64
FULL_SCALE = 0.5           # V
FRAME_TOLERANCE = 0.05e-6  # s, on the spacing of frame starts
HOLD_READ = 3.5 * CYCLE    # sample fall at cycle 60 to the read
# A phase edge kicks vref and the switched nodes within nanoseconds, so a
# level that the edge ends is read this far ahead of its crossing.
EDGE_LEAD = 20e-9          # s


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------
def read_table(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and
    wr_singlescale. A complex vector gives two columns of one name, which
    come back as one complex array."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number row")
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} columns, header has {len(header)}")
    if len(header) < 2 or len(rows) < 2:
        raise MeasureError(f"{path}: no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: value that is not finite")
    columns = {}
    index = 0
    while index < len(header):
        name = header[index].lower()
        if index + 1 < len(header) and header[index + 1].lower() == name and index > 0:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
    return columns


def column(table, name):
    key = name.lower()
    if key not in table:
        raise MeasureError(f"column {name} missing")
    return table[key]


def read_figures(path):
    """The `name = number` lines of a run log."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing file {path}")
    figures = {}
    pattern = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
    with open(path) as handle:
        for line in handle:
            match = pattern.match(line)
            if match:
                try:
                    figures[match.group(1)] = float(match.group(2))
                except ValueError:
                    continue
    return figures


def figure(figures, name):
    if name not in figures:
        raise MeasureError(f"figure {name} missing from the run log")
    return figures[name]


# ----------------------------------------------------------------------------
# Waveform primitives
# ----------------------------------------------------------------------------
def crossings(time, value, level, edge):
    """Times where value crosses level, edge 'rise' or 'fall', by linear
    interpolation between samples."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"unknown edge {edge}")
    above = value > level
    if edge == "rise":
        steps = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        steps = np.nonzero(above[:-1] & ~above[1:])[0]
    times = []
    for k in steps:
        v0, v1 = value[k], value[k + 1]
        t0, t1 = time[k], time[k + 1]
        times.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return times


def value_at(time, value, instant):
    if instant < time[0] or instant > time[-1]:
        raise MeasureError(f"instant {instant:.4g} s outside the run")
    return float(np.interp(instant, time, value))


def mean_over(time, value, start, stop):
    """Time average of a sampled waveform over [start, stop]."""
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s outside the run")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([value_at(time, value, start)], value[inside], [value_at(time, value, stop)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2.0 / (stop - start))


def logic_level(table):
    """Half the supply, from the power-down line's highest level."""
    high = float(np.max(column(table, "v(power_down)")))
    if high < 1.0:
        raise MeasureError("power_down never reaches a logic high")
    return high / 2.0


def frame_starts(table):
    """Falling edges of reset_integrator, each the start of a frame."""
    time = column(table, "time")
    level = logic_level(table)
    return crossings(time, column(table, "v(reset_integrator)"), level, "fall")


def held_outputs(table, starts):
    """out - vref in the middle of cycle 63 of each frame."""
    time = column(table, "time")
    held = column(table, "v(out)") - column(table, "v(vref)")
    return [value_at(time, held, start + READ_CYCLE * CYCLE) for start in starts]


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def endpoint_line(currents, outputs):
    """Slope of the endpoint line and the largest deviation from it, as a
    percentage of the endpoint span."""
    if len(currents) != len(outputs) or len(currents) < 3:
        raise MeasureError("a transfer needs three or more points")
    span = outputs[-1] - outputs[0]
    if currents[-1] == currents[0] or span == 0:
        raise MeasureError("endpoints are equal")
    slope = span / (currents[-1] - currents[0])
    deviation = [out - (outputs[0] + slope * (cur - currents[0])) for cur, out in zip(currents, outputs)]
    worst = max(deviation, key=abs)
    return slope, 100.0 * abs(worst) / abs(span)


def phase_margin(frequency, gain):
    """Phase margin of a loop gain T(f), negative feedback taken as T > 0 at
    low frequency. The first unity crossing counts."""
    magnitude = np.abs(gain)
    if magnitude[0] <= 1.0:
        raise MeasureError("loop gain below one at the lowest frequency")
    below = np.nonzero(magnitude < 1.0)[0]
    if len(below) == 0:
        raise MeasureError("loop gain never falls below one")
    phase = np.unwrap(np.angle(gain))
    if abs(phase[0]) > math.pi / 2 + 0.2:
        raise MeasureError("loop phase at the lowest frequency is not that of negative feedback")
    k = below[0]
    log_f = np.log10(frequency[k - 1:k + 1])
    log_m = np.log10(magnitude[k - 1:k + 1])
    crossing = log_f[0] + (0.0 - log_m[0]) * (log_f[1] - log_f[0]) / (log_m[1] - log_m[0])
    phase_at = np.interp(crossing, log_f, phase[k - 1:k + 1])
    return 180.0 + math.degrees(phase_at), 10 ** crossing


def tian_loop_gain(voltage_run, current_run):
    """Loop gain from Tian's two injections at a break between node a (the
    feedback side) and node b (the amplifier input). The probe source runs
    from b to a (v(b) - v(a) = 1 in the voltage run) and the current is
    injected into b; probe_i is the probe source's current in the current
    run, which is the part of the injection that enters side a."""
    va = column(voltage_run, "probe_a")
    vb = column(voltage_run, "probe_b")
    ip = column(current_run, "probe_i")
    tv = -va / vb
    ti = ip / (1.0 - ip)
    return (tv * ti - 1.0) / (tv + ti + 2.0)


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------
TRANSFER_CURRENTS = [0.0, 2e-9, 4e-9, 6e-9, 8e-9, 10e-9]
SETTLING_FRAMES = 1        # first frame after wake, discarded


def transfer(folder):
    table = read_table(os.path.join(folder, "transfer.dat"))
    time = column(table, "time")
    starts = frame_starts(table)
    needed = SETTLING_FRAMES + len(TRANSFER_CURRENTS)
    if len(starts) < needed:
        raise MeasureError(f"{len(starts)} frames, transfer needs {needed}")
    starts = starts[SETTLING_FRAMES:needed]
    held = held_outputs(table, starts)
    slope, inl = endpoint_line(TRANSFER_CURRENTS, held)

    vsum = column(table, "v(in)")
    moves = [mean_over(time, vsum, start + MOVE_CYCLE * CYCLE, start + (MOVE_CYCLE + 1) * CYCLE)
             for start in (starts[0], starts[-1])]

    last = starts[-1]
    ro_out = column(table, "v(ro_out)")
    frame = (time >= last) & (time <= last + FRAME_CYCLES * CYCLE)
    if not np.any(frame):
        raise MeasureError("last frame has no samples")

    return {
        "transimpedance_mohm": slope / 1e6,
        "inl_pct": inl,
        "input_move_uv": abs(moves[1] - moves[0]) * 1e6,
        "dark_output_mv": held[0] * 1e3,
        "full_scale_mv": held[-1] * 1e3,
        "ro_out_min_v": float(np.min(ro_out[frame])),
        "ro_out_max_v": float(np.max(ro_out[frame])),
    }


OFFSET_CYCLE = 25          # in - vref averaged over cycle 25


def offset(folder):
    """Held output at zero input, and the in node against vref in the middle
    of the same frame, where the integrator OTA's own offset holds it."""
    table = read_table(os.path.join(folder, "offset.dat"))
    time = column(table, "time")
    starts = frame_starts(table)
    if not starts:
        raise MeasureError("no frame started")
    held = held_outputs(table, starts[:1])[0]
    window = (starts[0] + OFFSET_CYCLE * CYCLE, starts[0] + (OFFSET_CYCLE + 1) * CYCLE)
    in_offset = (mean_over(time, column(table, "v(in)"), *window)
                 - mean_over(time, column(table, "v(vref)"), *window))
    return {"zero_output_pct": 100.0 * held / FULL_SCALE, "in_offset_mv": in_offset * 1e3}


# A sequencer whose phases went wrong is refused rather than read.
def single_release(table, time, level):
    """The one fall of power_down. A rise under reset, before it, is
    allowed."""
    line = column(table, "v(power_down)")
    releases = crossings(time, line, level, "fall")
    if not releases:
        raise MeasureError("power_down never released")
    if len(releases) > 1 or any(rise > releases[0] for rise in crossings(time, line, level, "rise")):
        raise MeasureError("power_down moved again after the release")
    return releases[0]


def check_frame_spacing(starts):
    for first, second in zip(starts, starts[1:]):
        if abs(second - first - FRAME_CYCLES * CYCLE) > FRAME_TOLERANCE:
            raise MeasureError(f"frames {(second - first) / 1e-6:.3f} us apart, not {FRAME_CYCLES}")


def wakeup(folder):
    table = read_table(os.path.join(folder, "wakeup.dat"))
    time = column(table, "time")
    release = single_release(table, time, logic_level(table))
    starts = [start for start in frame_starts(table) if start > release]
    if len(starts) < 3:
        raise MeasureError(f"{len(starts)} frames after wake, wakeup needs 3")
    check_frame_spacing(starts[:3])
    held = held_outputs(table, starts[:3])
    if held[2] == 0:
        raise MeasureError("steady-state sample is zero")

    return {
        "wake_start_us": (starts[0] - release) / 1e-6,
        "wake_error_pct": 100.0 * abs(held[0] - held[2]) / abs(held[2]),
    }


# ----------------------------------------------------------------------------
# Frame-to-frame lag
# ----------------------------------------------------------------------------
LAG_REFERENCE = 1          # 0 nA frame after a 0 nA frame
LAG_AFTER = 3              # 0 nA frame after a 10 nA frame


def lag(folder):
    """Held output of a zero-input frame after a full-scale frame against
    one after a zero-input frame, and vref, in and vint as reset opens at
    the start of each of the two frames. They are read just ahead of the
    fall of reset_integrator, because its edge kicks in by a few mV."""
    table = read_table(os.path.join(folder, "lag.dat"))
    time = column(table, "time")
    starts = frame_starts(table)
    if len(starts) < LAG_AFTER + 1:
        raise MeasureError(f"{len(starts)} frames, lag needs {LAG_AFTER + 1}")
    starts = starts[:LAG_AFTER + 1]
    check_frame_spacing(starts)
    reference, after = held_outputs(table, [starts[LAG_REFERENCE], starts[LAG_AFTER]])

    vref = column(table, "v(vref)")
    vin = column(table, "v(in)")
    vint = column(table, "v(vint)")
    results = {
        "lag_held_reference_mv": reference * 1e3,
        "lag_held_after_mv": after * 1e3,
        "lag_pct": 100.0 * (after - reference) / FULL_SCALE,
    }
    opened = {}
    for label, frame in (("reference", LAG_REFERENCE), ("after", LAG_AFTER)):
        instant = starts[frame] - EDGE_LEAD
        opened[label] = (value_at(time, vref, instant), value_at(time, vin - vref, instant))
        results[f"lag_in_{label}_mv"] = opened[label][1] * 1e3
        results[f"lag_vint_{label}_uv"] = value_at(time, vint - vin, instant) * 1e6
    results["lag_vref_step_uv"] = (opened["after"][0] - opened["reference"][0]) * 1e6
    results["lag_in_step_uv"] = (opened["after"][1] - opened["reference"][1]) * 1e6
    return results


# ----------------------------------------------------------------------------
# Supply current with the routed sequencer
# ----------------------------------------------------------------------------
POWER_DOWN_WINDOW = 10 * CYCLE
POWER_DOWN_RUN = 30 * CYCLE

# Phase edges of a frame in cycles from the fall of reset_integrator, as
# the sequencer makes them
FRAME_EDGES = (
    ("v(zero)", "fall", 50),
    ("v(reset_integrator)", "rise", 51),
    ("v(sample)", "rise", 51),
    ("v(sample)", "fall", 60),
    ("v(zero)", "rise", 61),
    ("v(sample_valid)", "rise", 62),
    ("v(sample_valid)", "fall", 64),
)


def supply_current(table):
    return -column(table, "i(vdd)")


def power_down(folder):
    """Mean supply current over the last 10 us of a run in which run never
    rises, because from run's rising edge the clock reaches the
    synchronizers and the clock gate while power_down is still high."""
    table = read_table(os.path.join(folder, "power_down.dat"))
    time = column(table, "time")
    level = logic_level(table)
    if time[-1] < POWER_DOWN_RUN:
        raise MeasureError(f"run ends at {time[-1] / 1e-6:.3g} us, before {POWER_DOWN_RUN / 1e-6:.3g} us")
    start = time[-1] - POWER_DOWN_WINDOW
    if float(np.max(column(table, "v(run)"))) > level:
        raise MeasureError("run rose during the power-down run")
    power_down_line = column(table, "v(power_down)")
    if crossings(time, power_down_line, level, "fall") or float(np.min(power_down_line[time >= start])) < level:
        raise MeasureError("power_down fell during the power-down run")
    return {"idd_pd_na": mean_over(time, supply_current(table), start, time[-1]) * 1e9}


def active(folder):
    """Mean supply current over a whole frame, from one fall of
    reset_integrator to the next, and the wake delay of the routed logic.
    A run whose logic lost its count is refused."""
    table = read_table(os.path.join(folder, "active.dat"))
    time = column(table, "time")
    level = logic_level(table)
    release = single_release(table, time, level)
    runs = crossings(time, column(table, "v(run)"), level, "rise")
    if len(runs) != 1 or runs[0] > release:
        raise MeasureError("run must rise once, before the release")

    starts = frame_starts(table)
    if len(starts) < 2:
        raise MeasureError(f"{len(starts)} frame starts, active needs 2")
    if starts[0] < release:
        raise MeasureError("a frame started before the release of power_down")
    check_frame_spacing(starts)

    # every phase edge of the whole frame on its cycle
    frame = starts[0]
    for name, edge, cycle in FRAME_EDGES:
        expected = frame + cycle * CYCLE
        found = [t for t in crossings(time, column(table, name), level, edge)
                 if frame < t < starts[1] + 0.5 * CYCLE]
        if len(found) != 1 or abs(found[0] - expected) > FRAME_TOLERANCE:
            seen = ", ".join(f"{(t - frame) / 1e-6:.3f}" for t in found) or "none"
            raise MeasureError(f"{name} {edge} at {seen} us into the frame, not {cycle}")

    return {
        "idd_active_ua": mean_over(time, supply_current(table), starts[0], starts[1]) * 1e6,
        "wake_start_routed_us": (starts[0] - release) / 1e-6,
        "wake_from_run_us": (starts[0] - runs[0]) / 1e-6,
        "frame_cycles": (starts[1] - starts[0]) / CYCLE,
    }


SETTLED_WINDOW = 1e-6     # s, at the end of the run
BIAS_STARTED = 0.2e-6      # A, a tenth of the 2 uA output


def startup(folder):
    table = read_table(os.path.join(folder, "startup.dat"))
    figures = read_figures(os.path.join(folder, "run.log"))
    time = column(table, "time")
    checks = [figure(figures, "ramp_end_us") * 1e-6 + 20e-6, figure(figures, "wake_us") * 1e-6 + 2e-6]
    results = {}
    worst = 0.0
    for name, label in (("i(vmeas_int)", "ibias_int_ua"), ("i(vmeas_readout)", "ibias_readout_ua")):
        current = column(table, name)
        settled = mean_over(time, current, time[-1] - SETTLED_WINDOW, time[-1])
        results[label] = settled * 1e6
        if settled < BIAS_STARTED:
            # A bias that never starts settles at leakage and would compare
            # well with itself.
            worst = 100.0
            continue
        for instant in checks:
            error = 100.0 * abs(value_at(time, current, instant) - settled) / settled
            worst = max(worst, error)
    results["settle_error_pct"] = worst
    return results


LOOP_PHASES = {
    "phase_margin_deg": ("integrator_reset", "integrator_integrate"),
}
READOUT_LOOP_PHASES = {
    "phase_margin_deg": ("readout_track", "readout_transfer"),
}
STABILITY_PHASES = {
    "pm_integrator_deg": ("integrator_reset", "integrator_integrate"),
    "pm_readout_deg": ("readout_zero", "readout_transfer", "readout_unloaded"),
}
# file tag of each phase copy in benches/phases.spice and the loop benches
PHASE_TAGS = {
    "integrator_reset": "ir",
    "integrator_integrate": "ii",
    "readout_zero": "rz",
    "readout_transfer": "rt",
    "readout_unloaded": "ru",
    "readout_track": "rk",
}


OUTPUT_LOW = 0.3           # V above vss
OUTPUT_HEADROOM = 0.35     # V below vdd


def phase_loop(folder, phase, results):
    """Margin and crossing of one phase copy. A loop whose OTA output sits
    outside its range has no valid margin, so it stops the figure."""
    figures = read_figures(os.path.join(folder, "run.log"))
    supply = figure(figures, "supply_v")
    level = figure(figures, f"out_{phase}_v")
    if not OUTPUT_LOW <= level <= supply - OUTPUT_HEADROOM:
        raise MeasureError(f"{phase}: OTA output at {level:.3f} V, outside its range")
    tag = PHASE_TAGS[phase]
    voltage_run = read_table(os.path.join(folder, f"loop_{tag}_v.dat"))
    current_run = read_table(os.path.join(folder, f"loop_{tag}_i.dat"))
    frequency = np.real(column(voltage_run, "frequency"))
    margin, crossing = phase_margin(frequency, tian_loop_gain(voltage_run, current_run))
    results[f"pm_{phase}_deg"] = margin
    results[f"ugf_{phase}_mhz"] = crossing / 1e6
    return margin, crossing


def worst_margins(folder, groups):
    """Worst phase margin of each group of phase copies."""
    results = {}
    for name, phases in groups.items():
        margins = [phase_loop(folder, phase, results)[0] for phase in phases]
        results[name] = min(margins)
    return results


def stability(folder):
    return worst_margins(folder, STABILITY_PHASES)


def loop(folder):
    """The integrator OTA alone, in its reset and integrate loops."""
    return worst_margins(folder, LOOP_PHASES)


def readout_loop(folder):
    """The readout OTA alone, in its track and transfer loops."""
    return worst_margins(folder, READOUT_LOOP_PHASES)


NOISE_PHASES = ("reset_release", "integration_end", "hold")


def noise(folder):
    """Sampled noise of each phase at the held output, root-sum-square, and
    referred to the input through the transimpedance that the bench takes
    from Cint at its corner."""
    figures = read_figures(os.path.join(folder, "run.log"))
    transimpedance = figure(figures, "noise_transimpedance_mohm") * 1e6
    if not transimpedance > 0:
        raise MeasureError(f"transimpedance {transimpedance:g} ohm is not positive")
    results = {}
    total = 0.0
    for phase in NOISE_PHASES:
        sigma = figure(figures, f"noise_{phase}_uv") * 1e-6
        if sigma < 0:
            raise MeasureError(f"negative noise in phase {phase}")
        results[f"noise_{phase}_pa"] = sigma / transimpedance * 1e12
        total += sigma ** 2
    results["input_noise_pa"] = math.sqrt(total) / transimpedance * 1e12
    return results


# ----------------------------------------------------------------------------
# Sample-and-hold alone
# ----------------------------------------------------------------------------
HOLD_LEVELS = 6
HOLD_GAIN = (0.9, 1.1)     # held step over ro_out step


def hold(folder):
    """out - vref 3.5 us after each fall of sample against the ro_out level
    of that sample, and the largest deviation from their endpoint line as a
    percentage of full scale. A hold that does not follow ro_out is refused,
    since its flat line would read as linear."""
    table = read_table(os.path.join(folder, "hold.dat"))
    time = column(table, "time")
    sample = column(table, "v(sample)")
    falls = crossings(time, sample, float(np.max(sample)) / 2.0, "fall")
    if len(falls) != HOLD_LEVELS:
        raise MeasureError(f"{len(falls)} falls of sample, hold needs {HOLD_LEVELS}")
    level = column(table, "v(ro_out_source)") - column(table, "v(vref_source)")
    held_out = column(table, "v(out)") - column(table, "v(vref)")
    inputs = [value_at(time, level, fall) for fall in falls]
    held = [value_at(time, held_out, fall + HOLD_READ) for fall in falls]
    if any(second <= first for first, second in zip(inputs, inputs[1:])):
        raise MeasureError("ro_out levels do not rise from sample to sample")
    gain, inl = endpoint_line(inputs, held)
    if not HOLD_GAIN[0] <= gain <= HOLD_GAIN[1]:
        raise MeasureError(f"held output moves {gain:.3g} times ro_out")

    results = {"inl_pct": inl * abs(held[-1] - held[0]) / FULL_SCALE, "gain": gain}
    for k, value in enumerate(held, start=1):
        results[f"held_{k}_mv"] = value * 1e3
    return results


# ----------------------------------------------------------------------------
# Off-switch leakage while ro_out is under the switched-node floor
# ----------------------------------------------------------------------------
SWITCHED_FLOOR = 0.45      # V
GATE_OFF = 0.1             # V
UNIT_CAPACITANCE = 0.88e-12    # cap_mim_m3_1 unit at ff, its smallest
CADC = 1e-12
EDGE_NODES = {"x": "phi_z1", "p": "phi_z1", "out": "phi_top"}


def edge_charge(folder):
    """Charge moved by the off NMOS switches of the floating nodes while
    ro_out is under the floor, and the held-output error it can make. Channel
    and junction currents are added in magnitude, so the error is a bound."""
    table = read_table(os.path.join(folder, "edge_charge.dat"))
    time = column(table, "time")
    starts = frame_starts(table)
    if not starts:
        raise MeasureError("no frame started")
    if time[-1] < starts[0] + READ_CYCLE * CYCLE:
        raise MeasureError("run ends before the zero edge at the end of the frame")
    frame = (time >= starts[0]) & (time <= starts[0] + FRAME_CYCLES * CYCLE)
    ro_out = column(table, "ro_out")
    under = frame & (ro_out < SWITCHED_FLOOR)
    results = {"edge_ro_out_min_v": float(np.min(ro_out[frame])),
               "edge_under_floor_ns": float(np.sum(np.diff(time)[under[:-1]])) * 1e9}
    charges = {}
    for node, gate in EDGE_NODES.items():
        window = under & (column(table, gate) < GATE_OFF)
        charge = 0.0
        for current in ("id", "ibd"):
            moved = np.where(window, np.abs(column(table, f"{node}_{current}")), 0.0)
            charge += float(np.sum(0.5 * (moved[1:] + moved[:-1]) * np.diff(time)))
        charges[node] = charge
        results[f"edge_charge_{node}_ac"] = charge * 1e18
    error = ((charges["x"] + charges["p"]) / UNIT_CAPACITANCE
             + charges["out"] / (2 * UNIT_CAPACITANCE + CADC))
    results["edge_error_uv"] = error * 1e6
    results["edge_error_pct"] = error / FULL_SCALE * 100
    return results


# ----------------------------------------------------------------------------
# 16-channel array on shared lines
# ----------------------------------------------------------------------------
ARRAY_CHANNELS = 16
ARRAY_VICTIM = 7           # at 10 nA in every frame
ARRAY_CURRENT = 10e-9      # A, the other channels' step into frame 3
ARRAY_FAR = 15             # far column, last on every phase line
PHASE_LINES = ("power_down", "reset_integrator", "zero", "sample")


def array_held(table, time, starts):
    """out - vref of every channel in the middle of cycle 63 of each frame,
    as held[frame][channel]."""
    vref = column(table, "v(vref)")
    outputs = [column(table, f"v(out{channel})") - vref for channel in range(ARRAY_CHANNELS)]
    return [[value_at(time, output, start + READ_CYCLE * CYCLE) for output in outputs]
            for start in starts]


def array_starts(table, time, level, release, count):
    """The first count frame starts after the release, on the far column's
    reset line, whose edge is the latest of the array."""
    far_reset = column(table, f"v(xarray.reset_integrator{ARRAY_FAR})")
    starts = [start for start in crossings(time, far_reset, level, "fall") if start > release]
    if len(starts) < count:
        raise MeasureError(f"{len(starts)} frame starts after wake, {count} needed")
    check_frame_spacing(starts[:count])
    return starts[:count]


def edge_times(time, line, high):
    """10 to 90% times of every full rising and falling edge of a logic
    line whose high level is high."""
    low_level, high_level = 0.1 * high, 0.9 * high
    times = []
    for edge, first, last in (("rise", low_level, high_level), ("fall", high_level, low_level)):
        ends = crossings(time, line, last, edge)
        begins = crossings(time, line, first, edge)
        for end in ends:
            before = [begin for begin in begins if begin <= end]
            if before:
                times.append(end - before[-1])
    return times


def array_transfer(folder):
    """Frames 1 to 3 after wake on the far column's reset line. Channel 7
    is at 10 nA throughout, the others at 0 nA in frames 1 and 2 and at
    10 nA in frame 3."""
    table = read_table(os.path.join(folder, "array_frames.dat"))
    time = column(table, "time")
    level = logic_level(table)
    release = single_release(table, time, level)
    starts = array_starts(table, time, level, release, 4)

    held = array_held(table, time, starts[:3])
    first, zero_frame, step_frame = held
    victim = ARRAY_VICTIM
    if zero_frame[victim] < 0.5 * FULL_SCALE:
        raise MeasureError(f"channel {victim} holds {zero_frame[victim]:.3g} V, not near full scale")
    others = [channel for channel in range(ARRAY_CHANNELS) if channel != victim]

    gains = np.array([(step_frame[channel] - zero_frame[channel]) / ARRAY_CURRENT for channel in others])
    if np.min(gains) <= 0:
        raise MeasureError("a channel's output did not rise with its input")
    zeros = [100.0 * zero_frame[channel] / FULL_SCALE for channel in others]
    worst_zero = max(zeros, key=abs)

    # in - vref over cycle 25 of frame 2
    vref = column(table, "v(vref)")
    window = (starts[1] + 25 * CYCLE, starts[1] + 26 * CYCLE)
    in_offsets = np.array([mean_over(time, column(table, f"v(in{channel})") - vref, *window)
                           for channel in range(ARRAY_CHANNELS)])

    high = 2.0 * level
    edges = []
    for line in PHASE_LINES:
        found = edge_times(time, column(table, f"v(xarray.{line}{ARRAY_FAR})"), high)
        if not found:
            raise MeasureError(f"no full edge on {line} at column {ARRAY_FAR}")
        edges += found

    shift = 100.0 * (step_frame[victim] - zero_frame[victim]) / FULL_SCALE
    return {
        "crosstalk_pct": abs(shift),
        "crosstalk_shift_pct": shift,
        "gain_sigma_pct": 100.0 * float(np.std(gains, ddof=1)) / float(np.mean(gains)),
        "transimpedance_mean_mohm": float(np.mean(gains)) / 1e6,
        "zero_output_pct": worst_zero,
        "wake_start_us": (starts[0] - release) / 1e-6,
        "wake_error_pct": 100.0 * abs(first[victim] - zero_frame[victim]) / abs(zero_frame[victim]),
        "idd_active_ua": mean_over(time, supply_current(table), starts[2], starts[3]) * 1e6,
        "in_offset_sigma_mv": float(np.std(in_offsets, ddof=1)) * 1e3,
        "in_offset_range_mv": float(np.max(in_offsets) - np.min(in_offsets)) * 1e3,
        "phase_edge_ns": max(edges) / 1e-9,
    }


def array_equal(folder):
    """Frames 2 and 3 of a run whose inputs are equal in both, the worst
    channel's difference of full scale."""
    table = read_table(os.path.join(folder, "array_frames.dat"))
    time = column(table, "time")
    level = logic_level(table)
    starts = array_starts(table, time, level, single_release(table, time, level), 3)
    _, second, third = array_held(table, time, starts)
    differences = [100.0 * abs(b - a) / FULL_SCALE for a, b in zip(second, third)]
    return {
        "equal_frames_pct": max(differences),
        "equal_frames_victim_pct": differences[ARRAY_VICTIM],
    }


# ----------------------------------------------------------------------------
# Shared bias and sink row
# ----------------------------------------------------------------------------
ROW_LOADS = ([f"i(vmeas_int{channel})" for channel in range(16)]
             + [f"i(vmeas_readout{channel})" for channel in range(16)])
ROW_REFERENCES = ("i(vmeas_ref_int)", "i(vmeas_ref_readout)")
SUPPLY_RAMPS = ("short", "long")     # 1 us and 100 us, one file each
RAMP_CHECK = 20e-6         # s after the end of the supply ramp
WAKE_CHECK = 2e-6          # s after the wake


def array_startup(folder):
    """Every OTA load of the sink row against its own settled current, 20 us
    after each supply ramp and 2 us after the wake that follows it."""
    figures = read_figures(os.path.join(folder, "run.log"))
    results = {}
    worst = 0.0
    settled_loads = []
    outputs = []
    for ramp in SUPPLY_RAMPS:
        table = read_table(os.path.join(folder, f"array_startup_{ramp}.dat"))
        time = column(table, "time")
        settle_from = time[-1] - SETTLED_WINDOW
        ramp_end = figure(figures, f"ramp_end_{ramp}_us") * 1e-6
        wake = figure(figures, f"wake_{ramp}_us") * 1e-6
        checks = {"ramp": ramp_end + RAMP_CHECK, "wake": wake + WAKE_CHECK}
        if not time[0] < checks["ramp"] < wake:
            raise MeasureError(f"{ramp} ramp: the wake at {wake:.4g} s comes before the ramp check")
        if checks["wake"] >= settle_from:
            raise MeasureError(f"{ramp} ramp: the wake check lies in the settled window")

        errors = dict.fromkeys(checks, 0.0)
        for name in ROW_LOADS:
            current = column(table, name)
            settled = mean_over(time, current, settle_from, time[-1])
            settled_loads.append(settled)
            for check, instant in checks.items():
                reading = value_at(time, current, instant)
                if settled < BIAS_STARTED:
                    # A load that never starts settles at leakage and would
                    # compare well with itself.
                    errors[check] = 100.0
                else:
                    errors[check] = max(errors[check], 100.0 * abs(reading - settled) / settled)
        for check, instant in checks.items():
            results[f"{check}_error_{ramp}_pct"] = errors[check]
            results[f"{check}_check_{ramp}_us"] = instant / 1e-6
        worst = max(worst, *errors.values())

        outputs += [mean_over(time, column(table, name), settle_from, time[-1]) for name in ROW_REFERENCES]

    results["settle_error_pct"] = worst
    results["bias_output_ua"] = float(np.mean(outputs)) / 1e-6
    results["ibias_min_ua"] = min(settled_loads) / 1e-6
    results["ibias_max_ua"] = max(settled_loads) / 1e-6
    return results


# ----------------------------------------------------------------------------
# Powered-down array with the routed sequencer
# ----------------------------------------------------------------------------
# One clock period, from half a period after the edge of 2 us that takes the
# reset synchronizer through and closes the input gate
ARRAY_POWER_DOWN_WINDOW = (2.5 * CYCLE, 3.5 * CYCLE)
ARRAY_POWER_DOWN_DRIFT = 0.05      # of the mean, between the window's halves


def array_power_down(folder):
    """Mean supply current of the powered-down array and the routed
    sequencer over one clock period after the input gate has closed. A run
    in which run rose, power_down fell at the sequencer or at the far
    column, the gate opened in the window, or the window's two halves differ
    by more than 5% of the mean is refused."""
    table = read_table(os.path.join(folder, "array_power_down.dat"))
    time = column(table, "time")
    level = logic_level(table)
    start, stop = ARRAY_POWER_DOWN_WINDOW
    if time[-1] < stop:
        raise MeasureError(f"run ends at {time[-1] / 1e-6:.3g} us, before {stop / 1e-6:.3g} us")
    if float(np.max(column(table, "v(run)"))) > level:
        raise MeasureError("run rose during the power-down run")
    for name in ("power_down", f"xarray.power_down{ARRAY_FAR}"):
        line = column(table, f"v({name})")
        if crossings(time, line, level, "fall") or float(np.min(line)) < level:
            raise MeasureError(f"{name} fell during the power-down run")

    inside = (time >= start) & (time <= stop)
    if float(np.min(column(table, "v(xsequencer.clock_input)")[inside])) < level:
        raise MeasureError("the sequencer's input gate is open in the window")

    current = supply_current(table)
    mean = mean_over(time, current, start, stop)
    if mean == 0.0:
        raise MeasureError("no supply current in the window")
    middle = 0.5 * (start + stop)
    drift = (mean_over(time, current, middle, stop) - mean_over(time, current, start, middle)) / abs(mean)
    if abs(drift) > ARRAY_POWER_DOWN_DRIFT:
        raise MeasureError(f"window not settled, its halves differ by {100.0 * drift:.3g}% of the mean")
    return {"idd_pd_na": mean * 1e9, "idd_pd_drift_pct": 100.0 * drift}


BENCHES = {
    "transfer": transfer,
    "offset": offset,
    "wakeup": wakeup,
    "lag": lag,
    "power_down": power_down,
    "active": active,
    "startup": startup,
    "stability": stability,
    "loop": loop,
    "readout_loop": readout_loop,
    "noise": noise,
    "edge_charge": edge_charge,
    "hold": hold,
    "array_transfer": array_transfer,
    "array_equal": array_equal,
    "array_startup": array_startup,
    "array_power_down": array_power_down,
}


def main(arguments):
    if len(arguments) not in (1, 2) or arguments[0] not in BENCHES:
        print(f"usage: measure.py {{{'|'.join(BENCHES)}}} [folder]", file=sys.stderr)
        return 2
    folder = arguments[1] if len(arguments) == 2 else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        print("measure.py: no folder and SIGNOFF_DIR unset", file=sys.stderr)
        return 2
    try:
        results = BENCHES[arguments[0]](folder)
    except MeasureError as error:
        print(f"measure.py {arguments[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        if not math.isfinite(value):
            print(f"measure.py {arguments[0]}: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
