#!/usr/bin/env python3
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from surotor import bench, freqpick, ringchar, spice  # noqa: E402


def main():
    env = bench.environment()
    bench.yield_to_lane("ring_free")
    started = spice.children_cpu()

    # carries and both ends with the reference held still, beside the pick's counts
    counter = ringchar.Counter(env)
    frequencies, (code, counts) = spice.side_by_side([(ringchar.survey, (env, 1)), (freqpick.pick, (counter,))])
    pulled = ringchar.pull(env, counter, code)
    swing = ringchar.pull_swing(env, counter, code)

    for measured, frequency in sorted(frequencies.items()):
        print(f"f{measured}_still_mhz = {frequency / 1e6:.3f}")
    for measured, frequency in sorted(counter.frequencies.items()):
        print(f"f{measured}_mhz = {frequency / 1e6:.3f}")
    steps = ringchar.code_steps(frequencies)
    for lower, step in steps.items():
        print(f"step{lower}_pct = {100 * step:.3f}")

    print(f"freq_code = {code}")
    print(f"pick_residual_pct = {abs(freqpick.residual_pct(counts[code])):.3f}")
    print(f"largest_step_pct = {100 * max(abs(step) for step in steps.values()):.3f}")
    print(f"reversed_steps = {sum(step <= 0 for step in steps.values())}")
    print(f"span_ratio = {frequencies[63] / frequencies[0]:.4f}")
    print(f"pull_pct = {100 * abs(pulled):.4f}")
    print(f"pull_signed_pct = {100 * pulled:.4f}")
    print(f"pull_phase_pct = {100 * swing:.4f}")
    print(f"cpu_s = {spice.children_cpu() - started:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (ringchar.RingError, spice.SpiceError, ValueError, OSError) as error:
        print(f"ring_free: {error}", file=sys.stderr)
        sys.exit(1)
