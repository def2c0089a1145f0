import pytest

from surotor import netlist

SCHEMATIC = """\
.subckt ring_core o0p o0n vdd vss
* loads
xload0p vdd o0p vss rppd w=1u l=3.3u
xfix0p o0p vss cap_cmim w=9.89u l=9.89u
.ends ring_core
.subckt cml2cmos inp inn out vdd vss
c1 inp out 1f
.ends cml2cmos
"""

EXTRACTED = """\
.subckt ring_core o0p o0n
+ vdd vss
xload0p vdd o0p vss rppd w=1u l=3.3u
C0 o0p vss 3.21f
.ends
"""


def write(tmp_path, text):
    path = tmp_path / "cells.sp"
    path.write_text(text)
    return path


def test_schematic_ring_is_not_extracted(tmp_path):
    assert not netlist.holds_extracted(write(tmp_path, SCHEMATIC), "ring_core")


def test_wiring_capacitor_marks_extraction(tmp_path):
    assert netlist.holds_extracted(write(tmp_path, EXTRACTED), "ring_core")


def test_capacitor_of_another_cell_does_not_count(tmp_path):
    assert netlist.holds_extracted(write(tmp_path, SCHEMATIC), "cml2cmos")
    assert not netlist.holds_extracted(write(tmp_path, SCHEMATIC), "RING_CORE")


def test_continuation_and_comments():
    lines = netlist.subckt_lines(EXTRACTED, "ring_core")
    assert lines == ["xload0p vdd o0p vss rppd w=1u l=3.3u", "C0 o0p vss 3.21f"]


@pytest.mark.parametrize("text", ["", ".subckt ring_core a b\nc1 a b 1f\n", ".subckt ring_core a b\n.ends\n",
                                  SCHEMATIC + SCHEMATIC])
def test_bad_netlists_fail(tmp_path, text):
    with pytest.raises(netlist.NetlistError):
        netlist.holds_extracted(write(tmp_path, text), "ring_core")


def test_missing_file_fails(tmp_path):
    with pytest.raises(netlist.NetlistError):
        netlist.holds_extracted(tmp_path / "none.sp", "ring_core")


FINGERS = """\
* ring_core, extracted by Magic
.subckt ring_core a b
X0 o0n g t vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=3.75u l=0.3u pre_layout=0
X1 t g o0n vss sg13_lv_nmos ad=2p pd=6u as=1p ps=4u w=3.75u l=0.3u pre_layout=0
X2 t g o0n vss sg13_lv_nmos ad=4p pd=8u as=3p ps=2u w=3.75u l=0.3u pre_layout=0
X3 o0p g t vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=3.75u l=0.3u pre_layout=0
X4 o0n g t vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=7u l=0.3u pre_layout=0
X5 o0p sw cap_cmim l=1.73u w=1.73u
X6 o0p sw cap_cmim l=1.73u w=1.73u m=2
X7 vdd o0p vss rppd l=3.3u w=1u b=0
C0 o0p vss 3f
+ 
.ends
"""


def parsed(line):
    name, nets, model, values = netlist.instance(line)
    return name, nets, model, {key: netlist.spice_number(value) for key, value in values.items()}


def test_spice_numbers():
    assert netlist.spice_number("79.8f") == pytest.approx(79.8e-15)
    assert netlist.spice_number("3.8797m") == pytest.approx(3.8797e-3)
    assert netlist.spice_number("2meg") == pytest.approx(2e6)
    assert netlist.spice_number("1e-3") == pytest.approx(1e-3)
    for text in ("", "u", "1.5x", "abc"):
        with pytest.raises(ValueError):
            netlist.spice_number(text)


def test_swapped_fingers_join_with_their_junctions():
    lines = netlist.merge_parallel(FINGERS).splitlines()
    mos = [parsed(line) for line in lines if line.startswith("X") and "nmos" in line]
    assert len(mos) == 3
    name, nets, model, values = mos[0]
    assert name == "X0" and nets == ["o0n", "g", "t", "vss"] and values["m"] == 3
    # drain o0n: 1p, then 1p and 3p from the swapped fingers; source t: 2p, 2p, 4p
    assert values["ad"] == pytest.approx(5e-12 / 3)
    assert values["as"] == pytest.approx(8e-12 / 3)
    assert values["pd"] == pytest.approx(10e-6 / 3)
    assert values["ps"] == pytest.approx(20e-6 / 3)
    assert values["w"] == pytest.approx(3.75e-6) and values["l"] == pytest.approx(0.3e-6)
    # another drain net or another width stays apart
    assert mos[1][1][0] == "o0p" and mos[1][3]["m"] == 1
    assert mos[2][3]["w"] == pytest.approx(7e-6) and mos[2][3]["m"] == 1


def test_capacitor_units_join_and_the_rest_passes():
    merged = netlist.merge_parallel(FINGERS)
    caps = [parsed(line) for line in merged.splitlines() if "cap_cmim" in line]
    assert len(caps) == 1 and caps[0][1] == ["o0p", "sw"] and caps[0][3]["m"] == 3
    assert "X7 vdd o0p vss rppd l=3.3u w=1u b=0" in merged
    assert "C0 o0p vss 3f" in merged
    assert netlist.holds_extracted_text(merged, "ring_core")


@pytest.mark.parametrize("line", ["X9 a b sg13_lv_nmos w=1u l=1u", "X9 a b c d sg13_lv_nmos w=1u l=1u m=0.5",
                                  "X9 a b c d sg13_lv_nmos w=1u l=q", "X9 a sg13_lv_nmos w=1u"])
def test_garbled_instances_fail(line):
    with pytest.raises((netlist.NetlistError, ValueError)):
        netlist.merge_parallel(f".subckt ring_core a b\n{line}\n.ends\n")


def test_command_writes_the_joined_netlist(tmp_path, capsys):
    source = write(tmp_path, FINGERS)
    out = tmp_path / "merged.sp"
    import sys
    argv = sys.argv
    sys.argv = ["netlist", str(source), str(out)]
    try:
        netlist.main()
    finally:
        sys.argv = argv
    assert "5 instances from 8" in capsys.readouterr().out
    assert out.read_text() == netlist.merge_parallel(FINGERS)


def test_command_fails_on_a_missing_netlist(tmp_path):
    import subprocess
    import sys
    result = subprocess.run([sys.executable, "-m", "surotor.netlist", str(tmp_path / "none.spice"), str(tmp_path / "out")],
                            capture_output=True, text=True, cwd=netlist.Path(netlist.__file__).parent.parent)
    assert result.returncode == 1 and "missing" in result.stderr
