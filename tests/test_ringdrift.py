import pytest

from surotor import ringdrift

HEADER = """* tt_1v20_27c
.lib /kit/cornerMOSlv.lib mos_tt
.option seed=1
.temp 27
.param vdd=1.2
"""


def test_header_temperature_is_read():
    assert ringdrift.header_temperature(HEADER) == 27.0
    assert ringdrift.header_temperature(HEADER.replace(".temp 27", ".temp -40")) == -40.0


@pytest.mark.parametrize("text", [
    HEADER.replace(".temp 27\n", ""),
    HEADER + ".temp 125\n",
    HEADER.replace(".temp 27", ".temp hot"),
])
def test_header_without_one_temperature_is_an_error(text):
    with pytest.raises(ringdrift.DriftError):
        ringdrift.header_temperature(text)


def test_other_temperature_is_the_far_end():
    assert ringdrift.other_temperature(27.0) == 125.0
    assert ringdrift.other_temperature(125.0) == -40.0
    assert ringdrift.other_temperature(-40.0) == 125.0
    assert ringdrift.other_temperature(60.0) == -40.0


def test_header_at_moves_only_the_temperature():
    moved = ringdrift.header_at(HEADER, 125.0)
    assert ringdrift.header_temperature(moved) == 125.0
    assert moved.replace(".temp 125", ".temp 27") == HEADER


def test_drift_is_percent_per_degree_with_its_sign():
    # 500 MHz at 27 C and 460 MHz at 125 C: 8 % slower over 98 degrees
    assert ringdrift.drift_pct_per_c(500e6, 460e6, 27.0, 125.0) == pytest.approx(-8.0 / 98.0)
    # the same ring read from the hot end
    assert ringdrift.drift_pct_per_c(460e6, 500e6, 125.0, 27.0) == pytest.approx(-40.0 / 460.0 / 98.0 * 100.0)
    assert ringdrift.drift_pct_per_c(500e6, 540e6, 27.0, -40.0) < 0


@pytest.mark.parametrize("arguments", [(0.0, 460e6, 27.0, 125.0), (500e6, -1.0, 27.0, 125.0), (500e6, 460e6, 27.0, 27.0)])
def test_drift_of_a_missing_ring_or_one_temperature_is_an_error(arguments):
    with pytest.raises(ringdrift.DriftError):
        ringdrift.drift_pct_per_c(*arguments)


def test_track_offset_is_percent_of_the_main_ring_with_its_sign():
    assert ringdrift.track_offset_pct(500e6, 499.43e6) == pytest.approx(-0.114)
    assert ringdrift.track_offset_pct(499.43e6, 500e6) == pytest.approx(100 * (500 / 499.43 - 1))
    # taken over the tracking ring instead, it would read 0.990 %
    assert ringdrift.track_offset_pct(400e6, 404e6) == pytest.approx(1.0)


@pytest.mark.parametrize("arguments", [(0.0, 500e6), (500e6, -1.0), (float("nan"), 500e6), (500e6, None), ("500e6", 500e6)])
def test_track_offset_of_a_missing_ring_is_an_error(arguments):
    with pytest.raises(ringdrift.DriftError):
        ringdrift.track_offset_pct(*arguments)


def test_characterise_takes_the_offset_from_both_rings_at_the_corner(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    calls = []

    def side_by_side(pairs):
        calls.extend(pairs)
        return [500e6, 460e6, {"main_hz": 481.713e6, "track_hz": 481.015e6, "divide": 4, "supply_a": 3.77e-3}]

    monkeypatch.setattr(ringdrift.spice, "side_by_side", side_by_side)
    found = ringdrift.characterise({"header": header, "dir": tmp_path})
    assert found["track_offset_pct"] == pytest.approx(100 * (481.015 / 481.713 - 1))
    assert found["drift_pct_per_c"] == pytest.approx(-8.0 / 98.0)
    function, arguments = calls[2]
    assert function.func is ringdrift.trackchar.both_rings and function.keywords == {"divided": False}
    assert arguments[1:3] == (ringdrift.DRIFT_CODE, 27.0)
