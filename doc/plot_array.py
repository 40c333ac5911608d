#!/usr/bin/env python3
# ============================================================================
# plot_array.py  Datasheet plot of the array's transfer run
# ============================================================================
"""Usage: plot_array.py ARRAY_RUN OUT_FOLDER

ARRAY_RUN is build/signoff/array of `signoff run` or the --out folder of
`signoff sim`. Every run of the transfer bench is plotted in the lower panel,
mismatch samples and runs without mismatch alike."""

import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import measure  # noqa: E402
from plot_figures import COLOURS, CORNERS, DPI, SIZE  # noqa: E402


def frames(folder):
    table = measure.read_table(os.path.join(folder, "array_frames.dat"))
    time = measure.column(table, "time")
    level = measure.logic_level(table)
    starts = measure.array_starts(table, time, level, measure.single_release(table, time, level), 4)
    return table, time, np.array(measure.array_held(table, time, starts[:3]))


def main(arguments):
    if len(arguments) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    run, out = arguments
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.5),
                                          gridspec_kw={"height_ratios": [3, 2]})

    runs = os.path.join(run, "spec", "array_transfer")
    table, time, _ = frames(os.path.join(runs, "tt_sample_1"))
    vref = measure.column(table, "v(vref)")
    for channel in range(measure.ARRAY_CHANNELS):
        victim = channel == measure.ARRAY_VICTIM
        upper.plot(time * 1e6, (measure.column(table, f"v(out{channel})") - vref) * 1e3,
                   color="tab:red" if victim else "black", linewidth=1.0 if victim else 0.4,
                   label="channel 7" if victim else None)
    upper.set_xlabel("Time (us)")
    upper.set_ylabel("out - vref (mV)")
    upper.set_title("Array of 16, tt, mismatch sample 1, drawn blocks extracted")
    upper.legend(fontsize=7, loc="upper left")
    upper.grid(True, alpha=0.3)

    channels = np.arange(measure.ARRAY_CHANNELS)
    for name in sorted(os.listdir(runs)):
        corner = name.split("_")[0]
        label = dict(CORNERS)[corner] + (", sample " + name.rsplit("_", 1)[1] if "_sample_" in name
                                          else ", no mismatch")
        _, _, held = frames(os.path.join(runs, name))
        gain = (held[2] - held[1]) / measure.ARRAY_CURRENT
        others = channels != measure.ARRAY_VICTIM
        deviation = 100.0 * (gain[others] / np.mean(gain[others]) - 1.0)
        style = "o--" if name.endswith("_2") else "o-"
        lower.plot(channels[others], deviation, style, color=COLOURS[corner], markersize=3,
                   linewidth=0.6, label=label)
    lower.set_xlabel("Channel")
    lower.set_ylabel("Transimpedance less\nthe mean of 15 (%)")
    lower.legend(fontsize=7)
    lower.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "array.png"), dpi=DPI)
    plt.close(figure)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
