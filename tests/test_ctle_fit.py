import numpy as np
import pytest

from surotor import ctle_fit


def stage(frequency, zero, first, second, gain=1.2):
    s = 2j * np.pi * frequency
    return gain * (1 + s / (2 * np.pi * zero)) / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def write(path, frequency, response):
    with open(path, "w") as handle:
        for f, h in zip(frequency, response):
            handle.write(f" {f:.10e}  {h.real:.10e}  {h.imag:.10e} \n")


FREQUENCY = np.linspace(5e6, 8e9, 1600)


def test_recovers_zero_and_poles(tmp_path):
    path = tmp_path / "ctle1_response.txt"
    write(path, FREQUENCY, stage(FREQUENCY, 350e6, 700e6, 3e9))
    result = ctle_fit.fit_stage(*ctle_fit.read_response(path))
    assert result["zero_hz"] == pytest.approx(350e6, rel=0.01)
    assert result["pole_low_hz"] == pytest.approx(700e6, rel=0.01)
    assert result["pole_high_hz"] == pytest.approx(3e9, rel=0.01)
    assert result["dc"] == pytest.approx(1.2, rel=0.01)
    assert result["error"] < 0.01


def test_poles_sorted_whichever_way_they_are_given():
    forward = ctle_fit.fit_stage(FREQUENCY, stage(FREQUENCY, 300e6, 900e6, 2.5e9))
    backward = ctle_fit.fit_stage(FREQUENCY, stage(FREQUENCY, 300e6, 2.5e9, 900e6))
    for result in (forward, backward):
        assert result["pole_low_hz"] == pytest.approx(900e6, rel=0.01)
        assert result["pole_high_hz"] == pytest.approx(2.5e9, rel=0.01)


def test_zero_and_pole_not_swapped():
    result = ctle_fit.fit_stage(FREQUENCY, stage(FREQUENCY, 700e6, 350e6, 3e9))
    assert result["zero_hz"] == pytest.approx(700e6, rel=0.01)
    assert result["pole_low_hz"] == pytest.approx(350e6, rel=0.01)


def test_right_half_plane_zero_raises():
    s = 2j * np.pi * FREQUENCY
    response = (1 - s / (2 * np.pi * 350e6)) / ((1 + s / (2 * np.pi * 700e6)) * (1 + s / (2 * np.pi * 3e9)))
    with pytest.raises(ValueError, match="right half plane"):
        ctle_fit.fit_stage(FREQUENCY, response)


def test_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        ctle_fit.read_response(tmp_path / "absent.txt")


def test_garbled_file_raises(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text(" 1e6 1.0\n" * 20)
    with pytest.raises(ValueError, match="expected frequency"):
        ctle_fit.read_response(path)
    path.write_text(" 1e6 1.0 nope\n" * 20)
    with pytest.raises(ValueError, match="not a number"):
        ctle_fit.read_response(path)
    path.write_text("")
    with pytest.raises(ValueError, match="too few"):
        ctle_fit.read_response(path)


def test_main_without_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit):
        ctle_fit.main()


def test_main_with_missing_stage_fails(tmp_path, monkeypatch):
    write(tmp_path / "ctle1_response.txt", FREQUENCY, stage(FREQUENCY, 350e6, 700e6, 3e9))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(FileNotFoundError):
        ctle_fit.main()


def test_main_prints_both_stages(tmp_path, monkeypatch, capsys):
    write(tmp_path / "ctle1_response.txt", FREQUENCY, stage(FREQUENCY, 350e6, 700e6, 3e9))
    write(tmp_path / "ctle2_response.txt", FREQUENCY, stage(FREQUENCY, 400e6, 850e6, 5e9))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    ctle_fit.main()
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["ctle1_zero_mhz"]) == pytest.approx(350, rel=0.01)
    assert float(lines["ctle2_pole_high_ghz"]) == pytest.approx(5, rel=0.01)


def test_main_rejects_a_response_the_model_cannot_follow(tmp_path, monkeypatch):
    s = 2j * np.pi * FREQUENCY
    resonance = 1 / (1 + s / (2 * np.pi * 1.5e9 * 0.2) + (s / (2 * np.pi * 1.5e9)) ** 2)
    write(tmp_path / "ctle1_response.txt", FREQUENCY, stage(FREQUENCY, 350e6, 700e6, 3e9) * resonance)
    write(tmp_path / "ctle2_response.txt", FREQUENCY, stage(FREQUENCY, 350e6, 700e6, 3e9))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises((SystemExit, ValueError)):
        ctle_fit.main()
