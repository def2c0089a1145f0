import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))

import model_params  # noqa: E402

PERIOD = 2000.0
SETTLE = 2000.0


def test_every_code_interpolates_between_bands():
    measured = {0: 373.5, 16: 425.7, 32: 505.4, 48: 601.9}
    free = model_params.every_code(measured)
    assert len(free) == 64
    for code, value in measured.items():
        assert free[code] == pytest.approx(value)
    assert np.all(np.diff(free) > 0)
    assert free[63] > 601.9
    full = {code: 400.0 + code for code in range(64)}
    assert model_params.every_code(full) == [400.0 + code for code in range(64)]


def clock_wave(times, rises, vdd=1.2):
    """Square wave at vdd that rises at each instant given and falls half a period later, 20 ps edges."""
    corners = np.sort(np.concatenate([rises - 10.0, rises + 10.0, rises + PERIOD / 2 - 10.0, rises + PERIOD / 2 + 10.0]))
    levels = np.tile([0.0, vdd, vdd, 0.0], len(rises))
    return np.interp(times, corners, levels, left=0.0, right=0.0)


def sweep_data(table, delays):
    """Clock waveforms of a rotator sweep whose phases settle to table with a 2 ns time constant."""
    lock = model_params.LOCK_TIME * 1e12
    hold = model_params.PHASE_CYCLES * PERIOD
    stop = lock + 63 * hold
    times = np.arange(0.0, stop, 4.0)
    starts = np.array([0.0] + [lock + (code - 1) * hold for code in range(1, 64)])
    data = {"time": times * 1e-12}
    references = 400.0 + np.arange(int(stop / PERIOD) + 1) * PERIOD
    rises = {}
    for clock in range(8):
        rises[clock] = []
        for reference in references:
            code = int(np.searchsorted(starts, reference, side="right") - 1)
            target = table[code, clock]
            if code:
                before = table[code - 1, clock]
                step = (target - before + 1000.0) % 2000.0 - 1000.0
                target = target - step * np.exp(-(reference + target - starts[code]) / SETTLE)
            rises[clock].append(reference + target)
        rises[clock] = np.array(rises[clock])
        data[f"ck{clock}"] = clock_wave(times, rises[clock])
    data["clk250"] = clock_wave(times, rises[5][::2] + delays[0])
    data["clk125"] = clock_wave(times, rises[5][::4] + delays[0] + delays[1])
    data["ref125"] = clock_wave(times, references[::4] + delays[2])
    return data


@pytest.fixture(scope="module")
def table():
    codes = np.arange(64)[:, None]
    clocks = np.arange(8)[None, :]
    return (1100.0 + 250.0 * clocks - 31.25 * codes + 3.0 * np.sin(codes / 5.0)) % 2000.0


def test_sweep_reads_table_settling_and_dividers(table):
    found = model_params.analyse_sweep(sweep_data(table, (380.0, 310.0, 800.0)), 1.2)
    assert np.max(np.abs((found["table"] - table + 1000.0) % 2000.0 - 1000.0)) < 1.0
    assert found["settle_ps"] == pytest.approx(SETTLE, rel=0.1)
    assert found["clk250_delay_ps"] == pytest.approx(380.0, abs=2.0)
    assert found["clk125_delay_ps"] == pytest.approx(310.0, abs=2.0)
    assert found["ref125_delay_ps"] == pytest.approx(800.0, abs=2.0)


def test_sweep_refuses_a_missing_clock(table):
    data = sweep_data(table, (380.0, 310.0, 800.0))
    data["ck3"] = np.zeros_like(data["ck3"])
    with pytest.raises(ValueError):
        model_params.analyse_sweep(data, 1.2)


def test_slicer_figures_at_the_common_mode(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("threshold_t0_mv = 0.5\nstep_mv = 2.0\nstep_vcm07_mv = 1.6\nstep_vcm10_mv = 2.6\n")
    assert model_params.slicer_figures(log, 0.85) == (0.5, pytest.approx(2.0))
    assert model_params.slicer_figures(log, 0.925)[1] == pytest.approx(2.3)
    assert model_params.slicer_figures(log, 0.775)[1] == pytest.approx(1.8)
    log.write_text("threshold_t0_mv = 0.5\nstep_mv = 2.0\n")
    with pytest.raises(KeyError):
        model_params.slicer_figures(log, 0.9)


def test_slower_ring_locks_later():
    shift = model_params.lock_shift_ps_per_pct(2)
    assert 30.0 < shift < 50.0


def test_deck_drives_every_frequency_bit_the_clock_path_has():
    env = {"vdd": 1.2}
    ports = (["refp", "refn", "irep", "idac", "band0", "band1", "fine0", "fine1", "fine2", "fine3"]
             + [f"inj{i}" for i in range(32)] + [f"ck{i}" for i in range(8)] + ["ckref", "vdd", "vss"])
    schedule = [(0.0, 0, None), (16e-9, 37, None), (32e-9, 63, 5)]
    lines = model_params.deck(env, ports, schedule, 48e-9, reference=False)
    sources = {line.split()[0]: line for line in lines}
    assert model_params.codes_of(ports) == list(range(64))
    # code 37 = band 2, fine 5: fine0 and fine2 high, band1 high
    for node, levels in (("fine0", [0, 1, 1]), ("fine1", [0, 0, 1]), ("fine2", [0, 1, 1]), ("band0", [0, 0, 1]),
                         ("band1", [0, 1, 1])):
        text = sources[f"v{node}"]
        assert text.count("pwl") == 1, node
        values = [float(value) for value in text.split("(")[1].rstrip(")").split()[1::2]]
        assert values[-1] == pytest.approx(1.2 * levels[-1]), node
        assert values[0] == 0.0, node
    assert sources["xclock"].split()[1:-1] == ports
    assert model_params.codes_of([port for port in ports if not port.startswith("fine")]) == [0, 16, 32, 48]
