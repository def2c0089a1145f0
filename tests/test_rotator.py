import cmath
import math

import pytest

from surotor.rotator import (
    CODES,
    NODES,
    code_from_bits,
    code_from_units,
    inj_bits,
    node_units,
    units_from_bits,
)


def injection_angle(units):
    phasor = sum(count * cmath.exp(1j * math.pi * node / 4) for node, count in enumerate(units))
    return math.degrees(cmath.phase(phasor)) % 360


def check_step(before, after, direction):
    units_before, units_after = node_units(before), node_units(after)
    change = [b - a for a, b in zip(units_before, units_after)]
    losing = [node for node, delta in enumerate(change) if delta == -1]
    gaining = [node for node, delta in enumerate(change) if delta == 1]
    assert len(losing) == 1 and len(gaining) == 1, (before, after, change)
    assert sum(abs(delta) for delta in change) == 2, (before, after, change)
    assert gaining[0] == (losing[0] + direction) % len(NODES), (before, after, change)

    assert code_from_bits(inj_bits(after)) == (code_from_bits(inj_bits(before)) + direction) % CODES
    turn = (injection_angle(units_after) - injection_angle(units_before) + 180) % 360 - 180
    assert 0 < direction * turn < 45 / 2, (before, after, turn)


def test_node_order():
    assert NODES == ("o0p", "o1p", "o2p", "o3p", "o0n", "o1n", "o2n", "o3n")


def test_known_codes():
    assert node_units(0) == [8, 0, 0, 0, 0, 0, 0, 0]
    assert node_units(13) == [0, 3, 5, 0, 0, 0, 0, 0]
    assert node_units(60) == [4, 0, 0, 0, 0, 0, 0, 4]
    assert node_units(63) == [7, 0, 0, 0, 0, 0, 0, 1]
    bits = inj_bits(13)
    assert bits[4:8] == [1, 1, 0, 0]
    assert bits[8:12] == [1, 0, 1, 0]
    assert sum(bits) == 4


def test_sweep_up_and_down():
    upward = list(range(CODES)) + list(range(CODES)) + [0]
    for before, after in zip(upward, upward[1:]):
        check_step(before, after, +1)
    downward = upward[::-1]
    for before, after in zip(downward, downward[1:]):
        check_step(before, after, -1)


def test_wrap_moves_one_unit_from_o3n_to_o0p():
    change = [b - a for a, b in zip(node_units(63), node_units(0))]
    assert change[NODES.index("o3n")] == -1
    assert change[NODES.index("o0p")] == +1
    assert change[NODES.index("o0n")] == 0
    for code in range(56, 64):
        assert node_units(code)[NODES.index("o0n")] == 0


def test_every_code_totals_eight_units():
    for code in range(CODES):
        units = node_units(code)
        assert sum(units) == 8
        assert max(units) <= 15
        assert units_from_bits(inj_bits(code)) == units
        assert code_from_bits(inj_bits(code)) == code


@pytest.mark.parametrize("code", [-1, 64, 1000])
def test_out_of_range_code_raises(code):
    with pytest.raises(ValueError):
        node_units(code)
    with pytest.raises(ValueError):
        inj_bits(code)


@pytest.mark.parametrize("code", [3.0, "3", None, True])
def test_non_integer_code_raises(code):
    with pytest.raises(TypeError):
        node_units(code)


@pytest.mark.parametrize(
    "units",
    [
        [8, 0, 0, 0, 0, 0, 0, 0, 0],
        [7, 0, 0, 0, 0, 0, 0, 0],
        [4, 0, 4, 0, 0, 0, 0, 0],
        [0, 0, 0, 4, 3, 0, 1, 0],
        [4, 0, 0, 0, 4, 0, 0, 0],
        [3, 3, 2, 0, 0, 0, 0, 0],
        [9, -1, 0, 0, 0, 0, 0, 0],
    ],
)
def test_garbled_units_raise(units):
    with pytest.raises(ValueError):
        code_from_units(units)


def test_garbled_bits_raise():
    with pytest.raises(ValueError):
        units_from_bits(inj_bits(5)[:-1])
    with pytest.raises(ValueError):
        units_from_bits([2] + inj_bits(5)[1:])
    garbled = inj_bits(5)
    garbled[4 * 4] = 1
    with pytest.raises(ValueError):
        code_from_bits(garbled)
