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

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not installed")


def simulate(tmp_path, top, sources_list=None, plusargs=()):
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
    assert locks == [("7", "1", "0"), ("31", "1", "0"), ("7", "0", "0"), ("31", "0", "0")]
    assert re.findall(r"flipped (\d+) errors (\d+)", output) == [("7", "3"), ("31", "3")]


def expected_pick(slowest_ps, step):
    def count(code):
        return 512 * 8000.0 / slowest_ps * (1 + step * code)

    code = 0
    for bit in range(5, -1, -1):
        if count(code | 1 << bit) <= 512:
            code |= 1 << bit
    if code < 63 and abs(count(code + 1) - 512) < abs(count(code) - 512):
        code += 1
    return code


@pytest.mark.parametrize("slowest_ps, step, code", [(12000, 0.0125, 40), (9000, 0.0125, 10), (6000, 0.0125, 0),
                                                     (20000, 0.0125, 63), (11870, 0.0125, 39), (11830, 0.0125, 38)])
def test_pick_follows_the_search(tmp_path, slowest_ps, step, code):
    assert expected_pick(slowest_ps, step) == code
    output = simulate(tmp_path, "pick_tb", plusargs=[f"+slowest_ps={slowest_ps}", f"+step={step}"])
    picked = re.search(r"picked (\d+) count (\d+)", output)
    checked = re.search(r"checked (\d+) count (\d+)", output)
    assert picked and checked, output
    assert int(picked.group(1)) == code
    nominal = 512 * 8000.0 / slowest_ps * (1 + step * code)
    assert abs(int(picked.group(2)) - nominal) <= 1
    assert abs(int(checked.group(2)) - 2 * nominal) <= 1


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


@pytest.mark.parametrize("top, checks", [("offset_tb", 8), ("cdr_tb", 17)])
def test_self_checking_unit_benches(tmp_path, top, checks):
    output = simulate(tmp_path, top)
    results = re.findall(r"^check (\S+(?: \d+)?) (pass|FAIL)", output, re.MULTILINE)
    assert len(results) == checks, output
    assert all(result == "pass" for _, result in results), output
    assert "failed 0" in output.splitlines()
