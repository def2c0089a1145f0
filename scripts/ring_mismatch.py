#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from surotor import ring_phase, ringchar  # noqa: E402

BENCH = "ring_mismatch"
ROTATIONS = ringchar.LOCK_CODES
CLOCKS = ringchar.PHASES
SAMPLE = re.compile(r"_sample_(\d+)$")


def sample_folders(out):
    """Run folders of one ring_mismatch run with samples, by sample number."""
    folders = {}
    for folder in (Path(out) / "spec" / BENCH).glob("*_sample_*"):
        match = SAMPLE.search(folder.name)
        if match and folder.is_dir():
            folders[int(match.group(1))] = folder
    if len(folders) < 2:
        raise ValueError(f"{out} holds {len(folders)} {BENCH} samples; at least two are needed")
    return dict(sorted(folders.items()))


def flag(figures, name):
    value = ring_phase.last(figures, name)
    if value not in (0.0, 1.0):
        raise ValueError(f"{name} reads {value}, not 0 or 1")
    return bool(value)


def read_sample(figures):
    """Figures of one sample: spacing, lock, and phases [rotator code, clock] of the clocks and of the ring nodes."""
    clocks = [[ring_phase.last(figures, f"phase_ck{clock}_code{rotation}_ps") for clock in range(CLOCKS)]
              for rotation in ROTATIONS]
    nodes = [[ring_phase.last(figures, f"phase_{node}_code{rotation}_ps") for node in ring_phase.NODES]
             for rotation in ROTATIONS]
    held = [abs(ring_phase.last(figures, f"period_code{rotation}_ps") / (ringchar.REF_PERIOD * 1e12) - 1)
            <= ringchar.PERIOD_TOLERANCE and ring_phase.last(figures, f"drift_code{rotation}_ps") <= ringchar.STABLE_PS
            for rotation in ROTATIONS]
    return {
        "freq_code": int(ring_phase.last(figures, "freq_code")),
        "spacing_ps": ring_phase.last(figures, "spacing_error_ps"),
        "node_spacing_ps": max(ring_phase.last(figures, f"node_spacing_code{rotation}_ps") for rotation in ROTATIONS),
        "locked": flag(figures, "locked"),
        "held": all(held),
        "clocks_ps": np.array(clocks),
        "nodes_ps": np.array(nodes),
        "cpu_s": ring_phase.last(figures, "cpu_s"),
    }


def deviations(phases):
    """Each phase less its place in an even set of eight that shares their mean, ps, along the last axis."""
    phases = np.asarray(phases, dtype=float)
    if phases.shape[-1] != CLOCKS or not np.all(np.isfinite(phases)):
        raise ValueError(f"need rows of {CLOCKS} finite phases, got shape {phases.shape}")
    places = np.arange(CLOCKS) * ringchar.PERIOD_PS / CLOCKS
    relative = ringchar.wrapped(phases - places - phases[..., :1])
    return relative - relative.mean(axis=-1, keepdims=True)


def mismatch_sigma(phases):
    """Sigma and widest spread (ps) of each clock's deviation between samples, for phases [sample, ..., clock].

    The mean over the samples is the design's own pattern (equation (16) and the pick's residual),
    which the model already holds in its phase table. Each clock at each rotator code has its own
    sample variance, and their mean is taken.
    """
    found = deviations(phases)
    if found.shape[0] < 2:
        raise ValueError("a sigma needs at least two samples")
    spread = found - found.mean(axis=0)
    return float(np.sqrt(np.mean(np.var(found, axis=0, ddof=1)))), float(np.max(np.abs(spread)))


def summarise(samples):
    """Figures of the whole run from read_sample results, by name."""
    samples = list(samples)
    if len(samples) < 2:
        raise ValueError("a summary needs at least two samples")
    spacing = np.array([sample["spacing_ps"] for sample in samples])
    clocks = np.array([sample["clocks_ps"] for sample in samples])
    nodes = np.array([sample["nodes_ps"] for sample in samples])
    sigma, widest = mismatch_sigma(clocks)
    node_sigma, _ = mismatch_sigma(nodes)
    buffer_sigma = float(np.sqrt(np.mean(np.var(ringchar.wrapped(clocks - nodes), axis=0, ddof=1))))
    codes = [sample["freq_code"] for sample in samples]
    cpu = np.array([sample["cpu_s"] for sample in samples])
    return {
        "samples": len(samples),
        "spacing_mean_ps": float(spacing.mean()),
        "spacing_sigma_ps": float(spacing.std(ddof=1)),
        "spacing_worst_ps": float(spacing.max()),
        "node_spacing_worst_ps": max(sample["node_spacing_ps"] for sample in samples),
        "lost_lock": sum(not sample["locked"] for sample in samples),
        "lost_period_or_phase": sum(not sample["held"] for sample in samples),
        "clock_sigma_ps": sigma,
        "clock_3sigma_ps": 3 * sigma,
        "clock_widest_ps": widest,
        "node_sigma_ps": node_sigma,
        "buffer_delay_sigma_ps": buffer_sigma,
        "freq_code_lowest": min(codes),
        "freq_code_highest": max(codes),
        "cpu_s_mean": float(cpu.mean()),
        "cpu_s_highest": float(cpu.max()),
    }


def main():
    parser = argparse.ArgumentParser(description="statistics of a ring_mismatch run with samples")
    parser.add_argument("out", type=Path, help="--out folder of the signoff sim run")
    args = parser.parse_args()
    folders = sample_folders(args.out)
    samples = []
    for number, folder in folders.items():
        try:
            samples.append(read_sample(ring_phase.read_run(folder)))
        except (KeyError, ValueError, FileNotFoundError) as error:
            raise ValueError(f"sample {number}: {error}") from None
    for name, value in summarise(samples).items():
        print(f"{name} = {value:.2f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError) as error:
        print(f"ring_mismatch: {error}", file=sys.stderr)
        sys.exit(1)
