import numpy as np
import pytest

from surotor import frontchar

UI = frontchar.UI
STEP = frontchar.STEP
SPAN = 12


def known_responses():
    grid = np.arange(SPAN * int(round(UI / STEP))) * STEP
    victim = 0.2 * np.exp(-0.5 * ((grid - 2.0e-9) / 0.15e-9) ** 2) + 0.04 * np.exp(-0.5 * ((grid - 2.5e-9) / 0.2e-9) ** 2)
    near = 0.02 * np.exp(-0.5 * ((grid - 0.6e-9) / 0.1e-9) ** 2)
    far = -0.01 * np.exp(-0.5 * ((grid - 2.2e-9) / 0.1e-9) ** 2)
    return {"victim": victim, "near": near, "far": far}


def symbols(count, seed):
    generator = np.random.default_rng(seed)
    return {name: generator.choice([-1, 1], count) for name in ("victim", "near", "far")}


def waveform(responses, sent, offset=0.003):
    times = frontchar.TX_START + np.arange(0, len(sent["victim"]) * UI, 7e-12)
    return times, frontchar.reconstruct(times, responses, offset, sent)


def test_fit_recovers_each_response_and_offset():
    responses = known_responses()
    sent = symbols(150, 1)
    times, values = waveform(responses, sent)
    found, offset = frontchar.fit_responses(times, values, sent, span_bits=SPAN)
    assert offset == pytest.approx(0.003, abs=1e-5)
    for name, table in responses.items():
        assert np.max(np.abs(found[name] - table)) < 2e-4, name
    worst, rms = frontchar.fit_error(times, values, found, offset, sent)
    assert worst < 1e-3 and rms < 2e-4


def test_fit_keeps_near_and_far_apart():
    responses = known_responses()
    swapped = {"victim": responses["victim"], "near": responses["far"], "far": responses["near"]}
    sent = symbols(150, 2)
    times, values = waveform(swapped, sent)
    found, _ = frontchar.fit_responses(times, values, sent, span_bits=SPAN)
    assert np.min(found["near"]) < -0.009
    assert np.max(found["far"]) > 0.019


def test_response_is_timed_from_the_bit_boundary():
    responses = known_responses()
    sent = symbols(150, 3)
    times, values = waveform(responses, sent)
    found, _ = frontchar.fit_responses(times, values, sent, span_bits=SPAN)
    assert np.argmax(found["victim"]) * STEP == pytest.approx(2.0e-9, abs=STEP)


def test_fit_refuses_bad_input():
    responses = known_responses()
    sent = symbols(150, 4)
    times, values = waveform(responses, sent)
    with pytest.raises(frontchar.FitError):
        frontchar.fit_responses(times, values[:-1], sent, span_bits=SPAN)
    garbled = values.copy()
    garbled[10] = np.nan
    with pytest.raises(frontchar.FitError):
        frontchar.fit_responses(times, garbled, sent, span_bits=SPAN)
    with pytest.raises(frontchar.FitError):
        frontchar.fit_responses(times[:2000], values[:2000], sent, span_bits=SPAN)
    short = dict(sent, far=sent["far"][:-1])
    with pytest.raises(frontchar.FitError):
        frontchar.fit_responses(times, values, short, span_bits=SPAN)


def test_noise_figure_is_read_once(tmp_path):
    log = tmp_path / "frontchar.log"
    log.write_text("header\nfrontchar_noise_v = 5.0e-04\nrest\n")
    assert frontchar.read_noise(log) == pytest.approx(5.0e-4)
    log.write_text("header\n")
    with pytest.raises(frontchar.FitError):
        frontchar.read_noise(log)
    log.write_text("frontchar_noise_v = -1\n")
    with pytest.raises(frontchar.FitError):
        frontchar.read_noise(log)
