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


def test_behavioural_transmitters_keep_the_bits_and_the_victim_ac():
    lines, sent = frontchar.transmitters(40, behavioural=True)
    pwl_lines, pwl_sent = frontchar.transmitters(40)
    for name in sent:
        assert np.array_equal(sent[name], pwl_sent[name])
    assert [line.split()[0] for line in lines if line[0] in "bv"] == [
        "vvictimp", "bvictimp", "bvictimn", "bnearp", "bnearn", "bfarp", "bfarn"]
    assert "vvictimp victimsp victimtx 0 ac 1" in lines
    assert any(line.startswith("bvictimp victimtx 0 v = pwl(time,") for line in lines)
    assert "rvictimp victimsp vtxp 50" in lines
    assert any(line.startswith("vvictimp victimsp 0 pwl(") and line.endswith(" ac 1") for line in pwl_lines)


def test_behavioural_transmitters_refuse_sources_without_the_victim(monkeypatch):
    patterns, lines = frontchar.sources.channel_sources(40, frontchar.TX_START, behavioural=True)
    kept = [line for line in lines if not line.startswith("bvictimp ")]
    monkeypatch.setattr(frontchar.sources, "channel_sources", lambda *args, **options: (patterns, list(kept)))
    with pytest.raises(frontchar.FitError):
        frontchar.transmitters(40, behavioural=True)
