import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("lane_bench", ROOT / "benches" / "lane.py")
lane = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lane)

ENV = {"vdd": 1.2}


def levels(lines):
    """Source name to its level, from `vNAME node 0 LEVEL` lines."""
    return {line.split()[0][1:]: float(line.split()[3]) for line in lines}


def test_frequency_code_bits():
    found = levels(lane.control_sources(ENV, 44, 0, [0] * 8, 0))
    # 44 = band 2, fine 12
    assert [found[name] for name in ("fine0", "fine1", "fine2", "fine3", "band0", "band1")] == [0, 0, 1.2, 1.2, 0, 1.2]


@pytest.mark.parametrize("trim, field", [(5, 0b000101), (-5, 0b100101), (31, 0b011111), (-31, 0b111111), (0, 0)])
def test_trim_sign_and_magnitude(trim, field):
    trims = [0] * 8
    trims[6] = trim
    found = levels(lane.control_sources(ENV, 0, 0, trims, 0))
    assert [found[f"trim{36 + bit}"] for bit in range(6)] == [1.2 * ((field >> bit) & 1) for bit in range(6)]
    assert all(found[f"trim{bit}"] == 0 for bit in range(36))


def test_trim_outside_the_range_fails():
    with pytest.raises(lane.LaneError):
        lane.control_sources(ENV, 0, 0, [0, 0, 32, 0, 0, 0, 0, 0], 0)


def test_word_bits_earliest_first():
    period = lane.REF_PERIOD
    times = np.linspace(0, 6 * period, 6001)
    clock = np.where((times % period) < period / 2, 1.2, 0.0)
    words = [[1, 0, 0, 0, 0, 0, 0, 1], [0, 1, 1, 0, 0, 0, 0, 0]]
    data = {"clk250": clock}
    for bit in range(8):
        # word w is on the outputs from rising edge w + 1 to w + 2
        values = np.zeros_like(times)
        for index, word in enumerate(words):
            held = (times >= (index + 1) * period) & (times < (index + 2) * period)
            values[held] = 1.2 * word[bit]
        data[f"data{bit}"] = values
    bits = lane.read_words(times, data, "data", 0.5 * period, 1.2)
    assert list(bits[:16]) == words[0] + words[1]


USAGE_LOG = """Total iterations = 16802
Transient iterations = 16702
Circuit Equations = 10101
Transient timepoints = 3509
Accepted timepoints = 3410
Rejected timepoints = 99
Transient iterations for the last time point = 0
"""


def test_transient_usage_reads_the_counts():
    assert lane.transient_usage(USAGE_LOG) == {"points": 3509, "rejected": 99, "iterations": 16702}


@pytest.mark.parametrize("text", [
    USAGE_LOG.replace("Rejected timepoints = 99\n", ""),
    USAGE_LOG.replace("= 3509", "= 3.5e3"),
    USAGE_LOG.replace("= 16702", "= nan"),
    USAGE_LOG + USAGE_LOG,
    USAGE_LOG.replace("= 3509", "= 16702").replace("Transient iterations = 16702", "Transient iterations = 3509"),
    USAGE_LOG.replace("= 99", "= 3509"),
    "",
])
def test_transient_usage_fails_on_a_missing_or_garbled_log(text):
    with pytest.raises(lane.LaneError):
        lane.transient_usage(text)


def test_reference_is_a_behavioural_clock_from_its_start():
    lines = lane.reference_source(ENV, 10e-9)
    assert [line.split()[0] for line in lines] == ["brefp", "brefn", "rrefp", "rrefn"]
    waves = []
    for line in lines[:2]:
        fields = [float(field) for field in line.split("pwl(time, ")[1].rstrip(")").split(", ")]
        waves.append((np.array(fields[0::2]), np.array(fields[1::2])))
    (times, p), (_, n) = waves
    difference = p - n
    rising = np.flatnonzero((difference[:-1] < 0) & (difference[1:] >= 0))
    falling = np.flatnonzero((difference[:-1] > 0) & (difference[1:] <= 0))
    centres = (times[rising] + times[rising + 1]) / 2
    assert centres[:3] == pytest.approx(lane.REF_START + np.arange(3) * lane.REF_PERIOD, abs=0.01e-12)
    assert (times[falling[0]] + times[falling[0] + 1]) / 2 == pytest.approx(lane.REF_START + lane.REF_PERIOD / 2, abs=0.01e-12)


def test_lane_deck_sets_no_source_breakpoints():
    _, deck = lane.lane_deck(ENV, 45, 59, [0] * 8, 16, 0)
    assert not any(line.split()[0].startswith("v") and "pwl(" in line for line in deck["netlist"])
    assert sum(line.startswith("b") for line in deck["netlist"]) == 8


def crossings(text, rising):
    """Times where the differential B-source waveform of (p, n) texts crosses zero, rising or falling."""
    waves = [np.array([float(field) for field in part.split("pwl(time, ")[1].rstrip(")").split(", ")]) for part in text]
    times, difference = waves[0][0::2], waves[0][1::2] - waves[1][1::2]
    sign = 1 if rising else -1
    found = np.flatnonzero((sign * difference[:-1] < 0) & (sign * difference[1:] >= 0))
    return (times[found] + times[found + 1]) / 2


def test_kicked_reference_rises_off_its_grid_then_joins_it():
    text = lane.kicked_clock(12e-9, kick=1.2e-9)
    rising, falling = crossings(text, True), crossings(text, False)
    assert rising[:4] == pytest.approx([1.6e-9, 4.4e-9, 6.4e-9, 8.4e-9], abs=0.01e-12)
    assert falling[:3] == pytest.approx([3.4e-9, 5.4e-9, 7.4e-9], abs=0.01e-12)
    assert rising[-1] > 12e-9


@pytest.mark.parametrize("kick, first_falling", [(0.3e-9, 1.4e-9), (3.145e-9, 5.4e-9)])
def test_kicked_reference_falls_a_quarter_period_or_more_after_its_kick(kick, first_falling):
    text = lane.kicked_clock(10e-9, kick=kick)
    assert crossings(text, True)[0] == pytest.approx(lane.REF_START + kick, abs=0.01e-12)
    assert crossings(text, False)[0] == pytest.approx(first_falling, abs=0.01e-12)


@pytest.mark.parametrize("kick", [0.0, -0.5e-9])
def test_kicked_reference_before_its_start_fails(kick):
    with pytest.raises(lane.LaneError):
        lane.kicked_clock(10e-9, kick=kick)


def test_lane_deck_drives_the_kicked_reference():
    _, deck = lane.lane_deck(ENV, 45, 59, [0] * 8, 16, 0)
    text = [line.split(" 0 ", 1)[1] for line in deck["netlist"] if line.split()[0] in ("brefp", "brefn")]
    assert crossings(text, True)[0] == pytest.approx(lane.REF_START + lane.REF_KICK, abs=0.01e-12)


def test_segments_compare_the_model_bits():
    assert [lane.segment_start(segment) for segment in (0, 1)] == [16, 272]
    for segment in (0, 1):
        victim, _ = lane.lane_deck(ENV, 45, 59, [0] * 8, lane.COMPARED_BITS, lane.segment_start(segment))
        stream = lane.sources.prbs7(lane.COMPARED_FROM + (segment + 1) * lane.COMPARED_BITS)
        compared = victim[lane.SETTLE_BITS:lane.SETTLE_BITS + lane.COMPARED_BITS]
        assert list(compared) == list(stream[lane.COMPARED_FROM + segment * lane.COMPARED_BITS:])


def test_segment_off_the_word_lanes_fails(monkeypatch):
    monkeypatch.setattr(lane, "SETTLE_BITS", 20)
    with pytest.raises(lane.LaneError):
        lane.segment_start(0)


def test_clock_drift_of_a_ring_pulling_in():
    period = lane.REF_PERIOD
    cycles = np.arange(20)
    early = cycles * period + 300e-12 - 12e-12 * np.exp(-cycles / 3.0)
    late = cycles * period + 300e-12 + 7e-12 * np.exp(-cycles / 3.0)
    assert lane.clock_drift(early, -1.0, period) == pytest.approx(12e-12 * (1 - np.exp(-19 / 3.0)), rel=1e-6)
    assert lane.clock_drift(late, -1.0, period) == pytest.approx(7e-12 * (1 - np.exp(-19 / 3.0)), rel=1e-6)
    settled = 12e-12 * (np.exp(-5 / 3.0) - np.exp(-19 / 3.0))
    assert lane.clock_drift(early, 4.5 * period, period) == pytest.approx(settled, rel=1e-6)


def test_clock_drift_wraps_a_whole_period():
    period = lane.REF_PERIOD
    edges = np.arange(10) * period + 50e-12
    edges[4] += period - 3e-12
    assert lane.clock_drift(edges, -1.0, period) == pytest.approx(3e-12, abs=1e-15)


@pytest.mark.parametrize("edges", [[1e-9], [1e-9, np.nan, 5e-9], [3e-9, 1e-9], []])
def test_clock_drift_of_too_few_or_garbled_edges_fails(edges):
    with pytest.raises(lane.LaneError):
        lane.clock_drift(edges, 0.0, lane.REF_PERIOD)


def test_lane_deck_simulates_the_lane_without_its_tracking_ring():
    _, deck = lane.lane_deck(ENV, 45, 0, [0] * 8, 16, 16)
    instances = [line for line in deck["netlist"] if line.startswith("xlane ")]
    assert len(instances) == 1
    nets = instances[0].split()
    assert nets[-1] == "lane_core" and nets[-2] == "idac" and nets[-3] == "ref125"
    assert "clktrack" not in " ".join(deck["netlist"])
    assert not any(line.startswith(".ic ") for line in deck["netlist"])
