import numpy as np
import pytest

from model import stateye


def test_q_function_tail():
    assert stateye.q_function(0.0) == pytest.approx(0.5)
    assert stateye.q_function(7.034) == pytest.approx(1.0e-12, rel=0.01)
    assert stateye.fast_q(np.array([7.034]))[0] == pytest.approx(1.0e-12, rel=0.02)
    assert stateye.fast_q(np.array([-3.0]))[0] == pytest.approx(1 - stateye.q_function(3.0), rel=1e-4)


def pulse_table(cursors, step=10.0):
    """A table whose samples one UI apart from phase 0 are the given cursors, zero elsewhere."""
    per_bit = int(stateye.UI_PS / step)
    table = np.zeros(per_bit * (len(cursors) + 1))
    table[::per_bit][:len(cursors)] = cursors
    return table


def test_crosstalk_of_one_cursor_is_two_equal_points():
    values, weights = stateye.crosstalk_pmf([pulse_table([10.0])], 10.0, 0.0, 0.0)
    assert list(values) == [-10.0, 10.0]
    assert list(weights) == [0.5, 0.5]


def test_crosstalk_adds_cursors_of_both_aggressors_in_either_order():
    for tables in ([pulse_table([10.0]), pulse_table([5.0])], [pulse_table([5.0]), pulse_table([10.0])]):
        values, weights = stateye.crosstalk_pmf(tables, 10.0, 0.0, 0.0)
        assert list(values) == [-15.0, -5.0, 5.0, 15.0]
        assert np.allclose(weights, 0.25)


def test_crosstalk_follows_the_phase():
    table = pulse_table([0.0, 10.0])
    values, _ = stateye.crosstalk_pmf([table], 10.0, 0.0, 250.0)
    assert list(values) == [0.0]


def bathtub(left, right, offsets):
    """Rates that fall as a gaussian tail away from each edge, crossing 1e-12 at left and right."""
    z = 7.034
    sigma = 5.0
    return (stateye.q_function(z + (offsets - left) / sigma) + stateye.q_function(z + (right - offsets) / sigma))


def test_eye_width_between_crossings():
    offsets = np.arange(-250.0, 251.0, 5.0)
    assert stateye.eye_width(offsets, bathtub(-100.0, 120.0, offsets)) == pytest.approx(220.0, abs=1.0)
    assert stateye.eye_width(offsets, bathtub(-120.0, 100.0, offsets)) == pytest.approx(220.0, abs=1.0)


def test_eye_width_closed_and_garbled():
    offsets = np.arange(-250.0, 251.0, 5.0)
    assert stateye.eye_width(offsets, np.full(offsets.size, 1e-6)) == 0.0
    with pytest.raises(stateye.EyeError):
        stateye.eye_width(offsets, np.zeros(offsets.size))
    with pytest.raises(stateye.EyeError):
        stateye.eye_width(offsets[:-1], bathtub(-100.0, 100.0, offsets))


def test_tolerance_stops_at_first_miss():
    amplitudes = [0.1, 0.2, 0.3, 0.4]
    assert stateye.tolerance(amplitudes, [0, 1e-15, 1e-9, 0]) == (0.2, False)
    assert stateye.tolerance(amplitudes, [0, 1e-13, 1e-13, 1e-13]) == (0.4, True)
    assert stateye.tolerance(amplitudes, [1e-3, 0, 0, 0]) == (0.0, False)
    with pytest.raises(stateye.EyeError):
        stateye.tolerance([0.2, 0.1], [0, 0])
    with pytest.raises(stateye.EyeError):
        stateye.tolerance(amplitudes, [0, 0])


def test_dither_weights_time_at_each_code():
    codes = np.array([[0.0, 10], [100.0, 11], [200.0, 12], [300.0, 11]])
    found = stateye.dither_pmf(codes, 0.0, 400.0)
    assert found == pytest.approx({-1: 0.25, 0: 0.5, 1: 0.25})


def test_dither_counts_the_wrap_as_one_step():
    codes = np.array([[0.0, 63], [100.0, 0], [200.0, 1], [300.0, 0]])
    found = stateye.dither_pmf(codes, 0.0, 400.0)
    assert found == pytest.approx({-1: 0.25, 0: 0.5, 1: 0.25})


def test_dither_refuses_an_empty_window():
    with pytest.raises(stateye.EyeError):
        stateye.dither_pmf(np.zeros((0, 2)), 0.0, 1.0)
    with pytest.raises(stateye.EyeError):
        stateye.dither_pmf(np.array([[0.0, 5]]), 10.0, 10.0)


def test_record_lines(tmp_path):
    path = tmp_path / "run.rec"
    path.write_text("# scan 10.000 5.000\nS 0 1000.0 -3.0 7 1 120.0 0.1 2.0 0.5 121.0 1 119 120 121 122 123\n"
                    "C 2000.0 17\n")
    record = stateye.read_record(path)
    assert record["scan"] == (10.0, 5.0)
    assert record["victim_mv"][0] == 120.0
    assert record["scan_mv"].shape == (1, 5)
    assert record["codes"].tolist() == [[2000.0, 17.0]]
    path.write_text("S 0 1000.0 x\n")
    with pytest.raises(stateye.EyeError):
        stateye.read_record(path)


def flat_params(noise=1.0, cursor=200.0):
    step = 10.0
    victim = pulse_table([0.0, cursor], step)
    return {
        "response_step_ps": np.array([step]),
        "victim_mv": victim,
        "near_mv": pulse_table([0.0], step),
        "far_mv": pulse_table([0.0], step),
        "frontend_noise_mv_rms": np.array([noise]),
        "slicer_noise_mv_rms": np.array([0.0]),
        "ring_jitter_ps_rms": np.array([0.0]),
        "ring_spacing_mismatch_ps": np.array([0.0]),
    }


def test_error_probability_is_the_gaussian_tail_of_the_margin():
    table = stateye.ErrorTable(flat_params(noise=2.0))
    found = table.probability(np.array([0.0, 7.034 * 2.0, -10.0]), np.zeros(3), np.zeros(3))
    assert found[0] == pytest.approx(0.5, rel=0.02)
    assert found[1] == pytest.approx(1e-12, rel=0.1)
    assert found[2] == pytest.approx(1 - stateye.q_function(5.0), rel=1e-3)


def test_segment_rate_sees_a_slip():
    params = flat_params()
    samples = {
        "clock": np.zeros(6),
        "ideal_ps": np.arange(6) * 500.0,
        "bit": np.array([1, 2, 3, 4, 6, 7]),
        "sent": np.ones(6),
        "victim_mv": np.full(6, 200.0),
        "threshold_mv": np.zeros(6),
        "phase_ps": np.zeros(6),
        "slope": np.zeros(6),
    }
    assert stateye.segment_rate(samples, params) == 0.5
    samples["bit"] = np.arange(6)
    assert stateye.segment_rate(samples, params) < 1e-30
    samples["victim_mv"][2] = -200.0
    assert stateye.segment_rate(samples, params) == pytest.approx(1 / 6, rel=1e-3)
