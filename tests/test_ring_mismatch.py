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


def figures(spacing=20.0, locked=1, period=2000.2, drift=0.8, code=44, moves=0.0, late=None):
    """Figures of one sample: clock 1 moved by moves at every code, and clock late[0] by late[1] at all but the lock codes."""
    found = {"freq_code": [code], "spacing_error_ps": [spacing], "spacing_worst_code": [4], "locked": [locked],
             "cpu_s": [100.0]}
    for rotation in range(64):
        nodes = (EVEN + 350.0 - 31.25 * rotation) % 2000.0
        clocks = (nodes + 450.0) % 2000.0
        clocks[1] += moves
        if late and rotation not in (0, 4):
            clocks[late[0]] += late[1]
        for clock in range(8):
            found[f"phase_ck{clock}_code{rotation}_ps"] = [clocks[clock]]
        if rotation in (0, 4):
            for clock in range(8):
                found[f"phase_{ring_phase.NODES[clock]}_code{rotation}_ps"] = [nodes[clock]]
            found[f"node_spacing_code{rotation}_ps"] = [5.0]
            found[f"spacing_code{rotation}_ps"] = [min(spacing, 17.0)]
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
        assert found["spacing_over_limit"] == 3
        assert found["lock_spacing_worst_ps"] == 17.0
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


def test_one_clock_spread_shows_on_that_clock_alone():
    for moves in ([-6.0, 6.0], [6.0, -6.0]):
        samples = [summary.read_sample(figures(late=(5, move))) for move in moves]
        found = summary.summarise(samples)
        # clock 5 spreads by +-6 less an eighth, which the other seven share, at 62 of the 64 codes
        assert found["deviation_ck5_sigma_ps"] == pytest.approx(np.sqrt(62 / 64 * 2 * 5.25 ** 2))
        assert found["deviation_ck5_widest_ps"] == pytest.approx(5.25)
        assert found["deviation_ck2_widest_ps"] == pytest.approx(0.75)
        assert found["deviation_ck2_sigma_ps"] < found["deviation_ck5_sigma_ps"] / 5
        assert found["clock_widest_ps"] == pytest.approx(5.25)
        assert found["node_sigma_ps"] == pytest.approx(0.0, abs=1e-9)
        assert found["buffer_delay_sigma_ps"] == pytest.approx(0.0, abs=1e-9)


def test_worst_of_n_samples_below_a_quantile():
    assert summary.below_quantile(30, 0.9) == pytest.approx(0.0424, abs=1e-4)
    assert summary.below_quantile(2, 0.95) == pytest.approx(0.9025)
    with pytest.raises(ValueError):
        summary.below_quantile(0, 0.9)
    with pytest.raises(ValueError):
        summary.below_quantile(5, 1.0)


def test_report_names_its_generator_and_reads_back():
    samples = [summary.read_sample(figures(moves=move)) for move in (-3.0, 3.0, 0.0)]
    text = summary.report(summary.summarise(samples))
    assert text.startswith("# generated by scripts/ring_mismatch.py from 3 samples")
    lines = [line for line in text.splitlines() if not line.startswith("#")]
    assert all(ring_phase.FIGURE.match(line) for line in lines)
    assert "samples = 3" in lines


def test_clock_deviations_of_a_table():
    table = np.array([(EVEN + 300.0 - 31.25 * code) % 2000.0 for code in range(64)])
    assert np.allclose(bench.clock_deviations(table), 0.0)
    table[10, 7] += 16.0
    found = bench.clock_deviations(table)
    assert found[10, 7] == pytest.approx(14.0)
    assert np.allclose(np.delete(found[10], 7), -2.0)
    assert np.allclose(np.delete(found, 10, axis=0), 0.0)
    with pytest.raises(ValueError):
        bench.clock_deviations(table[:63])
    table[3, 3] = np.nan
    with pytest.raises(ValueError):
        bench.clock_deviations(table)


def test_static_and_coded_parts_of_the_spread():
    rows = []
    for static, coded in ((-4.0, 2.0), (4.0, -2.0)):
        phases = np.tile(EVEN + 700.0, (64, 1))
        phases[:, 3] += static
        phases[::2, 3] += coded
        phases[1::2, 3] -= coded
        rows.append(phases % 2000.0)
    for ordered in (rows, rows[::-1]):
        static, coded = summary.static_and_coded(np.array(ordered))
        # clock 3 keeps 7/8 of a move and each other clock 1/8 of it, so two samples give a variance of
        # 2 move^2 (49 + 7) / 512 averaged over the eight clocks
        assert static == pytest.approx(np.sqrt(2 * 16.0 * 56 / 512))
        assert coded == pytest.approx(np.sqrt(2 * 4.0 * 56 / 512))
    with pytest.raises(ValueError):
        summary.static_and_coded(np.array(rows)[:, :1])
