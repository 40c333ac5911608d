#!/usr/bin/env python3
# ============================================================================
# plot_figures.py  Datasheet plots from a sign-off run
# ============================================================================
"""Usage: plot_figures.py TRANSFER_RUN WAKEUP_RUN OUT_FOLDER [LINEARITY_RECORD]

Each run folder is the --out folder of `signoff sim` or build/signoff/frontend
of `signoff run`. The waveforms are read from its spec/BENCH/CORNER folders
with the same functions that give the sign-off figures."""

import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import measure  # noqa: E402

CORNERS = [("tt", "tt, 1.8 V, 27 C"), ("slow", "slow, 1.62 V, -20 C"), ("fast", "fast, 1.98 V, 70 C")]
COLOURS = {"tt": "black", "slow": "tab:blue", "fast": "tab:red"}
SIZE = (6.4, 4.2)
DPI = 90


# ----------------------------------------------------------------------------
# Transfer and nonlinearity
# ----------------------------------------------------------------------------
def transfer_points(folder):
    table = measure.read_table(os.path.join(folder, "transfer.dat"))
    starts = measure.frame_starts(table)
    needed = measure.SETTLING_FRAMES + len(measure.TRANSFER_CURRENTS)
    if len(starts) < needed:
        raise measure.MeasureError(f"{folder}: {len(starts)} frames, transfer needs {needed}")
    held = measure.held_outputs(table, starts[measure.SETTLING_FRAMES:needed])
    return np.array(measure.TRANSFER_CURRENTS), np.array(held)


def deviation_pct(currents, outputs):
    slope = (outputs[-1] - outputs[0]) / (currents[-1] - currents[0])
    line = outputs[0] + slope * (currents - currents[0])
    return 100.0 * (outputs - line) / (outputs[-1] - outputs[0])


def read_linearity(path):
    """Two columns, photocurrent in A and held out - vref in V, from the
    model's 64-level record."""
    data = np.loadtxt(path, comments="#")
    if data.ndim != 2 or data.shape[1] < 2 or len(data) < 8:
        raise ValueError(f"{path}: expected two columns and at least 8 rows")
    return data[:, 0], data[:, 1]


def plot_transfer(run, out, linearity):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.4), sharex=True)
    for corner, label in CORNERS:
        currents, held = transfer_points(os.path.join(run, "spec", "transfer", corner))
        upper.plot(currents * 1e9, held * 1e3, "o-", color=COLOURS[corner], label=label)
        lower.plot(currents * 1e9, deviation_pct(currents, held), "o-", color=COLOURS[corner], label=label)
    if linearity:
        currents, held = read_linearity(linearity)
        lower.plot(currents * 1e9, deviation_pct(currents, held), "-", color="grey",
                   label="model, 64 levels, tt")

    upper.set_ylabel("out - vref (mV)")
    upper.set_title("Held output, four blocks extracted")
    upper.grid(True, alpha=0.3)
    upper.legend(fontsize=8)
    lower.set_xlabel("Photocurrent above dark current (nA)")
    lower.set_ylabel("Deviation from endpoint line (% of span)")
    lower.grid(True, alpha=0.3)
    lower.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "transfer.png"), dpi=DPI)
    plt.close(figure)


# ----------------------------------------------------------------------------
# Wake-up
# ----------------------------------------------------------------------------
def plot_wakeup(run, out):
    folder = os.path.join(run, "spec", "wakeup", "tt")
    table = measure.read_table(os.path.join(folder, "wakeup.dat"))
    time = measure.column(table, "time") * 1e6
    held = measure.column(table, "v(out)") - measure.column(table, "v(vref)")
    supply = -measure.column(table, "i(vdd)")

    figure, (upper, middle, lower) = plt.subplots(3, 1, figsize=(SIZE[0], SIZE[1] * 1.5), sharex=True,
                                                  gridspec_kw={"height_ratios": [3, 1, 2]})
    upper.plot(time, held * 1e3, color="black", linewidth=0.8)
    upper.set_ylabel("out - vref (mV)")
    upper.set_title("Wake-up at 10 nA, tt, four blocks extracted")
    upper.grid(True, alpha=0.3)

    for name, offset in (("v(power_down)", 2.2), ("v(reset_integrator)", 0.0)):
        middle.plot(time, measure.column(table, name) + offset, linewidth=0.8, label=name[2:-1])
    middle.set_yticks([])
    middle.legend(fontsize=7, loc="upper right")

    edges = np.arange(0.0, time[-1], 1.0)
    means = [measure.mean_over(time, supply, start, start + 1.0) for start in edges]
    lower.step(edges + 1.0, np.maximum(means, 1e-12) * 1e6, color="tab:green", linewidth=0.8)
    lower.set_yscale("log")
    lower.set_ylabel("Front-end supply,\n1 us mean (uA)")
    lower.set_xlabel("Time (us)")
    lower.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "wakeup.png"), dpi=DPI)
    plt.close(figure)


def main(arguments):
    if len(arguments) not in (3, 4):
        print(__doc__, file=sys.stderr)
        return 2
    transfer_run, wakeup_run, out = arguments[:3]
    linearity = arguments[3] if len(arguments) == 4 else None
    os.makedirs(out, exist_ok=True)
    plot_transfer(transfer_run, out, linearity)
    plot_wakeup(wakeup_run, out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
