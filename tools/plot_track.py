#!/usr/bin/env python3
# burin tracking plot

import os
import sys

import numpy as np


def load(path):
    """Columns of ngspice wrdata: time, VREC, time, H."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < 4 or data.shape[0] < 2:
        raise ValueError(f"{path}: expected time, VREC, time, H in at least two rows")
    return data[:, 0], data[:, 1], data[:, 3]


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_track.py TRACK_TXT PNG")
    source, target = sys.argv[1], sys.argv[2]

    print(f"plot_track: reading {source}", flush=True)
    time, vrec, held = load(source)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # VREC against VT = 2 H
    figure, axis = plt.subplots(figsize=(7, 3.2), dpi=110)
    axis.plot(time * 1e3, vrec, label="VREC", linewidth=0.8)
    axis.plot(time * 1e3, 2 * held, label="VT = 2 H", linewidth=0.8)
    axis.set_xlabel("time (ms)")
    axis.set_ylabel("V")
    axis.set_title(f"VOC,FBR step 0.75 to 1.4 V at 26.7 ms, tt, schematic, {time[-1] * 1e3:.1f} ms run")
    axis.grid(True, linewidth=0.3)
    axis.legend(loc="lower right")
    figure.tight_layout()
    figure.savefig(target)
    print(f"plot_track: wrote {target}", flush=True)


if __name__ == "__main__":
    main()
