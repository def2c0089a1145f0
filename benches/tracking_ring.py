#!/usr/bin/env python3
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from surotor import bench, freqpick, ringchar, spice, trackchar  # noqa: E402

END_NAMES = {trackchar.ENDS[0]: "cold", trackchar.ENDS[1]: "hot"}


def main():
    env = bench.environment()
    # niced as the other ring benches, below the lane and the model
    os.nice(bench.PRIORITY["ring_free"])
    started = spice.children_cpu()

    # the code that the pick finds at the corner's own temperature
    counter = ringchar.Counter(env, klu=True)
    code, counts, _ = ringchar.bracketed_pick(counter)

    # both rings on that code at each end of the range
    ends = spice.side_by_side([(trackchar.both_rings, (env, code, temperature)) for temperature in trackchar.ENDS])
    error = trackchar.track_error(ends)

    print(f"freq_code = {code}")
    print(f"pick_residual_pct = {abs(freqpick.residual_pct(counts[code])):.3f}")
    print(f"pick_counts_simulated = {len(counter.frequencies)}")
    for temperature, end in zip(trackchar.ENDS, ends):
        name = END_NAMES[temperature]
        print(f"main_{name}_mhz = {end['main_hz'] / 1e6:.3f}")
        print(f"track_{name}_mhz = {end['track_hz'] / 1e6:.3f}")
        print(f"ratio_{name} = {end['main_hz'] / end['track_hz']:.5f}")
        print(f"clktrack_divide_{name} = {end['divide']}")
        print(f"clktrack_{name}_mhz = {end['track_hz'] / end['divide'] / 1e6:.3f}")
        print(f"supply_{name}_ma = {end['supply_a'] * 1e3:.3f}")
    print(f"track_error_pct = {100 * abs(error):.3f}")
    print(f"track_error_signed_pct = {100 * error:.3f}")
    print(f"supply_ma = {max(end['supply_a'] for end in ends) * 1e3:.3f}")
    print(f"cpu_s = {spice.children_cpu() - started:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (ringchar.RingError, trackchar.TrackError, spice.SpiceError, ValueError, OSError) as error:
        print(f"tracking_ring: {error}", file=sys.stderr)
        sys.exit(1)
