#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import stateye  # noqa: E402
from surotor import lanemodel  # noqa: E402

UI_PS = 500.0


def curves(run):
    """Bathtubs of a model bench's run folder, with the stated clock mismatch and without it."""
    params = lanemodel.read_params(run / "model.params")
    trained = stateye.read_record(run / "model" / "train_0ppm.rec")["codes"]
    lock = trained[0, 0]
    start = lock + lanemodel.DITHER_FROM_UI * UI_PS
    stop = lock + lanemodel.JUMP_AFTER_UI * UI_PS
    dither = stateye.dither_pmf(trained, start, stop)
    record = stateye.read_record(run / "model" / "eye.rec")
    found = {}
    for label, mismatch in (("stated clock mismatch", params["ring_spacing_mismatch_ps"]), ("no mismatch", [0.0])):
        values = dict(params)
        values["ring_spacing_mismatch_ps"] = np.asarray(mismatch, dtype=float)
        offsets, rates = stateye.bathtub(record, values, dither)
        found[label] = (offsets, rates, stateye.eye_width(offsets, rates) / UI_PS)
    return found


def main():
    parser = argparse.ArgumentParser(description="bathtub of the model at one corner")
    parser.add_argument("--run", type=Path, required=True, help="run folder of the model or lane bench")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args()

    figure, axis = plt.subplots(figsize=(6, 3.6))
    for label, (offsets, rates, width) in curves(args.run).items():
        axis.semilogy(offsets / UI_PS, np.maximum(rates, 1e-18), label=f"{label}, {width:.3f} UI at 1e-12")
    axis.axhline(stateye.TARGET, color="grey", linewidth=0.8)
    axis.set_ylim(1e-18, 1)
    axis.set_xlabel("offset of every data clock (UI)")
    axis.set_ylabel("estimated error rate")
    axis.set_title("Bathtub, model estimate, " + args.run.name)
    axis.legend(fontsize=8)
    figure.tight_layout()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out, dpi=90)


if __name__ == "__main__":
    main()
