import os
import subprocess
import sys
from pathlib import Path

import pytest

from surotor import coupling
from surotor.netlist import NetlistError

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "ring_coupling.spice"


def case_text():
    return CASE.read_text()


def figures(lines):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines if " = " in line}


def test_known_couplings_add_up_in_either_order():
    result = coupling.injector_coupling(coupling.couplings(case_text()))
    assert result["o0p"][0] == pytest.approx(0.75e-15)
    assert result["o0p"][1] == pytest.approx(0.70e-15)
    assert result["o0n"] == pytest.approx((0.40e-15, 0.90e-15))


def test_worst_node_and_its_magnitude():
    node, imbalance = coupling.worst_imbalance(coupling.injector_coupling(coupling.couplings(case_text())))
    assert node == "o0n"
    assert imbalance == pytest.approx(0.5e-15)


def test_worst_found_in_both_orders():
    first = {"o0p": (1.0, 1.3), "o0n": (1.0, 1.1)}
    second = {"o0p": (1.0, 1.1), "o0n": (1.0, 1.3)}
    assert coupling.worst_imbalance(first) == ("o0p", pytest.approx(0.3))
    assert coupling.worst_imbalance(second) == ("o0n", pytest.approx(0.3))


def test_sign_of_difference_does_not_matter():
    assert coupling.worst_imbalance({"o0p": (1.4, 1.0), "o0n": (1.0, 1.3)}) == ("o0p", pytest.approx(0.4))


def test_report_prints_femtofarads():
    printed = figures(coupling.report(case_text()))
    assert printed["o0p_injp_ff"] == pytest.approx(0.75)
    assert printed["o2p_injn_ff"] == pytest.approx(0.62)
    assert printed["inj_imbalance_ff"] == pytest.approx(0.5)


@pytest.mark.parametrize("old, new", [
    ("C4 injn o0n 0.90f", "C4 injn o0n 0.90q"),
    ("C4 injn o0n 0.90f", "C4 injn o0n"),
    ("C4 injn o0n 0.90f", "C4 injn o0n -0.90f"),
    (".subckt ring_core", ".subckt ring_other"),
    (".ends ring_core", ""),
])
def test_garbled_netlist_fails(old, new):
    with pytest.raises(NetlistError):
        coupling.report(case_text().replace(old, new))


def test_netlist_without_wiring_fails():
    text = "\n".join(line for line in case_text().splitlines() if not line.startswith("C"))
    with pytest.raises(NetlistError):
        coupling.report(text)


def test_node_without_injector_coupling_fails():
    text = case_text().replace("C15 o3n injp 0.6f\n", "").replace("C16 o3n injn 0.6f\n", "")
    with pytest.raises(NetlistError, match="o3n"):
        coupling.report(text)


def run_bench(netlist):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_NETLIST"}
    if netlist is not None:
        env["SIGNOFF_NETLIST"] = str(netlist)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "ring_coupling.py")], env=env,
                          capture_output=True, text=True, cwd=ROOT)


def test_bench_prints_the_worst():
    done = run_bench(CASE)
    assert done.returncode == 0
    assert figures(done.stdout.splitlines())["inj_imbalance_ff"] == pytest.approx(0.5)


def test_bench_without_netlist_fails(tmp_path):
    assert run_bench(None).returncode != 0
    missing = run_bench(tmp_path / "none.spice")
    assert missing.returncode != 0
    assert "inj_imbalance_ff" not in missing.stdout
