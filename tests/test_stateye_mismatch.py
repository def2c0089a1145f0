from pathlib import Path

import numpy as np
import pytest

from model import stateye
from surotor import lanemodel, laneparams

PARAMS = Path(__file__).resolve().parent / "cases" / "model_tt.params"

SPAN = 250.0
STEP = 5.0
OFFSETS = np.arange(-SPAN, SPAN + STEP / 2, STEP)


def params(mismatch=0.0, noise=2.0):
    step = 10.0
    silent = np.zeros(20)
    victim = np.zeros(20)
    victim[5] = 200.0
    return {
        "response_step_ps": np.array([step]),
        "victim_mv": victim,
        "near_mv": silent,
        "far_mv": silent,
        "frontend_noise_mv_rms": np.array([noise]),
        "slicer_noise_mv_rms": np.array([0.0]),
        "ring_jitter_ps_rms": np.array([0.0]),
        "ring_spacing_mismatch_ps": np.array([mismatch]),
    }


def record(centres, slope=1.0, peak=200.0):
    """Decisions of a 1 whose scanned voltage falls by slope mV/ps either side of each clock's centre."""
    clocks = np.arange(len(centres)) * 2
    scan = np.array([peak - slope * np.abs(OFFSETS - centre) for centre in centres])
    rows = len(centres)
    return {
        "clock": clocks.astype(float),
        "bit": np.arange(rows, dtype=float),
        "sent": np.ones(rows),
        "threshold_mv": np.zeros(rows),
        "phase_ps": np.zeros(rows),
        "scan_mv": scan,
        "scan": (SPAN, STEP),
    }


def width(found, mismatch, dither=None):
    offsets, rates = stateye.bathtub(found, params(mismatch), dither or {0: 1.0})
    return stateye.eye_width(offsets, rates)


def test_mismatch_closes_the_eye_by_twice_the_error():
    found = record([0.0, 0.0, 0.0, 0.0])
    # 1e-12 lies 7.03 sigma (14.07 mV) inside 200 mV, at 1 mV/ps either side
    assert width(found, 0.0) == pytest.approx(2 * (200.0 - 14.07), abs=0.5)
    assert width(found, 0.0) - width(found, 20.0) == pytest.approx(40.0, abs=0.5)
    assert width(found, 0.0) - width(found, 7.5) == pytest.approx(15.0, abs=0.5)


def test_mismatch_acts_on_each_clock_in_either_order():
    for centres in ([-30.0, 30.0], [30.0, -30.0]):
        found = record(centres)
        assert width(found, 0.0) == pytest.approx(width(record([0.0]), 0.0) - 60.0, abs=1.0)
        assert width(found, 0.0) - width(found, 10.0) == pytest.approx(20.0, abs=0.5)


def test_without_mismatch_the_bathtub_is_the_mean_of_the_clocks():
    found = record([-20.0, 40.0])
    offsets, rates = stateye.bathtub(found, params(0.0), {0: 1.0})
    table = stateye.ErrorTable(params(0.0))
    alone = [table.probability(found["scan_mv"][row], np.zeros(OFFSETS.size), np.zeros(OFFSETS.size))
             for row in range(2)]
    assert offsets == pytest.approx(OFFSETS)
    assert rates == pytest.approx(np.mean(alone, axis=0), rel=1e-9, abs=1e-300)


def test_mismatch_must_be_a_magnitude():
    with pytest.raises(stateye.EyeError):
        stateye.bathtub(record([0.0]), params(-5.0), {0: 1.0})


def test_params_file_states_the_mismatch(tmp_path):
    lines = [line for line in PARAMS.read_text().splitlines() if not line.startswith("ring_spacing_mismatch_ps")]
    path = tmp_path / "without.params"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(lanemodel.ModelError):
        lanemodel.read_params(path)
    path = tmp_path / "with.params"
    path.write_text("\n".join(lines + ["ring_spacing_mismatch_ps = 12.5"]) + "\n")
    found = lanemodel.read_params(path)
    assert found["ring_spacing_mismatch_ps"].tolist() == [12.5]
    lanemodel.write_params(tmp_path / "again.params", found, "copy for a test")
    assert "ring_spacing_mismatch_ps = 12.5" in (tmp_path / "again.params").read_text().splitlines()
    path.write_text("\n".join(lines + ["ring_spacing_mismatch_ps = 12.5 3"]) + "\n")
    with pytest.raises(lanemodel.ModelError):
        lanemodel.read_params(path)


def stretch(victims, slopes, clocks=None):
    """Closed-loop samples of 1s, one for each victim voltage, with its slope (mV/ps) and data clock."""
    count = len(victims)
    return {
        "clock": np.asarray(clocks if clocks is not None else np.zeros(count), dtype=float),
        "ideal_ps": np.arange(count) * 500.0,
        "bit": np.arange(count, dtype=float),
        "sent": np.ones(count),
        "victim_mv": np.asarray(victims, dtype=float),
        "threshold_mv": np.zeros(count),
        "phase_ps": np.zeros(count),
        "slope": np.asarray(slopes, dtype=float),
    }


def test_mismatch_moves_a_decision_along_its_slope():
    # 2 mV of noise: the margin falls from 30 mV by slope times the mismatch on the worse side
    for mismatch, margin in ((0.0, 30.0), (10.0, 20.0), (20.0, 10.0)):
        found = stateye.segment_rate(stretch([30.0, 30.0], [1.0, 1.0]), params(mismatch))
        assert found == pytest.approx(stateye.q_function(margin / 2.0), rel=1e-3)


def test_mismatch_takes_each_clock_at_its_own_worse_sign():
    expected = stateye.q_function((30.0 - 12.0) / 2.0)
    for slopes in ([1.0, -1.0], [-1.0, 1.0]):
        found = stateye.segment_rate(stretch([30.0, 30.0], slopes, clocks=[0, 2]), params(12.0))
        # one sign for both clocks would leave one of them with 42 mV and halve the rate
        assert found == pytest.approx(expected, rel=1e-3)


def test_mismatch_shortens_the_tolerated_staircase():
    amplitudes = np.round(np.arange(0.1, 1.51, 0.1), 3)

    def tolerated(mismatch):
        # step k's decisions hold 60 - 5 k mV at 1 mV/ps, and 1e-12 needs 14.07 mV with 2 mV of noise
        rates = [stateye.segment_rate(stretch([60.0 - 5.0 * step] * 4, [1.0] * 4), params(mismatch))
                 for step in range(amplitudes.size)]
        return stateye.tolerance(amplitudes, rates)[0]

    assert tolerated(0.0) == pytest.approx(amplitudes[9])
    assert tolerated(10.0) == pytest.approx(amplitudes[7])
    assert tolerated(20.0) == pytest.approx(amplitudes[5])


def test_segment_rate_needs_the_mismatch():
    found = params(5.0)
    del found["ring_spacing_mismatch_ps"]
    with pytest.raises(stateye.EyeError):
        stateye.segment_rate(stretch([30.0], [1.0]), found)
    with pytest.raises(stateye.EyeError):
        stateye.segment_rate(stretch([30.0], [1.0]), params(-1.0))
    with pytest.raises(stateye.EyeError):
        stateye.bathtub(record([0.0]), found, {0: 1.0})


RESULT = "# generated by scripts/ring_mismatch.py\nsamples = 30\nclock_sigma_ps = 4.00\nclock_3sigma_ps = 12.00\n"


def test_mismatch_parameter_comes_from_the_result_file(tmp_path):
    path = tmp_path / "ring_mismatch.txt"
    path.write_text(RESULT)
    assert laneparams.ring_spacing_mismatch(path) == 12.0


def test_a_missing_or_garbled_result_file_fails(tmp_path):
    path = tmp_path / "ring_mismatch.txt"
    with pytest.raises(lanemodel.ModelError):
        laneparams.ring_spacing_mismatch(path)
    for broken in (RESULT.replace("clock_3sigma_ps = 12.00", "clock_3sigma_ps = twelve"),
                   RESULT.replace("clock_3sigma_ps = 12.00\n", ""),
                   RESULT.replace("clock_3sigma_ps = 12.00", "clock_3sigma_ps = -12.00"),
                   RESULT.replace("samples = 30", "samples = 1"),
                   RESULT + "clock_widest_ps 9.0\n"):
        path.write_text(broken)
        with pytest.raises(lanemodel.ModelError):
            laneparams.ring_spacing_mismatch(path)


def test_committed_result_gives_the_parameter():
    value = laneparams.ring_spacing_mismatch()
    assert 0.0 < value < 100.0
    assert laneparams.MISMATCH_RESULT.read_text().startswith("# generated by scripts/ring_mismatch.py")
