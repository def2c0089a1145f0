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

    # carries and both ends with the reference held still
    frequencies = ringchar.survey(env)
    fitted = ringchar.predicted_frequencies(ringchar.fit_periods(frequencies))
    fit_error = max(abs(error) for error in ringchar.prediction_errors(frequencies).values())

    # the pick's counts predicted from the survey, scaled to the count at the code that the fit picks
    counter = ringchar.Counter(env, klu=True)
    first, _ = ringchar.table_pick(fitted)
    pulled = ringchar.pull(env, counter, first)
    scale = counter.frequency(first) / fitted[first]
    margin = ringchar.PICK_MARGIN if fit_error <= ringchar.PICK_FIT_ERROR else float("inf")
    code, counts, predicted = ringchar.predicted_pick(counter, [frequency * scale for frequency in fitted], margin)
    if code != first:
        pulled = ringchar.pull(env, counter, code)

    # the picked code and its neighbours counted at three reference start phases
    def count(other):
        return counter(other) if other in counter.frequencies else freqpick.count_of(fitted[other] * scale)

    picks, phases = ringchar.phase_picks(counter, count, code)
    swing = ringchar.half_spread([frequencies_at[code] for frequencies_at in phases])
    worst, _ = ringchar.worst_residual(picks)

    for measured, frequency in sorted(frequencies.items()):
        print(f"f{measured}_still_mhz = {frequency / 1e6:.3f}")
    for measured, frequency in sorted(counter.frequencies.items()):
        print(f"f{measured}_mhz = {frequency / 1e6:.3f}")
    for index, frequencies_at in enumerate(phases[1:], start=1):
        for measured, frequency in sorted(frequencies_at.items()):
            print(f"f{measured}_phase{index}_mhz = {frequency / 1e6:.3f}")
    for measured in predicted:
        print(f"f{measured}_predicted_mhz = {fitted[measured] * scale / 1e6:.3f}")
    print(f"survey_fit_error_pct = {100 * fit_error:.3f}")
    print(f"pick_counts_simulated = {len(counts) - len(predicted)}")
    steps = ringchar.code_steps(frequencies)
    for lower, step in steps.items():
        print(f"step{lower}_pct = {100 * step:.3f}")

    print(f"freq_code = {code}")
    for index, (picked, taken) in enumerate(picks):
        print(f"freq_code_phase{index} = {picked}")
        print(f"pick_residual_phase{index}_pct = {abs(freqpick.residual_pct(taken)):.3f}")
    print(f"pick_phases_differ = {sum(picked != code for picked, _ in picks)}")
    print(f"pick_residual_pct = {worst:.3f}")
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
