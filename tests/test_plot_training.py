import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("plot_training", ROOT / "scripts" / "plot_training.py")
plot = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot)

HEADER = "# time_us state freq_code rotator_code\n"


def test_trace_columns(tmp_path):
    path = tmp_path / "train.trace"
    path.write_text(HEADER + "0.250 1 32 0\n0.500 3 44 0\n55.000 11 44 60\n")
    trace = plot.read_trace(path)
    assert list(trace["state"]) == [1, 3, 11]
    assert list(trace["freq_code"]) == [32, 44, 44]
    assert list(trace["rotator_code"]) == [0, 0, 60]
    assert trace["time_us"][-1] == pytest.approx(55.0)
    assert plot.STATES[11] == "LOCKED" and plot.STATES[1] == "PICK"


@pytest.mark.parametrize("body", ["0.25 1 32\n0.5 1 32 0\n", "0.25 1 32 0\n0.5 x 32 0\n", "0.25 1 32 0\n0.5 1 64 0\n",
                                  "0.5 1 32 0\n0.25 1 32 0\n", "0.25 1 32 0\n"])
def test_garbled_trace_fails(tmp_path, body):
    path = tmp_path / "train.trace"
    path.write_text(HEADER + body)
    with pytest.raises(plot.TraceError):
        plot.read_trace(path)


def test_missing_trace_fails(tmp_path):
    with pytest.raises(plot.TraceError):
        plot.read_trace(tmp_path / "train.trace")
