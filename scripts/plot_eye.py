#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from surotor import measure  # noqa: E402

UI = 500e-12
SETTLE = 64 * UI + 1e-9
APERTURE = 20e-12


def traces(path):
    data = measure.read_wrdata(path, ["time", "slicer", "ck0", "ck2", "ck4", "ck6"])
    times = data["time"]
    level = (data["ck0"].max() + data["ck0"].min()) / 2
    instants = np.concatenate([measure.clock_edges(times, data[name], level) for name in ("ck0", "ck2", "ck4", "ck6")])
    instants = np.sort(instants[(instants > SETTLE) & (instants + UI < times[-1])]) + APERTURE
    offsets = np.linspace(-UI, UI, 201)
    return offsets, [np.interp(instant + offsets, times, data["slicer"]) for instant in instants]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", required=True, help="run folder of the lane bench at one corner")
    parser.add_argument("--out", required=True)
    parser.add_argument("--title", default="Data slicer input, typical corner, schematic")
    arguments = parser.parse_args()

    files = sorted(Path(arguments.run).glob("lane[0-9].txt"))
    if not files:
        raise SystemExit(f"no lane segment data in {arguments.run}")

    figure, axes = plt.subplots(figsize=(7, 4.4), dpi=80)
    for path in files:
        offsets, waves = traces(path)
        for wave in waves:
            axes.plot(offsets * 1e12, wave * 1e3, color="tab:blue", alpha=0.08, linewidth=0.8)
    axes.axvline(0, color="gray", linestyle="--", linewidth=1)
    axes.set_xlabel("time from the data clock's sampling instant (ps)")
    axes.set_ylabel("differential slicer input (mV)")
    axes.set_title(arguments.title)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(arguments.out)


if __name__ == "__main__":
    main()
