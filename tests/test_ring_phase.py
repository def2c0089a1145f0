import math

import pytest

from surotor import ring_phase
from surotor.ring_phase import CODES, LSB_PS, PERIOD_PS

LOG = """\
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
rotator_code = 5.000000e+00
band_code = 2.000000e+00
offset_pct = -1.500000e+00
x0p                 =  4.097200e-08
phase_o0p_ps = 4.160900e+02
phase_o1p_ps = 6.652300e+02
phase_o2p_ps = 9.143000e+02
phase_o3p_ps = 1.160900e+03
phase_o0n_ps = 1.415900e+03
phase_o1n_ps = 1.665200e+03
phase_o2n_ps = 1.914500e+03
phase_o3n_ps = 1.612700e+02
locked = 1.000000e+00
xk                  =  3.497524e-08
xk                  =  3.298133e-08
"""


def rotation(start=400.0, error=lambda code: 0.0):
    return {code: (start - code * LSB_PS + error(code)) % PERIOD_PS for code in range(CODES)}


def test_reads_print_and_meas_lines():
    figures = ring_phase.read_figures(LOG)
    assert figures["phase_o0p_ps"] == [416.09]
    assert figures["x0p"] == [4.0972e-08]
    assert figures["xk"] == [3.497524e-08, 3.298133e-08]
    assert ring_phase.last(figures, "xk") == 3.298133e-08


def test_lock_result_of_a_run():
    code, offset, locked, phases = ring_phase.lock_result(ring_phase.read_figures(LOG))
    assert (code, offset, locked) == (5, -1.5, True)
    assert phases["o3n"] == 161.27
    assert phases["o0n"] - phases["o0p"] == pytest.approx(999.81)


def test_garbled_or_missing_log_fails(tmp_path):
    with pytest.raises(ValueError):
        ring_phase.read_figures("Error: measure x0p failed\nno figures here\n")
    with pytest.raises(KeyError):
        ring_phase.lock_result(ring_phase.read_figures(LOG.replace("phase_o2n_ps", "phase_o2n")))
    with pytest.raises(ValueError):
        ring_phase.lock_result(ring_phase.read_figures(LOG.replace("locked = 1.0", "locked = 0.5")))
    with pytest.raises(ValueError):
        ring_phase.lock_result(ring_phase.read_figures(LOG.replace("rotator_code = 5.0", "rotator_code = 5.5")))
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
