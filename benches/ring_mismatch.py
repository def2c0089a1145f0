#!/usr/bin/env python3
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from surotor import bench, freqpick, measure, ring_phase, ringchar, spice  # noqa: E402


STAGES = ringchar.PHASES // 2
NODES = ring_phase.NODES

# differential stage outputs, so the ring nodes can be told apart from their buffers
STAGE_VECTORS = {f"o{stage}": f"v(xclock.o{stage}p)-v(xclock.o{stage}n)" for stage in range(STAGES)}


def node_crossings(data):
    """Crossings of o0p..o3n: a p node where its stage's difference rises through zero, an n node where it falls."""
    rising = [measure.clock_edges(data["time"], data[f"o{stage}"], 0.0) for stage in range(STAGES)]
    falling = [measure.clock_edges(data["time"], data[f"o{stage}"], 0.0, rising=False) for stage in range(STAGES)]
    return rising + falling


def lock_at(env, code, rotation):
    """Lock check and final phases of the clocks and the ring nodes, locked from the operating point at one code."""
    run = ringchar.locked_run(env, f"lock{rotation}", [(code, rotation, ringchar.LOCK_CYCLES)], STAGE_VECTORS)
    phases = ringchar.segment(run, 0)[0]
    nodes = ringchar.phases_at(node_crossings(run["data"]), run["readings"][0])[0]
    return ringchar.lock_check(phases), [float(value) for value in phases[-1]], [float(value) for value in nodes[-1]]


def main():
    env = bench.environment()
    started = spice.children_cpu()

    # every deck of a sample includes the same header and seed, so the pick and the lock runs see one part
    code, counts = freqpick.pick(ringchar.Counter(env))
    print(f"freq_code = {code}")
    print(f"pick_residual_signed_pct = {freqpick.residual_pct(counts[code]):.3f}")

    # one simulation at a time, because signoff runs the samples side by side
    checks = {}
    for rotation in ringchar.LOCK_CODES:
        check, phases, nodes = lock_at(env, code, rotation)
        checks[rotation] = check
        for clock, phase in enumerate(phases):
            print(f"phase_ck{clock}_code{rotation}_ps = {phase:.2f}")
        for node, phase in zip(NODES, nodes):
            print(f"phase_{node}_code{rotation}_ps = {phase:.2f}")
        print(f"node_spacing_code{rotation}_ps = {ringchar.spacing_error(nodes):.2f}")
        print(f"period_code{rotation}_ps = {check['period_s'] * 1e12:.2f}")
        print(f"drift_code{rotation}_ps = {check['drift_ps']:.2f}")
        print(f"spacing_code{rotation}_ps = {check['spacing_error_ps']:.2f}")
        print(f"locked_code{rotation} = {int(check['locked'])}")

    print(f"spacing_error_ps = {max(check['spacing_error_ps'] for check in checks.values()):.2f}")
    print(f"locked = {int(all(check['locked'] for check in checks.values()))}")
    print(f"cpu_s = {spice.children_cpu() - started:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (ringchar.RingError, spice.SpiceError, ValueError, OSError) as error:
        print(f"ring_mismatch: {error}", file=sys.stderr)
        sys.exit(1)
