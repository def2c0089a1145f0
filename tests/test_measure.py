from pathlib import Path

import numpy as np
import pytest

from channel.sources import prbs7
from surotor.measure import (
    align_and_count,
    clock_edges,
    edge_errors,
    energy_pj_per_bit,
    eye_at_samples,
    read_wrdata,
    sample_logic,
)

CASES = Path(__file__).parent / "cases"
NS = 1e-9


# sample_logic

def test_sample_logic_known_values():
    times = np.array([0, 1, 2, 3, 4]) * NS
    volts = [0, 1.2, 1.2, 0, 0]
    instants = np.array([0.25, 0.75, 0.9, 2.0, 3.5]) * NS
    assert list(sample_logic(times, volts, instants, 1.2)) == [0, 1, 1, 1, 0]


def test_sample_logic_undecided_raises():
    times = np.array([0, 1, 2]) * NS
    with pytest.raises(ValueError, match="undecided"):
        sample_logic(times, [0, 1.2, 0], [0.5 * NS], 1.2)
    with pytest.raises(ValueError, match="undecided"):
        sample_logic(times, [0, 1.2, 0], [0.9 * NS], 2.4)


def test_sample_logic_bad_input_raises():
    times = np.array([0, 1, 2]) * NS
    with pytest.raises(ValueError):
        sample_logic(times, [0, 1.2, 0], [2.5 * NS], 1.2)
    with pytest.raises(ValueError):
        sample_logic(times, [0, 1.2, 0], [], 1.2)
    with pytest.raises(ValueError):
        sample_logic(times, [0, 1.2], [0.5 * NS], 1.2)
    with pytest.raises(ValueError):
        sample_logic(times, [0, 1.2, 0], [0.1 * NS], 0)


# clock_edges

def test_clock_edges_rising_and_falling():
    times = np.array([0, 1, 2, 3, 4]) * NS
    volts = [0, 1.2, 0, 1.2, 0]
    assert clock_edges(times, volts, 0.3) == pytest.approx(np.array([0.25, 2.25]) * NS)
    assert clock_edges(times, volts, 0.3, rising=False) == pytest.approx(np.array([1.75, 3.75]) * NS)
    assert clock_edges(times, volts, 0.9) == pytest.approx(np.array([0.75, 2.75]) * NS)


def test_clock_edges_sample_on_level_counts_once():
    times = np.array([0, 1, 2, 3]) * NS
    assert clock_edges(times, [0, 0.6, 0.6, 1.2], 0.6) == pytest.approx([1 * NS])


def test_clock_edges_bad_input_raises():
    times = np.array([0, 1, 2]) * NS
    with pytest.raises(ValueError, match="no rising"):
        clock_edges(times, [0, 1.2, 0], 2.0)
    with pytest.raises(ValueError, match="no falling"):
        clock_edges(times, [0, 0.5, 1.2], 0.6, rising=False)
    with pytest.raises(ValueError):
        clock_edges(times[::-1], [0, 1.2, 0], 0.6)
    with pytest.raises(ValueError):
        clock_edges([], [], 0.6)
    with pytest.raises(ValueError):
        clock_edges(times, [0, float("nan"), 0], 0.6)


# align_and_count

@pytest.mark.parametrize("latency", [0, 5, 17])
def test_align_finds_latency_and_errors(latency):
    sent = prbs7(300)
    received = prbs7(latency, seed=0x35) + list(sent)
    for index in (10, 100, 250):
        received[latency + index] ^= 1
    assert align_and_count(sent, received, 20) == (latency, 3, 300)


def test_align_compares_only_the_overlap():
    sent = prbs7(200)
    received = [1, 0, 1, 1] + sent[:150]
    assert align_and_count(sent, received, 10) == (4, 0, 150)


def test_align_accepts_a_fifth_wrong_and_refuses_a_third():
    sent = prbs7(300)
    rng = np.random.default_rng(7)
    for fraction, accepted in ((0.20, True), (0.33, False)):
        received = [1, 1] + list(sent)
        for index in rng.choice(300, int(fraction * 300), replace=False):
            received[2 + index] ^= 1
        if accepted:
            assert align_and_count(sent, received, 8)[:2] == (2, 60)
        else:
            with pytest.raises(ValueError, match="no latency"):
                align_and_count(sent, received, 8)


def test_align_without_a_match_raises():
    sent = prbs7(300)
    with pytest.raises(ValueError, match="no latency"):
        align_and_count(sent, [1 - bit for bit in sent], 20)
    with pytest.raises(ValueError, match="no latency"):
        align_and_count(sent, [0] * 300, 20)
    with pytest.raises(ValueError, match="no latency"):
        align_and_count(sent, [0] * 30 + sent, 20)


def test_align_ambiguous_latency_raises():
    pattern = [0, 1, 1, 0] * 50
    with pytest.raises(ValueError, match="ambiguous"):
        align_and_count(pattern, pattern, 8)


def test_align_bad_input_raises():
    with pytest.raises(ValueError):
        align_and_count([], [0, 1], 4)
    with pytest.raises(ValueError):
        align_and_count([0, 1] * 20, [], 4)
    with pytest.raises(ValueError):
        align_and_count([0, 2] * 20, [0, 1] * 20, 4)
    with pytest.raises(ValueError):
        align_and_count(prbs7(40), prbs7(40), -1)
    with pytest.raises(ValueError):
        align_and_count(prbs7(10), prbs7(10), 4)


# eye_at_samples

def test_eye_known_answer_in_both_orders():
    values = np.array([0.20, -0.22, 0.15, -0.10, 0.25, -0.18])
    bits = np.array([1, 0, 1, 0, 1, 0])
    for order in (slice(None), slice(None, None, -1)):
        eye, cursor = eye_at_samples(values[order], bits[order])
        assert eye == pytest.approx(0.25)
        assert cursor == pytest.approx((0.20 - (-0.50 / 3)) / 2)


def test_eye_closed_is_negative():
    eye, cursor = eye_at_samples([0.05, 0.08, 0.30, -0.30], [1, 0, 1, 0])
    assert eye == pytest.approx(-0.03)
    assert cursor == pytest.approx((0.175 - (-0.11)) / 2)


def test_eye_swapped_classes_change_sign():
    eye, cursor = eye_at_samples([0.20, -0.22, 0.15, -0.10], [0, 1, 0, 1])
    assert eye == pytest.approx(-0.22 - 0.20)
    assert cursor == pytest.approx((-0.16 - 0.175) / 2)


def test_eye_bad_input_raises():
    with pytest.raises(ValueError):
        eye_at_samples([0.1, 0.2], [1, 1])
    with pytest.raises(ValueError):
        eye_at_samples([-0.1, -0.2], [0, 0])
    with pytest.raises(ValueError):
        eye_at_samples([0.1, -0.2, 0.3], [1, 0])
    with pytest.raises(ValueError):
        eye_at_samples([], [])
    with pytest.raises(ValueError):
        eye_at_samples([0.1, float("nan")], [1, 0])


# energy_pj_per_bit

def test_energy_of_a_ramp():
    times = np.arange(0, 4.01, 0.3) * NS
    current = 5e-3 + 5e-3 * times / (4 * NS)
    energy = energy_pj_per_bit(times, current, 1.2, 1 * NS, 3 * NS, 2e9)
    assert energy == pytest.approx(1.2 * 7.5e-3 / 2e9 * 1e12)
    assert energy == pytest.approx(4.5)


def test_energy_window_is_honoured():
    times = np.array([0, 1, 2, 3, 4]) * NS
    current = [1e-3, 1e-3, 9e-3, 9e-3, 9e-3]
    assert energy_pj_per_bit(times, current, 1.0, 2 * NS, 4 * NS, 1e9) == pytest.approx(9.0)
    assert energy_pj_per_bit(times, current, 1.0, 0, 1 * NS, 1e9) == pytest.approx(1.0)


def test_energy_bad_input_raises():
    times = np.array([0, 1, 2]) * NS
    with pytest.raises(ValueError, match="sign"):
        energy_pj_per_bit(times, [-5e-3] * 3, 1.2, 0, 2 * NS, 2e9)
    with pytest.raises(ValueError):
        energy_pj_per_bit(times, [5e-3] * 3, 1.2, 1 * NS, 3 * NS, 2e9)
    with pytest.raises(ValueError):
        energy_pj_per_bit(times, [5e-3] * 3, 1.2, -1 * NS, 1 * NS, 2e9)
    with pytest.raises(ValueError):
        energy_pj_per_bit(times, [5e-3] * 3, 1.2, 1 * NS, 1 * NS, 2e9)
    with pytest.raises(ValueError):
        energy_pj_per_bit(times, [5e-3] * 3, 1.2, 0, 1 * NS, 0)
    with pytest.raises(ValueError):
        energy_pj_per_bit([], [], 1.2, 0, 1 * NS, 2e9)


# read_wrdata

def test_read_wrdata_case():
    data = read_wrdata(CASES / "wrdata_rc.txt", ["time", "v(in)", "v(out)", "i(v1)"])
    assert len(data["time"]) == 11
    assert data["time"][0] == 0.0
    assert data["time"][1] == pytest.approx(20e-12)
    assert data["v(in)"][-1] == pytest.approx(1.2)
    assert data["i(v1)"] == pytest.approx(-(data["v(in)"] - data["v(out)"]) / 1e3, abs=1e-12)
    assert clock_edges(data["time"], data["v(in)"], 0.6) == pytest.approx([150e-12])


def test_read_wrdata_missing_file_or_vector_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "absent.txt", ["time"])
    with pytest.raises(ValueError, match="no vector"):
        read_wrdata(CASES / "wrdata_rc.txt", ["time", "v(mid)"])
    with pytest.raises(ValueError):
        read_wrdata(CASES / "wrdata_rc.txt", [])


@pytest.mark.parametrize(
    "edit",
    [
        lambda lines: lines[:5] + [lines[5][:30]] + lines[6:],
        lambda lines: lines[:7] + [lines[7].replace("e-10", "e-1O", 1)] + lines[8:],
        lambda lines: lines[:2] + [lines[2].replace("0.00000000e+00", "nan", 1)] + lines[3:],
        lambda lines: lines[1:],
        lambda lines: [" time v(in) time v(out)"] + lines[1:],
        lambda lines: lines[:1],
        lambda lines: [],
    ],
)
def test_read_wrdata_garbled_raises(tmp_path, edit):
    lines = (CASES / "wrdata_rc.txt").read_text().splitlines()
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(edit(lines)) + "\n")
    with pytest.raises(ValueError):
        read_wrdata(garbled, ["time", "v(in)"])


# edge_errors

EDGE_SENT = [0, 0, 1, 1, 1, 0, 1, 0, 0, 0, 1, 1, 0, 1, 1, 1]


def edges_of(sent):
    """Edge samples of a locked lane: the bit on both sides where they agree, and at transitions the
    earlier and the later bit in turn, as a bang-bang loop balances them."""
    edges, turn = [], 0
    for i in range(len(sent) - 1):
        if sent[i] == sent[i + 1]:
            edges.append(sent[i])
        else:
            edges.append(sent[i + turn])
            turn ^= 1
    return edges


def test_edge_errors_ideal_edges():
    edges = [1, 0] + edges_of(EDGE_SENT)
    equal = sum(EDGE_SENT[i] == EDGE_SENT[i + 1] for i in range(len(EDGE_SENT) - 1))
    assert edge_errors(EDGE_SENT, edges, 2) == (0, equal)
    assert equal == 8


def test_edge_errors_inverted_path():
    edges = [1 - bit for bit in edges_of(EDGE_SENT)]
    assert edge_errors(EDGE_SENT, edges, 0) == (8, 8)


def test_edge_errors_late_path():
    edges = [0] + edges_of(EDGE_SENT)
    errors, compared = edge_errors(EDGE_SENT, edges, 0)
    assert compared == 8 and errors >= 2


def test_edge_errors_swapped_lanes():
    edges = edges_of(EDGE_SENT)
    swapped = [edges[i ^ 1] for i in range(len(edges) - len(edges) % 2)]
    errors, _ = edge_errors(EDGE_SENT, swapped, 0)
    assert errors >= 2


def test_edge_errors_garbled_input_raises():
    with pytest.raises(ValueError):
        edge_errors(EDGE_SENT, [0, 2, 1], 0)
    with pytest.raises(ValueError):
        edge_errors(EDGE_SENT, edges_of(EDGE_SENT), -1)
    with pytest.raises(ValueError):
        edge_errors(EDGE_SENT, [0, 1], 5)
