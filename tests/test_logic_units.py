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
    decoded = {}
    for line in lines:
        match = re.fullmatch(r"code (\d+) ([0-9a-f]{8})", line)
        if match:
            decoded[int(match.group(1))] = int(match.group(2), 16)
    assert sorted(decoded) == list(range(64))
    for code, word in decoded.items():
        expected = sum(bit << index for index, bit in enumerate(rotator.inj_bits(code)))
        assert word == expected, code
    assert decoded[60] == 0x4000_0004
    assert decoded[63] == 0x1000_0007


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
