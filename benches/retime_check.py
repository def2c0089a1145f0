import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from surotor.measure import clock_edges, read_wrdata  # noqa: E402
from surotor.retiming import (  # noqa: E402
    PERIOD,
    PHASE_STEP,
    START,
    check_stream,
    flop_margins,
    sample_words,
    serial_streams,
)

CYCLES = 141
PRBS_PERIOD = 127
SETTLE = 18e-9
SLICER_DATA = ["v(d0)", "v(e0)", "v(d1)", "v(e1)", "v(d2)", "v(e2)", "v(d3)", "v(e3)"]
FIRST_HALF = ["v(xretime.hd0)", "v(xretime.he0)", "v(xretime.hd1)", "v(xretime.he1)"]
RETIMED = [f"v(r{kind}{i})" for kind in "de" for i in range(4)]
HELD = [f"v(x{block}.held{i})" for block in ("data", "edge") for i in range(4)]
DATA = [f"v(data{i})" for i in range(8)]
EDGE = [f"v(edge{i})" for i in range(8)]

# stage, its flops' data inputs, their clock
STAGES = [
    ("first", SLICER_DATA[:4], "v(xretime.early)"),
    ("second", FIRST_HALF + SLICER_DATA[4:], "v(xretime.late)"),
    ("hold", RETIMED, "v(clk500)"),
    ("word", HELD + RETIMED, "v(clk250)"),
]
DIVIDERS = [("v(xdiv250.next)", "v(clkdiv)"), ("v(xdiv125.next)", "v(clk250)")]
CLOCKS = ["v(ck0)", "v(clk250)", "v(clk125)"]

# divided clocks, their reference and the ratio
DIVIDED = [("v(clk250)", "v(ck5)", 2), ("v(clk125)", "v(clk250)", 2), ("v(ref125)", "v(ckref)", 4)]
UI = PERIOD / 4


def stage_margins(columns, vdd, start=SETTLE):
    """Worst setup and hold (seconds) of each stage, by name."""
    times = columns["time"]
    result = {}
    for name, inputs, clock in STAGES:
        pairs = [flop_margins(times, columns[data], columns[clock], vdd, start) for data in inputs]
        result[name] = (min(pair[0] for pair in pairs), min(pair[1] for pair in pairs))
    return result


def divider_hold(columns, vdd, start=SETTLE):
    """Worst hold (seconds) of the dividers' own feedback."""
    times = columns["time"]
    return min(flop_margins(times, columns[data], columns[clock], vdd, start)[1] for data, clock in DIVIDERS)


def check_outputs(columns, vdd, cycles=CYCLES, start=SETTLE):
    """Words read, wrong bits and the data and edge offsets into their sent streams."""
    times = columns["time"]
    data_words = sample_words(times, [columns[name] for name in DATA], columns["v(clk250)"], vdd, start)
    edge_words = sample_words(times, [columns[name] for name in EDGE], columns["v(clk250)"], vdd, start)

    # the streams repeat every 127 bits, so an offset is looked for within one period only
    data_sent, edge_sent = serial_streams(4 * cycles + PRBS_PERIOD)
    data_offset, data_errors, data_bits = check_stream(data_words, data_sent, PRBS_PERIOD - 1)
    edge_offset, edge_errors, edge_bits = check_stream(edge_words, edge_sent, PRBS_PERIOD - 1)
    if data_bits != data_words.size or edge_bits != edge_words.size:
        raise ValueError("part of the output words went uncompared")
    return len(data_words), data_errors + edge_errors, data_offset, edge_offset


def delay_after(times, clock, reference, vdd, start=SETTLE, rising=True):
    """Delay (seconds) of a clock's rising (or falling) edges after the last rising edge of the reference."""
    edges = clock_edges(times, clock, vdd / 2, rising=rising)
    edges = edges[edges > start]
    references = clock_edges(times, reference, vdd / 2)
    if edges.size == 0:
        raise ValueError(f"no clock edge after {start:.4g} s")
    delays = []
    for edge in edges:
        earlier = references[references <= edge]
        if earlier.size == 0:
            raise ValueError(f"no reference edge before {edge:.4g} s")
        delays.append(edge - earlier[-1])
    delays = np.array(delays)

    # the flops' clock pins load the divider by a few fF more or less with their data, so the
    # edges move by up to about 10 ps; more than 50 ps means a slip or a glitch
    if delays.max() - delays.min() > 50e-12:
        raise ValueError(f"clock wanders against its reference by {(delays.max() - delays.min()) * 1e12:.1f} ps")
    return float(delays.mean()), float(delays.max() - delays.min())


def clock_period(times, clock, vdd, start=SETTLE):
    """Mean period (seconds) of a clock's rising edges after start."""
    edges = clock_edges(times, clock, vdd / 2)
    edges = edges[edges > start]
    if edges.size < 2:
        raise ValueError(f"fewer than two clock edges after {start:.4g} s")
    return float(np.mean(np.diff(edges)))


def check_ratios(columns, vdd, start=SETTLE):
    """Raises unless every divided clock runs at its reference's period times its ratio, within 1 %."""
    times = columns["time"]
    for clock, reference, ratio in DIVIDED:
        expected = ratio * clock_period(times, columns[reference], vdd, start)
        found = clock_period(times, columns[clock], vdd, start)
        if abs(found - expected) > 0.01 * expected:
            raise ValueError(f"{clock} has a period of {found * 1e12:.1f} ps where {expected * 1e12:.1f} ps is due")


def toggle_delay(times, clock, reference, vdd, start=SETTLE):
    """Mean delay (seconds) of a divided clock's rising and falling edges after its reference's rising edges."""
    rising, _ = delay_after(times, clock, reference, vdd, start)
    falling, _ = delay_after(times, clock, reference, vdd, start, rising=False)
    return (rising + falling) / 2


def output_delays(columns, vdd, start=SETTLE):
    """Mean and largest delay (seconds) of the data and edge outputs' changes after clk250's rising edges."""
    times = columns["time"]
    edges = clock_edges(times, columns["v(clk250)"], vdd / 2)
    delays = []
    for name in DATA + EDGE:
        changes = np.concatenate([_crossings(times, columns[name], vdd, rising) for rising in (True, False)])
        changes = changes[changes > start]
        if changes.size == 0:
            raise ValueError(f"{name} never changes after {start:.4g} s")
        for change in changes:
            earlier = edges[edges < change]
            if earlier.size == 0:
                raise ValueError(f"no clk250 edge before the change of {name} at {change:.4g} s")
            delays.append(change - earlier[-1])
    delays = np.array(delays)
    return float(delays.mean()), float(delays.max())


def _crossings(times, values, vdd, rising):
    try:
        return clock_edges(times, values, vdd / 2, rising=rising)
    except ValueError:
        return np.array([])


def word_latency(columns, vdd, data_offset, start=SETTLE):
    """Mean time (seconds) from the ck0 edge at which D0 decides data[0] to the clk250 edge that
    registers its word in the demux, and the spread of that time."""
    times = columns["time"]
    edges = clock_edges(times, columns["v(clk250)"], vdd / 2)
    sampled = edges[(edges > start) & (edges < times[-1])]
    decisions = clock_edges(times, columns["v(ck0)"], vdd / 2)
    if data_offset % 4:
        raise ValueError(f"data[0] carries stream bit {data_offset} of slicer D{data_offset % 4}, not of D0")
    latencies = []
    for word, edge in enumerate(sampled):
        registered = edges[edges < edge]
        if registered.size == 0:
            continue
        nominal = START + (data_offset + 8 * word) * UI
        nearest = decisions[np.argmin(np.abs(decisions - nominal))]
        if abs(nearest - nominal) > PHASE_STEP:
            raise ValueError(f"no ck0 edge within {PHASE_STEP * 1e12:.0f} ps of {nominal:.4g} s")
        latencies.append(registered[-1] - nearest)
    if not latencies:
        raise ValueError("no word with a registering clk250 edge")
    latencies = np.array(latencies)
    return float(latencies.mean()), float(latencies.max() - latencies.min())


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    path = folder / "retime.txt"
    header = path.read_text().split("\n", 1)[0].split()
    columns = read_wrdata(path, header)

    words, wrong, data_offset, edge_offset = check_outputs(columns, vdd)
    print(f"retime_words = {words}")
    print(f"retime_wrong_bits = {wrong}")
    print(f"retime_edge_offset_bits = {abs(edge_offset - data_offset)}")

    margins = stage_margins(columns, vdd)
    for name, (setup, hold) in margins.items():
        print(f"setup_{name}_ps = {setup * 1e12:.1f}")
        print(f"hold_{name}_ps = {hold * 1e12:.1f}")
    print(f"retime_setup_margin_ps = {min(pair[0] for pair in margins.values()) * 1e12:.1f}")
    print(f"retime_hold_margin_ps = {min(pair[1] for pair in margins.values()) * 1e12:.1f}")
    print(f"divider_feedback_hold_ps = {divider_hold(columns, vdd) * 1e12:.1f}")

    check_ratios(columns, vdd)
    times = columns["time"]
    for clock in CLOCKS[1:]:
        delay, spread = delay_after(times, columns[clock], columns["v(ck0)"], vdd)
        print(f"{clock[2:-1]}_after_ck0_ps = {delay * 1e12:.1f}")
        print(f"{clock[2:-1]}_spread_ps = {spread * 1e12:.1f}")
    for clock, reference, _ in DIVIDED:
        print(f"{clock[2:-1]}_delay_ps = {toggle_delay(times, columns[clock], columns[reference], vdd) * 1e12:.1f}")

    latency, spread = word_latency(columns, vdd, data_offset)
    print(f"word_latency_ps = {latency * 1e12:.1f}")
    print(f"word_latency_cycles = {latency / (2 * PERIOD):.3f}")
    print(f"word_latency_spread_ps = {spread * 1e12:.1f}")
    mean, largest = output_delays(columns, vdd)
    print(f"word_delay_ps = {mean * 1e12:.1f}")
    print(f"word_delay_max_ps = {largest * 1e12:.1f}")


if __name__ == "__main__":
    main()
