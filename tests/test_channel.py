import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from channel import rlgc  # noqa: E402

NETLIST = ROOT / "channel" / "channel.sp"

# test pulse: one 500 ps bit, 60 ps 10-90% edges, first crossing at 100 ps
BIT = 500e-12
RAMP = 75e-12
START = 100e-12
FREQUENCY_STEP = 10e6
POINTS = 2000
WINDOW = 20e-9


def pulse_from_s21(s21, dc):
    """Times and response to the test pulse from S21 at k * FREQUENCY_STEP, k = 1..POINTS."""
    s21 = np.asarray(s21)
    if s21.shape != (POINTS,) or not np.isfinite(s21).all() or not np.isfinite(dc):
        raise ValueError("S21 must hold POINTS finite values")
    frequencies = np.arange(POINTS + 1) * FREQUENCY_STEP
    spectrum = np.concatenate([[dc], s21])
    pulse = BIT * np.sinc(frequencies * BIT) * np.sinc(frequencies * RAMP) * np.exp(-2j * np.pi * frequencies * (START + BIT / 2))

    # zero padding gives a 3.1 ps grid
    count = 16 * POINTS
    response = np.fft.irfft(spectrum * pulse, n=count) * count * FREQUENCY_STEP
    return np.arange(count) / (count * FREQUENCY_STEP), response


def run_ngspice(deck, folder):
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    if result.returncode or re.search(r"\berror\b", log, re.IGNORECASE):
        raise RuntimeError(f"ngspice failed:\n{log[-2000:]}")


def test_netlist_form():
    text = NETLIST.read_text()
    lines = text.splitlines()
    assert lines[0].startswith("*") and "channel/rlgc.py" in lines[0]
    assert lines[1].split() == [".subckt", "channel", *"vtxp vtxn vrxp vrxn ntxp ntxn ftxp ftxn".split()]

    elements = [line.split() for line in lines[2:] if line and not line.startswith(("*", "."))]
    assert {fields[0][0] for fields in elements} <= set("rlck")
    nets = {net for fields in elements if fields[0][0] != "k" for net in fields[1:3]}
    assert "eq" not in nets

    # six lines, a series inductor to each section
    sections = sum(1 for fields in elements if re.fullmatch(r"l[vnf][pn]\d+", fields[0]))
    assert sections == 6 * rlgc.SECTIONS < 3000


def test_pulse_from_s21_known_answers():
    frequencies = np.arange(1, POINTS + 1) * FREQUENCY_STEP
    delay = 1e-9
    times, response = pulse_from_s21(0.5 * np.exp(-2j * np.pi * frequencies * delay), 0.5)

    # half height, one delay late
    assert response.max() == pytest.approx(0.5, abs=0.01)
    above = np.flatnonzero(response > 0.25)
    assert times[above[0]] == pytest.approx(START + delay, abs=5e-12)
    assert times[above[-1]] == pytest.approx(START + BIT + delay, abs=5e-12)


def test_pulse_from_s21_rejects_bad_input():
    with pytest.raises(ValueError):
        pulse_from_s21(np.ones(POINTS - 1), 1.0)
    with pytest.raises(ValueError):
        pulse_from_s21(np.full(POINTS, np.nan), 1.0)


def test_transient_pulse_matches_ac(tmp_path):
    ramp = f"{START - RAMP / 2:.4g} 0 {START + RAMP / 2:.4g} {{a}} {START + BIT - RAMP / 2:.4g} {{a}} {START + BIT + RAMP / 2:.4g} 0"
    deck = f"""pulse response of the channel against its ac response
.include {NETLIST}
xchannel vtxp vtxn vrxp vrxn ntxp ntxn ftxp ftxn channel
vsourcep sourcep 0 dc 0 ac 0.5 pwl(0 0 {ramp.format(a=1)})
vsourcen sourcen 0 dc 0 ac 0.5 180 pwl(0 0 {ramp.format(a=-1)})
rvtxp sourcep vtxp 50
rvtxn sourcen vtxn 50
rvrxp vrxp 0 50
rvrxn vrxn 0 50
rntxp ntxp 0 50
rntxn ntxn 0 50
rftxp ftxp 0 50
rftxn ftxn 0 50
.control
set num_threads=1
set wr_singlescale
ac lin 1 1e6 1e6
let s21 = 2 * (v(vrxp) - v(vrxn))
wrdata low.txt real(s21) imag(s21)
ac lin {POINTS} {FREQUENCY_STEP:g} {POINTS * FREQUENCY_STEP:g}
let s21 = 2 * (v(vrxp) - v(vrxn))
wrdata sweep.txt real(s21) imag(s21)
tran 5p {WINDOW:g}
wrdata pulse.txt v(vrxp) - v(vrxn)
.endc
.end
"""
    run_ngspice(deck, tmp_path)
    low = np.loadtxt(tmp_path / "low.txt")
    sweep = np.loadtxt(tmp_path / "sweep.txt")
    pulse = np.loadtxt(tmp_path / "pulse.txt")
    assert sweep[:, 0] == pytest.approx(np.arange(1, POINTS + 1) * FREQUENCY_STEP)

    # 1 MHz stands for dc: above the ac-coupling corner, below any loss of the line
    times, expected = pulse_from_s21(sweep[:, 1] + 1j * sweep[:, 2], abs(low[1] + 1j * low[2]))
    inside = times <= WINDOW
    simulated = np.interp(times[inside], pulse[:, 0], pulse[:, 1])

    peak = expected.max()
    assert 0.2 < peak < 0.6
    assert np.abs(simulated - expected[inside]).max() < 0.01 * peak
    assert times[np.argmax(simulated)] == pytest.approx(times[np.argmax(expected)], abs=10e-12)
