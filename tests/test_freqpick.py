import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from surotor import freqpick
from surotor.freqpick import CODES, WINDOW


def linear_ring(slowest, step=0.01):
    """Counts of a ring whose frequency rises by `step` of its slowest value a code."""
    return lambda code: WINDOW * slowest * (1 + step * code) / 500e6


def nearest(count):
    return min(range(CODES), key=lambda code: (abs(count(code) - WINDOW), code))


class Recorder:
    def __init__(self, count):
        self.count = count
        self.calls = []

    def __call__(self, code):
        self.calls.append(code)
        return self.count(code)


def test_known_ring_lands_on_the_nearest_code():
    # 400 MHz at code 0, 4 MHz a code: 500 MHz is exactly code 25
    code, counts = freqpick.pick(linear_ring(400e6))
    assert code == 25
    assert counts[25] == pytest.approx(WINDOW)


@pytest.mark.parametrize("slowest", [320e6, 350e6, 371.3e6, 402.7e6, 433e6, 480e6, 499e6])
def test_pick_matches_the_nearest_code(slowest):
    count = linear_ring(slowest)
    assert freqpick.pick(count)[0] == nearest(count)


def test_search_order_and_each_code_once():
    recorder = Recorder(linear_ring(400e6))
    freqpick.pick(recorder)
    # 32 too fast, 16 slow, 24 slow, 28 fast, 26 fast, 25 exactly 512; the final look reuses 26
    assert recorder.calls == [32, 16, 24, 28, 26, 25]


def test_code_above_taken_only_when_strictly_nearer():
    counts = {code: 400.0 + 10 * code for code in range(CODES)}
    counts[11], counts[12] = 511.0, 514.0
    assert freqpick.pick(counts.get)[0] == 11
    counts[11], counts[12] = 509.0, 513.0
    assert freqpick.pick(counts.get)[0] == 12


def test_tie_keeps_the_lower_code():
    counts = {code: 400.0 + 10 * code for code in range(CODES)}
    counts[11], counts[12] = 509.0, 515.0
    assert freqpick.pick(counts.get)[0] == 11


def test_ends_of_the_range():
    assert freqpick.pick(lambda code: 600.0 + code)[0] == 0
    assert freqpick.pick(lambda code: 400.0 + code)[0] == CODES - 1


def test_count_of_a_ring():
    assert freqpick.count_of(500e6) == pytest.approx(512)
    assert freqpick.count_of(505e6) == pytest.approx(517.12)
    assert freqpick.count_of(500e6, 505e6) == pytest.approx(506.93, abs=0.01)
    assert freqpick.residual_pct(517.12) == pytest.approx(1.0)
    assert freqpick.residual_pct(506.88) == pytest.approx(-1.0)


def test_code_bits():
    assert freqpick.code_bits(37) == (2, 5)
    assert freqpick.code_bits(63) == (3, 15)
    with pytest.raises(ValueError):
        freqpick.code_bits(64)
    with pytest.raises(TypeError):
        freqpick.code_bits(3.0)


@pytest.mark.parametrize("bad", [math.nan, -1.0, "512", None, True])
def test_garbled_count_fails(bad):
    with pytest.raises(ValueError):
        freqpick.pick(lambda code: bad)


def test_bad_frequency_fails():
    with pytest.raises(ValueError):
        freqpick.count_of(0.0)
    with pytest.raises(ValueError):
        freqpick.count_of(math.inf)


# the logic's pick against this routine, on frequency tables (MHz of the ring by code)
ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / name for name in (ROOT / "rtl" / "files.f").read_text().split()]
PICK_BENCH = ROOT / "tests" / "logic" / "pick_tb.sv"


def table_from_counts(counts):
    return [count * 500.0 / WINDOW for count in counts]


def linear_counts(middle, step):
    """Counts that pass 512 halfway between two codes, rising by `step` a code."""
    return [WINDOW + step * (code - middle) for code in range(CODES)]


def with_counts(counts, changes):
    counts = list(counts)
    for code, count in changes.items():
        counts[code] = count
    return counts


def model_table():
    for line in (ROOT / "tests" / "cases" / "model_tt.params").read_text().splitlines():
        key, _, values = line.split("#", 1)[0].partition("=")
        if key.strip() == "ring_free_mhz":
            return [float(value) for value in values.split()]
    raise AssertionError("model_tt.params holds no ring_free_mhz")


# every decision at least 2 counts from its threshold and 4 from a tie, so the logic's whole counts decide alike
PICK_TABLES = {
    "bit0_rejected_upper_nearer": table_from_counts(with_counts(linear_counts(38.5, 4.0), {38: 505.0, 39: 514.0})),
    "bit0_rejected_lower_kept": table_from_counts(with_counts(linear_counts(38.5, 4.0), {38: 510.0, 39: 518.0})),
    "bit0_accepted_upper_nearer": table_from_counts(with_counts(linear_counts(25.5, 4.0), {25: 506.0, 26: 514.0})),
    "bit0_accepted_kept": table_from_counts(with_counts(linear_counts(25.5, 4.0), {25: 510.0, 26: 518.0})),
    "no_bit_accepted": table_from_counts(linear_counts(-20.0, 4.0)),
    "every_bit_accepted": table_from_counts(linear_counts(120.0, 2.0)),
    "model_tt": model_table(),
}


def logic_pick(tmp_path, table, plusargs=()):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    path = tmp_path / "ring.table"
    path.write_text("\n".join(f"{value:.6f}" for value in table) + "\n")
    image = tmp_path / "pick.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-o", str(image), "-s", "pick_tb", *map(str, RTL),
                    str(PICK_BENCH)], check=True, capture_output=True, text=True)
    output = subprocess.run(["vvp", "-n", str(image), f"+table={path}", *plusargs], check=True, capture_output=True,
                            text=True, timeout=300).stdout
    picked = re.search(r"^picked (\d+) count (\d+)$", output, re.MULTILINE)
    assert picked, output
    counted = [(int(code), int(count)) for code, count in re.findall(r"^count (\d+) (\d+)$", output, re.MULTILINE)]
    return counted, int(picked.group(1)), int(picked.group(2)), output


@pytest.mark.parametrize("name", PICK_TABLES)
def test_logic_pick_is_the_routine(tmp_path, name):
    table = PICK_TABLES[name]
    code, counts = freqpick.pick(lambda trial: freqpick.count_of(table[trial] * 1e6))
    counted, picked, picked_count, output = logic_pick(tmp_path, table)

    # the same codes in the same order, each once, and the same answer
    assert [trial for trial, _ in counted] == list(counts), output
    assert picked == code, output
    assert picked_count == dict(counted)[picked]
    for trial, count in counted:
        assert abs(count - counts[trial]) <= 1, (trial, count, counts[trial])

    # the routine on the logic's own whole counts agrees as well
    again, recounted = freqpick.pick(lambda trial: dict(counted)[trial])
    assert again == picked and list(recounted) == [trial for trial, _ in counted]


def test_tables_cover_each_ending():
    endings = {}
    for name, table in PICK_TABLES.items():
        code, counts = freqpick.pick(lambda trial: freqpick.count_of(table[trial] * 1e6))
        last_trial = list(counts)[5]
        endings[name] = (code, len(counts), last_trial & 1 == 1 and counts[last_trial] <= WINDOW)
    assert endings["bit0_rejected_upper_nearer"] == (39, 6, False)
    assert endings["bit0_rejected_lower_kept"] == (38, 6, False)
    assert endings["bit0_accepted_upper_nearer"] == (26, 6, True)
    assert endings["bit0_accepted_kept"] == (25, 6, True)
    assert endings["no_bit_accepted"] == (0, 7, False)
    assert endings["every_bit_accepted"] == (63, 6, True)


def test_cleared_pick_starts_afresh(tmp_path):
    table = PICK_TABLES["bit0_rejected_upper_nearer"]
    clean, picked, _, _ = logic_pick(tmp_path, table)
    # cleared 7 us in, halfway through the second count
    counted, again, _, output = logic_pick(tmp_path, table, ["+clear_after_ns=7000"])
    assert re.search(r"^cleared 0 count 0$", output, re.MULTILINE), output
    assert [trial for trial, _ in counted] == [32] + [trial for trial, _ in clean], output
    assert again == picked
