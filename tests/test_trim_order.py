import importlib.util
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "trim_order.py"
spec = importlib.util.spec_from_file_location("trim_order", BENCH)
trim_order = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim_order)

CLOCKPATH = """.subckt clockpath refp refn irep idac band0 band1
+ ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ckref vdd vss
.ends clockpath
"""


def lane(order=range(8)):
    """A small lane: bias, front end, eight slicers on the given fields, retime, one word stage."""
    lines = [
        ".subckt lane_core rxp rxn iref vdd vss cal " + " ".join(f"trim{i}" for i in range(48)),
        "xbias iref ictle1 ictle2 irep idac vdd vss bias",
        "xfront rxp rxn sinp sinn cal ictle1 ictle2 vdd vss frontend",
        "xclock refp refn irep idac band0 band1",
        "+ phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 ckref vdd vss clockpath",
        "cwireck0 phase0 vss 30f",
    ]
    clocks = [0, 2, 4, 6, 1, 3, 5, 7]
    for slicer, field in zip(range(8), order):
        trims = " ".join(f"trim{6 * field + bit}" for bit in range(6))
        lines.append(f"xs{slicer} sinp sinn phase{clocks[slicer]} {trims} q{slicer} qb{slicer} vdd vss slicer ; note")
    lines += [
        "xretime q0 q1 q2 q3 q4 q5 q6 q7 phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7",
        "+ rd0 rd1 rd2 rd3 re0 re1 re2 re3 clk500 clkdiv vdd vss retime",
        "xdemux rd0 rd1 rd2 rd3 clk500 clk250 data0 data1 data2 data3 data4 data5 data6 data7 vdd vss demux4to8",
        "cwireclk250 clk250 vss 20f",
        ".ends lane_core",
    ]
    return "\n".join(lines) + "\n"


def test_reduced_lane_replaces_the_clock_path_and_loads_what_it_dropped():
    lines, clocks, slicers, loads = trim_order.reduced_lane(lane(), CLOCKPATH)
    assert clocks == {index: f"phase{index}" for index in range(8)}
    assert [slicer["clock"] for slicer in slicers] == ["phase0", "phase2", "phase4", "phase6",
                                                       "phase1", "phase3", "phase5", "phase7"]
    assert slicers[3]["q"] == "q3"
    assert not any(line.startswith(("xclock", "xdemux", "cwireclk250")) for line in lines)
    assert any(line.startswith("cwireck0") for line in lines)
    # bias outputs that fed the clock path get a dc path, retime outputs a capacitance
    assert "rbenchload_irep irep vss 10k" in loads
    assert "rbenchload_idac idac vss 10k" in loads
    assert "cbenchload_rd0 rd0 vss 5f" in loads
    assert "cbenchload_clk500 clk500 vss 5f" in loads
    assert not any("phase" in load or "ckref" in load for load in loads)


def test_reduced_lane_without_eight_slicers_or_clocks_fails():
    short = "\n".join(line for line in lane().splitlines() if not line.startswith("xs7"))
    with pytest.raises(trim_order.BenchError, match="7 slicers"):
        trim_order.reduced_lane(short, CLOCKPATH)
    with pytest.raises(trim_order.BenchError, match="one .subckt lane_core"):
        trim_order.reduced_lane("* nothing here\n", CLOCKPATH)
    unended = lane().replace(".ends lane_core\n", "")
    with pytest.raises(trim_order.BenchError, match="no .ends"):
        trim_order.reduced_lane(unended, CLOCKPATH)


def test_field_clock_follows_the_trim_order():
    assert [trim_order.field_clock(field) for field in range(8)] == [0, 2, 4, 6, 1, 3, 5, 7]
    with pytest.raises(ValueError):
        trim_order.field_clock(8)


def test_field_bits_are_sign_and_magnitude():
    assert trim_order.field_bits(31) == [1, 1, 1, 1, 1, 0]
    assert trim_order.field_bits(-31) == [1, 1, 1, 1, 1, 1]
    assert trim_order.field_bits(16) == [0, 0, 0, 0, 1, 0]
    assert trim_order.field_bits(-5) == [1, 0, 1, 0, 0, 1]
    for wrong in (32, -32, 1.5, True):
        with pytest.raises(ValueError):
            trim_order.field_bits(wrong)


def test_trim_sources_put_field_bits_on_the_lane_ports():
    states = trim_order.schedule()
    lines = {line.split()[1]: line for line in trim_order.trim_sources(states, 1.2)}
    assert len(lines) == 48
    # field 1 starts at -16: sign high, bit 4 high, bit 0 low until its own states
    assert lines["trim11"].split("pwl(")[1].startswith("0.0p 1.2")
    assert lines["trim10"].split("pwl(")[1].startswith("0.0p 1.2")
    assert lines["trim6"].split("pwl(")[1].startswith("0.0p 0 ")
    # field 1 goes to +31 in state 3, so its bit 0 rises at that state's start
    rise = trim_order.state_start(3) * 1e12
    assert f"{rise + 30:.1f}p 1.2" in lines["trim6"]


def base_table(states):
    """Decisions of ideal slicers that follow only their own field."""
    table = {}
    for field in range(8):
        table[field] = [1 if trims[field] < 0 else 0 for _, _, trims in states]
    return table


def test_score_of_a_correct_lane_is_zero():
    states = trim_order.schedule()
    assert trim_order.score(states, base_table(states)) == (0, 0)


def test_score_counts_a_swapped_pair_both_ways():
    states = trim_order.schedule()
    table = base_table(states)
    # fields 2 and 3 wired to each other's slicers
    swapped = dict(table)
    swapped[2], swapped[3] = table[3], table[2]
    not_followed, moved = trim_order.score(states, swapped)
    assert not_followed == 2
    assert moved == 2
    # and in the other order of the pair the count is the same
    swapped = dict(table)
    swapped[5], swapped[4] = table[4], table[5]
    assert trim_order.score(states, swapped) == (2, 2)


def test_score_catches_an_inverted_sign():
    states = trim_order.schedule()
    table = base_table(states)
    table[6] = [1 - value for value in table[6]]
    not_followed, moved = trim_order.score(states, table)
    assert not_followed == 1
    assert moved == 0


def test_score_rejects_garbled_tables():
    states = trim_order.schedule()
    table = base_table(states)
    with pytest.raises(ValueError):
        trim_order.score(states, {field: table[field] for field in range(7)})
    table[0] = table[0][:-1]
    with pytest.raises(ValueError):
        trim_order.score(states, table)
    with pytest.raises(ValueError):
        trim_order.score(states[1:], base_table(states[1:]))


def waveform(stop, vdd, decisions, starts, phase):
    """Clock and q of an ideal slicer that takes each state's decision 200 ps after the edges in it."""
    times = np.arange(0, stop, 5e-12)
    period = trim_order.CLOCK_PERIOD
    clock = np.where(((times - phase) % period) < period / 2, vdd, 0.0)
    q = np.zeros_like(times)
    for index, start in enumerate(starts):
        edges = start + trim_order.TRIM_SETTLE + (phase - start - trim_order.TRIM_SETTLE) % period
        q[times >= edges + 200e-12] = decisions[index] * vdd
    return times, clock, q


@pytest.mark.parametrize("phase", [0.13e-9, 0.77e-9, 1.37e-9, 1.93e-9])
def test_decisions_reads_each_state_after_its_first_edge(phase):
    vdd = 1.2
    states = trim_order.schedule()
    starts = [trim_order.state_start(index) for index in range(len(states))]
    last = starts[-1] + trim_order.STATE
    wanted = [index % 2 for index in range(len(states))]
    times, clock, q = waveform(trim_order.run_length(starts), vdd, wanted, starts, phase)
    assert trim_order.decisions(times, clock, q, vdd, starts, last) == wanted

    # ending the run with the last state leaves a phase without its reading edge unless both
    # edges fall inside that state
    short = times <= last
    period = trim_order.CLOCK_PERIOD
    first = starts[-1] + trim_order.TRIM_SETTLE + (phase - starts[-1] - trim_order.TRIM_SETTLE) % period
    if first + period > last:
        with pytest.raises(trim_order.BenchError):
            trim_order.decisions(times[short], clock[short], q[short], vdd, starts, last)


def test_decisions_fail_when_the_clock_stops():
    vdd = 1.2
    starts = [trim_order.state_start(index) for index in range(3)]
    stop = starts[-1] + trim_order.STATE
    times = np.arange(0, stop, 5e-12)
    clock = np.where(times < starts[1], np.where((times % 2e-9) < 1e-9, vdd, 0.0), 0.0)
    with pytest.raises(trim_order.BenchError):
        trim_order.decisions(times, clock, np.zeros_like(times), vdd, starts, stop)
