import numpy as np
import pytest

from surotor import trackchar
from surotor.trackchar import TrackError

ENV = {"vdd": 1.2}


def end(main, track):
    return {"main_hz": main, "track_hz": track}


def test_track_error_is_the_ratio_change_from_cold_to_hot():
    cold, hot = end(500e6, 500e6), end(451.5e6, 450e6)
    assert trackchar.track_error([cold, hot]) == pytest.approx(451.5 / 450 - 1, rel=1e-9)


def test_track_error_changes_sign_with_the_order_of_the_ends():
    cold, hot = end(500e6, 499e6), end(450e6, 450e6)
    forward = trackchar.track_error([cold, hot])
    backward = trackchar.track_error([hot, cold])
    assert forward == pytest.approx(499 / 500 - 1, rel=1e-9)
    assert backward == pytest.approx(500 / 499 - 1, rel=1e-9)


def test_track_error_is_not_taken_from_track_over_main():
    # a ratio inverted would give 1 / 1.004 - 1, about -0.4 %
    assert trackchar.track_error([end(500e6, 500e6), end(452e6, 450.2e6)]) == pytest.approx(0.004, rel=1e-3)


def test_track_error_of_rings_that_drift_alike_is_zero():
    assert trackchar.track_error([end(520e6, 518e6), end(460e6, 460e6 * 518 / 520)]) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("ends", [
    [end(500e6, 500e6)],
    [end(500e6, 500e6), end(450e6, 450e6), end(400e6, 400e6)],
    [end(500e6, 500e6), {"main_hz": 450e6}],
    [end(500e6, 0.0), end(450e6, 450e6)],
    [end(500e6, 500e6), end(float("nan"), 450e6)],
    [end(-500e6, 500e6), end(450e6, 450e6)],
])
def test_track_error_refuses_missing_or_garbled_ends(ends):
    with pytest.raises(TrackError):
        trackchar.track_error(ends)


def test_division_ratio_counts_ring_edges_in_the_last_divided_period():
    ring = np.arange(40) * 2e-9 + 0.3e-9
    assert trackchar.ring_edges_per_period(ring, ring[3::4]) == 4
    assert trackchar.ring_edges_per_period(ring, ring[1::2]) == 2


def test_division_ratio_reads_the_last_period_when_the_start_differs():
    ring = np.arange(40) * 2e-9
    divided = np.array([ring[1], ring[3], ring[7], ring[11]])
    assert trackchar.ring_edges_per_period(ring, divided) == 4


@pytest.mark.parametrize("ring, divided", [
    (np.arange(10) * 2e-9, np.array([4e-9])),
    (np.arange(10) * 2e-9, np.array([])),
    (np.arange(10) * 2e-9, np.array([8e-9, 4e-9])),
    (np.array([0.0, 2e-9, 1e-9, 6e-9]), np.array([0.5e-9, 6e-9])),
])
def test_division_ratio_refuses_too_few_or_unordered_edges(ring, divided):
    with pytest.raises(TrackError):
        trackchar.ring_edges_per_period(ring, divided)


def test_mean_current_of_a_known_waveform():
    times = np.linspace(0, 8e-9, 4001)
    current = 3e-3 + 1e-3 * np.sin(2 * np.pi * times / 2e-9)
    assert trackchar.mean_current(times, current, 0.0, 8e-9) == pytest.approx(3e-3, rel=1e-6)


def test_mean_current_takes_only_the_window():
    times = np.linspace(0, 10e-9, 1001)
    current = np.where(times < 5e-9, 10e-3, 2e-3)
    assert trackchar.mean_current(times, current, 6e-9, 10e-9) == pytest.approx(2e-3, rel=1e-9)
    assert trackchar.mean_current(times, current, 0.0, 4e-9) == pytest.approx(10e-3, rel=1e-9)


@pytest.mark.parametrize("times, current, start, stop", [
    (np.linspace(0, 1e-9, 11), np.ones(10), 0.0, 1e-9),
    (np.linspace(0, 1e-9, 11), np.ones(11), 2e-9, 3e-9),
    (np.linspace(0, 1e-9, 11), np.ones(11), 1e-9, 0.0),
    (np.linspace(0, 1e-9, 11), np.r_[np.ones(10), np.nan], 0.0, 1e-9),
])
def test_mean_current_refuses_short_or_garbled_input(times, current, start, stop):
    with pytest.raises(TrackError):
        trackchar.mean_current(times, current, start, stop)


def test_simulated_temperature_is_read_from_the_log():
    text = "Circuit: x\nDoing analysis at TEMP = -40.000000 and TNOM = 27.000000\nNo. of Data Rows : 9\n"
    assert trackchar.simulated_temperature(text) == -40.0
    assert trackchar.simulated_temperature(text.replace("-40.000000", "125.000000")) == 125.0


@pytest.mark.parametrize("text", [
    "Circuit: x\nNo. of Data Rows : 9\n",
    "Doing analysis at TEMP = 27.0 and TNOM = 27.0\nDoing analysis at TEMP = 125.0 and TNOM = 27.0\n",
    "Doing analysis at TEMP = hot and TNOM = 27.0\n",
])
def test_simulated_temperature_refuses_a_log_without_one_reading(text):
    with pytest.raises(TrackError):
        trackchar.simulated_temperature(text)


def test_netlist_sets_the_temperature_and_starts_both_rings_alike():
    lines = trackchar.netlist(ENV, 45, 16e-9, -40.0)
    assert ".temp -40" in lines
    assert any(line.startswith("xtrack refp refn idac band0 band1 fine0 fine1 fine2 fine3 clktrack vddtrack vss trackring")
               for line in lines)
    starts = [line for line in lines if line.startswith(".ic ")]
    assert len(starts) == 1
    values = dict(item.split("=") for item in starts[0].split()[1:])
    for stage in range(4):
        for side in "pn":
            assert values[f"v(xtrack.o{stage}{side})"] == values[f"v(xclock.o{stage}{side})"]
    assert values["v(xtrack.o0p)"] != values["v(xtrack.o0n)"]


def test_netlist_holds_the_code_on_both_rings():
    lines = trackchar.netlist(ENV, 45, 16e-9, 125.0)
    assert ".temp 125" in lines
    levels = {line.split()[0]: line.split()[3] for line in lines if line.startswith("vfine") or line.startswith("vband")}
    # 45 = 0b101101: fine0, fine2, fine3 and band1 high
    assert levels == {"vfine0": "1.2", "vfine1": "0.0", "vfine2": "1.2", "vfine3": "1.2", "vband0": "0.0", "vband1": "1.2"}


def test_both_rings_without_the_division_check_takes_a_slow_code(tmp_path, monkeypatch):
    period = 1 / 420e6
    times = np.arange(0.0, 16e-9, 2e-12)
    ring = np.sin(2 * np.pi * times / period)
    # the divider's first edge only, as at ss and 125 C on code 40
    clktrack = np.where(times > 10e-9, 1.2, 0.0)
    data = {"time": times, "main": ring, "track": ring, "clktrack": clktrack, "supply": np.full(times.size, 3.5e-3)}
    monkeypatch.setattr(trackchar.spice, "run", lambda *arguments, **keywords: data)
    monkeypatch.setattr(trackchar, "netlist", lambda *arguments: [])
    env = {"dir": tmp_path, "vdd": 1.2}
    (tmp_path / "slow.log").write_text("Doing analysis at TEMP = 125.000000 and TNOM = 27.000000\n")
    found = trackchar.both_rings(env, 40, 125.0, "slow", divided=False)
    assert found["track_hz"] == pytest.approx(420e6, rel=1e-3)
    assert "divide" not in found
    with pytest.raises(trackchar.TrackError):
        trackchar.both_rings(env, 40, 125.0, "slow")
