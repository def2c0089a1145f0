#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from surotor import bench, freqpick, measure, ring_phase, ringchar, spice  # noqa: E402


STAGES = ringchar.PHASES // 2
NODES = ring_phase.NODES
CODES = ringchar.CODES

# differential stage outputs, so the ring nodes can be told apart from their buffers
STAGE_VECTORS = {f"o{stage}": f"v(xclock.o{stage}p)-v(xclock.o{stage}n)" for stage in range(STAGES)}


def node_crossings(data):
    """Crossings of o0p..o3n: a p node where its stage's difference rises through zero, an n node where it falls."""
    rising = [measure.clock_edges(data["time"], data[f"o{stage}"], 0.0) for stage in range(STAGES)]
    falling = [measure.clock_edges(data["time"], data[f"o{stage}"], 0.0, rising=False) for stage in range(STAGES)]
    return rising + falling


def clock_deviations(table):
    """Each clock's distance from its even eighth at every code, ps, as array [code, clock].

    The eight places share the clocks' mean at each code, so a common delay does not count.
    """
    table = np.asarray(table, dtype=float)
    if table.shape != (CODES, ringchar.PHASES) or not np.all(np.isfinite(table)):
        raise ValueError(f"need a table of {CODES} codes by {ringchar.PHASES} finite phases, got shape {table.shape}")
    places = np.arange(ringchar.PHASES) * ringchar.PERIOD_PS / ringchar.PHASES
    relative = ringchar.wrapped(table - places - table[:, :1])
    return relative - relative.mean(axis=1, keepdims=True)


def table_with_nodes(env, code):
    """phase_table at one frequency code, with the ring nodes' phases at the last reading of the two lock codes."""
    segments = ringchar.table_run(code)
    run = ringchar.locked_run(env, "table", segments, STAGE_VECTORS, klu=True)
    table = ringchar.table_from_run(run, segments, code)
    crossings = node_crossings(run["data"])
    nodes = {}
    for index, (_, rotation, cycles) in enumerate(segments):
        if rotation in ringchar.LOCK_CODES and cycles >= ringchar.LONG_CYCLES and 0 < index < len(segments) - 1:
            nodes[rotation] = ringchar.phases_at(crossings, run["readings"][index][-1:])[0][0]
    return table, nodes


def main():
    env = bench.environment()
    started = spice.children_cpu()

    # every deck of a sample includes the same header and seed, so the pick and the table see one part
    code, counts, predicted = ringchar.bracketed_pick(ringchar.Counter(env, klu=True), workers=1)
    print(f"freq_code = {code}")
    print(f"pick_residual_signed_pct = {freqpick.residual_pct(counts[code]):.3f}")
    print(f"pick_counts_simulated = {len(counts) - len(predicted)}")

    table, nodes = table_with_nodes(env, code)
    phases = table["phases"]
    for rotation in range(CODES):
        for clock, phase in enumerate(phases[rotation]):
            print(f"phase_ck{clock}_code{rotation}_ps = {phase:.2f}")

    for rotation in ringchar.LOCK_CODES:
        check = table["checks"][rotation]
        for node, phase in zip(NODES, nodes[rotation]):
            print(f"phase_{node}_code{rotation}_ps = {phase:.2f}")
        print(f"node_spacing_code{rotation}_ps = {ringchar.spacing_error(nodes[rotation]):.2f}")
        print(f"period_code{rotation}_ps = {check['period_s'] * 1e12:.2f}")
        print(f"drift_code{rotation}_ps = {check['drift_ps']:.2f}")
        print(f"spacing_code{rotation}_ps = {check['spacing_error_ps']:.2f}")
        print(f"locked_code{rotation} = {int(check['locked'])}")

    inl, dnl, spacing = ringchar.table_figures(phases)
    found = clock_deviations(phases)
    for clock in range(ringchar.PHASES):
        print(f"deviation_ck{clock}_rms_ps = {np.sqrt(np.mean(found[:, clock] ** 2)):.2f}")
        print(f"deviation_ck{clock}_worst_ps = {np.max(np.abs(found[:, clock])):.2f}")
    worst = int(np.argmax([ringchar.spacing_error(row) for row in phases]))
    print(f"spacing_worst_code = {worst}")
    print(f"spacing_error_ps = {spacing:.2f}")
    print(f"inl_lsb = {inl:.3f}")
    print(f"dnl_lsb = {dnl:.3f}")
    print(f"locked = {int(all(check['locked'] for check in table['checks'].values()))}")
    print(f"cpu_s = {spice.children_cpu() - started:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (ringchar.RingError, spice.SpiceError, ValueError, OSError) as error:
        print(f"ring_mismatch: {error}", file=sys.stderr)
        sys.exit(1)
