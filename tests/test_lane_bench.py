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
