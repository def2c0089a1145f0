import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from channel import sources  # noqa: E402

UI = 500e-12


def parse_pwl(text):
    match = re.fullmatch(r"pwl\((.*)\)", text)
    assert match, text
    fields = match.group(1).split()
    times = np.array([float(t.rstrip("p")) * 1e-12 for t in fields[0::2]])
    values = np.array([float(v) for v in fields[1::2]])
    assert np.all(np.diff(times) > 0)
    return times, values


def differential(bits, **options):
    positive, negative = sources.transmitter_pwl(bits, **options)
    times, p = parse_pwl(positive)
    times_n, n = parse_pwl(negative)
    assert np.array_equal(times, times_n)
    return times, p, n


def crossings(times, values, level=0.0):
    """Times where values pass through level, with the direction (+1 rising)."""
    found = []
    for i in range(len(values) - 1):
        a, b = values[i] - level, values[i + 1] - level
        if a * b < 0:
            found.append((times[i] + (times[i + 1] - times[i]) * a / (a - b), 1 if b > a else -1))
    return found


def edge_time(times, values, low, high):
    """10-90% time of the first rising edge from low to high."""
    fine = np.linspace(times[0], times[-1], 200001)
    wave = np.interp(fine, times, values)
    ten = fine[np.argmax(wave > low + 0.1 * (high - low))]
    ninety = fine[np.argmax(wave > low + 0.9 * (high - low))]
    return ninety - ten


def words(bits, width=32):
    return [sum(bit << i for i, bit in enumerate(bits[k:k + width])) for k in range(0, len(bits), width)]


def test_prbs7_period_and_balance():
    bits = sources.prbs7(3 * 127, seed=0x55)
    assert bits[:127] == bits[127:254] == bits[254:]
    assert sum(bits[:127]) == 64
    assert len(set(bits[:127])) == 2


def test_prbs7_first_bits_by_hand():
    # seed 1: b[-1] = 1, so b[n] = b[n - 6] ^ b[n - 7] first fires at n = 5 and 6
    assert sources.prbs7(14, seed=1) == [0, 0, 0, 0, 0, 1, 1, 0, 0, 0, 0, 1, 0, 1]


def test_prbs31_first_words_by_hand():
    # seed 1 sets b[-1], so b[27] and b[30] follow it, then b[55] and b[61] follow those
    # and b[58] = b[30] ^ b[27] stays 0. The earliest bit is bit 0 of each word.
    assert words(sources.prbs31(64, seed=1)) == [0x4800_0000, 0x2080_0000]


def test_prbs31_follows_its_polynomial():
    bits = sources.prbs31(400, seed=0x1234_5678)
    assert all(bits[n] == bits[n - 28] ^ bits[n - 31] for n in range(31, 400))


def test_bad_seeds_raise():
    for seed in (0, 1 << 7, -1, 1.5):
        with pytest.raises(ValueError):
            sources.prbs7(10, seed=seed)
    with pytest.raises(ValueError):
        sources.prbs31(10, seed=0)
    with pytest.raises(ValueError):
        sources.prbs(9, 10, 1)


def test_aggressors_are_seeded_and_distinct():
    near = sources.aggressor_bits(700, "near")
    far = sources.aggressor_bits(700, "far")
    victim = sources.prbs7(700)
    assert near == sources.aggressor_bits(700, "near")
    assert near != far and near != victim and far != victim
    assert near != sources.aggressor_bits(700, "near", seed=12345)

    # nearly uncorrelated over a lane run
    signs = [np.array(bits) * 2 - 1 for bits in (victim, near, far)]
    for i in range(3):
        for j in range(i + 1, 3):
            assert abs(np.mean(signs[i] * signs[j])) < 0.15
    with pytest.raises(ValueError):
        sources.aggressor_bits(10, "middle")


def test_pwl_crosses_at_bit_boundaries_with_polarity():
    bits = [1, 0, 0, 1, 1, 0, 1]
    times, p, n = differential(bits, delay=200e-12)
    found = crossings(times, p - n)
    assert [direction for _, direction in found] == [-1, 1, -1, 1]
    assert [t for t, _ in found] == pytest.approx([200e-12 + k * UI for k in (1, 3, 5, 6)], abs=0.01e-12)

    # bit 1 puts p above n
    middle = [200e-12 + (k + 0.5) * UI for k in range(len(bits))]
    levels = np.interp(middle, times, p - n)
    assert np.sign(levels).tolist() == [1 if bit else -1 for bit in bits]


def test_pwl_levels():
    times, p, n = differential([0, 1, 1, 0])
    assert (p + n) / 2 == pytest.approx(np.full(len(times), 0.6))

    # open-circuit swing is twice what a matched 50 ohm a side receives
    matched = (p - n) / 2
    assert matched.max() - matched.min() == pytest.approx(0.8)
    assert p.max() - p.min() == pytest.approx(0.8)


def test_pwl_edge_time():
    times, p, n = differential([0, 0, 1, 1])
    assert edge_time(times, p - n, -0.8, 0.8) == pytest.approx(60e-12, abs=0.5e-12)
    times, p, n = differential([0, 0, 1, 1], edge=30e-12)
    assert edge_time(times, p - n, -0.8, 0.8) == pytest.approx(30e-12, abs=0.5e-12)


def test_pwl_rejects_bad_bits():
    for bits in ([], [0, 2, 1], [0, 1, None]):
        with pytest.raises(ValueError):
            sources.transmitter_pwl(bits)
    with pytest.raises(ValueError):
        sources.transmitter_pwl([0, 1], edge=500e-12)


def test_clock():
    positive, negative = sources.clock_pwl(4)
    times, p = parse_pwl(positive)
    _, n = parse_pwl(negative)
    found = crossings(times, p - n)
    assert [direction for _, direction in found] == [1, -1] * 4
    assert [t for t, _ in found] == pytest.approx([0.5e-9 + k * 1e-9 for k in range(8)], abs=0.01e-12)
    assert (p - n).max() / 2 - (p - n).min() / 2 == pytest.approx(0.6)
    assert edge_time(times, p - n, -0.6, 0.6) == pytest.approx(100e-12, abs=0.5e-12)
    with pytest.raises(ValueError):
        sources.clock_pwl(0)


def test_quiet_start_holds_the_common_mode_until_the_first_bit():
    times, positive, negative = sources.data_waveform([1, 0, 1], delay=1e-9, quiet=True)
    before = np.interp(0.9e-9, times, positive - negative)
    first = np.interp(1.2e-9, times, positive - negative)
    assert before == 0
    assert first == pytest.approx(0.8)
    assert np.interp(0.5e-9, times, positive) == pytest.approx(sources.COMMON_MODE)
    with pytest.raises(ValueError):
        sources.data_waveform([1, 0], delay=10e-12, quiet=True)


def test_channel_sources_continue_the_stream_at_an_offset():
    whole, _ = sources.channel_sources(40, 1e-9)
    later, lines = sources.channel_sources(24, 1e-9, offset=16)
    for name in ("victim", "near", "far"):
        assert later[name] == whole[name][16:]
    assert lines[-1] == "xchannel vtxp vtxn rxp rxn ntxp ntxn ftxp ftxn channel"
    assert len(lines) == 13


def test_channel_sources_excite_only_the_victim():
    _, lines = sources.channel_sources(8, 1e-9, victim_ac=(" ac 1", " ac 1 180"))
    assert lines[0].startswith("vvictimp ") and lines[0].endswith(" ac 1")
    assert lines[1].startswith("vvictimn ") and lines[1].endswith(" ac 1 180")
    assert not any(line.endswith(" ac 1") for line in lines[4:])


def parse_behavioural(text):
    match = re.fullmatch(r"v = pwl\(time, (.*)\)", text)
    assert match, text
    fields = [float(field) for field in match.group(1).split(", ")]
    times, values = np.array(fields[0::2]), np.array(fields[1::2])
    assert np.all(np.diff(times) > 0)
    return times, values


def test_behavioural_transmitter_is_the_pwl_waveform():
    bits = [1, 0, 0, 1, 1, 0, 1, 1]
    pwl = sources.transmitter_pwl(bits, delay=1e-9, quiet=True)
    behavioural = sources.transmitter_behavioural(bits, delay=1e-9, quiet=True)
    for pwl_side, behavioural_side in zip(pwl, behavioural):
        times, values = parse_pwl(pwl_side)
        found_times, found_values = parse_behavioural(behavioural_side)
        probe = np.linspace(0, times[-1], 20001)
        assert np.interp(probe, found_times, found_values) == pytest.approx(np.interp(probe, times, values), abs=1e-9)

    # bit 1 puts p above n, crossings centred on the bit boundaries
    times, p = parse_behavioural(behavioural[0])
    _, n = parse_behavioural(behavioural[1])
    assert np.interp(1.25e-9, times, p - n) == pytest.approx(0.8)
    found = crossings(times, p - n)
    assert [direction for _, direction in found] == [-1, 1, -1, 1]
    assert [t for t, _ in found] == pytest.approx([1e-9 + k * UI for k in (1, 3, 5, 6)], abs=0.01e-12)

    times, p = parse_behavioural(sources.transmitter_behavioural([0, 0, 1, 1])[0])
    assert edge_time(times[:-1], p[:-1], 0.2, 1.0) == pytest.approx(60e-12, abs=0.5e-12)


def test_behavioural_clock_is_the_pwl_clock_and_holds_after_its_last_edge():
    pwl = sources.clock_pwl(3, delay=0.4e-9)
    behavioural = sources.clock_behavioural(3, delay=0.4e-9)
    times, p = parse_pwl(pwl[0])
    found_times, found_p = parse_behavioural(behavioural[0])
    _, found_n = parse_behavioural(behavioural[1])
    probe = np.linspace(0, times[-1], 20001)
    assert np.interp(probe, found_times, found_p) == pytest.approx(np.interp(probe, times, p), abs=1e-9)

    # the simulator's pwl() carries the last segment on, so it must be level and reach past any run
    assert found_times[-1] - found_times[-2] >= 1.0
    assert found_p[-1] == found_p[-2] and found_n[-1] == found_n[-2]
    assert found_p[-1] - found_n[-1] == pytest.approx(-0.6)


def test_behavioural_text_rejects_garbled_waveforms():
    for times, values in (([0, 1e-9, 1e-9], [0, 1, 1]), ([0, 2e-9, 1e-9], [0, 1, 1]), ([0, 1e-9], [0, 1, 2]),
                          ([0, np.nan], [0, 1]), ([0, 1e-9], [0, np.inf]), ([0], [0])):
        with pytest.raises(ValueError):
            sources.behavioural_text(times, values)
    with pytest.raises(ValueError):
        sources.transmitter_behavioural([0, 2, 1])


def test_behavioural_channel_sources():
    patterns, lines = sources.channel_sources(24, 1e-9, offset=16, behavioural=True)
    assert patterns == sources.channel_sources(24, 1e-9, offset=16)[0]
    assert [line.split()[0] for line in lines[:4]] == ["bvictimp", "bvictimn", "rvictimp", "rvictimn"]
    assert lines[0].startswith("bvictimp victimsp 0 v = pwl(time, ")
    assert lines[2] == "rvictimp victimsp vtxp 50"
    assert not any(line.startswith("v") for line in lines)
    with pytest.raises(ValueError):
        sources.channel_sources(8, 1e-9, victim_ac=(" ac 1", ""), behavioural=True)
