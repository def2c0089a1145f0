import pytest

from surotor import banddrift
from surotor.banddrift import DriftError

HEADER = "* tt_1v20_27c temp=27\n.lib models.lib mos_tt\n.option seed=1 \n.temp 27\n.param vdd=1.2\n"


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


def ring_table(scale, codes=range(30, 51)):
    """Tracking ring frequencies (Hz) rising 1.25 % a code from 500 MHz at code 40, all scaled."""
    return {code: 500e6 * (1 + 0.0125 * (code - 40)) * scale for code in codes}


TRAINING = {"code": 40, "main_hz": 500e6, "track_hz": 500e6, "limit": 7, "shift": -1212}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return banddrift.harness_build(tmp_path_factory.mktemp("harness"))


def test_slow_ring_is_stepped_up_until_inside_the_limit(built):
    parsed = banddrift.harness_run(built, "slow", TRAINING, [ring_table(1.0), ring_table(0.95)], 12)
    points = banddrift.points_of(parsed, 2)
    assert [point["code"] for point in points] == [40, 44]
    assert (points[1]["up"], points[1]["down"]) == (4, 0)
    assert points[1]["shift"] == 4 * -1212
    # 0.95 of 1024 is 972.8, so the first window reads 51 or 52 counts slow
    assert points[1]["estimate"] in (51, 52)
    assert points[0]["shift"] == 0 and points[0]["estimate"] <= 1


def test_fast_ring_is_stepped_down_with_the_opposite_shift(built):
    parsed = banddrift.harness_run(built, "fast", TRAINING, [ring_table(1.0), ring_table(1.05)], 12)
    points = banddrift.points_of(parsed, 2)
    assert [point["code"] for point in points] == [40, 36]
    assert (points[1]["up"], points[1]["down"]) == (0, 4)
    assert points[1]["shift"] == 4 * 1212


def test_training_residual_is_kept_in_the_reference(built):
    # the main ring 0.6 % fast at training: the tracker holds it there, not at the reference
    training = {**TRAINING, "main_hz": 503e6}
    parsed = banddrift.harness_run(built, "offset", training, [ring_table(1.0)], 12)
    assert parsed["train"] == [{"track": 1024, "main": 1030}]
    assert parsed["window"][0]["estimate"] in (5, 6, 7) and parsed["window"][0]["step"] == 0


def test_harness_asks_for_a_code_without_a_frequency(built):
    table = ring_table(0.95)
    del table[42]
    parsed = banddrift.harness_run(built, "gap", TRAINING, [ring_table(1.0), table], 12)
    assert parsed["ending"] == "need" and parsed["need"] == [{"point": 1, "code": 42}]
    with pytest.raises(DriftError):
        banddrift.points_of(parsed, 2)


def test_harness_stops_a_tracker_that_keeps_stepping(built):
    parsed = banddrift.harness_run(built, "short", TRAINING, [ring_table(1.0), ring_table(0.95)], 3)
    assert parsed["ending"] == "stepping"
    with pytest.raises(DriftError):
        banddrift.points_of(parsed, 2)


@pytest.mark.parametrize("table", [{40: 0.0}, {40: float("nan")}, {64: 500e6}, {}])
def test_harness_refuses_a_garbled_table(built, table):
    with pytest.raises((DriftError, ValueError)):
        banddrift.harness_run(built, "garbled", TRAINING, [table], 12)


def test_harness_run_without_its_image_fails(built, tmp_path):
    missing = {**built, "image": tmp_path / "none.vvp", "folder": tmp_path}
    with pytest.raises(DriftError):
        banddrift.harness_run(missing, "missing", TRAINING, [ring_table(1.0)], 12)


GOOD = """train track=1024 main=1024
window point=0 code=40 estimate=-9 step=1
shift point=0 value=-1212 ring_code=40
window point=0 code=41 estimate=3 step=0
hold point=0 code=41
done steps=1
tests/logic/track_harness.sv:73: $finish called at 60460000000 (1fs)
"""


def test_parse_reads_the_harness_lines():
    parsed = banddrift.parse_harness(GOOD)
    assert parsed["ending"] == "done"
    assert banddrift.points_of(parsed, 1) == [{"code": 41, "up": 1, "down": 0, "estimate": 9, "shift": -1212}]


@pytest.mark.parametrize("text", [
    "",
    GOOD.replace("done steps=1\n", ""),
    GOOD + "need point=0 code=42\n",
    GOOD.replace("estimate=3", "estimate=x"),
    GOOD.replace("estimate=3 ", ""),
    GOOD.replace("train track=1024 main=1024\n", ""),
    GOOD + "VCD warning: something\n",
])
def test_parse_refuses_garbled_output(text):
    with pytest.raises(DriftError):
        banddrift.parse_harness(text)


def test_points_need_a_shift_for_every_step():
    with pytest.raises(DriftError):
        banddrift.points_of(banddrift.parse_harness(GOOD.replace("shift point=0 value=-1212 ring_code=40\n", "")), 1)


def test_shift_moves_the_rotator_against_the_step():
    # a step up moving the clocks 37 ps earlier takes the rotator 1.18 codes down
    assert banddrift.shift_step(-37.0) == round(-37.0 / 31.25 * 1024) == -1212
    assert banddrift.shift_step(37.0) == 1212
    assert banddrift.rotation(4 * -1212) == -5
    assert banddrift.rotation(2 * 1212) == 2


@pytest.mark.parametrize("shift", [float("nan"), 300.0, True])
def test_shift_refuses_what_the_register_cannot_hold(shift):
    with pytest.raises(DriftError):
        banddrift.shift_step(shift)


def test_limit_is_half_the_largest_step_rounded_up():
    assert banddrift.LIMIT == 7


def test_window_count_is_the_clock_divided_by_four_over_1024_cycles():
    assert banddrift.window_count(500e6) == 1024
    assert banddrift.window_count(505e6) == 1034


def test_batch_runs_from_the_wanted_code_past_the_known_ones():
    assert banddrift.batch({}, 40, 1, 3) == [40, 41, 42]
    assert banddrift.batch({}, 40, -1, 3) == [40, 39, 38]
    assert banddrift.batch({41: 1.0}, 40, 1, 3) == [40, 42]
    assert banddrift.batch({}, 62, 1, 4) == [62, 63]


def test_travel_follows_the_last_step_and_else_the_path():
    stepped_down = GOOD.replace("step=1", "step=-1").replace("hold point=0 code=41\ndone steps=1\n", "need point=0 code=39\n")
    assert banddrift.travel(banddrift.parse_harness(stepped_down), 1) == -1
    stepped_up = stepped_down.replace("code=39", "code=41").replace("window point=0 code=41 estimate=3 step=0\n", "")
    assert banddrift.travel(banddrift.parse_harness(stepped_up), -1) == 1
    first = GOOD.replace("done steps=1", "need point=1 code=41")
    assert banddrift.travel(banddrift.parse_harness(first), -1) == -1
    with pytest.raises(DriftError):
        banddrift.travel(banddrift.parse_harness(GOOD), 1)


@pytest.mark.parametrize("wanted, direction, size", [(64, 1, 2), (40, 0, 2), (40, 1, 0)])
def test_batch_refuses_garbled_requests(wanted, direction, size):
    with pytest.raises((DriftError, ValueError)):
        banddrift.batch({}, wanted, direction, size)


def test_tracking_ring_deck_holds_the_ring_alone_with_the_dac_reference():
    env = {"vdd": 1.2}
    lines = banddrift.trackring_netlist(env, [(0.0, 40, None), (20e-9, 41, None)], 40e-9)
    assert not any(line.split()[0][1:].startswith("inj") for line in lines)
    assert not any("clockpath" in line for line in lines)
    assert banddrift.DAC_DIODE in lines
    assert sum(line.startswith("xtrack ") and line.endswith(" trackring") for line in lines) == 1
    start = lines[-1]
    assert start.startswith(".ic ") and "xtrack.o0p" in start and "xclock" not in start
    # code 40 is band 2 and fine 8, and the step to 41 moves fine0 alone
    assert "vband1 band1 0 1.2" in lines and "vband0 band0 0 0.0" in lines and "vfine3 fine3 0 1.2" in lines
    assert sum(line.startswith("bfine0 fine0 0 ") for line in lines) == 1
