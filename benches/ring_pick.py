#!/usr/bin/env python3
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from surotor import bench, freqpick, netlist, ringchar, spice  # noqa: E402

# the clock path around the ring, from the schematics where the run's cells do not bring them
NEIGHBOURS = ("bias", "replica", "ring_dac", "cml2cmos")


def with_neighbours(env):
    """The run's cells, with every neighbour of the ring that they lack included from its schematic."""
    text = env["netlist"].read_text(errors="replace")
    lines = [f".include {env['netlist']}"]
    for name in NEIGHBOURS:
        try:
            netlist.subckt_lines(text, name)
        except netlist.NetlistError:
            lines.append(f".include {ROOT / 'spice' / name}.sp")
    cells = env["dir"] / "cells.sp"
    cells.write_text("\n".join(lines) + "\n")
    return dict(env, netlist=cells)


def main():
    env = bench.environment()
    bench.yield_to_lane("ring_pick")
    extracted = netlist.holds_extracted(env["netlist"], "ring_core")
    print(f"# ring_core simulated from its {'extracted layout' if extracted else 'schematic'}")
    started = spice.children_cpu()

    counter = ringchar.Counter(with_neighbours(env), klu=True)
    code, counts, predicted = ringchar.bracketed_pick(counter)
    for other in predicted:
        print(f"f{other}_predicted_mhz = {ringchar.interpolated(counter.frequencies, other) / 1e6:.3f}")
    print(f"pick_counts_simulated = {len(counts) - len(predicted)}")

    # the picked code and its neighbours counted at three reference start phases, the other codes
    # interpolated from the counts at the first
    def count(other):
        return freqpick.count_of(ringchar.interpolated(counter.frequencies, other))

    picks, phases = ringchar.phase_picks(counter, count, code)
    worst, _ = ringchar.worst_residual(picks)
    for counted, frequency in sorted(counter.frequencies.items()):
        print(f"f{counted}_mhz = {frequency / 1e6:.3f}")
    for index, frequencies in enumerate(phases[1:], start=1):
        for counted, frequency in sorted(frequencies.items()):
            print(f"f{counted}_phase{index}_mhz = {frequency / 1e6:.3f}")
    print(f"freq_code = {code}")
    print(f"pick_residual_signed_pct = {freqpick.residual_pct(counts[code]):.3f}")
    for index, (picked, taken) in enumerate(picks):
        print(f"freq_code_phase{index} = {picked}")
        print(f"pick_residual_phase{index}_pct = {abs(freqpick.residual_pct(taken)):.3f}")
    print(f"pick_phases_differ = {sum(picked != code for picked, _ in picks)}")
    print(f"pick_residual_pct = {worst:.3f}")
    print(f"cpu_s = {spice.children_cpu() - started:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (netlist.NetlistError, ringchar.RingError, spice.SpiceError, ValueError, OSError) as error:
        print(f"ring_pick: {error}", file=sys.stderr)
        sys.exit(1)
