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
CODES = ringchar.CODES
LOCK_CODES = ringchar.LOCK_CODES
CLOCKS = ringchar.PHASES
SAMPLE = re.compile(r"_sample_(\d+)$")
QUANTILES = (0.9, 0.95)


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
    """Figures of one sample: spacing, lock, the clocks' table [code, clock] and clocks and nodes at the lock codes."""
    clocks = [[ring_phase.last(figures, f"phase_ck{clock}_code{rotation}_ps") for clock in range(CLOCKS)]
              for rotation in range(CODES)]
    nodes = [[ring_phase.last(figures, f"phase_{node}_code{rotation}_ps") for node in ring_phase.NODES]
             for rotation in LOCK_CODES]
    held = [abs(ring_phase.last(figures, f"period_code{rotation}_ps") / (ringchar.REF_PERIOD * 1e12) - 1)
            <= ringchar.PERIOD_TOLERANCE and ring_phase.last(figures, f"drift_code{rotation}_ps") <= ringchar.STABLE_PS
            for rotation in LOCK_CODES]
    worst = ring_phase.last(figures, "spacing_worst_code")
    if worst != int(worst) or not 0 <= worst < CODES:
        raise ValueError(f"spacing_worst_code reads {worst}, not one of 0..{CODES - 1}")
    return {
        "freq_code": int(ring_phase.last(figures, "freq_code")),
        "spacing_ps": ring_phase.last(figures, "spacing_error_ps"),
        "spacing_code": int(worst),
        "lock_spacing_ps": max(ring_phase.last(figures, f"spacing_code{rotation}_ps") for rotation in LOCK_CODES),
        "node_spacing_ps": max(ring_phase.last(figures, f"node_spacing_code{rotation}_ps") for rotation in LOCK_CODES),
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


def mismatch_spread(phases):
    """Each clock's deviation about the samples' mean, ps, for phases [sample, ..., clock].

    The mean over the samples is the design's own pattern (equation (16) and the pick's residual),
    which the model already holds in its phase table.
    """
    found = deviations(phases)
    if found.shape[0] < 2:
        raise ValueError("a sigma needs at least two samples")
    return found - found.mean(axis=0)


def mismatch_sigma(phases):
    """Sigma and widest spread (ps) of a clock's deviation between samples, for phases [sample, ..., clock].

    Each clock at each rotator code has its own sample variance, and their mean is taken.
    """
    spread = mismatch_spread(phases)
    variance = np.var(spread, axis=0, ddof=1)
    return float(np.sqrt(np.mean(variance))), float(np.max(np.abs(spread)))


def clock_sigmas(phases):
    """Sigma and widest spread (ps) of each clock's deviation between samples, over every code, by clock."""
    spread = mismatch_spread(phases)
    variance = np.var(spread, axis=0, ddof=1).reshape(-1, CLOCKS)
    widest = np.abs(spread).reshape(-1, CLOCKS).max(axis=0)
    return np.sqrt(variance.mean(axis=0)), widest


def static_and_coded(phases):
    """Sigma (ps) of the part of a clock's deviation that holds at every code, and of what is left, for [sample, code, clock].

    The ring's stages and the buffers move a clock alike at every code, while an injector unit moves
    it only at the codes that switch that unit.
    """
    spread = mismatch_spread(phases)
    if spread.ndim != 3 or spread.shape[1] < 2:
        raise ValueError(f"need phases [sample, code, clock] over two or more codes, got shape {spread.shape}")
    static = spread.mean(axis=1)
    coded = spread - static[:, None, :]
    return (float(np.sqrt(np.mean(np.var(static, axis=0, ddof=1)))),
            float(np.sqrt(np.mean(np.var(coded, axis=0, ddof=1)))))


def below_quantile(samples, quantile):
    """Probability that the worst of so many samples lies below a quantile of the parts."""
    if samples < 1 or not 0 < quantile < 1:
        raise ValueError(f"need one or more samples and a quantile inside (0, 1), got {samples} and {quantile}")
    return quantile ** samples


def summarise(samples):
    """Figures of the whole run from read_sample results, by name."""
    samples = list(samples)
    if len(samples) < 2:
        raise ValueError("a summary needs at least two samples")
    spacing = np.array([sample["spacing_ps"] for sample in samples])
    clocks = np.array([sample["clocks_ps"] for sample in samples])
    nodes = np.array([sample["nodes_ps"] for sample in samples])
    at_lock = clocks[:, list(LOCK_CODES)]
    sigma, widest = mismatch_sigma(clocks)
    node_sigma, _ = mismatch_sigma(nodes)
    buffer_sigma = float(np.sqrt(np.mean(np.var(ringchar.wrapped(at_lock - nodes), axis=0, ddof=1))))
    each, each_widest = clock_sigmas(clocks)
    static, coded = static_and_coded(clocks)
    nominal = deviations(clocks).mean(axis=0)
    codes = [sample["freq_code"] for sample in samples]
    cpu = np.array([sample["cpu_s"] for sample in samples])
    found = {
        "samples": len(samples),
        "spacing_mean_ps": float(spacing.mean()),
        "spacing_sigma_ps": float(spacing.std(ddof=1)),
        "spacing_worst_ps": float(spacing.max()),
        "spacing_over_limit": int(np.sum(spacing > ringchar.SPACING_LIMIT_PS)),
        "lock_spacing_worst_ps": max(sample["lock_spacing_ps"] for sample in samples),
        "node_spacing_worst_ps": max(sample["node_spacing_ps"] for sample in samples),
        "lost_lock": sum(not sample["locked"] for sample in samples),
        "lost_period_or_phase": sum(not sample["held"] for sample in samples),
        "pattern_worst_ps": float(np.max(np.abs(nominal))),
        "clock_sigma_ps": sigma,
        "clock_3sigma_ps": 3 * sigma,
        "clock_widest_ps": widest,
        "clock_static_sigma_ps": static,
        "clock_code_sigma_ps": coded,
    }
    for clock in range(CLOCKS):
        found[f"deviation_ck{clock}_sigma_ps"] = float(each[clock])
        found[f"deviation_ck{clock}_widest_ps"] = float(each_widest[clock])
    found.update({
        "node_sigma_ps": node_sigma,
        "buffer_delay_sigma_ps": buffer_sigma,
        "freq_code_lowest": min(codes),
        "freq_code_highest": max(codes),
        "cpu_s_mean": float(cpu.mean()),
        "cpu_s_highest": float(cpu.max()),
    })
    for quantile in QUANTILES:
        found[f"worst_below_q{round(quantile * 100)}"] = below_quantile(len(samples), quantile)
    return found


def report(found):
    lines = [f"# generated by scripts/ring_mismatch.py from {found['samples']} samples of bench {BENCH} at "
             f"tt_1v20_27c (signoff sim --samples {found['samples']}, extracted ring_core)"]
    for name, value in found.items():
        lines.append(f"{name} = {value:.4f}" if name.startswith("worst_below") else
                     f"{name} = {value:.2f}" if isinstance(value, float) else f"{name} = {value}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="statistics of a ring_mismatch run with samples")
    parser.add_argument("out", type=Path, help="--out folder of the signoff sim run")
    parser.add_argument("--write", type=Path, help="file for the figures, as well as the standard output")
    args = parser.parse_args()
    folders = sample_folders(args.out)
    samples = []
    for number, folder in folders.items():
        try:
            samples.append(read_sample(ring_phase.read_run(folder)))
        except (KeyError, ValueError, FileNotFoundError) as error:
            raise ValueError(f"sample {number}: {error}") from None
    text = report(summarise(samples))
    print(text, end="")
    if args.write:
        args.write.write_text(text)


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError) as error:
        print(f"ring_mismatch: {error}", file=sys.stderr)
        sys.exit(1)
