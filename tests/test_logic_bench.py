import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)

GOOD = """\
some model chatter
check prbs7 locked pass state 11
check prbs7 within_limit FAIL 230.00 us
check prbs7 pick_inj_zero pass 7 windows
train_us = 87.500
verdict prbs7 checks=3 failed=1
"""


def test_case_output_counts_checks_and_failures():
    assert logic.parse_case("prbs7", GOOD) == (3, 1, True)


def test_case_without_verdict_is_unfinished():
    text = "\n".join(line for line in GOOD.splitlines() if not line.startswith("verdict"))
    assert logic.parse_case("prbs7", text) == (3, 1, False)


@pytest.mark.parametrize("bad", [
    GOOD.replace("failed=1", "failed=0"),
    GOOD.replace("checks=3", "checks=4"),
    GOOD.replace("check prbs7 locked", "check silent locked"),
    GOOD.replace("pass state 11", "maybe state 11"),
    GOOD.replace("verdict prbs7", "verdict prbs31"),
    GOOD + "verdict prbs7 checks=3 failed=1\n",
    "verdict prbs7 checks=0 failed=0\n",
])
def test_garbled_case_output_is_an_error(bad):
    with pytest.raises(logic.BenchError):
        logic.parse_case("prbs7", bad)


def test_figure_takes_the_last_value():
    assert logic.figure(GOOD, "train_us") == pytest.approx(87.5)
    assert logic.figure(GOOD + "train_us = 1.5e2\n", "train_us") == pytest.approx(150.0)
    assert logic.figure(GOOD, "missing_us") is None


def params_text(step=2.5, frontend=-3.0, top=620.0):
    frequencies = " ".join(f"{380 + (top - 380) * code / 63:.3f}" for code in range(64))
    return (f"# test parameters\nslicer_trim_step_mv = {step}\nfrontend_offset_mv = {frontend}  # at the slicers\n"
            f"ring_free_mhz = {frequencies}\nring_lock_range_pct = 3\nring_shift_ps_per_pct = 40\n")


def test_cases_derive_offsets_and_a_slow_ring(tmp_path):
    params = tmp_path / "lane.params"
    params.write_text(params_text())
    table = {name: (path, plusargs) for name, path, plusargs in logic.cases(params, tmp_path)}
    assert len(table) >= 6

    # a trim of t steps cancels frontend - t x step
    sending = table["cal_sending"][1]
    assert "+slicer_offset0=-34.0000" in sending
    assert "+slicer_offset7=70.5000" in sending
    bad = [arg for arg in table["cal_fail"][1] if arg.startswith(f"+slicer_offset{logic.BAD_SLICER}=")]
    assert bad == [f"+slicer_offset{logic.BAD_SLICER}=-103.0000"]

    slow_path = table["ring_out"][0]
    slow = logic.read_params(slow_path)
    assert max(slow["ring_free_mhz"]) == pytest.approx(400.0)
    assert slow["ring_free_mhz"][0] == pytest.approx(380 * 400 / 620)
    assert slow["slicer_trim_step_mv"] == [2.5]
    assert table["prbs7"][0] == params


@pytest.mark.parametrize("text", [
    "slicer_trim_step_mv 2.5\n",
    "slicer_trim_step_mv = two\n",
    "slicer_trim_step_mv =\n",
])
def test_garbled_parameter_file_is_an_error(tmp_path, text):
    params = tmp_path / "bad.params"
    params.write_text(text)
    with pytest.raises(logic.BenchError):
        logic.read_params(params)


def test_missing_parameters_are_an_error(tmp_path):
    params = tmp_path / "short.params"
    params.write_text("slicer_trim_step_mv = 2.5\n")
    with pytest.raises(logic.BenchError, match="frontend_offset_mv"):
        logic.cases(params, tmp_path)
    params.write_text(params_text().replace("ring_free_mhz = 380.000 ", "ring_free_mhz = "))
    with pytest.raises(logic.BenchError, match="64 values"):
        logic.cases(params, tmp_path)


def test_missing_tool_fails_the_bench(tmp_path, monkeypatch, capsys):
    params = tmp_path / "lane.params"
    params.write_text(params_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setattr(logic.shutil, "which", lambda name: None)
    assert logic.main(["--params", str(params)]) != 0
    output = capsys.readouterr()
    assert "failures =" not in output.out
    assert "unknown_outputs =" not in output.out
    assert "not on PATH" in output.err


def test_pick_arguments_follow_the_routine():
    # 400 MHz at code 0, 4 MHz a code: 500 MHz is code 25, six counts with bit 0 accepted
    table = [400.0 + 4.0 * code for code in range(64)]
    assert logic.pick_of(table) == (25, 6)
    assert logic.pick_args(table) == ["+pick_code=25", "+pick_windows=6"]
    # too fast at every code: code 0 takes a count of its own
    assert logic.pick_of([600.0 + code for code in range(64)]) == (0, 7)


def test_stuck_off_table_puts_the_picked_code_just_fast():
    table = [400.0 + 4.0 * code for code in range(64)]
    scaled = logic.stuck_off_table(table)
    assert scaled[25] == pytest.approx(500.0 * (1 + logic.STUCK_OFF_OFFSET))
    assert scaled[0] == pytest.approx(400.0 * scaled[25] / 500.0)
    assert logic.pick_of(scaled)[0] == 25


def test_stuck_off_table_that_moves_the_pick_is_an_error():
    # 499.9 MHz at code 24 and 500 MHz at 25: once 25 is 0.1 % fast, 24 is too fast as well and is picked
    table = [400.0 + 4.0 * code for code in range(64)]
    table[24] = 499.9
    with pytest.raises(logic.BenchError, match="leaves code"):
        logic.stuck_off_table(table)


def test_cases_include_the_review_cases(tmp_path):
    params = tmp_path / "lane.params"
    params.write_text(params_text())
    table = {name: (path, plusargs) for name, path, plusargs in logic.cases(params, tmp_path)}
    assert {"restart", "dead_input", "stuck_off"} <= set(table)
    stuck_path, stuck_args = table["stuck_off"]
    assert "+injection_stuck_off=1" in stuck_args
    stuck = logic.read_params(stuck_path)["ring_free_mhz"]
    code = logic.pick_of(stuck)[0]
    assert stuck[code] == pytest.approx(500.5)
    assert f"+pick_code={code}" in stuck_args
    assert all(any(arg.startswith("+pick_code=") for arg in args) for _, args in table.values())


def test_cases_include_the_failure_cases(tmp_path):
    params = tmp_path / "lane.params"
    params.write_text(params_text())
    table = {name: (path, plusargs) for name, path, plusargs in logic.cases(params, tmp_path)}
    assert {"band_fail", "cdr_fail", "four_fail", "cal_timeout", "tx_slow", "rx_words", "silent"} <= set(table)
    assert "+tx_ppm=-200" in table["tx_slow"][1]
    assert "+edge_from_data=1" in table["cdr_fail"][1]
    # the victim stuck at 0 from its first bit with no crosstalk, not a victim that sends nothing
    assert {"+victim_stop_ui=0", "+aggressors=0"} <= set(table["silent"][1])
    assert "+silent=1" not in table["silent"][1]

    deaf_path, deaf_args = table["four_fail"]
    deaf = logic.read_params(deaf_path)["ring_free_mhz"]
    code = logic.pick_of(deaf)[0]
    assert deaf[code] == pytest.approx(500.0 * (1 + logic.DEAF_OFFSET))
    assert f"+injection_deaf_code={logic.DEAF_CODE}" in deaf_args


def test_stopped_ring_picks_the_top_code_with_no_edges():
    # 400 MHz at code 0, 4 MHz a code: the pick would take 25, so the ring stops from 25 and every bit is accepted
    table = [400.0 + 4.0 * code for code in range(64)]
    assert logic.stopped_pick_args(table) == ["+pick_code=63", "+pick_windows=6", "+ring_stop_code=25"]
    # a ring fast at every code picks 0, which stops it from the start
    assert logic.stopped_pick_args([600.0 + code for code in range(64)]) == [
        "+pick_code=63", "+pick_windows=6", "+ring_stop_code=0"]


def test_tracker_arguments_from_the_table_and_shift():
    # steps of 1 % below code 25 and 2 % from it: the limit follows the largest step, the shift the step at the pick
    table = [400.0 * 1.01 ** code if code <= 25 else 400.0 * 1.01 ** 25 * 1.02 ** (code - 25) for code in range(64)]
    values = {"ring_free_mhz": table, "ring_shift_ps_per_pct": [31.25]}
    code, _ = logic.pick_of(table)
    step_pct = 100 * (table[code + 1] / table[code] - 1)
    assert logic.track_args(values) == [f"+track_limit={math.ceil(0.5 * 0.02 * 1024)}",
                                        f"+track_shift={round(-step_pct * 1024)}"]
    # a code up is a faster ring whose phase comes earlier, so the rotator moves down
    assert int(logic.track_args(values)[1].split("=")[1]) < 0


@pytest.mark.parametrize("values", [
    {"ring_free_mhz": [500.0 - code for code in range(64)], "ring_shift_ps_per_pct": [40.0]},
    {"ring_free_mhz": [400.0 + 4.0 * code for code in range(64)]},
    {"ring_free_mhz": [400.0 + 4.0 * code for code in range(64)], "ring_shift_ps_per_pct": [40.0, 41.0]},
])
def test_tracker_arguments_need_a_rising_table_and_one_shift(values):
    with pytest.raises(logic.BenchError):
        logic.track_args(values)


def test_cases_include_the_tracking_cases(tmp_path):
    params = tmp_path / "lane.params"
    params.write_text(params_text())
    table = {name: (path, plusargs) for name, path, plusargs in logic.cases(params, tmp_path)}
    assert {"track_ramp", "track_step", "track_restart"} <= set(table)
    for name in ("track_ramp", "track_step", "track_restart"):
        assert any(arg.startswith("+track_limit=") for arg in table[name][1])
        assert any(arg.startswith("+track_shift=-") for arg in table[name][1])
    assert table["track_ramp"][0] == params
    offset = logic.read_params(table["track_step"][0])
    assert offset["track_offset_pct"] == [logic.TRACK_TEST_OFFSET_PCT]
    assert offset["ring_free_mhz"] == logic.read_params(params)["ring_free_mhz"]
