import subprocess

import pytest

from surotor import spice


class FakeNgspice:
    """Stands in for ngspice: writes the log and the vectors that each attempt is given."""

    def __init__(self, logs):
        self.logs = list(logs)
        self.decks = []

    def __call__(self, argv, cwd, stdout, stderr):
        deck = argv[-1]
        text = open(deck).read()
        self.decks.append(text)
        log = self.logs.pop(0)
        stdout.write(log)
        if "Timestep too small" not in log:
            data = next(line.split()[1] for line in text.splitlines() if line.startswith("wrdata"))
            with open(data, "w") as table:
                table.write(" time out\n 0.0 0.0\n 1e-9 1.0\n")
        return subprocess.CompletedProcess(argv, 0 if "Timestep too small" not in log else 1)


def environment(tmp_path):
    return {"dir": tmp_path, "header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice"}


def test_klu_run_that_stops_is_run_again_on_sparse(tmp_path, monkeypatch):
    fake = FakeNgspice(["doAnalyses: TRAN:  Timestep too small\n", "done\n"])
    monkeypatch.setattr(spice.subprocess, "run", fake)
    data = spice.run(environment(tmp_path), "deck", ["r1 in out 1k"], "tran 1p 1n", {"out": "v(out)"}, klu=True)
    assert data["out"][-1] == 1.0
    assert spice.KLU in fake.decks[0] and spice.SPARSE in fake.decks[1]
    assert (tmp_path / "deck.klu.log").read_text().startswith("doAnalyses")


def test_sparse_run_that_stops_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice.subprocess, "run", FakeNgspice(["doAnalyses: TRAN:  Timestep too small\n"]))
    with pytest.raises(spice.SpiceError):
        spice.run(environment(tmp_path), "deck", ["r1 in out 1k"], "tran 1p 1n", {"out": "v(out)"})


def test_klu_and_sparse_both_stopping_fails(tmp_path, monkeypatch):
    fake = FakeNgspice(["Timestep too small\n", "Timestep too small\n"])
    monkeypatch.setattr(spice.subprocess, "run", fake)
    with pytest.raises(spice.SpiceError):
        spice.run(environment(tmp_path), "deck", ["r1 in out 1k"], "tran 1p 1n", {"out": "v(out)"}, klu=True)
    assert len(fake.decks) == 2


def test_usage_follows_the_analysis_only_when_asked(tmp_path, monkeypatch):
    fake = FakeNgspice(["done\n", "done\n"])
    monkeypatch.setattr(spice.subprocess, "run", fake)
    spice.run(environment(tmp_path), "deck", ["r1 in out 1k"], "tran 1p 1n", {"out": "v(out)"}, usage=True)
    spice.run(environment(tmp_path), "deck", ["r1 in out 1k"], "tran 1p 1n", {"out": "v(out)"})
    asked, plain = (deck.splitlines() for deck in fake.decks)
    assert asked[asked.index("tran 1p 1n") + 1] == "rusage all"
    assert "rusage all" not in plain
