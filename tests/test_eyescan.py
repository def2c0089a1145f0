import numpy as np
import pytest

from channel.sources import prbs7
from surotor import eyescan

UI = 500e-12


def pulse_train(bits, delay, rise, step=5e-12):
    """Bits as +-0.2 V with linear edges of the given length, delayed."""
    times = np.arange(0, (len(bits) + 4) * UI, step)
    levels = np.where(np.asarray(bits) > 0, 0.2, -0.2)
    values = np.empty_like(times)
    for index, time in enumerate(times):
        position = (time - delay) / UI
        bit = int(np.floor(position))
        if bit < 0:
            values[index] = levels[0]
            continue
        bit = min(bit, len(bits) - 1)
        fraction = (position - bit) * UI
        previous = levels[bit - 1] if bit > 0 else levels[0]
        if fraction < rise:
            values[index] = previous + (levels[bit] - previous) * fraction / rise
        else:
            values[index] = levels[bit]
    return times, values


def test_eye_opens_after_the_edge_and_centres_mid_bit():
    bits = prbs7(200)
    times, values = pulse_train(bits, delay=1.3e-9, rise=100e-12)
    phases = np.arange(0, UI, 25e-12)
    found = eyescan.scan(times, values, bits, 0.0, UI, phases, 20)

    # 400 ps is where the edge that starts at 300 ps ends
    eye, cursor, latency = found[float(phases[16])]
    assert eye == pytest.approx(0.4, abs=1e-3)
    assert cursor == pytest.approx(0.2, abs=1e-3)

    # open from 0.3 + 0.1 to 0.3 + 0.5 ns mod UI, so centred at 0.6 ns mod UI = 100 ps
    assert eyescan.centre(found, UI) == pytest.approx(100e-12, abs=26e-12)


def test_latency_follows_the_delay():
    bits = prbs7(200)
    early = eyescan.eye_at_phase(*pulse_train(bits, 1.0e-9, 60e-12), bits, 0.0, UI, 250e-12, 20)
    late = eyescan.eye_at_phase(*pulse_train(bits, 2.0e-9, 60e-12), bits, 0.0, UI, 250e-12, 20)
    assert late[2] - early[2] == 2


def test_inverted_data_gives_no_match():
    bits = prbs7(200)
    times, values = pulse_train(bits, 1.0e-9, 60e-12)
    with pytest.raises(ValueError):
        eyescan.scan(times, -values, bits, 0.0, UI, np.arange(0, UI, 50e-12), 20)


def test_centre_wraps_round_the_unit_interval():
    phases = np.arange(0, UI, 50e-12)
    open_near_edges = {float(p): ((0.1 if p <= 100e-12 or p >= 400e-12 else -0.1), 0.1, 0) for p in phases}
    # open from 400 ps through 100 ps of the next UI: middle at 500 ps, i.e. 0
    centre = eyescan.centre(open_near_edges, UI)
    assert min(centre, UI - centre) == pytest.approx(0, abs=1e-15)


def test_centre_takes_the_widest_run_in_either_order():
    phases = np.arange(0, UI, 50e-12)
    wide_first = {float(p): ((0.1 if 50e-12 <= p <= 200e-12 or p == 350e-12 else -0.1), 0.1, 0) for p in phases}
    wide_last = {float(p): ((0.1 if 250e-12 <= p <= 400e-12 or p == 100e-12 else -0.1), 0.1, 0) for p in phases}
    assert eyescan.centre(wide_first, UI) == pytest.approx(125e-12)
    assert eyescan.centre(wide_last, UI) == pytest.approx(325e-12)


def test_closed_eye_and_bad_input_raise():
    phases = np.arange(0, UI, 50e-12)
    with pytest.raises(ValueError):
        eyescan.centre({float(p): (-0.01, 0.1, 0) for p in phases}, UI)
    with pytest.raises(ValueError):
        eyescan.scan([0.0], [0.0], [0, 1], 0.0, UI, phases, 4)
    with pytest.raises(ValueError):
        eyescan.eye_at_phase(np.arange(10.0), np.zeros(10), [0, 1], 0.0, -UI, 0.0, 4)
