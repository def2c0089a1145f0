import pytest

from surotor import bench


def test_environment_reads_the_run(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.14")
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_1v14_125c")
    env = bench.environment()
    assert env["vdd"] == pytest.approx(1.14)
    assert env["corner"] == "ss_1v14_125c"
    assert env["dir"] == tmp_path


def test_environment_missing_raises(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(ValueError, match="not set"):
        bench.environment()


def test_every_command_bench_has_a_priority_and_the_lane_the_highest():
    from surotor import bench

    assert bench.PRIORITY["lane"] == min(bench.PRIORITY.values()) == 0
    assert all(bench.PRIORITY[name] > 0 for name in ("model", "ring_free", "ring_lock", "trim_order"))


def test_printed_figures():
    from surotor import bench

    lines = ["# a comment", "train_us = 54.776", "  heye_ui = 0.3574  ", "state: 11", "locked = 1"]
    assert bench.printed_figures(lines) == {"train_us": 54.776, "heye_ui": 0.3574, "locked": 1.0}


def test_printed_figure_without_a_number_fails():
    import pytest

    from surotor import bench

    with pytest.raises(ValueError):
        bench.printed_figures(["train_us = fast"])
