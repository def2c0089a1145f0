import sys
from pathlib import Path

import numpy as np

from surotor.measure import align_and_count, clock_edges, sample_logic

PERIOD = 2e-9
PHASE_STEP = PERIOD / 8
DATA_TAPS = (7, 6)
EDGE_TAPS = (7, 3)
START = 2e-9
EDGE = 60e-12
# the slicer_trim bench gives 338 ps with 5 mV of input at ss, and about 125 ps with 200 mV at ff
TCQ_FAST = 100e-12
TCQ_SLOW = 400e-12
SLICERS = ("d0", "e0", "d1", "e1", "d2", "e2", "d3", "e3")


def prbs(count, taps, seed=0x7F):
    """Bits of a Fibonacci LFSR with feedback from the two given taps (x^a + x^b + 1)."""
    length, inner = taps
    if not 0 < inner < length:
        raise ValueError(f"taps {taps} must satisfy 0 < b < a")
    mask = (1 << length) - 1
    if count < 0 or not 0 < seed <= mask:
        raise ValueError(f"count {count} or seed {seed} out of range")
    state, bits = seed, []
    for _ in range(count):
        bit = ((state >> (length - 1)) ^ (state >> (inner - 1))) & 1
        state = ((state << 1) | bit) & mask
        bits.append(bit)
    return bits


def serial_streams(bits):
    """The data and edge streams at 2 Gb/s, each bits long."""
    return prbs(bits, DATA_TAPS), prbs(bits, EDGE_TAPS)


def slicer_patterns(cycles):
    """Per slicer, its decision in each 2 ns cycle: slicer dk carries data bit 4c + k, ek edge bit 4c + k."""
    data, edge = serial_streams(4 * cycles)
    patterns = {}
    for k in range(4):
        patterns[f"d{k}"] = data[k::4]
        patterns[f"e{k}"] = edge[k::4]
    return patterns


def slicer_phase(name):
    """Clock phase index (0..7, steps of 45 degrees) of a slicer."""
    if name not in SLICERS:
        raise ValueError(f"no slicer {name!r}")
    return SLICERS.index(name)


def clock_to_q(phase, cycle):
    """Clock-to-q of a slicer's decision, alternating between the fastest and slowest."""
    return TCQ_SLOW if (phase + cycle) % 2 == 0 else TCQ_FAST


def slicer_pwl(name, cycles, start=START, edge=EDGE):
    """PWL corners (seconds, logic level) of a slicer-like output carrying its pattern.

    Decision n changes the output at start + phase step + n periods + clock-to-q (the crossing of
    vdd/2), over an edge of the given length.
    """
    if cycles < 2:
        raise ValueError(f"need at least two cycles, got {cycles}")
    phase = slicer_phase(name)
    bits = slicer_patterns(cycles)[name]
    points = [(0.0, bits[0])]
    for n in range(1, cycles):
        if bits[n] != bits[n - 1]:
            crossing = start + phase * PHASE_STEP + n * PERIOD + clock_to_q(phase, n)
            points.append((crossing - edge / 2, bits[n - 1]))
            points.append((crossing + edge / 2, bits[n]))
    return points


def pwl_text(points, high="{vdd}"):
    """Time-value fields of an ngspice PWL, times in ps, levels 0 or the high expression."""
    return [f"{round(time * 1e12)}p {high if level else 0}" for time, level in points]


def stimulus_lines(cycles):
    """PWL sources of the eight slicer outputs, eight corners a continuation line."""
    lines = []
    for name in SLICERS:
        fields = pwl_text(slicer_pwl(name, cycles))
        lines.append(f"vs{name} s{name} 0 pwl(")
        for first in range(0, len(fields), 8):
            lines.append("+ " + " ".join(fields[first:first + 8]))
        lines[-1] += ")"
    return lines


def write_stimulus(path, cycles):
    """Replace the slicer sources of a deck, in place, by those for the given number of cycles."""
    path = Path(path)
    deck = path.read_text().splitlines()
    starts = [index for index, line in enumerate(deck) if line.startswith("vsd0 sd0 0 pwl(")]
    if len(starts) != 1:
        raise ValueError(f"{path}: expected one source vsd0, found {len(starts)}")
    end = starts[0]
    while end < len(deck) and (deck[end].startswith("+") or deck[end].split()[:1] in ([f"vs{name}"] for name in SLICERS)):
        end += 1
    named = {line.split()[0] for line in deck[starts[0]:end] if not line.startswith("+")}
    if named != {f"vs{name}" for name in SLICERS}:
        raise ValueError(f"{path}: the slicer sources are not one block of {len(SLICERS)}")
    deck[starts[0]:end] = stimulus_lines(cycles)
    path.write_text("\n".join(deck) + "\n")


def flop_margins(times, data, clock, vdd, start):
    """Worst setup and hold (seconds) of one flop: data crossings of vdd/2 against rising clock edges.

    Setup is the time from the last data change to a clock edge, hold the time from the edge to the
    next data change. Only edges after start count. Raises if the data never changes after start.
    """
    edges = clock_edges(times, clock, vdd / 2, rising=True)
    edges = edges[edges > start]
    if edges.size < 2:
        raise ValueError(f"fewer than two clock edges after {start:.4g} s")
    changes = []
    for rising in (True, False):
        try:
            changes.append(clock_edges(times, data, vdd / 2, rising=rising))
        except ValueError:
            pass
    changes = np.sort(np.concatenate(changes)) if changes else np.array([])
    changes = changes[changes > start]
    if changes.size == 0:
        raise ValueError(f"data never changes after {start:.4g} s")

    setups, holds = [], []
    for edge in edges:
        before = changes[changes <= edge]
        after = changes[changes > edge]
        if before.size:
            setups.append(edge - before[-1])
        if after.size:
            holds.append(after[0] - edge)
    if not setups or not holds:
        raise ValueError("no data change on one side of the clock edges")
    return min(setups), min(holds)


def sample_words(times, columns, clock, vdd, start):
    """Bits of each column at the rising clock edges after start, one row an edge."""
    edges = clock_edges(times, clock, vdd / 2, rising=True)
    edges = edges[(edges > start) & (edges < times[-1])]
    if edges.size == 0:
        raise ValueError(f"no clock edge after {start:.4g} s")
    return np.array([sample_logic(times, column, edges, vdd) for column in columns]).T


def check_stream(words, expected, max_offset):
    """Offset into expected, wrong bits and bits compared for words read earliest column first."""
    received = np.asarray(words).reshape(-1)
    return align_and_count(received, expected, max_offset)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m surotor.retiming DECK CYCLES")
    write_stimulus(sys.argv[1], int(sys.argv[2]))
