import importlib.util
from pathlib import Path

import numpy as np
import pytest

from surotor import ring_phase

ROOT = Path(__file__).resolve().parent.parent


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load("ring_mismatch_bench", ROOT / "benches" / "ring_mismatch.py")
summary = load("ring_mismatch_summary", ROOT / "scripts" / "ring_mismatch.py")

EVEN = np.arange(8) * 250.0


def stage_waves(delays_ps, period_ps=2000.0, stop_ps=8000.0):
    """Differential stage outputs that rise through zero delays_ps[s] after every period."""
    times = np.arange(0.0, stop_ps, 1.0)
    data = {"time": times * 1e-12}
    for stage, delay in enumerate(delays_ps):
        data[f"o{stage}"] = np.sin(2 * np.pi * (times - delay) / period_ps)
    return data


def test_nodes_come_in_ring_order():
    delays = [100.0, 350.0, 600.0, 850.0]
    crossings = bench.node_crossings(stage_waves(delays))
    assert len(crossings) == 8
    firsts = [float(found[0]) * 1e12 for found in crossings]
    # p nodes where each difference rises, n nodes half a period later where it falls
    assert firsts == pytest.approx(delays + [delay + 1000.0 for delay in delays], abs=0.01)


def test_a_late_stage_shows_on_its_own_nodes():
    crossings = bench.node_crossings(stage_waves([100.0, 350.0, 620.0, 850.0]))
    firsts = np.array([float(found[0]) * 1e12 for found in crossings])
    assert firsts[2] - firsts[1] == pytest.approx(270.0, abs=0.01)
    assert firsts[6] - firsts[5] == pytest.approx(270.0, abs=0.01)


def test_deviations_of_one_late_clock():
    phases = (EVEN + 900.0) % 2000.0
    assert np.allclose(summary.deviations(phases), 0.0)
    phases[3] += 16.0
    found = summary.deviations(phases)
    assert found[3] == pytest.approx(14.0)
    assert np.allclose(np.delete(found, 3), -2.0)


def test_deviations_across_the_wrap():
    phases = (EVEN + 1900.0) % 2000.0
    phases[0] -= 8.0
    found = summary.deviations(phases)
    assert found[0] == pytest.approx(-7.0)
    assert np.allclose(found[1:], 1.0)


def test_deviations_refuse_short_or_garbled_rows():
    with pytest.raises(ValueError):
        summary.deviations(EVEN[:7])
    with pytest.raises(ValueError):
        summary.deviations(np.append(EVEN[:7], np.nan))


def samples_with(moves):
    """Rows of phases [sample, code, clock] with clock 2 moved by each value and clock 6 the other way."""
    rows = []
    for move in moves:
        phases = np.tile(EVEN + 700.0, (2, 1))
        phases[:, 2] += move
        phases[:, 6] -= move
        rows.append(phases % 2000.0)
    return np.array(rows)


def test_mismatch_sigma_of_known_moves():
    sigma, widest = summary.mismatch_sigma(samples_with([-8.0, 8.0, -8.0, 8.0]))
    # clocks 2 and 6 each spread by a sample sigma of sqrt(4 / 3) * 8, the other six not at all
    assert sigma == pytest.approx(np.sqrt(2 / 8 * 64 * 4 / 3))
    assert widest == pytest.approx(8.0)


def test_mismatch_sigma_ignores_the_design_pattern():
    common = samples_with([20.0, 20.0, 20.0])
    assert summary.mismatch_sigma(common) == pytest.approx((0.0, 0.0), abs=1e-9)
    with pytest.raises(ValueError):
        summary.mismatch_sigma(common[:1])


def figures(spacing=20.0, locked=1, period=2000.2, drift=0.8, code=44, moves=0.0):
    found = {"freq_code": [code], "spacing_error_ps": [spacing], "locked": [locked], "cpu_s": [100.0]}
    for rotation in (0, 4):
        nodes = (EVEN + 350.0 - 107.0 * rotation / 4) % 2000.0
        clocks = (nodes + 450.0) % 2000.0
        clocks[1] += moves
        for clock in range(8):
            found[f"phase_ck{clock}_code{rotation}_ps"] = [clocks[clock]]
            found[f"phase_{ring_phase.NODES[clock]}_code{rotation}_ps"] = [nodes[clock]]
        found[f"node_spacing_code{rotation}_ps"] = [5.0]
        found[f"period_code{rotation}_ps"] = [period]
        found[f"drift_code{rotation}_ps"] = [drift]
    return found


def test_summary_of_spacing_and_lock_in_either_order():
    samples = [summary.read_sample(figures(spacing=value, locked=int(value < 40.0)))
               for value in (30.0, 50.0, 40.0)]
    for ordered in (samples, samples[::-1]):
        found = summary.summarise(ordered)
        assert found["spacing_mean_ps"] == pytest.approx(40.0)
        assert found["spacing_sigma_ps"] == pytest.approx(10.0)
        assert found["spacing_worst_ps"] == 50.0
        assert found["lost_lock"] == 2
        assert found["lost_period_or_phase"] == 0
        assert found["samples"] == 3


def test_summary_tells_a_drifting_clock_from_a_wide_gap():
    samples = [summary.read_sample(figures(locked=0, drift=6.0)), summary.read_sample(figures())]
    found = summary.summarise(samples)
    assert found["lost_lock"] == 1 and found["lost_period_or_phase"] == 1


def test_summary_puts_the_spread_on_the_buffers():
    samples = [summary.read_sample(figures(moves=move)) for move in (-6.0, 6.0)]
    found = summary.summarise(samples)
    assert found["clock_3sigma_ps"] == pytest.approx(3 * found["clock_sigma_ps"])
    assert found["node_sigma_ps"] == pytest.approx(0.0, abs=1e-9)
    assert found["buffer_delay_sigma_ps"] > 0.0


def test_sample_refuses_missing_or_garbled_figures():
    broken = figures()
    del broken["phase_ck5_code4_ps"]
    with pytest.raises(KeyError):
        summary.read_sample(broken)
    with pytest.raises(ValueError):
        summary.read_sample(figures(locked=0.5))


def test_sample_folders_in_number_order(tmp_path):
    base = tmp_path / "spec" / "ring_mismatch"
    for number in (10, 2, 1):
        (base / f"tt_1v20_27c_sample_{number}").mkdir(parents=True)
    assert list(summary.sample_folders(tmp_path)) == [1, 2, 10]


def test_sample_folders_need_two_samples(tmp_path):
    (tmp_path / "spec" / "ring_mismatch" / "tt_1v20_27c").mkdir(parents=True)
    (tmp_path / "spec" / "ring_mismatch" / "tt_1v20_27c_sample_1").mkdir(parents=True)
    with pytest.raises(ValueError):
        summary.sample_folders(tmp_path)
