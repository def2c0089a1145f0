import math

import pytest

from surotor import ring_phase
from surotor.ring_phase import CODES, LSB_PS, PERIOD_PS

LOG = """\
pick_residual_signed_pct = 0.152
freq_code = 43
offset_pct = -1.5
phase_ck0_code0_ps = 416.09
phase_ck1_code0_ps = 665.23
phase_ck2_code0_ps = 914.30
phase_ck3_code0_ps = 1160.90
phase_ck4_code0_ps = 1415.90
phase_ck5_code0_ps = 1665.20
phase_ck6_code0_ps = 1914.50
phase_ck7_code0_ps = 161.27
phase_ck0_code4_ps = 300.5
locked = 1
step_shift_ps = -24.10
step_shift_ps = -24.30
"""


def rotation(start=400.0, error=lambda code: 0.0):
    return {code: (start - code * LSB_PS + error(code)) % PERIOD_PS for code in range(CODES)}


def test_reads_printed_figures():
    figures = ring_phase.read_figures(LOG)
    assert figures["phase_ck0_code0_ps"] == [416.09]
    assert figures["step_shift_ps"] == [-24.1, -24.3]
    assert ring_phase.last(figures, "step_shift_ps") == -24.3


def test_lock_result_of_a_run(tmp_path):
    (tmp_path / "command.log").write_text(LOG)
    code, offset, locked, phases = ring_phase.lock_result(ring_phase.read_run(tmp_path))
    assert (code, offset, locked) == (43, -1.5, True)
    assert phases["o3n"] == 161.27
    assert phases["o0n"] - phases["o0p"] == pytest.approx(999.81)


def test_garbled_or_missing_log_fails(tmp_path):
    with pytest.raises(ValueError):
        ring_phase.read_figures("Error: measure x0p failed\nno figures here\n")
    with pytest.raises(KeyError):
        ring_phase.lock_result(ring_phase.read_figures(LOG.replace("phase_ck6_code0_ps", "phase_ck6_ps")))
    with pytest.raises(ValueError):
        ring_phase.lock_result(ring_phase.read_figures(LOG.replace("locked = 1", "locked = 0.5")))
    with pytest.raises(ValueError):
        ring_phase.lock_result(ring_phase.read_figures(LOG.replace("freq_code = 43", "freq_code = 43.5")))
    with pytest.raises(FileNotFoundError):
        ring_phase.read_run(tmp_path)


def test_linear_rotation_has_no_inl():
    phases = rotation()
    assert ring_phase.inl_lsb(phases) == pytest.approx(0.0, abs=1e-9)
    assert max(abs(step) for step in ring_phase.dnl_lsb(phases)) == pytest.approx(0.0, abs=1e-9)


def test_sine_error_gives_its_peak_to_peak():
    # 10 ps amplitude repeating every node pair: 20 ps peak to peak, 0.64 LSB
    phases = rotation(error=lambda code: 10.0 * math.sin(2 * math.pi * code / 8))
    assert ring_phase.inl_lsb(phases) == pytest.approx(20.0 / LSB_PS, rel=1e-3)


def test_offset_and_wrap_do_not_count():
    shifted = rotation(start=1990.0, error=lambda code: 5.0 * (code % 8 == 3))
    assert ring_phase.inl_lsb(shifted) == pytest.approx(5.0 / LSB_PS, rel=1e-9)


def test_wrong_direction_or_twice_the_step_is_large():
    backwards = {code: (400.0 + code * LSB_PS) % PERIOD_PS for code in range(CODES)}
    double = {code: (400.0 - 2 * code * LSB_PS) % PERIOD_PS for code in range(CODES)}
    assert ring_phase.inl_lsb(backwards) > 20
    assert ring_phase.inl_lsb(double) > 20


def test_one_late_code_shows_in_dnl_at_both_steps():
    phases = rotation(error=lambda code: 15.625 * (code == 10))
    dnl = ring_phase.dnl_lsb(phases)
    assert dnl[9] == pytest.approx(-0.5)
    assert dnl[10] == pytest.approx(0.5)
    assert dnl[63] == pytest.approx(0.0, abs=1e-9)


def test_missing_or_nan_code_fails():
    phases = rotation()
    del phases[17]
    with pytest.raises(ValueError):
        ring_phase.inl_lsb(phases)
    phases = rotation()
    phases[3] = float("nan")
    with pytest.raises(ValueError):
        ring_phase.inl_lsb(phases)


def test_worst_node_in_either_order():
    assert ring_phase.worst_node({"o0p": 0.4, "o1p": 0.9}) == ("o1p", 0.9)
    assert ring_phase.worst_node({"o1p": 0.9, "o0p": 0.4}) == ("o1p", 0.9)
    with pytest.raises(ValueError):
        ring_phase.worst_node({})


def test_lock_edge():
    assert ring_phase.lock_edge({0.0: True, 2.0: True, 4.0: False, 3.0: True}) == (3.0, 4.0)
    assert ring_phase.lock_edge({0.0: True, -2.0: True, -4.0: True}) == (-4.0, None)
    # a lock regained beyond a loss does not extend the range
    assert ring_phase.lock_edge({0.0: True, 2.0: False, 4.0: True}) == (0.0, 2.0)
    assert ring_phase.lock_edge({0.0: False}) == (None, 0.0)
    with pytest.raises(ValueError):
        ring_phase.lock_edge({})
    with pytest.raises(ValueError):
        ring_phase.lock_edge({2.0: True, -2.0: True})
