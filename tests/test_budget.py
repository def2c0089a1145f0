import math
import subprocess
import sys

import numpy as np
import pytest

from model import budget
from model.budget import (
    LSB,
    NoLock,
    STAGE_DELAY,
    budget_point,
    choose_n1,
    inl_lsb,
    kmax,
    lock_phase,
    lock_range,
    monotonic,
    pair_timing,
    phase_tables,
    shares,
)
from surotor.rotator import node_units


def test_shares_follow_the_rotator_mapping():
    for n1 in (2, 10):
        for code in range(64):
            step = code // 8
            units = node_units(code)
            k_from, k_to = shares(code, n1)
            assert k_from * (n1 + 30) == pytest.approx(units[step])
            assert k_to * (n1 + 30) == pytest.approx(units[(step + 1) % 8])


def test_numerator_is_the_moved_to_share():
    assert pair_timing(0.15, 0.05)[0] == pytest.approx(0.05 / (0.2 - 0.0075) * STAGE_DELAY)
    assert pair_timing(0.05, 0.15)[0] == pytest.approx(0.15 / (0.2 - 0.0075) * STAGE_DELAY)
    assert pair_timing(0.2, 0.0)[0] == pytest.approx(0.0, abs=1e-18)
    assert pair_timing(0.0, 0.2)[0] == pytest.approx(STAGE_DELAY)


def test_pair_stage_late_at_mid_code():
    t_d, t_1, t_2, t_free = pair_timing(0.1, 0.1)
    assert (t_1 - STAGE_DELAY) * 1e12 == pytest.approx(13.16, abs=0.05)
    assert t_2 == pytest.approx(2 * STAGE_DELAY)
    assert t_d == pytest.approx(STAGE_DELAY / 1.9)


@pytest.mark.parametrize("n1", [2, 10, 40])
def test_pair_ends(n1):
    for step in range(8):
        assert lock_phase(8 * step, n1) == pytest.approx(step * STAGE_DELAY, abs=1e-18)
        late = lock_phase(8 * step + 7, n1)
        assert (step + 7 / 8) * STAGE_DELAY <= late < (step + 1) * STAGE_DELAY
        if step < 7:
            assert lock_phase(8 * step + 8, n1) - late == pytest.approx(LSB, abs=0.5 * LSB)


@pytest.mark.parametrize("n1", [2, 10, 40])
def test_monotonic_across_pairs_and_wrap(n1):
    phases = [lock_phase(code, n1) for code in range(64)]
    assert phases[8] > phases[7]
    assert phases[0] + 2e-9 > phases[63]
    assert np.all(np.diff(phases) > 0)
    tables = phase_tables(n1)
    assert np.all(tables[:, 8] > tables[:, 7])
    assert np.all(tables[:, 0] + 2e-9 > tables[:, 63])
    assert monotonic(n1)


def test_small_injection_tends_to_linear():
    for code in range(64):
        assert lock_phase(code, 10**7) == pytest.approx(code * STAGE_DELAY / 8, abs=1e-4 * LSB)
    assert inl_lsb(10**7) < 1e-3


def test_inl_at_kmax_one_fifth():
    assert kmax(10) == pytest.approx(0.2)
    assert inl_lsb(10) == pytest.approx(0.49, abs=0.02)
    assert inl_lsb(2) > inl_lsb(10) > inl_lsb(40)


@pytest.mark.parametrize("n1", [2, 10])
def test_inl_grows_with_residual(n1):
    figures = [budget_point(n1, residual)[0] for residual in (0.0, 0.01, 0.02, 0.032)]
    assert all(a < b for a, b in zip(figures, figures[1:])), figures


def test_residual_sign_gives_different_inl():
    fast, slow = inl_lsb(10, 0.032), inl_lsb(10, -0.032)
    assert fast != pytest.approx(slow, abs=0.1)
    assert budget_point(10, 0.032)[0] == max(fast, slow)


def test_no_lock_beyond_range():
    with pytest.raises(NoLock):
        pair_timing(0.05, 0.0, 0.2)
    with pytest.raises(NoLock):
        pair_timing(0.05, 0.0, -0.2)
    assert budget_point(40, 0.05) == (math.inf, False)


def test_adler_lock_range():
    k = 0.2 * math.cos(math.pi / 8)
    assert lock_range(10) == pytest.approx(k / (2 * math.sqrt(2) * math.sqrt(1 - k * k)))
    assert lock_range(10) == pytest.approx(0.0665, abs=0.0005)
    assert lock_range(2) > lock_range(10) > lock_range(40)


def test_choice_meets_limits():
    n1 = choose_n1()
    assert lock_range(n1) >= 2 * budget.WORST_RESIDUAL
    assert budget_point(n1, 0.0)[0] <= 1.0
    assert budget_point(n1, budget.WORST_RESIDUAL)[0] <= 2.0
    assert budget_point(n1, budget.WORST_RESIDUAL)[1]


def test_larger_residual_bounds_n1():
    n1 = choose_n1(worst_residual=0.032, spacing_limit=None)
    assert n1 == 2
    assert budget_point(n1, 0.032)[0] <= 2.0
    assert not budget.meets(n1 + 10, worst_residual=0.032, spacing_limit=None)
    assert budget.meets(n1 + 10, worst_residual=0.0125, spacing_limit=None)


def test_spacing_limit_sets_the_weakest_injection():
    n1 = choose_n1()
    assert n1 == 14
    assert budget.pair_stage_late(n1) <= budget.SPACING_LATE_LIMIT < budget.pair_stage_late(n1 - 1)
    assert kmax(n1) == pytest.approx(8 / 44)
    assert choose_n1(spacing_limit=None) == 2
    assert budget.pair_stage_late(2) == pytest.approx(16.67e-12, abs=0.01e-12)


def test_residual_and_spacing_together_have_no_choice():
    with pytest.raises(ValueError):
        choose_n1(worst_residual=0.032)


def test_choice_fails_when_no_lock_range_suffices():
    with pytest.raises(ValueError):
        choose_n1(worst_residual=0.06)


@pytest.mark.parametrize("n1", [0, -3])
def test_non_positive_n1_raises(n1):
    with pytest.raises(ValueError):
        kmax(n1)
    with pytest.raises(ValueError):
        lock_phase(5, n1)


def test_bad_inputs_raise():
    with pytest.raises(TypeError):
        kmax(2.5)
    with pytest.raises(ValueError):
        lock_phase(64, 10)
    with pytest.raises(TypeError):
        lock_phase(1.0, 10)
    with pytest.raises(ValueError):
        pair_timing(0.0, 0.0)


def test_script_prints_choice():
    result = subprocess.run(
        [sys.executable, "model/budget.py"], capture_output=True, text=True, check=True, timeout=60
    )
    figures = dict(
        line.split(" = ") for line in result.stdout.splitlines() if " = " in line
    )
    n1 = int(figures["n1"])
    assert float(figures["kmax"]) == pytest.approx(8 / (n1 + 30), abs=1e-4)
    assert float(figures["inl_lsb"]) <= 1.0
    assert float(figures["inl_residual_lsb"]) <= 2.0
