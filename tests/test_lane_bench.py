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
