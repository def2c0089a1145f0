import importlib.util
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "frontend_eye.py"
spec = importlib.util.spec_from_file_location("frontend_eye", BENCH)
frontend_eye = importlib.util.module_from_spec(spec)
spec.loader.exec_module(frontend_eye)


def test_time_average_weights_by_time_step():
    # 1 V for 9 ns on a fine grid, then 0 V for 1 ns on a coarse one: 0.9 V, where a plain
    # mean of the points would give about 0.99
    times = np.concatenate((np.linspace(0, 9e-9, 901), [9e-9 + 1e-15, 10e-9]))
    values = np.concatenate((np.ones(901), [0.0, 0.0]))
    assert frontend_eye.time_average(times, values) == pytest.approx(0.9, rel=1e-3)


def test_time_average_of_garbage_raises():
    with pytest.raises(ValueError):
        frontend_eye.time_average([1e-9], [0.5])
    with pytest.raises(ValueError):
        frontend_eye.time_average([1e-9, 1e-9], [0.5, 0.6])


def test_best_phase_picks_the_widest_eye_whichever_comes_first():
    found = {0.0: (0.05, 0.2, 13), 1e-10: (0.12, 0.21, 13), 2e-10: (0.08, 0.2, 13)}
    assert frontend_eye.best_phase(found) == 1e-10
    reordered = {2e-10: (0.12, 0.2, 13), 1e-10: (0.08, 0.21, 13), 0.0: (0.05, 0.2, 13)}
    assert frontend_eye.best_phase(reordered) == 2e-10


def test_best_phase_of_nothing_raises():
    with pytest.raises(frontend_eye.BenchError):
        frontend_eye.best_phase({})


def test_transmitters_start_quiet_and_name_the_channel():
    victim, lines = frontend_eye.transmitters()
    assert len(victim) == frontend_eye.BITS
    assert lines[-1].startswith("xchannel vtxp vtxn rxp rxn ntxp ntxn ftxp ftxn")
    # every source opens at the common mode, so the coupling capacitors charge to it alone
    for line in lines[:-1]:
        if line.startswith("v"):
            assert " pwl(0.000p 0.6 " in line
