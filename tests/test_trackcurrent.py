import numpy as np
import pytest

from surotor import spice, trackcurrent
from surotor.trackchar import TrackError

ENV = {"vdd": 1.2}
NS = 1e-9


def test_whole_periods_start_at_the_first_edge_after_settling():
    edges = np.array([1.0, 9.0, 17.0, 25.0, 33.0]) * NS
    assert trackcurrent.whole_periods(edges, 8 * NS, 2) == pytest.approx((9 * NS, 25 * NS))
    assert trackcurrent.whole_periods(edges, 9 * NS, 2) == pytest.approx((17 * NS, 33 * NS))
    assert trackcurrent.whole_periods(edges, 0.0, 1) == pytest.approx((1 * NS, 9 * NS))


@pytest.mark.parametrize("edges, after, periods", [
    ([1e-9, 9e-9, 17e-9], 8e-9, 2),
    ([1e-9, 9e-9, 17e-9, 25e-9], 30e-9, 1),
    ([9e-9, 1e-9, 17e-9, 25e-9], 0.0, 2),
    ([1e-9, 9e-9, float("nan"), 25e-9], 0.0, 2),
    ([1e-9, 9e-9, 17e-9, 25e-9], 0.0, 0),
])
def test_whole_periods_refuse_too_few_or_garbled_edges(edges, after, periods):
    with pytest.raises(TrackError):
        trackcurrent.whole_periods(edges, after, periods)


def test_netlist_runs_the_tracking_ring_alone_on_its_own_supply():
    lines = trackcurrent.netlist(ENV, 45, 30 * NS, "5f")
    assert "vddtrack vddtrack 0 1.2" in lines
    assert "xtrack refp refn idac band0 band1 fine0 fine1 fine2 fine3 clktrack vddtrack vss trackring" in lines
    assert not any(line.startswith("xclock") for line in lines)
    levels = {line.split()[0]: line.split()[3] for line in lines if line.startswith(("vfine", "vband", "vinj"))}
    # 45 = 0b101101, every injector off
    assert [levels[f"v{name}"] for name in ("fine0", "fine1", "fine2", "fine3", "band0", "band1")] == \
        ["1.2", "0.0", "1.2", "1.2", "0.0", "1.2"]
    assert all(levels[f"vinj{index}"] == "0.0" for index in range(32))
    starts = [line for line in lines if line.startswith(".ic ")]
    assert len(starts) == 1 and "v(xtrack.o0p)=" in starts[0] and "xclock" not in starts[0]


def run_returning(times, clktrack, supply):
    def run(env, name, netlist, analysis, vectors, includes=(), klu=False, usage=False):
        assert set(vectors) == {"clktrack", "supply"}
        return {"time": np.asarray(times), "clktrack": np.asarray(clktrack), "supply": np.asarray(supply)}
    return run


def clock(times, period, delay=0.0):
    return 0.6 + 0.6 * np.sin(2 * np.pi * (times - delay) / period)


def test_supply_of_a_known_ring(monkeypatch):
    times = np.arange(0, 36e-9, 5e-12)
    # 3.75 mA with a ripple of whole periods, 4 mA until settled
    supply = 3.75e-3 + 0.5e-3 * np.sin(2 * np.pi * times / 8e-9) + np.where(times < 8e-9, 0.25e-3, 0.0)
    monkeypatch.setattr(spice, "run", run_returning(times, clock(times, 8e-9, 0.3e-9), supply))
    found = trackcurrent.supply(ENV, 45, 2e9, "5f")
    assert found["supply_a"] == pytest.approx(3.75e-3, rel=1e-3)
    assert found["energy_pj_per_bit"] == pytest.approx(2.25, rel=1e-3)
    assert found["clktrack_hz"] == pytest.approx(125e6, rel=1e-4)


def test_supply_reads_clktrack_at_its_own_rate(monkeypatch):
    times = np.arange(0, 36e-9, 5e-12)
    monkeypatch.setattr(spice, "run", run_returning(times, clock(times, 4e-9, 0.3e-9), np.full(times.size, 1e-3)))
    found = trackcurrent.supply(ENV, 45, 2e9, "5f")
    assert found["clktrack_hz"] == pytest.approx(250e6, rel=1e-4)
    assert found["energy_pj_per_bit"] == pytest.approx(0.6, rel=1e-6)


@pytest.mark.parametrize("clktrack, supply", [
    ("stopped", 3.75e-3),
    ("running", -3.75e-3),
    ("running", float("nan")),
])
def test_supply_of_a_stopped_ring_or_a_garbled_current_fails(monkeypatch, clktrack, supply):
    times = np.arange(0, 36e-9, 5e-12)
    divided = clock(times, 8e-9, 0.3e-9) if clktrack == "running" else np.zeros(times.size)
    monkeypatch.setattr(spice, "run", run_returning(times, divided, np.full(times.size, supply)))
    with pytest.raises((TrackError, ValueError)):
        trackcurrent.supply(ENV, 45, 2e9, "5f")
