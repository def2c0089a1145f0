#!/usr/bin/env python3
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from channel import sources  # noqa: E402
from surotor import bench, measure, spice  # noqa: E402

UI = 500e-12
CLOCK_PERIOD = 4 * UI
TX_START = 1e-9
TRAN_STEP = "20p"

# every field at its base until FIRST_CHANGE, then one field at a time at +LIMIT and -LIMIT
# for STATE each
FIELDS = 8
LIMIT = 31
BASE = 16
FIRST_CHANGE = 7e-9
STATE = 4e-9
TRIM_EDGE = 60e-12

# Each decision is the one made at the first clock edge TRIM_SETTLE after a change, read
# READ_BEFORE ahead of the next edge. A sign change took longer than 0.35 ns to reach the
# decision at tt, so the settling time is long. The lane's trims change only between
# calibration steps.
TRIM_SETTLE = 1.0e-9
EVALUATION = 0.5e-9
READ_BEFORE = 30e-12

# slicer clocks: phase i rises at CLOCK_DELAY + i x 250 ps
CLOCK_DELAY = 0.5e-9
CLOCK_EDGE = 60e-12

# lane blocks kept, with the clock path replaced by buffered sources and the word stages by
# estimated loads
KEPT = ("bias", "frontend", "slicer", "retime")
STAGE_LOAD = "5f"
BIAS_LOAD = "10k"

LANE_FILES = [ROOT / "spice" / "frontend.sp", ROOT / "channel" / "channel.sp"]


class BenchError(Exception):
    pass


def statements(text):
    """SPICE statements of a netlist, continuation lines joined, comments dropped, lower case."""
    joined = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise BenchError("continuation line before any statement")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return [line.lower() for line in joined]


def subckt(text, name):
    """Ports and body statements of one .subckt in a netlist."""
    lines = statements(text)
    starts = [index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", name]]
    if len(starts) != 1:
        raise BenchError(f"expected one .subckt {name}, found {len(starts)}")
    start = starts[0]
    for end in range(start + 1, len(lines)):
        if lines[end].split()[0] == ".ends":
            return lines[start].split()[2:], lines[start + 1:end]
    raise BenchError(f".subckt {name} has no .ends")


def instance(line):
    """Name, nets and cell of an x line; parameters after the cell are dropped."""
    tokens = [token for token in line.split() if "=" not in token]
    if len(tokens) < 3 or not tokens[0].startswith("x"):
        raise BenchError(f"not an instance: {line!r}")
    return tokens[0], tokens[1:-1], tokens[-1]


def field_clock(field):
    """Clock phase of a trim field's own slicer: D0..D3 on ck0, ck2, ck4, ck6, E0..E3 between."""
    if not 0 <= field < FIELDS:
        raise ValueError(f"no trim field {field}")
    return 2 * field if field < 4 else 2 * (field - 4) + 1


def reduced_lane(lane_text, clockpath_text):
    """The lane's statements without its clock path and word stages.

    Returns the kept statements, the lane nets of ck0..ck7, each slicer's clock net and q net,
    and the lines that load or bias the nets that the removed blocks took.
    """
    _, body = subckt(lane_text, "lane_core")
    clock_ports, _ = subckt(clockpath_text, "clockpath")
    clocks = {}
    kept, removed = [], []
    for line in body:
        if not line.startswith("x"):
            continue
        name, nets, cell = instance(line)
        if cell == "clockpath":
            if len(nets) != len(clock_ports):
                raise BenchError(f"{name} has {len(nets)} nets where clockpath has {len(clock_ports)} ports")
            clocks = {int(port[2:]): net for port, net in zip(clock_ports, nets) if re.fullmatch(r"ck[0-7]", port)}
        (kept if cell in KEPT else removed).append((line, nets, cell))
    if sorted(clocks) != list(range(8)):
        raise BenchError("the lane's clock path does not drive ck0..ck7")

    slicers = []
    for line, nets, cell in kept:
        if cell == "slicer":
            if len(nets) != 13:
                raise BenchError(f"slicer line with {len(nets)} nets: {line!r}")
            slicers.append({"clock": nets[2], "q": nets[9]})
    if len(slicers) != FIELDS:
        raise BenchError(f"the lane holds {len(slicers)} slicers, not {FIELDS}")

    kept_nets = {net for _, nets, _ in kept for net in nets}
    lines = [line for line, _, _ in kept]
    for line in body:
        if line.startswith("c"):
            nodes = line.split()[1:3]
            if all(node in kept_nets or node in ("0", "vss") for node in nodes):
                lines.append(line)

    # nets that a removed block took from a kept one
    bias_outputs = {net for _, nets, cell in kept if cell == "bias" for net in nets[1:5]}
    taken = sorted(({net for _, nets, _ in removed for net in nets} & kept_nets)
                   - {"vdd", "vss", *clocks.values()})
    loads = []
    for net in taken:
        if net in bias_outputs:
            loads.append(f"rbenchload_{net} {net} vss {BIAS_LOAD}")
        else:
            loads.append(f"cbenchload_{net} {net} vss {STAGE_LOAD}")
    return lines, clocks, slicers, loads


def field_bits(value):
    """Six trim bits, bit 0 first, of a signed trim: magnitude in bits 0 to 4, sign in bit 5."""
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not -LIMIT <= value <= LIMIT:
        raise ValueError(f"trim {value!r} is not an integer in -{LIMIT}..{LIMIT}")
    magnitude = abs(int(value))
    return [(magnitude >> bit) & 1 for bit in range(5)] + [1 if value < 0 else 0]


def base_trims():
    """Alternating signs, so every slicer sits firmly on one side with no input and a swap shows."""
    return [BASE if field % 2 == 0 else -BASE for field in range(FIELDS)]


def schedule():
    """Trims of every state: the base first, then each field at +LIMIT and at -LIMIT."""
    states = [(None, None, base_trims())]
    for field in range(FIELDS):
        for limit in (LIMIT, -LIMIT):
            trims = base_trims()
            trims[field] = limit
            states.append((field, limit, trims))
    return states


def state_start(index):
    """Start of a state's window; the base holds from time 0 but is read in the window before the first change."""
    return FIRST_CHANGE + (index - 1) * STATE


def run_length(starts):
    """Simulated time: the last state, then one more clock period, so its decision can be read at any phase."""
    return starts[-1] + STATE + CLOCK_PERIOD


def trim_sources(states, vdd):
    """One PWL source a lane trim bit, trim[6k + b] for bit b of field k."""
    lines = []
    for field in range(FIELDS):
        for bit in range(6):
            levels = [field_bits(trims[field])[bit] for _, _, trims in states]
            points = [(0.0, levels[0])]
            for index in range(1, len(states)):
                if levels[index] != levels[index - 1]:
                    start = state_start(index)
                    points += [(start - TRIM_EDGE / 2, levels[index - 1]), (start + TRIM_EDGE / 2, levels[index])]
            text = " ".join(f"{time * 1e12:.1f}p {level * vdd:g}" for time, level in points)
            lines.append(f"vbenchtrim{6 * field + bit} trim{6 * field + bit} 0 pwl({text})")
    return lines


def clock_sources(clocks, vdd):
    """Each phase from a 50 ohm source through two kit inverters onto the lane's clock net."""
    lines = []
    for phase, net in sorted(clocks.items()):
        delay = CLOCK_DELAY + phase * CLOCK_PERIOD / 8
        high = CLOCK_PERIOD / 2 - CLOCK_EDGE
        lines += [
            f"vbenchclock{phase} benchsource{phase} 0 pulse(0 {vdd} {delay * 1e12:.1f}p "
            f"{CLOCK_EDGE * 1e12:.0f}p {CLOCK_EDGE * 1e12:.0f}p {high * 1e12:.1f}p {CLOCK_PERIOD * 1e12:.0f}p)",
            f"rbenchclock{phase} benchsource{phase} benchclockin{phase} 50",
            f"xbenchclocka{phase} benchclockb{phase} benchclockin{phase} vdd vss sg13g2_inv_4",
            f"xbenchclockb{phase} {net} benchclockb{phase} vdd vss sg13g2_inv_4",
        ]
    return lines


def decisions(times, clock, q, vdd, starts, last):
    """Slicer decision in each state: q just before the edge that follows the first edge after the trims settle.

    The states start at starts and the last one ends at last.
    """
    edges = measure.clock_edges(times, clock, vdd / 2)
    found = []
    for index, start in enumerate(starts):
        end = starts[index + 1] if index + 1 < len(starts) else last
        later = edges[edges >= start + TRIM_SETTLE]
        if later.size < 2:
            raise BenchError(f"state {index}: the clock has no two edges after {start * 1e9:.2f} ns")
        if later[0] > end - EVALUATION:
            raise BenchError(f"state {index}: first clock edge at {later[0] * 1e9:.2f} ns leaves the "
                             f"slicer too little time before the trims move at {end * 1e9:.2f} ns")
        found.append(int(measure.sample_logic(times, q, [later[1] - READ_BEFORE], vdd)[0]))
    return found


def score(states, table):
    """Fields whose own slicer did not follow, and slicers that moved when another field changed.

    table[field] holds the decisions of the field's own slicer in every state, 1 where its input
    is above its threshold. A slicer follows its field if it decides 0 with the field at +LIMIT,
    its threshold raised, and 1 at -LIMIT. A slicer moved if it decided differently from the base
    state while another field was at a limit.
    """
    if sorted(table) != list(range(FIELDS)):
        raise ValueError(f"decisions for fields {sorted(table)}, not 0..{FIELDS - 1}")
    if any(len(row) != len(states) for row in table.values()):
        raise ValueError("every slicer needs one decision a state")
    if states[0][0] is not None:
        raise ValueError("the first state must be the base")

    not_followed = 0
    for field in range(FIELDS):
        high = [index for index, (changed, limit, _) in enumerate(states) if changed == field and limit == LIMIT]
        low = [index for index, (changed, limit, _) in enumerate(states) if changed == field and limit == -LIMIT]
        if len(high) != 1 or len(low) != 1:
            raise ValueError(f"field {field} needs exactly one state at each limit")
        if table[field][high[0]] != 0 or table[field][low[0]] != 1:
            not_followed += 1

    moved = 0
    for slicer in range(FIELDS):
        for index, (changed, _, _) in enumerate(states[1:], start=1):
            if changed != slicer and table[slicer][index] != table[slicer][0]:
                moved += 1
    return not_followed, moved


def main():
    env = bench.environment()
    bench.yield_to_lane("trim_order")
    started = spice.children_cpu()
    vdd = env["vdd"]

    lane, clocks, slicers, loads = reduced_lane((ROOT / "spice" / "lane.sp").read_text(),
                                                (ROOT / "spice" / "clockpath.sp").read_text())
    states = schedule()
    starts = [state_start(index) for index in range(len(states))]
    last = starts[-1] + STATE
    stop = run_length(starts)
    bit_count = int(np.ceil((stop - TX_START) / UI))

    netlist = [
        f"vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "iiref vdd iref 50u",
        f"vcal cal 0 {vdd}",
        *sources.channel_sources(bit_count, TX_START)[1],
        *trim_sources(states, vdd),
        *clock_sources(clocks, vdd),
        *lane,
        *loads,
    ]
    by_clock = {slicer["clock"]: slicer for slicer in slicers}
    own = {}
    for field in range(FIELDS):
        net = clocks[field_clock(field)]
        if net not in by_clock:
            raise BenchError(f"no slicer of the lane runs on ck{field_clock(field)} ({net})")
        own[field] = by_clock[net]
    vectors = {}
    for field, slicer in own.items():
        vectors[f"clock{field}"] = f"v({slicer['clock']})"
        vectors[f"q{field}"] = f"v({slicer['q']})"
    data = spice.run(env, "trim_order", netlist, f"tran {TRAN_STEP} {stop}", vectors, LANE_FILES)

    table = {field: decisions(data["time"], data[f"clock{field}"], data[f"q{field}"], vdd, starts, last)
             for field in range(FIELDS)}
    not_followed, moved = score(states, table)
    print(f"fields_not_followed = {not_followed}")
    print(f"other_slicers_moved = {moved}")
    print(f"states = {len(states)}")
    print(f"bits_simulated = {bit_count}")
    print(f"cpu_s = {spice.children_cpu() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spice.SpiceError, ValueError, OSError) as error:
        print(f"trim_order: {error}", file=sys.stderr)
        sys.exit(1)
