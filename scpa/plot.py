# ============================================================================
# plot.py : drain and gate waveform plot of a steady-state PA run
# ============================================================================

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from scpa.measure import F0, NODES, crossings, enabled_interval
from scpa.raw import Waveforms

CYCLES = 3


def plot(raw_path, png_path, vdd, title):
    waves = Waveforms(raw_path)
    time = waves.time
    drain = waves[NODES["drain"]]
    gate = waves[NODES["gate"]]
    _, disable = enabled_interval(time, waves[NODES["pd"]], vdd)

    # last whole cycles before pd rises
    stop = disable - 1 / F0
    span = (time >= stop - CYCLES / F0) & (time <= stop)
    picoseconds = 1e12 * (time[span] - time[span][0])
    instants = crossings(time[span], gate[span], 0.1 * vdd, rising=True)

    figure, axis = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    axis.plot(picoseconds, drain[span], label="drain")
    axis.plot(picoseconds, gate[span], label="switch gate")
    for instant in instants:
        axis.axvline(1e12 * (instant - time[span][0]), color="grey", linewidth=0.6, linestyle=":")
    axis.axhline(0, color="black", linewidth=0.5)
    axis.set_xlabel("time (ps)")
    axis.set_ylabel("voltage (V)")
    axis.set_title(title, fontsize=9)
    axis.legend(loc="upper right", fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png_path)


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: python3 -m scpa.plot RAWFILE PNGFILE")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    title = "Drain and gate at tt in steady state, schematic (dotted: gate at 10% of VDD)"
    plot(argv[1], argv[2], vdd, title)


if __name__ == "__main__":
    main(sys.argv)
