import math

import pytest

from surotor import freqpick
from surotor.freqpick import CODES, WINDOW


def linear_ring(slowest, step=0.01):
    """Counts of a ring whose frequency rises by `step` of its slowest value a code."""
    return lambda code: WINDOW * slowest * (1 + step * code) / 500e6


def nearest(count):
    return min(range(CODES), key=lambda code: (abs(count(code) - WINDOW), code))


class Recorder:
    def __init__(self, count):
        self.count = count
        self.calls = []

    def __call__(self, code):
        self.calls.append(code)
        return self.count(code)


def test_known_ring_lands_on_the_nearest_code():
    # 400 MHz at code 0, 4 MHz a code: 500 MHz is exactly code 25
    code, counts = freqpick.pick(linear_ring(400e6))
    assert code == 25
    assert counts[25] == pytest.approx(WINDOW)


@pytest.mark.parametrize("slowest", [320e6, 350e6, 371.3e6, 402.7e6, 433e6, 480e6, 499e6])
def test_pick_matches_the_nearest_code(slowest):
    count = linear_ring(slowest)
    assert freqpick.pick(count)[0] == nearest(count)


def test_search_order_and_each_code_once():
    recorder = Recorder(linear_ring(400e6))
    freqpick.pick(recorder)
    # 32 too fast, 16 slow, 24 slow, 28 fast, 26 fast, 25 exactly 512; the final look reuses 26
    assert recorder.calls == [32, 16, 24, 28, 26, 25]


def test_code_above_taken_only_when_strictly_nearer():
    counts = {code: 400.0 + 10 * code for code in range(CODES)}
    counts[11], counts[12] = 511.0, 514.0
    assert freqpick.pick(counts.get)[0] == 11
    counts[11], counts[12] = 509.0, 513.0
    assert freqpick.pick(counts.get)[0] == 12


def test_tie_keeps_the_lower_code():
    counts = {code: 400.0 + 10 * code for code in range(CODES)}
    counts[11], counts[12] = 509.0, 515.0
    assert freqpick.pick(counts.get)[0] == 11


def test_ends_of_the_range():
    assert freqpick.pick(lambda code: 600.0 + code)[0] == 0
    assert freqpick.pick(lambda code: 400.0 + code)[0] == CODES - 1


def test_count_of_a_ring():
    assert freqpick.count_of(500e6) == pytest.approx(512)
    assert freqpick.count_of(505e6) == pytest.approx(517.12)
    assert freqpick.count_of(500e6, 505e6) == pytest.approx(506.93, abs=0.01)
    assert freqpick.residual_pct(517.12) == pytest.approx(1.0)
    assert freqpick.residual_pct(506.88) == pytest.approx(-1.0)


def test_code_bits():
    assert freqpick.code_bits(37) == (2, 5)
    assert freqpick.code_bits(63) == (3, 15)
    with pytest.raises(ValueError):
        freqpick.code_bits(64)
    with pytest.raises(TypeError):
        freqpick.code_bits(3.0)


@pytest.mark.parametrize("bad", [math.nan, -1.0, "512", None, True])
def test_garbled_count_fails(bad):
    with pytest.raises(ValueError):
        freqpick.pick(lambda code: bad)


def test_bad_frequency_fails():
    with pytest.raises(ValueError):
        freqpick.count_of(0.0)
    with pytest.raises(ValueError):
        freqpick.count_of(math.inf)
