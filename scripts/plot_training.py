#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

# train_seq's states, by number
STATES = ["IDLE", "PICK", "INJECT", "CHECK_ZERO", "SETTLE_FOUR", "CHECK_FOUR", "CAL_SETTLE", "CAL", "CAL_RESULT",
          "CDR", "PRBS", "LOCKED", "FAIL", "CHECK_TURN", "TRACK_COUNT"]


class TraceError(Exception):
    pass


def read_trace(path):
    """Columns of a model training trace: time (us), state, frequency code and rotator code."""
    path = Path(path)
    if not path.is_file():
        raise TraceError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        try:
            if len(fields) != 4:
                raise ValueError
            time, state, frequency, rotator = float(fields[0]), int(fields[1]), int(fields[2]), int(fields[3])
        except ValueError:
            raise TraceError(f"{path}:{number}: not a trace line") from None
        if not (0 <= state < len(STATES) and 0 <= frequency < 64 and 0 <= rotator < 64):
            raise TraceError(f"{path}:{number}: state or code out of range")
        rows.append((time, state, frequency, rotator))
    if len(rows) < 2:
        raise TraceError(f"{path} holds fewer than two polls")
    table = np.array(rows, dtype=float)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise TraceError(f"{path}: times do not rise")
    return {"time_us": table[:, 0], "state": table[:, 1].astype(int), "freq_code": table[:, 2].astype(int),
            "rotator_code": table[:, 3].astype(int)}


def main():
    parser = argparse.ArgumentParser(description="training trace of the model with the real logic")
    parser.add_argument("--run", type=Path, required=True, help="run folder of the model or lane bench at one corner")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args()
    trace = read_trace(args.run / "model" / "train_0ppm.trace")

    figure, axes = plt.subplots(3, 1, figsize=(7, 5), sharex=True)
    axes[0].step(trace["time_us"], trace["state"], where="post")
    shown = sorted(set(trace["state"]))
    axes[0].set_yticks(shown)
    axes[0].set_yticklabels([STATES[state] for state in shown], fontsize=7)
    axes[0].set_ylabel("state")
    axes[1].step(trace["time_us"], trace["freq_code"], where="post")
    axes[1].set_ylabel("frequency code")
    axes[1].set_ylim(-2, 65)
    axes[2].step(trace["time_us"], trace["rotator_code"], where="post")
    axes[2].set_ylabel("rotator code")
    axes[2].set_ylim(-2, 65)
    axes[2].set_xlabel("time after reset (us)")
    for axis in axes:
        axis.grid(alpha=0.3)
    axes[0].set_title(f"Training on the model with the real logic ({args.run.name})", fontsize=9)
    figure.tight_layout()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out, dpi=90)


if __name__ == "__main__":
    try:
        main()
    except TraceError as error:
        print(f"plot_training: {error}", file=sys.stderr)
        sys.exit(1)
