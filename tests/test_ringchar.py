import numpy as np
import pytest

from surotor import ringchar, rotator
from surotor.ringchar import CODES, PERIOD_PS, PHASES, REF_PERIOD, RingError

ENV = {"vdd": 1.2}
LSB_PS = PERIOD_PS / CODES


def ideal_phases(start=900.0):
    return np.array([(start + k * PERIOD_PS / PHASES) % PERIOD_PS for k in range(PHASES)])


def ideal_table(start=900.0, error=lambda code: 0.0):
    return [list((ideal_phases(start) - code * LSB_PS + error(code)) % PERIOD_PS) for code in range(CODES)]


def clock_crossings(phases_by_edge, first_edge=0):
    """Crossings of each clock for rows of phases (ps) after successive reference edges."""
    return [np.array([ringchar.reference_edge(first_edge + row) + phases[clock] * 1e-12
                      for row, phases in enumerate(phases_by_edge)]) for clock in range(PHASES)]


def test_constant_bit_is_a_dc_source():
    assert ringchar.bit_source(ENV, "vfine0", "fine0", [(0.0, 1), (5e-9, 1)]) == "vfine0 fine0 0 1.2"


def test_bit_change_ramps_after_its_time():
    line = ringchar.bit_source(ENV, "vband1", "band1", [(0.0, 0), (10e-9, 1), (20e-9, 0)])
    assert line == "vband1 band1 0 pwl(0.0p 0.0 10000.0p 0.0 10050.0p 1.2 20000.0p 1.2 20050.0p 0.0)"


def test_control_lines_follow_both_codes():
    lines = ringchar.control_lines(ENV, [(0.0, 37, None), (10e-9, 38, 5)])
    by_name = {line.split()[0]: line for line in lines}
    # 37 = band 2, fine 5; 38 = band 2, fine 6
    assert by_name["vband1"].endswith(" 1.2") and by_name["vband0"].endswith(" 0.0")
    assert "pwl" in by_name["vfine0"] and by_name["vfine0"].endswith("1.2 10000.0p 1.2 10050.0p 0.0)")
    assert "pwl" in by_name["vfine1"] and by_name["vfine1"].endswith("0.0 10050.0p 1.2)")
    assert by_name["vfine2"].endswith(" 1.2") and by_name["vfine3"].endswith(" 0.0")
    for index, bit in enumerate(rotator.inj_bits(5)):
        line = by_name[f"vinj{index}"]
        assert line.endswith(" 0.0" if not bit else "10050.0p 1.2)"), line
    assert len(lines) == 6 + 32


def test_frequency_between():
    edges = np.arange(20) * 2e-9 + 0.3e-9
    assert ringchar.frequency_between(edges, 4e-9, 20e-9) == pytest.approx(500e6)
    with pytest.raises(RingError):
        ringchar.frequency_between(edges, 4e-9, 5e-9)


def test_code_steps():
    steps = ringchar.code_steps({0: 400e6, 1: 404e6, 31: 450e6, 32: 449e6})
    assert steps == {0: pytest.approx(0.01), 31: pytest.approx(-1 / 450)}


def quadratic_ring(codes, coefficients=(2e-14, 1.7e-11, 1.65e-9)):
    return {code: 1 / np.polyval(coefficients, 63 - code) for code in codes}


def test_period_fit_recovers_a_known_ring():
    measured = quadratic_ring(ringchar.SURVEY[0] + ringchar.SURVEY[1])
    coefficients = ringchar.fit_periods(measured)
    assert coefficients == pytest.approx([2e-14, 1.7e-11, 1.65e-9], rel=1e-6)
    predicted = ringchar.predicted_frequencies(coefficients)
    assert predicted[17] == pytest.approx(quadratic_ring([17])[17])
    assert predicted[63] > predicted[62] > predicted[0]
    assert ringchar.units_in([63, 0, 31]).tolist() == [0.0, 63.0, 32.0]


def test_period_fit_needs_enough_codes():
    with pytest.raises(RingError):
        ringchar.fit_periods(quadratic_ring([63, 62, 61]))
    with pytest.raises(ValueError):
        ringchar.units_in([64])


def test_prediction_errors_find_the_odd_code():
    measured = quadratic_ring(ringchar.SURVEY[0] + ringchar.SURVEY[1])
    assert max(abs(error) for error in ringchar.prediction_errors(measured).values()) < 1e-9
    measured[31] *= 1.01
    errors = ringchar.prediction_errors(measured)
    assert errors[31] == pytest.approx(1 / 1.01 - 1, rel=0.05)
    assert abs(errors[31]) == max(abs(error) for error in errors.values())


def test_phases_after_each_edge():
    rows = [ideal_phases(100.0), ideal_phases(104.0)]
    edges = clock_crossings(rows, first_edge=10)
    phases, times = ringchar.phases_at(edges, [10, 11])
    assert phases[0] == pytest.approx(rows[0])
    assert phases[1] == pytest.approx(rows[1])
    assert times[1, 0] == pytest.approx(ringchar.reference_edge(11) + 104e-12)
    with pytest.raises(RingError):
        ringchar.phases_at(edges, [12])


def test_phase_at_the_wrap_stays_modulo_the_period():
    late = [np.array([ringchar.reference_edge(3) + 2.0005e-9]) for _ in range(PHASES)]
    phases, _ = ringchar.phases_at(late, [3])
    assert phases[0] == pytest.approx(np.full(PHASES, 0.5))


def test_spacing_error():
    assert ringchar.spacing_error(ideal_phases()) == pytest.approx(0.0, abs=1e-9)
    shifted = ideal_phases(1990.0)
    shifted[3] += 12.0
    assert ringchar.spacing_error(shifted) == pytest.approx(12.0)
    early = ideal_phases()
    early[6] -= 7.0
    assert ringchar.spacing_error(early) == pytest.approx(7.0)
    with pytest.raises(ValueError):
        ringchar.spacing_error(ideal_phases()[:7])
    with pytest.raises(ValueError):
        ringchar.spacing_error(np.full(PHASES, np.nan))


def lock_rows(drifts, spacing=0.0):
    rows = []
    for drift in drifts:
        row = ideal_phases(500.0 + drift)
        row[2] += spacing
        rows.append(row)
    return np.array(rows)


def test_lock_check_passes_a_locked_ring():
    rows = lock_rows([3.0, 1.0, 0.0, 0.0])
    check = ringchar.lock_check(rows)
    assert check["locked"]
    assert check["period_s"] == pytest.approx(REF_PERIOD)
    assert check["drift_ps"] == pytest.approx(1.0)


def test_lock_check_fails_drift_period_and_spacing():
    drifting = lock_rows([0.0, 8.0, 16.0, 24.0])
    check = ringchar.lock_check(drifting)
    assert not check["locked"]
    assert check["drift_ps"] == pytest.approx(16.0)
    assert check["period_s"] == pytest.approx(REF_PERIOD + 8e-12)

    spread = lock_rows([0.0, 0.0, 0.0], spacing=20.0)
    check = ringchar.lock_check(spread)
    assert not check["locked"] and check["spacing_error_ps"] == pytest.approx(20.0)

    within = lock_rows([0.0, 0.0, 0.0], spacing=17.0)
    assert ringchar.lock_check(within)["locked"]

    wrapping = lock_rows([0.0, 0.0, 0.0])
    wrapping[:, 0] = [1999.6, 0.2, 0.4]
    check = ringchar.lock_check(wrapping)
    assert check["period_s"] == pytest.approx(REF_PERIOD + 0.4e-12)
    assert check["drift_ps"] == pytest.approx(0.8)

    with pytest.raises(RingError):
        ringchar.lock_check(within[:2])


def test_settling_from_a_step():
    start = ringchar.reference_edge(20) + ringchar.STEP_DELAY
    rows = lock_rows([-25.0, -10.0, -4.0, -1.5, 0.0])
    indices = [21, 22, 23, 24, 25]
    # the reading after edge 22 is the last one 5 ps or more away
    assert ringchar.settling(rows, indices, start) == pytest.approx(ringchar.reference_edge(23) - start)
    assert ringchar.settling(lock_rows([-1.0, 0.0, 0.0]), indices[:3], start) == pytest.approx(1.9e-9)
    with pytest.raises(RingError):
        ringchar.settling(lock_rows([-25.0, -10.0, 0.0]), indices[:3], start)


def test_step_shift_sign_in_both_orders():
    slower = ideal_phases(900.0)
    faster = ideal_phases(876.0)
    # the faster ring is on the higher code, whichever of the two was held first
    assert ringchar.step_shift(slower, faster, 20, 21) == pytest.approx(-24.0)
    assert ringchar.step_shift(faster, slower, 21, 20) == pytest.approx(-24.0)
    assert ringchar.step_shift(faster, slower, 20, 21) == pytest.approx(24.0)
    assert ringchar.step_shift(ideal_phases(1995.0), ideal_phases(5.0), 62, 63) == pytest.approx(10.0)
    assert ringchar.step_shift(ideal_phases(1995.0), ideal_phases(5.0), 63, 62) == pytest.approx(-10.0)
    with pytest.raises(ValueError):
        ringchar.step_shift(slower, faster, 20, 22)


def test_table_figures_of_a_known_table():
    inl, dnl, spacing = ringchar.table_figures(ideal_table())
    assert inl == pytest.approx(0.0, abs=1e-9)
    assert dnl == pytest.approx(0.0, abs=1e-9)
    assert spacing == pytest.approx(0.0, abs=1e-9)

    bumped = ideal_table(error=lambda code: 15.625 if code == 20 else 0.0)
    inl, dnl, spacing = ringchar.table_figures(bumped)
    assert inl == pytest.approx(0.5)
    assert dnl == pytest.approx(0.5)
    assert spacing == pytest.approx(0.0, abs=1e-9)

    bumped[33][5] = (bumped[33][5] + 9.0) % PERIOD_PS
    assert ringchar.table_figures(bumped)[2] == pytest.approx(9.0)
    with pytest.raises(ValueError):
        ringchar.table_figures(bumped[:63])


def test_table_runs_visit_every_code_by_one_code_steps():
    first, second = ringchar.table_runs(40)
    assert second[0] == (41, CODES - 1, ringchar.ACQUIRE_CYCLES)
    held = [code for frequency, code, _ in first[1:] + second[1:] if frequency == 40]
    assert sorted(set(held)) == list(range(CODES))
    for run in (first, second):
        codes = [code for _, code, _ in run]
        for before, after in zip(codes[1:], codes[2:]):
            assert after == (before + 1) % CODES
    assert ringchar.table_runs(63)[1][0][0] == 62


def test_settle_constant_of_a_known_decay():
    tau = 2.2e-9
    rows = lock_rows([-30.0 * np.exp(-k * REF_PERIOD / tau) for k in range(5)] + [0.0])
    assert ringchar.settle_constant(rows) == pytest.approx(tau, rel=0.02)
    faster = lock_rows([-30.0 * np.exp(-k * REF_PERIOD / 1.1e-9) for k in range(5)] + [0.0])
    assert ringchar.settle_constant(faster) == pytest.approx(1.1e-9, rel=0.02)
    with pytest.raises(RingError):
        ringchar.settle_constant(lock_rows([0.1, 0.0, 0.0]))
    with pytest.raises(RingError):
        ringchar.settle_constant(lock_rows([-1.0, -2.0, -4.0, 0.0]))


def test_spacing_error_against_an_offset_reference():
    period = REF_PERIOD / 1.01
    phases = np.array([(100.0 + k * period * 1e12 / PHASES) for k in range(PHASES)])
    assert ringchar.spacing_error(phases, period) == pytest.approx(0.0, abs=1e-9)
    assert ringchar.spacing_error(phases) == pytest.approx(7 * (PERIOD_PS - period * 1e12) / PHASES, rel=1e-6)


def test_half_spread():
    assert ringchar.half_spread([499e6, 501e6, 500e6]) == pytest.approx(0.002)
    assert ringchar.half_spread([501e6, 499e6]) == pytest.approx(0.002)
    with pytest.raises(ValueError):
        ringchar.half_spread([500e6])
    with pytest.raises(ValueError):
        ringchar.half_spread([500e6, np.nan])


def test_start_condition_is_a_small_snapshot():
    line = ringchar.start_condition({"vdd": 1.2}, amplitude=0.03)
    values = dict(item.split("=") for item in line.split()[1:])
    assert float(values["v(xclock.o0p)"]) - float(values["v(xclock.o0n)"]) == pytest.approx(0.03)
    assert float(values["v(xclock.o2p)"]) == float(values["v(xclock.o2n)"]) == pytest.approx(0.97)
    assert float(values["v(xclock.o3p)"]) < float(values["v(xclock.o3n)"])
