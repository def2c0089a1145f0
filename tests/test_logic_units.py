import re
import shutil
import subprocess
from pathlib import Path

import pytest

from channel import sources
from surotor import rotator

ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / name for name in (ROOT / "rtl" / "files.f").read_text().split()]
BENCHES = ROOT / "tests" / "logic"

def simulate(tmp_path, top, sources_list=None, plusargs=()):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    image = tmp_path / f"{top}.vvp"
    files = sources_list or RTL
    subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-o", str(image), "-s", top,
                    *map(str, files), str(BENCHES / f"{top}.sv")], check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(image), *plusargs], check=True, capture_output=True, text=True)
    return run.stdout


def test_decoder_matches_the_rotator_mapping(tmp_path):
    lines = simulate(tmp_path, "decode_tb").splitlines()
    assert "reset 00000000" in lines
    decoded = {"hold": {}, "up": {}, "down": {}}
    for line in lines:
        match = re.fullmatch(r"(hold|up|down) (\d+) ([0-9a-f]{8})", line)
        if match:
            decoded[match.group(1)][int(match.group(2))] = int(match.group(3), 16)
    for selected, words in decoded.items():
        assert sorted(words) == list(range(64)), selected
        for code, word in words.items():
            expected = sum(bit << index for index, bit in enumerate(rotator.inj_bits(code)))
            assert word == expected, (selected, code)
    assert decoded["hold"][60] == 0x4000_0004
    assert decoded["up"][63] == 0x1000_0007
    assert decoded["down"][1] == 0x0000_0017


def word_bits(words):
    return [(word >> bit) & 1 for word in words for bit in range(16)]


def test_generator_sends_the_sources_sequences(tmp_path):
    output = simulate(tmp_path, "prbs_tb")
    sent = {7: [], 31: []}
    for order, _, word in re.findall(r"word (\d+) (\d+) ([0-9a-f]{4})", output):
        sent[int(order)].append(int(word, 16))
    # the first words after a reset are the zero of the output register and, for PRBS31, the reseed
    assert word_bits(sent[7][:8]) == sources.prbs(7, 128, 0x7F)[:128]
    reference = sources.prbs(31, 256, 0x7FFF_FFFF)
    bits = word_bits(sent[31])
    assert any(bits[16 * skip:16 * skip + 64] == reference[:64] for skip in range(3))


def test_checker_locks_counts_and_needs_transitions(tmp_path):
    output = simulate(tmp_path, "prbs_tb")
    locks = re.findall(r"lock (\d+) (\d) errors (\d+)", output)
    assert locks[:4] == [("7", "1", "0"), ("31", "1", "0"), ("7", "0", "0"), ("31", "0", "0")]
    assert re.findall(r"flipped (\d+) errors (\d+)", output) == [("7", "3"), ("31", "3")]


def test_checker_counts_a_dead_input_after_lock(tmp_path):
    output = simulate(tmp_path, "prbs_tb")
    dead = re.findall(r"dead (\d+) words (\d+) lock (\d) errors (\d+)", output)
    assert [order for order, _, _, _ in dead] == ["7", "31"], output
    for order, words, lock, errors in dead:
        # every bit of every silent word, less the few words before the taps see only zeros
        assert lock == "0"
        assert 16 * (int(words) - 3) <= int(errors) <= 16 * int(words) + 3, (order, errors)


def test_reset_test_passes_and_catches_a_missing_reset(tmp_path):
    output = simulate(tmp_path, "reset_tb")
    assert "unknown_outputs = 0" in output.splitlines()

    broken = tmp_path / "broken"
    broken.mkdir()
    for path in RTL:
        (broken / path.name).write_text(path.read_text())
    top = broken / "lane_ctrl.sv"
    text = top.read_text()
    assert "            rx_valid <= 1'b0;\n" in text
    top.write_text(text.replace("            rx_valid <= 1'b0;\n", ""))
    output = simulate(tmp_path, "reset_tb", sources_list=[broken / path.name for path in RTL])
    assert "unknown_outputs = 1" in output.splitlines()


@pytest.mark.parametrize("top, checks", [("offset_tb", 8), ("cdr_tb", 17), ("status_tb", 6)])
def test_self_checking_unit_benches(tmp_path, top, checks):
    output = simulate(tmp_path, top)
    results = re.findall(r"^check (\S+(?: \d+)?) (pass|FAIL)", output, re.MULTILINE)
    assert len(results) == checks, output
    assert all(result == "pass" for _, result in results), output
    assert "failed 0" in output.splitlines()


# the reference models and the wrappers that put each filter behind the gearbox's word register
CDR_STAGE = [ROOT / "rtl" / "cdr_filter.sv", ROOT / "rtl" / "rotator_decode.sv",
             *(BENCHES / f"{name}.sv" for name in ("cdr_filter_reference", "rotator_decode_reference",
                                                   "cdr_stage_reference", "cdr_stage"))]
EQUIVALENCE_FIGURES = ("seed", "settings", "cycles", "slew_updates", "held_updates", "saturated_cycles",
                       "locked_cycles", "resets", "mismatches")


def equivalence_figures(output):
    figures = {}
    for name in EQUIVALENCE_FIGURES:
        found = re.findall(rf"^{name} = (\d+)$", output, re.MULTILINE)
        assert len(found) == 1, (name, output)
        figures[name] = int(found[0])
    return figures


def test_cdr_stage_matches_the_reference_on_every_gain(tmp_path):
    figures = equivalence_figures(simulate(tmp_path, "cdr_equiv_tb", sources_list=CDR_STAGE))
    assert figures["seed"] == 1
    assert figures["settings"] == 2 * 16 * 128 * 64
    assert figures["cycles"] == 2 * figures["settings"] + 1
    for name in ("slew_updates", "held_updates", "saturated_cycles", "locked_cycles", "resets"):
        assert figures[name] > 0, name
    assert figures["mismatches"] == 0


def test_cdr_comparison_catches_the_swapped_detector(tmp_path):
    assert shutil.which("git"), "git is not on PATH"
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(ROOT / "rtl" / "cdr_filter.sv", copy / "rtl")
    patch = ROOT / "tests" / "faults" / "cdr_detector_swapped.patch"
    subprocess.run(["git", "apply", str(patch)], cwd=copy, check=True, capture_output=True)
    assert (copy / "rtl" / "cdr_filter.sv").read_text() != (ROOT / "rtl" / "cdr_filter.sv").read_text()
    sources_list = [copy / "rtl" / "cdr_filter.sv", *CDR_STAGE[1:]]
    output = simulate(tmp_path, "cdr_equiv_tb", sources_list=sources_list, plusargs=("+settings=2000",))
    figures = equivalence_figures(output)
    assert figures["settings"] == 2000
    assert figures["mismatches"] > 0


def prove(module, rtl="rtl"):
    assert shutil.which("yosys"), "yosys is not on PATH"
    return subprocess.run(["yosys", "-q", "-p", f"tcl tests/logic/equivalence.tcl {module} {rtl}"], cwd=ROOT,
                          capture_output=True, text=True, timeout=600)


# prbs_stage is the PRBS checker behind a model of the gearbox's word register
@pytest.mark.parametrize("module", ["prbs_stage", "freq_pick", "gearbox"])
def test_restructured_modules_match_their_references(module):
    result = prove(module)
    assert result.returncode == 0, result.stdout + result.stderr


# one slip in each module: saturation lost, a tie taken as nearer, the first pair after reset missed
CHANGES = {
    "prbs_stage": ("prbs_check.sv", "            errors_next = '1;\n", "            errors_next = errors;\n"),
    "freq_pick": ("freq_pick.sv", "count_sum < 13'(2 * PICK_CYCLES))", "count_sum <= 13'(2 * PICK_CYCLES))"),
    "gearbox": ("gearbox.sv", "            load <= 1'b1;\n", "            load <= 1'b0;\n"),
}


@pytest.mark.parametrize("module", sorted(CHANGES))
def test_equivalence_check_catches_a_changed_module(tmp_path, module):
    for path in (ROOT / "rtl").glob("*.sv"):
        shutil.copy(path, tmp_path)
    name, old, new = CHANGES[module]
    changed = tmp_path / name
    text = changed.read_text()
    assert text.count(old) == 1
    changed.write_text(text.replace(old, new))
    assert prove(module, tmp_path).returncode != 0
    assert prove(module, ROOT / "rtl").returncode == 0
