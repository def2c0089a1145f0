import numpy as np
import pytest

from channel import sources
from surotor import freqpick, ringchar, rotator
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


def b_source_points(line):
    """(times, values) of a B source line `bNAME node 0 v = pwl(time, t, v, ...)`."""
    text = line.split(" ", 3)[3]
    assert text.startswith("v = pwl(time, ") and text.endswith(")")
    values = [float(value) for value in text[len("v = pwl(time, "):-1].split(", ")]
    return np.array(values[0::2]), np.array(values[1::2])


def test_bit_change_ramps_after_its_time():
    line = ringchar.bit_source(ENV, "vband1", "band1", [(0.0, 0), (10e-9, 1), (20e-9, 0)])
    assert line.startswith("bband1 band1 0 v = pwl(time, ")
    times, values = b_source_points(line)
    # the last level is held for a second past the last corner
    assert times.tolist() == pytest.approx([0.0, 10e-9, 10.05e-9, 20e-9, 20.05e-9, 1.00000002005], abs=1e-16)
    assert values.tolist() == [0.0, 0.0, 1.2, 1.2, 0.0, 0.0]


def test_bit_changes_out_of_order_fail():
    with pytest.raises(ValueError):
        ringchar.bit_source(ENV, "vband1", "band1", [(0.0, 0), (20e-9, 1), (10e-9, 0)])
    with pytest.raises(ValueError):
        ringchar.bit_source(ENV, "vband1", "band1", [(0.0, 0), (0.0, 1)])


def test_control_lines_follow_both_codes():
    lines = ringchar.control_lines(ENV, [(0.0, 37, None), (10e-9, 38, 5)])
    by_node = {line.split()[1]: line for line in lines}

    def level_after(node, time):
        line = by_node[node]
        if line.startswith("v"):
            return float(line.split()[-1])
        times, values = b_source_points(line)
        return float(np.interp(time, times, values))

    # 37 = band 2, fine 5; 38 = band 2, fine 6
    for node, before, after in (("band1", 1.2, 1.2), ("band0", 0.0, 0.0), ("fine0", 1.2, 0.0), ("fine1", 0.0, 1.2),
                                ("fine2", 1.2, 1.2), ("fine3", 0.0, 0.0)):
        assert level_after(node, 9.99e-9) == before and level_after(node, 10.05e-9) == after, node
    assert by_node["band1"].startswith("vband1 ") and by_node["fine0"].startswith("bfine0 ")
    for index, bit in enumerate(rotator.inj_bits(5)):
        assert level_after(f"inj{index}", 9.99e-9) == 0.0
        assert level_after(f"inj{index}", 10.05e-9) == (1.2 if bit else 0.0), index
        assert by_node[f"inj{index}"].startswith("binj" if bit else "vinj")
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


def window_rows(drift):
    """Readings over the lock window, drift(k) ps added to every clock at reading k."""
    return lock_rows([drift(k) for k in range(ringchar.LOCK_WINDOW + 1)])


def test_lock_check_passes_a_locked_ring():
    check = ringchar.lock_check(window_rows(lambda k: 0.0))
    assert check["locked"]
    assert check["period_s"] == pytest.approx(REF_PERIOD)
    assert check["drift_ps"] == pytest.approx(0.0, abs=1e-9)

    # a settling tail of 0.8 ps over the window, in both directions
    for sign in (1.0, -1.0):
        check = ringchar.lock_check(window_rows(lambda k: sign * 0.8 * np.exp(-k / 6)))
        assert check["locked"]
        assert check["drift_ps"] == pytest.approx(0.8 * (1 - np.exp(-20 / 6)), rel=1e-6)


def test_lock_check_fails_a_slipping_ring():
    # 1 ps a cycle passed the old check of three readings and 5 ps
    slipping = window_rows(lambda k: 1.0 * k)
    check = ringchar.lock_check(slipping)
    assert not check["locked"]
    assert check["drift_ps"] == pytest.approx(20.0)
    assert check["period_s"] == pytest.approx(REF_PERIOD + 1e-12)
    check = ringchar.lock_check(window_rows(lambda k: -1.0 * k))
    assert not check["locked"] and check["period_s"] == pytest.approx(REF_PERIOD - 1e-12)

    # 0.06 ps a cycle, 1.2 ps over the window, fails and half of it passes
    assert not ringchar.lock_check(window_rows(lambda k: 0.06 * k))["locked"]
    assert ringchar.lock_check(window_rows(lambda k: 0.03 * k))["locked"]

    # only the last LOCK_WINDOW cycles count
    rows = np.concatenate([lock_rows([-30.0, -10.0]), window_rows(lambda k: 0.0)])
    assert ringchar.lock_check(rows)["locked"]


def test_lock_check_fails_spacing_and_wraps():
    spread = lock_rows([0.0] * (ringchar.LOCK_WINDOW + 1), spacing=20.0)
    check = ringchar.lock_check(spread)
    assert not check["locked"] and check["spacing_error_ps"] == pytest.approx(20.0)
    within = lock_rows([0.0] * (ringchar.LOCK_WINDOW + 1), spacing=17.0)
    assert ringchar.lock_check(within)["locked"]

    wrapping = window_rows(lambda k: 0.0)
    wrapping[:, 0] = (1999.6 + 0.02 * np.arange(ringchar.LOCK_WINDOW + 1)) % PERIOD_PS
    check = ringchar.lock_check(wrapping)
    assert check["period_s"] == pytest.approx(REF_PERIOD + 0.02e-12)
    assert check["drift_ps"] == pytest.approx(0.4)


def test_lock_check_refuses_garbled_readings():
    rows = window_rows(lambda k: 0.0)
    with pytest.raises(RingError):
        ringchar.lock_check(rows[:-1])
    with pytest.raises(RingError):
        ringchar.lock_check(rows[:, :-1])
    rows[5, 3] = np.nan
    with pytest.raises(RingError):
        ringchar.lock_check(rows)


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


def test_slower_ring_locks_later():
    # one code up runs 1.2 % faster and moves every clock 24 ps earlier
    assert ringchar.step_shift(ideal_phases(900.0), ideal_phases(876.0), 20, 21) == pytest.approx(-24.0)
    assert ringchar.shift_per_percent(-24.0, 500.0e6, 506.0e6) == pytest.approx(20.0)
    assert ringchar.shift_per_percent(-12.0, 500.0e6, 506.0e6) == pytest.approx(10.0)
    assert ringchar.shift_per_percent(-24.0, 500.0e6, 503.0e6) == pytest.approx(40.0)
    with pytest.raises(ValueError):
        ringchar.shift_per_percent(-24.0, 506.0e6, 500.0e6)
    with pytest.raises(ValueError):
        ringchar.shift_per_percent(-24.0, 0.0, 500.0e6)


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


def test_table_run_visits_every_code_by_one_code_steps():
    segments = ringchar.table_run(40)
    lead = ringchar.LEAD_IN
    assert segments[0] == (40, CODES - 1 - lead, ringchar.ACQUIRE_CYCLES)
    assert segments[-1] == (41, CODES - 1, ringchar.LONG_CYCLES)
    assert all(frequency == 40 for frequency, _, _ in segments[:-1])
    codes = [code for _, code, _ in segments[:-1]]
    assert codes == list(range(CODES - 1 - lead, CODES)) + list(range(CODES))
    main = segments[lead + 1:-1]
    held = {code: cycles for _, code, cycles in main if cycles != ringchar.DWELL_CYCLES}
    assert held == {0: ringchar.LOCK_HELD, 4: ringchar.LOCK_HELD, CODES - 1: ringchar.LONG_CYCLES}
    assert ringchar.LOCK_HELD >= ringchar.LONG_CYCLES + ringchar.LOCK_WINDOW
    assert ringchar.table_run(63)[-1][0] == 62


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


TAU = 3.6e-9
GAIN = 1.25


def synthetic_run(segments, finals, constant=TAU, gain=GAIN):
    """locked_run's result for clocks that approach finals[(frequency, code)] in first order after each step.

    A step's amplitude is gain times the distance that each clock has to go at the step.
    """
    starts, readings, total = [0.0], [], 0
    for index, (_, _, cycles) in enumerate(segments):
        first = max(total + 1, total + cycles - ringchar.LOCK_WINDOW - 1) if index == 0 else total + 1
        readings.append(list(range(first, total + cycles)))
        total += cycles
        starts.append(ringchar.reference_edge(total) + ringchar.STEP_DELAY)
    models = []
    final = np.asarray(finals[segments[0][:2]], dtype=float)
    models.append((final, np.zeros(PHASES), 0.0))
    for index in range(1, len(segments)):
        previous, amplitude, step = models[-1]
        before = previous + amplitude * np.exp(-(starts[index] - step) / constant)
        final = before + ringchar.wrapped(np.asarray(finals[segments[index][:2]], dtype=float) - before)
        models.append((final, gain * (before - final), starts[index]))

    edges = [[] for _ in range(PHASES)]
    for edge in range(total):
        instant = ringchar.reference_edge(edge)
        for clock in range(PHASES):
            for index in range(len(segments)):
                if starts[index + 1] <= instant:
                    continue
                final, amplitude, step = models[index]
                phase = 0.0
                for _ in range(6):
                    phase = (final[clock] + amplitude[clock] * np.exp(-(instant + phase * 1e-12 - step) / constant)) % PERIOD_PS
                crossing = instant + phase * 1e-12
                if crossing < starts[index + 1] or index == len(segments) - 1:
                    edges[clock].append(crossing)
                    break
    crossings = []
    for times in edges:
        times = np.sort(np.asarray(times))
        keep = np.concatenate([[True], np.diff(times) > 1e-9])
        crossings.append(times[keep])
    return {"edges": crossings, "starts": starts, "readings": readings, "period": REF_PERIOD}


def synthetic_table(step_error=lambda code: 0.0):
    """Final phases of every code with a spacing of an eighth and an uneven step."""
    return [list((ideal_phases(900.0) - code * LSB_PS + step_error(code)) % PERIOD_PS) for code in range(CODES)]


def staircase_readings(table, frequency=40, cycles=ringchar.STAIRCASE_CYCLES, turns=3):
    """Each code's reading at the third edge after its step in a staircase that wraps, from the last turn."""
    segments = [(frequency, 0, ringchar.ACQUIRE_CYCLES)]
    segments += [(frequency, code, cycles) for _ in range(turns) for code in list(range(1, CODES)) + [0]]
    run = synthetic_run(segments, {(frequency, code): table[code] for code in range(CODES)})
    found = {}
    for index in range(len(segments) - CODES, len(segments)):
        found[segments[index][1]] = ringchar.segment(run, index)[0][2]
    return np.array([found[code] for code in range(CODES)])


def test_approach_constant_of_known_decays():
    delays = np.array([[1.9e-9 + 2e-9 * row + clock * 250e-12 for clock in range(PHASES)] for row in range(7)])
    finals = ideal_phases(300.0)
    steps = [(finals + 40.0 * np.exp(-delays / TAU), delays), (finals - 25.0 * np.exp(-delays / TAU), delays)]
    assert ringchar.approach_constant(steps) == pytest.approx(TAU, rel=1e-3)
    halved = [(finals + 40.0 * np.exp(-delays / (TAU / 2)), delays)]
    assert ringchar.approach_constant(halved) == pytest.approx(TAU / 2, rel=1e-3)


def test_approach_constant_refuses_garbled_or_growing_steps():
    delays = np.array([[1.9e-9 + 2e-9 * row] * PHASES for row in range(7)])
    settled = ideal_phases() + 30.0 * np.exp(-delays / TAU)
    with pytest.raises(RingError):
        ringchar.approach_constant([])
    with pytest.raises(RingError):
        ringchar.approach_constant([(settled[:2], delays[:2])])
    garbled = settled.copy()
    garbled[3, 2] = np.nan
    with pytest.raises(RingError):
        ringchar.approach_constant([(garbled, delays)])
    with pytest.raises(RingError):
        ringchar.approach_constant([(settled, -delays)])
    with pytest.raises(RingError):
        ringchar.approach_constant([(ideal_phases() + 0.01 * np.exp(delays / 1e-9), delays)])


def test_step_fit_recovers_final_and_amplitude_across_the_wrap():
    delays = np.array([[1.9e-9 + clock * 200e-12 for clock in range(PHASES)],
                       [3.9e-9 + clock * 200e-12 for clock in range(PHASES)]])
    finals = ideal_phases(1995.0)
    amplitudes = np.linspace(-45.0, 50.0, PHASES)
    phases = (finals + amplitudes * np.exp(-delays / TAU)) % PERIOD_PS
    final, amplitude = ringchar.step_fit(phases, delays, TAU)
    assert ringchar.wrapped(final - finals) == pytest.approx(np.zeros(PHASES), abs=1e-6)
    assert amplitude == pytest.approx(amplitudes, rel=1e-6)
    # a constant twice too long puts the final phase well off
    assert np.max(np.abs(ringchar.wrapped(ringchar.step_fit(phases, delays, 2 * TAU)[0] - finals))) > 5.0
    with pytest.raises(RingError):
        ringchar.step_fit(phases, delays[::-1], TAU)
    with pytest.raises(RingError):
        ringchar.step_fit(phases[:, :7], delays[:, :7], TAU)


def test_staircase_amplitudes_of_an_even_staircase():
    step, hold_run, hold = 31.25, 3 * REF_PERIOD, 4 * REF_PERIOD
    measured = GAIN * step / (1 - GAIN * np.exp(-hold_run / TAU))
    wanted = GAIN * step / (1 - GAIN * np.exp(-hold / TAU))
    amplitudes = np.full((CODES, PHASES), measured)
    carried = amplitudes * np.exp(-hold_run / TAU)
    found = ringchar.staircase_amplitudes(amplitudes, carried, TAU, GAIN, hold)
    assert found == pytest.approx(np.full((CODES, PHASES), wanted), rel=1e-6)
    assert ringchar.staircase_amplitudes(amplitudes, carried, TAU / 2, GAIN, hold)[0, 0] != pytest.approx(wanted, rel=0.05)
    with pytest.raises(RingError):
        ringchar.staircase_amplitudes(amplitudes[:63], carried[:63], TAU, GAIN)


def test_first_crossing_takes_the_earliest_after_the_edge():
    delay = 5.9e-9
    phase = ringchar.first_crossing(np.array([500.0]), np.array([100.0]), delay, TAU)[0]
    assert phase == pytest.approx(500.0 + 100.0 * np.exp(-(delay + phase * 1e-12) / TAU), abs=1e-6)
    assert phase == pytest.approx(516.82, abs=0.01)
    # still behind the edge at first, so it crosses just after it
    assert ringchar.first_crossing(np.array([1999.0]), np.array([10.0]), delay, TAU)[0] == pytest.approx(0.94, abs=0.01)
    # just ahead of the edge, so its first crossing is nearly a period later
    assert ringchar.first_crossing(np.array([1990.0]), np.array([-5.0]), delay, TAU)[0] == pytest.approx(1989.44, abs=0.01)


def test_staircase_table_matches_a_staircase_of_four_cycles():
    table = synthetic_table(lambda code: 6.0 * np.sin(code / 5.0) + (4.0 if code % 8 == 3 else 0.0))
    segments = ringchar.table_run(40)
    finals = {(40, code): table[code] for code in range(CODES)}
    finals[(41, CODES - 1)] = list((np.array(table[CODES - 1]) - 37.0) % PERIOD_PS)
    run = synthetic_run(segments, finals)
    readings, starts = {}, {}
    for index in range(ringchar.LEAD_IN + 1, len(segments) - 1):
        phases, times, _, start = ringchar.segment(run, index)
        readings[segments[index][1]] = (phases[:2], times[:2] - start)
        starts[segments[index][1]] = start
    phases, times, _, start = ringchar.segment(run, ringchar.LEAD_IN)
    lead = ((phases[:2], times[:2] - start), start)
    found, gain = ringchar.staircase_table(readings, starts, TAU, lead)
    assert gain == pytest.approx(GAIN, rel=1e-3)
    expected = staircase_readings(table)
    assert np.max(np.abs(ringchar.wrapped(found - expected))) < 0.05
    # taken as entered from a settled code 63, code 0 reads too early
    unled, _ = ringchar.staircase_table(readings, starts, TAU)
    assert np.max(np.abs(ringchar.wrapped(unled[0] - expected[0]))) > 0.5
    # the staircase reads a few ps short of the final phases
    assert 1.0 < np.median(ringchar.wrapped(found - np.array(table))) < 8.0

    result = ringchar.table_from_run(run, segments, 40)
    assert np.max(np.abs(ringchar.wrapped(np.array(result["phases"]) - expected))) < 0.05
    assert result["approach_constant_s"] == pytest.approx(TAU, rel=1e-3)
    assert all(check["locked"] for check in result["checks"].values())
    assert result["step_shift_ps"] == pytest.approx(-37.0, abs=0.5)

    with pytest.raises(RingError):
        ringchar.staircase_table({code: readings[code] for code in range(CODES - 1)}, starts, TAU)


def test_step_gain_in_both_directions():
    distances = np.array([31.0, -28.0, 33.0, 2.0, -35.0])
    amplitudes = 1.3 * distances
    amplitudes[3] = -50.0
    assert ringchar.step_gain(amplitudes, distances) == pytest.approx(1.3)
    assert ringchar.step_gain(amplitudes[::-1], distances[::-1]) == pytest.approx(1.3)
    with pytest.raises(RingError):
        ringchar.step_gain(amplitudes[:2], distances[:2])
    with pytest.raises(RingError):
        ringchar.step_gain(-amplitudes, distances)
    with pytest.raises(RingError):
        ringchar.step_gain(amplitudes, distances[:4])


def test_table_pick_is_the_pick_on_the_table():
    frequencies = [400e6 * 1.008 ** code for code in range(CODES)]
    code, counts = ringchar.table_pick(frequencies)
    best = min(range(CODES), key=lambda other: abs(frequencies[other] - 500e6))
    assert code == best
    assert counts[code] == pytest.approx(512 * frequencies[code] / 500e6)
    with pytest.raises(ValueError):
        ringchar.table_pick(frequencies[:63])


def test_reference_is_a_b_source_with_the_clock_corners():
    lines = ringchar.reference_lines(10e-9)
    assert [line.split()[0] for line in lines] == ["brefp", "brefn", "rrefp", "rrefn"]
    assert lines[2:] == ["rrefp refsp refp 50", "rrefn refsn refn 50"]
    positive = lines[0].split(" ", 3)[3]
    assert positive.startswith("v = pwl(time, ")
    pairs = [float(value) for value in positive[len("v = pwl(time, "):-1].split(", ")]
    times, values = np.array(pairs[0::2]), np.array(pairs[1::2])
    expected_times, expected_positive, expected_negative = sources.clock_waveform(6, delay=ringchar.REF_START,
                                                                                  frequency=1 / REF_PERIOD)
    # the B source holds its last level for a second past the waveform
    assert times[:-1] == pytest.approx(expected_times, abs=1e-15)
    assert values[:-1] == pytest.approx(expected_positive)
    assert values[-1] == values[-2]
    # p rises through the common mode at the reference start, n falls
    assert np.interp(ringchar.REF_START - 10e-12, times, values) < sources.COMMON_MODE
    assert np.interp(ringchar.REF_START + 10e-12, times, values) > sources.COMMON_MODE
    negative = [float(value) for value in lines[1].split(" ", 3)[3][len("v = pwl(time, "):-1].split(", ")][1::2]
    assert negative[:-1] == pytest.approx(expected_negative)


def test_held_reference_sits_at_the_common_mode():
    lines = ringchar.reference_lines(10e-9, running=False)
    assert lines[:2] == [f"brefp refsp 0 v = {sources.COMMON_MODE}", f"brefn refsn 0 v = {sources.COMMON_MODE}"]


def true_ring(code):
    return 440e6 * 1.0095 ** code


def counted_ring(monkeypatch, table):
    simulated = []

    def counting(env, name, codes, reference=True, window=ringchar.COUNT_WINDOW, delay=ringchar.REF_START, klu=False):
        assert reference and klu and len(codes) == 1
        simulated.append(codes[0])
        return {codes[0]: table(codes[0])}

    monkeypatch.setattr(ringchar, "free_frequencies", counting)
    return ringchar.Counter(ENV, klu=True), simulated


@pytest.mark.parametrize("error", [0.002, -0.002])
def test_predicted_pick_simulates_only_near_the_decisions(monkeypatch, error):
    counter, simulated = counted_ring(monkeypatch, true_ring)
    predicted = [true_ring(code) * (1 + error) for code in range(CODES)]
    code, counts, kept = ringchar.predicted_pick(counter, predicted, margin=512 * 0.003)
    expected, truth = freqpick.pick(lambda other: freqpick.count_of(true_ring(other)))
    assert code == expected
    assert counts[code] == pytest.approx(truth[code])
    assert sorted(simulated) == sorted(set(simulated))
    assert code in simulated and len(simulated) < len(truth)
    assert sorted(kept) == sorted(set(counts) - set(simulated))
    for other in kept:
        assert abs(counts[other] - 512) > 512 * 0.003


def test_predicted_pick_follows_the_counts_where_the_prediction_is_wrong(monkeypatch):
    # codes 13 and 14 count 509.5 and 514.3, and a prediction 0.1 % high takes 13 for the nearer
    counter, simulated = counted_ring(monkeypatch, true_ring)
    predicted = [true_ring(code) * 1.001 for code in range(CODES)]
    assert freqpick.pick(lambda code: freqpick.count_of(predicted[code]))[0] == 13
    assert freqpick.pick(lambda code: freqpick.count_of(true_ring(code)))[0] == 14
    code, counts, _ = ringchar.predicted_pick(counter, predicted, margin=512 * 0.002)
    assert code == 14 and set(simulated) >= {13, 14}
    # with no margin every decision rests on the prediction, and only the picked code is counted
    counter, simulated = counted_ring(monkeypatch, true_ring)
    code, _, kept = ringchar.predicted_pick(counter, predicted, margin=0.0)
    assert code == 13 and simulated == [13]


def test_predicted_pick_with_an_unbounded_margin_counts_every_code(monkeypatch):
    counter, simulated = counted_ring(monkeypatch, true_ring)
    predicted = [true_ring(code) for code in range(CODES)]
    code, counts, kept = ringchar.predicted_pick(counter, predicted, margin=float("inf"))
    assert kept == [] and sorted(simulated) == sorted(counts)
    with pytest.raises(ValueError):
        ringchar.predicted_pick(counter, predicted[:63])


def test_interpolated_is_linear_in_period():
    frequencies = {10: 1 / 2.0e-9, 20: 1 / 1.8e-9}
    assert ringchar.interpolated(frequencies, 15) == pytest.approx(1 / 1.9e-9, rel=1e-12)
    assert ringchar.interpolated(frequencies, 12) == pytest.approx(1 / 1.96e-9, rel=1e-12)
    assert ringchar.interpolated(frequencies, 20) == frequencies[20]
    assert ringchar.interpolated(frequencies, 9) is None
    assert ringchar.interpolated(frequencies, 21) is None


def test_interpolated_refuses_garbled_frequencies():
    with pytest.raises(ValueError):
        ringchar.interpolated({10: 5e8, 20: -1.0}, 15)
    with pytest.raises(ValueError):
        ringchar.interpolated({10: 5e8, 20: float("nan")}, 15)
    with pytest.raises(ValueError):
        ringchar.interpolated({10: 5e8, 64: 6e8}, 15)


def test_search_end_before_the_last_comparison():
    counts = {code: freqpick.count_of(true_ring(code)) for code in range(CODES)}
    taken = freqpick.pick(lambda code: counts[code])[1]
    # code 14 counts 514.3 and 13 counts 509.5, so the search stops at 13 and the pick steps up
    assert ringchar.search_end(taken) == 13
    assert freqpick.pick(lambda code: counts[code])[0] == 14
    with pytest.raises(ValueError):
        ringchar.search_end({32: 500.0})


def test_turning_codes_of_trials_near_512():
    counts = {32: 530.0, 16: 490.0, 24: 513.5, 20: 509.0, 22: 511.0, 23: 515.0}
    assert ringchar.turning_codes(counts, set(), 2.0) == {24, 22, 23}
    # a margin half as wide leaves 513.5 and 509 decided
    assert ringchar.turning_codes(counts, set(), 1.0) == set()
    # counted codes are exact, and a count exactly at 512 stays at or below it
    assert ringchar.turning_codes(counts, {22, 24}, 2.0) == set()
    assert ringchar.turning_codes({**counts, 23: 514.0}, {22, 24}, 2.0) == {23}
    assert ringchar.turning_codes({**counts, 22: 510.5}, {24, 23}, 2.0) == {22}
    assert ringchar.turning_codes({**counts, 22: 512.0, 23: 520.0}, {22, 23, 24}, 0.0) == set()


def test_turning_codes_last_comparison_in_both_orders():
    # 509 and 515 lie 3 counts either side, so a margin of 1 can swap them either way
    counts = {32: 530.0, 16: 490.0, 24: 520.0, 20: 509.0, 22: 517.0, 21: 515.0}
    assert ringchar.turning_codes(counts, set(), 1.0) == {20, 21}
    assert ringchar.turning_codes(counts, {20}, 1.0) == {21}
    assert ringchar.turning_codes(counts, {21}, 1.0) == {20}
    # 508 against 513.5, and 509.5 against 517: clearly one way and clearly the other
    assert ringchar.turning_codes({**counts, 20: 508.0, 21: 513.5}, set(), 1.0) == set()
    assert ringchar.turning_codes({**counts, 20: 509.5, 21: 517.0}, set(), 1.0) == set()
    # twice the margin turns both
    assert ringchar.turning_codes({**counts, 20: 508.0, 21: 513.5}, set(), 2.0) == {20, 21}


def test_turning_codes_after_a_step_up_in_both_orders():
    counts = {code: freqpick.count_of(true_ring(code)) for code in range(CODES)}
    taken = freqpick.pick(lambda code: counts[code])[1]
    # 13 and 14 lie 2.5 and 2.3 from 512, so both turn the last comparison when neither is exact
    assert ringchar.turning_codes(taken, set(), 1.0) == {13, 14}
    assert ringchar.turning_codes(taken, {14}, 1.0) == {13}
    assert ringchar.turning_codes(taken, {13}, 1.0) == {14}
    assert ringchar.turning_codes(taken, {13, 14}, 1.0) == set()
    # trial 12 counts 504.7, so it turns with a margin of 8 but not of 7
    assert 12 in taken
    assert ringchar.turning_codes(taken, {13, 14}, 8.0) == {12}
    assert ringchar.turning_codes(taken, {13, 14}, 7.0) == set()
    swapped = {**taken, 13: 510.0, 14: 516.0}
    assert ringchar.turning_codes(swapped, set(), 0.5) == set()
    with pytest.raises(ValueError):
        ringchar.turning_codes(taken, set(), -1.0)


def bent_ring(code):
    """A ring whose period is quadratic in the bank units, 0.1 % off a straight line at mid-range."""
    units = CODES - 1 - code
    return 1 / (1.6e-9 + 17.3e-12 * units + 3.4e-14 * units ** 2)


@pytest.mark.parametrize("offset", [0.88, 1.0, 1.2, 1.35, 1.6])
def test_bracketed_pick_is_the_pick_with_fewer_counts(monkeypatch, offset):
    def ring(code):
        return bent_ring(code) * offset * 0.8

    counter, simulated = counted_ring(monkeypatch, ring)
    code, counts, kept = ringchar.bracketed_pick(counter)
    expected, truth = freqpick.pick(lambda other: freqpick.count_of(ring(other)))
    assert code == expected
    assert counts[code] == pytest.approx(truth[code])
    assert sorted(simulated) == sorted(set(simulated)) and code in simulated
    assert len(simulated) < len(truth)
    assert sorted(kept) == sorted(set(counts) - set(simulated))
    for other in kept:
        assert counts[other] == pytest.approx(truth[other], rel=0.002)


def test_bracketed_pick_counts_near_the_decisions(monkeypatch):
    # the same ring as the search-end test: 13 and 14 both near 512 and interpolated from 0 and 16
    counter, simulated = counted_ring(monkeypatch, true_ring)
    code, counts, kept = ringchar.bracketed_pick(counter)
    assert code == 14
    assert {13, 14} <= set(simulated) and set(simulated) <= {32, 16, 0, 13, 14, 12, 15}
    assert 8 in kept and counts[8] == pytest.approx(freqpick.count_of(true_ring(8)), rel=0.003)


def test_bracketed_pick_counts_every_trial_where_the_counts_fall(monkeypatch):
    def ring(code):
        return true_ring(code) * (1.2 if code == 16 else 1.0)

    counter, simulated = counted_ring(monkeypatch, ring)
    code, counts, kept = ringchar.bracketed_pick(counter)
    assert kept == [] and set(counts) <= set(simulated)
    assert code == freqpick.pick(lambda other: freqpick.count_of(ring(other)))[0]


def test_bracketed_pick_refuses_anchors_short_of_the_ends(monkeypatch):
    counter, _ = counted_ring(monkeypatch, true_ring)
    with pytest.raises(ValueError):
        ringchar.bracketed_pick(counter, anchors=(0, 32, 62))
    with pytest.raises(ValueError):
        ringchar.bracketed_pick(counter, margin=-1.0)


def test_bracketed_pick_refuses_a_garbled_count(monkeypatch):
    counter, _ = counted_ring(monkeypatch, lambda code: float("nan") if code == 16 else true_ring(code))
    with pytest.raises(ValueError):
        ringchar.bracketed_pick(counter)


def phased_ring(monkeypatch, pulls, table=true_ring):
    """Counter of a ring whose count at start phase k is table(code) times 1 + pulls[k], with the runs it made."""
    simulated = []

    def counting(env, name, codes, reference=True, window=ringchar.COUNT_WINDOW, delay=ringchar.REF_START, klu=False):
        assert reference and len(codes) == 1
        phase = round((delay - ringchar.REF_START) / REF_PERIOD * 3)
        simulated.append((phase, codes[0]))
        return {codes[0]: table(codes[0]) * (1 + pulls[phase])}

    monkeypatch.setattr(ringchar, "free_frequencies", counting)
    return ringchar.Counter(ENV, klu=True), simulated


def test_around_stays_inside_the_range():
    assert ringchar.around(14) == [13, 14, 15]
    assert ringchar.around(0) == [0, 1]
    assert ringchar.around(CODES - 1) == [CODES - 2, CODES - 1]
    with pytest.raises(ValueError):
        ringchar.around(CODES)


def slower_ring(code):
    return true_ring(code) * 0.9975


@pytest.mark.parametrize("pulls, worst", [((0.0, 0.0008, -0.0005), 1), ((0.0, -0.0005, 0.0008), 2)])
def test_phase_picks_take_the_worst_phase(monkeypatch, pulls, worst):
    # codes 13 and 14 count 508.2 and 513.0 at phase 0
    counter, simulated = phased_ring(monkeypatch, pulls, slower_ring)
    code, _ = freqpick.pick(counter)
    assert code == 14
    picks, frequencies = ringchar.phase_picks(counter, counter, code)
    assert [picked for picked, _ in picks] == [14] * 3
    # only the picked code and its neighbours are counted at the later phases
    assert sorted(other for phase, other in simulated if phase) == [13, 13, 14, 14, 15, 15]
    expected = [abs(freqpick.residual_pct(freqpick.count_of(slower_ring(14) * (1 + pull)))) for pull in pulls]
    for (_, count), residual in zip(picks, expected):
        assert abs(freqpick.residual_pct(count)) == pytest.approx(residual)
    value, phase = ringchar.worst_residual(picks)
    assert phase == worst and value == pytest.approx(max(expected))
    assert frequencies[worst][14] == pytest.approx(slower_ring(14) * (1 + pulls[worst]))


def test_phase_picks_find_a_pick_that_differs(monkeypatch):
    # codes 13 and 14 count 509.5 and 514.3 at phase 0, and 0.1 % faster at phase 2 takes 13
    counter, _ = phased_ring(monkeypatch, (0.0, 0.0, 0.001))
    code, _ = freqpick.pick(counter)
    picks, _ = ringchar.phase_picks(counter, counter, code)
    assert [picked for picked, _ in picks] == [14, 14, 13]
    assert picks[2][1] == pytest.approx(freqpick.count_of(true_ring(13) * 1.001))


def test_phase_picks_count_a_code_beside_the_counted_ones(monkeypatch):
    # a ring 2.5 % slower at phase 1 picks two codes up, beyond the neighbours counted there
    counter, simulated = phased_ring(monkeypatch, (0.0, -0.025, 0.0))
    code, _ = freqpick.pick(counter)
    picks, frequencies = ringchar.phase_picks(counter, counter, code)
    truth, _ = freqpick.pick(lambda other: freqpick.count_of(true_ring(other) * 0.975))
    assert truth >= code + 2
    assert picks[1][0] == truth and truth in frequencies[1]
    assert sorted(set(simulated)) == sorted(simulated)


def test_phase_picks_refuse_garbled_counts(monkeypatch):
    counter, _ = phased_ring(monkeypatch, (0.0, float("nan"), 0.0))
    with pytest.raises(ValueError):
        ringchar.phase_picks(counter, counter, 14)
    counter, _ = phased_ring(monkeypatch, (0.0, 0.0, 0.0))
    with pytest.raises(ValueError):
        ringchar.phase_frequencies(counter, [14], shares=(1 / 3, 2 / 3))
    with pytest.raises(ValueError):
        ringchar.worst_residual([])
