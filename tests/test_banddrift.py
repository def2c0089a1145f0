import pytest

from surotor import banddrift, freqpick
from surotor.banddrift import DriftError

HEADER = "* tt_1v20_27c temp=27\n.lib models.lib mos_tt\n.option seed=1 \n.temp 27\n.param vdd=1.2\n"


def test_fast_ring_outside_the_window_is_slowed():
    assert banddrift.decision(freqpick.WINDOW + 0.76 * 6.4, 6.4) == -1


def test_slow_ring_outside_the_window_is_sped_up():
    assert banddrift.decision(freqpick.WINDOW - 0.76 * 6.4, 6.4) == 1


@pytest.mark.parametrize("offset", [0.0, 0.74, -0.74])
def test_ring_inside_the_window_keeps_its_code(offset):
    assert banddrift.decision(freqpick.WINDOW + offset * 6.4, 6.4) == 0


def test_window_is_three_quarters_of_a_step_not_a_step_and_a_half():
    assert banddrift.decision(freqpick.WINDOW + 1.0 * 6.4, 6.4) == -1
    assert banddrift.decision(freqpick.WINDOW + 0.5 * 12.8, 6.4) == -1


@pytest.mark.parametrize("estimate, step", [(512.0, 0.0), (512.0, -6.4), (float("nan"), 6.4), (512.0, float("inf")), (True, 6.4)])
def test_decision_refuses_garbled_counts(estimate, step):
    with pytest.raises(DriftError):
        banddrift.decision(estimate, step)


def test_rotator_shift_undoes_the_lock_phase_move():
    # 38 ps later for each code up: two codes up take 76 ps, about 2.4 LSB, back with 2 codes
    assert banddrift.rotator_shift(2, 38.0) == 2
    assert banddrift.rotator_shift(-2, 38.0) == -2
    assert banddrift.rotator_shift(3, -47.0) == -5
    assert banddrift.rotator_shift(0, 47.0) == 0


@pytest.mark.parametrize("steps, shift", [(1.5, 38.0), (1, float("nan")), (True, 38.0)])
def test_rotator_shift_refuses_garbled_input(steps, shift):
    with pytest.raises(DriftError):
        banddrift.rotator_shift(steps, shift)


def test_path_runs_from_one_end_to_the_other():
    points = banddrift.path((-40.0, 1.26), (125.0, 1.14), 3)
    assert points[0] == (-40.0, 1.26)
    assert points[1] == pytest.approx((42.5, 1.20))
    assert points[-1] == (125.0, 1.14)
    assert banddrift.path((125.0, 1.14), (-40.0, 1.26), 2) == [(125.0, 1.14), (-40.0, 1.26)]


def test_path_needs_both_ends():
    with pytest.raises(DriftError):
        banddrift.path((-40.0, 1.26), (125.0, 1.14), 1)


def test_condition_rewrites_temperature_and_supply(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    env = {"header": header, "netlist": tmp_path / "cells.spice", "dir": tmp_path, "vdd": 1.2}
    here = banddrift.at_condition(env, tmp_path / "hot", 125.0, 1.14)
    text = here["header"].read_text()
    assert ".temp 125\n" in text and ".param vdd=1.14\n" in text
    assert ".temp 27" not in text and "vdd=1.2\n" not in text
    assert here["vdd"] == 1.14 and here["dir"] == tmp_path / "hot"
    assert here["header"] != header and header.read_text() == HEADER


@pytest.mark.parametrize("text", [HEADER.replace(".temp 27\n", ""), HEADER + ".temp 27\n", HEADER.replace(".param vdd=1.2\n", "")])
def test_condition_refuses_a_header_without_one_temperature_and_supply(tmp_path, text):
    header = tmp_path / "header.spice"
    header.write_text(text)
    env = {"header": header, "netlist": tmp_path / "cells.spice", "dir": tmp_path, "vdd": 1.2}
    with pytest.raises(DriftError):
        banddrift.at_condition(env, tmp_path / "hot", 125.0, 1.14)
