import numpy as np
import pytest

from surotor import slicerchar, spice


def test_trim_bits_are_sign_and_magnitude():
    assert slicerchar.trim_bits(5) == [1, 0, 1, 0, 0, 0]
    assert slicerchar.trim_bits(-5) == [1, 0, 1, 0, 0, 1]
    assert slicerchar.trim_bits(-31) == [1, 1, 1, 1, 1, 1]
    assert slicerchar.trim_bits(16) == [0, 0, 0, 0, 1, 0]


@pytest.mark.parametrize("code", [32, -32, 2.5])
def test_trim_bits_refuse_a_code_outside_the_field(code):
    with pytest.raises(slicerchar.CharError):
        slicerchar.trim_bits(code)


def comparators(thresholds, common):
    """Ideal deciders in place of the slicers, each high when its differential input exceeds its threshold."""
    lines = []
    for index, threshold in enumerate(thresholds):
        lines += [f"vinp{index} inp{index} 0 {common}", f"vinn{index} inn{index} 0 {common}",
                  f"bq{index} q{index} 0 v = v(inp{index}) - v(inn{index}) > {threshold} ? 1.2 : 0", f"rq{index} q{index} 0 1k"]
    return lines


def toy_env(tmp_path):
    (tmp_path / "header.spice").write_text("* no models\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    return {"dir": tmp_path, "header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice", "vdd": 1.2}


def test_search_finds_each_threshold_with_its_sign(tmp_path):
    thresholds = [-0.0731, 0.0042, 0.0807]
    control = slicerchar.search_control(0.95, 3, 1.2)
    text = slicerchar.search_run(toy_env(tmp_path), "toy", comparators(thresholds, 0.95), control, [])
    resolution = 2 * slicerchar.WINDOW / 2 ** slicerchar.HALVINGS
    assert slicerchar.read_thresholds(text, 3) == pytest.approx(thresholds, abs=resolution / 2 + 2e-6)
    assert text.count("Doing analysis") == slicerchar.HALVINGS
    reversed_order = list(reversed(thresholds))
    text = slicerchar.search_run(toy_env(tmp_path), "toy", comparators(reversed_order, 0.95), control, [])
    assert slicerchar.read_thresholds(text, 3) == pytest.approx(reversed_order, abs=resolution / 2 + 2e-6)


def test_search_refuses_a_threshold_beyond_the_window(tmp_path):
    control = slicerchar.search_control(0.95, 2, 1.2)
    text = slicerchar.search_run(toy_env(tmp_path), "toy", comparators([0.0, 0.2], 0.95), control, [])
    with pytest.raises(slicerchar.CharError, match="outside"):
        slicerchar.read_thresholds(text, 2)


def test_search_run_fails_on_a_broken_deck(tmp_path):
    with pytest.raises(spice.SpiceError):
        slicerchar.search_run(toy_env(tmp_path), "toy", ["bq0 q0 0 v = nosuchfunction(1)"],
                              slicerchar.search_control(0.95, 1, 1.2), [])


@pytest.mark.parametrize("text", [
    "",
    "slicerchar_threshold0 = 0.001\n",
    "slicerchar_threshold0 = 0.001\nslicerchar_threshold1 = abc\n",
    "slicerchar_threshold0 = 0.001\nslicerchar_threshold1 = 0.002\nslicerchar_threshold1 = 0.003\n",
    "slicerchar_threshold0 = 0.001\nslicerchar_threshold1 = nan\n",
])
def test_read_thresholds_refuses_a_missing_or_garbled_figure(text):
    with pytest.raises(slicerchar.CharError):
        slicerchar.read_thresholds(text, 2)


def test_step_and_span_from_the_ends():
    step, span = slicerchar.trim_step([-0.0600, 0.0010, 0.0640])
    assert step == pytest.approx(0.124 / 62)
    assert span == pytest.approx(0.0610)
    step, span = slicerchar.trim_step([-0.0650, 0.0010, 0.0600])
    assert span == pytest.approx(0.0590)


def test_step_refuses_a_trim_that_moves_the_wrong_way():
    with pytest.raises(slicerchar.CharError, match="rise"):
        slicerchar.trim_step([0.060, 0.001, -0.060])


def waveforms(rise_delay, fall_delay, vdd=1.2):
    times = np.arange(0, 9e-9, 1e-12)
    clock_edges = 0.5e-9 + 2e-9 * np.arange(5)
    clock = np.where((times % 2e-9 >= 0.5e-9) & (times % 2e-9 < 1.5e-9), vdd, 0.0)
    q = np.zeros_like(times)
    for number, edge in enumerate(clock_edges):
        if number % 2 == 0:
            q[times >= edge + rise_delay] = vdd
        else:
            q[times >= edge + fall_delay] = 0.0
    return times, clock, q


def test_clock_to_q_takes_the_slower_edge():
    times, clock, q = waveforms(200e-12, 260e-12)
    assert slicerchar.clock_to_q(times, clock, q, 1.2) == pytest.approx(260e-12, abs=2e-12)
    times, clock, q = waveforms(310e-12, 240e-12)
    assert slicerchar.clock_to_q(times, clock, q, 1.2) == pytest.approx(310e-12, abs=2e-12)


def test_clock_to_q_refuses_a_q_that_never_falls():
    times, clock, _ = waveforms(200e-12, 260e-12)
    q = np.where(times > 1e-9, 1.2, 0.0)
    with pytest.raises((slicerchar.CharError, ValueError)):
        slicerchar.clock_to_q(times, clock, q, 1.2)


def test_clock_to_q_refuses_a_garbled_waveform():
    times, clock, q = waveforms(200e-12, 260e-12)
    with pytest.raises(ValueError):
        slicerchar.clock_to_q(times, clock, q[:-5], 1.2)
