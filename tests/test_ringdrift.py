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
