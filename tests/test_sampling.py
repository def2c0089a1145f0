import pytest

from surotor.sampling import rotator_code

UI = 500e-12
PERIOD = 2e-9
LSB = UI / 16


def test_clock_moving_earlier_with_code():
    # the clock samples at 860 ps at code 0 and 250 ps earlier at code 8
    code = rotator_code(eye_centre=1e-9 + 465e-12, clock_at_zero=860e-12, clock_at_eight=610e-12,
                        unit_interval=UI, period=PERIOD)
    # 1465 - 860 = 605 ps, 105 ps mod UI; an earlier clock needs 500 - 105 = 395 ps, 12.64 codes
    assert code == 13


def test_clock_moving_later_with_code():
    code = rotator_code(1e-9 + 465e-12, 860e-12, 1110e-12, UI, PERIOD)
    # 105 ps later is 3.36 codes
    assert code == 3


def test_step_across_the_period_wrap():
    # code 8 lands 250 ps earlier through the 2 ns wrap: 100 ps -> 1850 ps
    assert rotator_code(100e-12 + 4 * LSB, 100e-12, 1850e-12, UI, PERIOD) == 12


def test_on_the_centre_already():
    assert rotator_code(860e-12 + 3 * UI, 860e-12, 610e-12, UI, PERIOD) == 0


def test_a_rotator_that_does_not_step_one_lsb_raises():
    with pytest.raises(ValueError):
        rotator_code(1e-9, 860e-12, 860e-12 - 2 * 250e-12, UI, PERIOD)
    with pytest.raises(ValueError):
        rotator_code(1e-9, 860e-12, 860e-12, UI, PERIOD)
