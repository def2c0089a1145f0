import re
import sys
from pathlib import Path

import numpy as np
import pytest

from surotor.retiming import (
    PERIOD,
    START,
    TCQ_FAST,
    TCQ_SLOW,
    check_stream,
    clock_to_q,
    flop_margins,
    prbs,
    pwl_text,
    sample_words,
    serial_streams,
    slicer_patterns,
    slicer_pwl,
    stimulus_lines,
    write_stimulus,
)

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import retime_check  # noqa: E402

NS = 1e-9
PS = 1e-12
VDD = 1.2


def square(times, changes, start_level=0):
    """Volts of a logic waveform toggling at the given instants with 20 ps ramps."""
    corner_times, corner_volts, level = [times[0]], [start_level * VDD], start_level
    for change in changes:
        corner_times += [change - 10 * PS, change + 10 * PS]
        corner_volts += [level * VDD, (1 - level) * VDD]
        level = 1 - level
    corner_times.append(times[-1])
    corner_volts.append(level * VDD)
    return np.interp(times, corner_times, corner_volts)


# prbs

def test_prbs_period_and_balance():
    for taps in [(7, 6), (7, 3)]:
        bits = prbs(254, taps)
        assert bits[:127] == bits[127:]
        assert sum(bits[:127]) == 64
        assert all(np.any(np.roll(bits[:127], shift) != bits[:127]) for shift in range(1, 127))


def test_prbs_matches_reference_form():
    state, expected = 0x7F, []
    for _ in range(40):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        expected.append(bit)
    assert prbs(40, (7, 6)) == expected
    assert prbs(40, (7, 3)) != expected


def test_prbs_bad_taps_raise():
    with pytest.raises(ValueError):
        prbs(10, (7, 7))
    with pytest.raises(ValueError):
        prbs(10, (7, 6), seed=0)


# slicer patterns and their timing

def test_patterns_interleave_in_time_order():
    data, edge = serial_streams(40)
    patterns = slicer_patterns(10)
    assert patterns["d0"][2] == data[8]
    assert patterns["d1"][0] == data[1]
    assert patterns["d3"][4] == data[19]
    assert patterns["e0"][0] == edge[0]
    assert patterns["e2"][3] == edge[14]
    assert patterns["d2"] != patterns["e2"]


def test_clock_to_q_alternates():
    assert clock_to_q(0, 0) == TCQ_SLOW
    assert clock_to_q(0, 1) == TCQ_FAST
    assert clock_to_q(3, 0) == TCQ_FAST
    assert TCQ_SLOW > TCQ_FAST


def test_slicer_pwl_crossings_follow_phase_and_clock_to_q():
    for name, phase in [("d0", 0), ("e1", 3), ("d3", 6)]:
        bits = slicer_patterns(30)[name]
        points = slicer_pwl(name, 30)
        assert points[0] == (0.0, bits[0])
        crossings = [(a[0] + b[0]) / 2 for a, b in zip(points[1::2], points[2::2])]
        cycles = [n for n in range(1, 30) if bits[n] != bits[n - 1]]
        assert len(crossings) == len(cycles)
        for crossing, n in zip(crossings, cycles):
            expected = START + phase * PERIOD / 8 + n * PERIOD + clock_to_q(phase, n)
            assert crossing == pytest.approx(expected, abs=1e-15)


def test_slicer_pwl_bad_input_raises():
    with pytest.raises(ValueError):
        slicer_pwl("d4", 10)
    with pytest.raises(ValueError):
        slicer_pwl("d0", 1)


def test_deck_stimulus_matches_patterns():
    deck = (ROOT / "benches" / "retime.sp").read_text().splitlines()
    for name in ["d0", "e0", "d1", "e1", "d2", "e2", "d3", "e3"]:
        start = deck.index(f"vs{name} s{name} 0 pwl(")
        text = []
        for line in deck[start + 1:]:
            if not line.startswith("+"):
                break
            text.append(line[1:])
        fields = re.findall(r"\S+ \S+", " ".join(text).rstrip(")").strip())
        expected = pwl_text(slicer_pwl(name, retime_check.CYCLES))
        assert [field.rstrip(")") for field in fields] == expected


# flop margins

def test_flop_margins_known_values_both_orders():
    times = np.linspace(0, 8 * NS, 8001)
    clock = square(times, [1 * NS, 2 * NS, 3 * NS, 4 * NS, 5 * NS, 6 * NS, 7 * NS, 7.5 * NS])
    first = square(times, [1.3 * NS, 3.6 * NS, 5.2 * NS])
    setup, hold = flop_margins(times, first, clock, VDD, 0.5 * NS)
    assert setup == pytest.approx(1.4 * NS, abs=2 * PS)
    assert hold == pytest.approx(0.2 * NS, abs=2 * PS)

    second = square(times, [1.8 * NS, 3.1 * NS, 5.5 * NS])
    setup, hold = flop_margins(times, second, clock, VDD, 0.5 * NS)
    assert setup == pytest.approx(1.2 * NS, abs=2 * PS)
    assert hold == pytest.approx(0.1 * NS, abs=2 * PS)


def test_flop_margins_missing_data_or_clock_raise():
    times = np.linspace(0, 8 * NS, 8001)
    clock = square(times, [1 * NS, 2 * NS, 3 * NS, 4 * NS])
    with pytest.raises(ValueError, match="never changes"):
        flop_margins(times, np.zeros_like(times), clock, VDD, 0.5 * NS)
    with pytest.raises(ValueError):
        flop_margins(times, square(times, [1.5 * NS]), np.zeros_like(times), VDD, 0.5 * NS)


# words and streams

def output_columns(stream, words, offset=0, swap=None):
    """Eight waveforms carrying stream[offset + 8 j + i] on column i during word j, and a clock."""
    times = np.linspace(0, (4 * words + 1) * NS, (4 * words + 1) * 100 + 1)
    rises = [(4 * j + 2.5) * NS for j in range(words)]
    clock = square(times, sorted(rises + [rise + 2 * NS for rise in rises]))
    word = np.clip(np.floor((times - 0.5 * NS) / (4 * NS)), 0, words - 1).astype(int)
    order = list(range(8))
    if swap:
        order[swap[0]], order[swap[1]] = order[swap[1]], order[swap[0]]
    columns = []
    for i in order:
        bits = np.array([stream[offset + 8 * j + i] for j in range(words)])
        columns.append(bits[word] * VDD)
    return times, columns, clock


def test_words_read_back_at_their_offset():
    data, _ = serial_streams(400)
    times, columns, clock = output_columns(data, 20, offset=37)
    words = sample_words(times, columns, clock, VDD, 1 * NS)
    offset, errors, compared = check_stream(words, data, 126)
    assert errors == 0
    assert compared == words.size
    assert offset == 37


def test_swapped_columns_are_caught():
    data, _ = serial_streams(400)
    times, columns, clock = output_columns(data, 20, offset=5, swap=(2, 3))
    words = sample_words(times, columns, clock, VDD, 1 * NS)
    try:
        _, errors, _ = check_stream(words, data, 126)
    except ValueError:
        return
    assert errors > 0


def test_check_outputs_reports_edge_pairing():
    data, edge = serial_streams(4 * retime_check.CYCLES + 127)
    times, data_columns, clock = output_columns(data, 12, offset=20)
    _, edge_columns, _ = output_columns(edge, 12, offset=20)
    columns = {"time": times, "v(clk250)": clock}
    columns.update({f"v(data{i})": column for i, column in enumerate(data_columns)})
    columns.update({f"v(edge{i})": column for i, column in enumerate(edge_columns)})
    assert retime_check.check_outputs(columns, VDD, start=1 * NS) == (12, 0, 20, 20)

    _, edge_columns, _ = output_columns(edge, 12, offset=24)
    columns.update({f"v(edge{i})": column for i, column in enumerate(edge_columns)})
    words, errors, data_offset, edge_offset = retime_check.check_outputs(columns, VDD, start=1 * NS)
    assert (errors, data_offset, edge_offset) == (0, 20, 24)


def test_missing_columns_or_file_raise(tmp_path, monkeypatch):
    with pytest.raises(KeyError):
        retime_check.stage_margins({"time": np.linspace(0, 1e-9, 10)}, VDD)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(FileNotFoundError):
        retime_check.main()
    (tmp_path / "retime.txt").write_text("time v(ck0)\n0 0\n1e-9 garbled\n")
    with pytest.raises(ValueError):
        retime_check.main()


def test_delay_after_reference():
    times = np.linspace(0, 12 * NS, 12001)
    reference = square(times, [0.5 * NS, 1.5 * NS, 2.5 * NS, 3.5 * NS, 4.5 * NS, 5.5 * NS,
                               6.5 * NS, 7.5 * NS, 8.5 * NS, 9.5 * NS, 10.5 * NS, 11.5 * NS])
    late = square(times, [2.1 * NS, 4.1 * NS, 6.1 * NS, 8.1 * NS, 10.1 * NS])
    early = square(times, [0.9 * NS, 2.9 * NS, 4.9 * NS, 6.9 * NS, 8.9 * NS])
    delay, spread = retime_check.delay_after(times, late, reference, VDD, 1 * NS)
    assert delay == pytest.approx(1.6 * NS, abs=2 * PS)
    assert spread == pytest.approx(0, abs=2 * PS)
    delay, spread = retime_check.delay_after(times, early, reference, VDD, 1 * NS)
    assert delay == pytest.approx(0.4 * NS, abs=2 * PS)
    jitter = square(times, [2.1 * NS, 4.1 * NS, 6.12 * NS, 8.1 * NS, 10.1 * NS])
    delay, spread = retime_check.delay_after(times, jitter, reference, VDD, 1 * NS)
    assert spread == pytest.approx(20 * PS, abs=2 * PS)
    wandering = square(times, [2.1 * NS, 4.1 * NS, 6.3 * NS, 8.1 * NS, 10.1 * NS])
    with pytest.raises(ValueError, match="wanders"):
        retime_check.delay_after(times, wandering, reference, VDD, 1 * NS)


# clocks, latency and output delay

def clock_columns(times, names_and_rises):
    """Square clocks by name, each rising at the given instants and falling halfway to the next rise."""
    columns = {"time": times}
    for name, rises in names_and_rises.items():
        rises = np.asarray(rises)
        half = np.diff(rises).mean() / 2
        columns[name] = square(times, sorted(np.concatenate([rises, rises + half])))
    return columns


def test_check_ratios_catches_a_wrong_divide():
    times = np.linspace(0, 60 * NS, 60001)
    columns = clock_columns(times, {
        "v(ck5)": np.arange(1.25, 58, 2) * NS,
        "v(clk250)": np.arange(1.6, 58, 4) * NS,
        "v(clk125)": np.arange(1.9, 58, 8) * NS,
        "v(ckref)": np.arange(0.4, 58, 2) * NS,
        "v(ref125)": np.arange(0.7, 58, 8) * NS,
    })
    retime_check.check_ratios(columns, VDD, start=5 * NS)
    columns.update(clock_columns(times, {"v(ref125)": np.arange(0.7, 58, 4) * NS}))
    with pytest.raises(ValueError, match="period"):
        retime_check.check_ratios(columns, VDD, start=5 * NS)
    del columns["v(ckref)"]
    with pytest.raises(KeyError):
        retime_check.check_ratios(columns, VDD, start=5 * NS)


def test_toggle_delay_averages_both_edges():
    times = np.linspace(0, 40 * NS, 40001)
    reference = square(times, sorted(list(np.arange(1, 39, 2) * NS) + list(np.arange(2, 39, 2) * NS)))
    rises = np.arange(1.3, 39, 4) * NS
    falls = np.arange(3.5, 39, 4) * NS
    clock = square(times, sorted(np.concatenate([rises, falls])))
    assert retime_check.toggle_delay(times, clock, reference, VDD, 2 * NS) == pytest.approx(0.4 * NS, abs=2 * PS)
    flat = np.zeros_like(times)
    with pytest.raises(ValueError):
        retime_check.toggle_delay(times, flat, reference, VDD, 2 * NS)


def test_word_latency_known_answer_and_offset():
    times = np.linspace(0, 40 * NS, 40001)
    columns = clock_columns(times, {
        "v(ck0)": np.arange(2, 39, 2) * NS,
        "v(clk250)": np.arange(1.6, 39, 4) * NS,
    })
    latency, spread = retime_check.word_latency(columns, VDD, 4, start=10 * NS)
    assert latency == pytest.approx(5.6 * NS, abs=2 * PS)
    assert spread == pytest.approx(0, abs=2 * PS)

    # a word that starts later in the stream was decided later
    latency, _ = retime_check.word_latency(columns, VDD, 8, start=10 * NS)
    assert latency == pytest.approx(3.6 * NS, abs=2 * PS)

    with pytest.raises(ValueError, match="D0"):
        retime_check.word_latency(columns, VDD, 6, start=10 * NS)
    del columns["v(ck0)"]
    with pytest.raises(KeyError):
        retime_check.word_latency(columns, VDD, 4, start=10 * NS)


def test_output_delays_mean_and_largest():
    times = np.linspace(0, 40 * NS, 40001)
    columns = clock_columns(times, {"v(clk250)": np.arange(1, 39, 4) * NS})
    names = retime_check.DATA + retime_check.EDGE
    for name in names:
        columns[name] = square(times, list(np.arange(1.2, 39, 4) * NS))
    columns[names[-1]] = square(times, list(np.arange(1.25, 39, 4) * NS))
    mean, largest = retime_check.output_delays(columns, VDD, start=2 * NS)
    assert mean == pytest.approx((15 * 0.2 + 0.25) / 16 * NS, abs=1 * PS)
    assert largest == pytest.approx(0.25 * NS, abs=1 * PS)

    columns[names[0]], columns[names[-1]] = columns[names[-1]], columns[names[0]]
    assert retime_check.output_delays(columns, VDD, start=2 * NS)[1] == pytest.approx(0.25 * NS, abs=1 * PS)

    columns[names[3]] = np.zeros_like(times)
    with pytest.raises(ValueError, match="never changes"):
        retime_check.output_delays(columns, VDD, start=2 * NS)


# stimulus writer

def test_write_stimulus_replaces_the_sources(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text((ROOT / "benches" / "retime.sp").read_text())
    write_stimulus(deck, 20)
    text = deck.read_text()
    assert "\n".join(stimulus_lines(20)) in text
    assert "\n".join(stimulus_lines(retime_check.CYCLES)) not in text
    assert text.count(" pwl(") == 8
    assert text.splitlines()[0] == (ROOT / "benches" / "retime.sp").read_text().splitlines()[0]


def test_write_stimulus_needs_the_source_block(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\nvck0 ck0 0 0\n.end\n")
    with pytest.raises(ValueError, match="vsd0"):
        write_stimulus(deck, 20)
    lines = stimulus_lines(20)
    deck.write_text("title\n" + "\n".join(lines[:len(lines) // 2]) + "\n.end\n")
    with pytest.raises(ValueError, match="one block"):
        write_stimulus(deck, 20)
