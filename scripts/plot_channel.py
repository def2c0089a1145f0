#!/usr/bin/env python3
import argparse
import subprocess
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "channel" / "channel.sp"
PORTS = ("vtxp", "vtxn", "vrxp", "vrxn", "ntxp", "ntxn", "ftxp", "ftxn")

# launched pair of each run
CASES = {
    "thru": ("vtxp", "vtxn", "victim insertion loss"),
    "next": ("ntxp", "ntxn", "near-end aggressor coupling"),
    "fext": ("ftxp", "ftxn", "far-end aggressor coupling"),
}


def deck():
    lines = ["channel transfer against frequency", f".include {NETLIST}"]
    for case, (launch_p, launch_n, _) in CASES.items():
        nodes = [f"{case}_{port}" for port in PORTS]
        lines.append(f"x{case} {' '.join(nodes)} channel")
        lines += [f"v{case}p {case}_srcp 0 dc 0 ac 0.5", f"v{case}n {case}_srcn 0 dc 0 ac 0.5 180"]
        for port in PORTS:
            far = {launch_p: f"{case}_srcp", launch_n: f"{case}_srcn"}.get(port, "0")
            lines.append(f"r{case}{port} {far} {case}_{port} 50")
    lines += [".control", "set num_threads=1", "set wr_singlescale", "ac dec 100 1e7 5e9"]
    lines += [f"let {case} = 2 * (v({case}_vrxp) - v({case}_vrxn))" for case in CASES]
    lines += ["wrdata transfer.txt " + " ".join(f"db({case})" for case in CASES), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def transfer():
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, "deck.sp").write_text(deck())
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
        if result.returncode or "rror" in result.stdout + result.stderr:
            raise RuntimeError(f"ngspice failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
        data = np.loadtxt(Path(folder, "transfer.txt"))
    if data.ndim != 2 or data.shape[1] != 1 + len(CASES):
        raise RuntimeError(f"unexpected ngspice output shape {data.shape}")
    return data[:, 0], {case: data[:, i + 1] for i, case in enumerate(CASES)}


def plot(out):
    frequency, curves = transfer()
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    for case, (_, _, label) in CASES.items():
        at_reference = -np.interp(1e9, frequency, curves[case])
        axes.semilogx(frequency, curves[case], label=f"{label} ({at_reference:.1f} dB at 1 GHz)")
    axes.axvline(1e9, color="grey", linestyle="--", linewidth=1)
    axes.set_xlim(1e7, 5e9)
    axes.set_ylim(-70, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("differential transfer (dB)")
    axes.set_title("Victim insertion loss and aggressor coupling")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="lower center")
    figure.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots" / "channel.png")
    plot(parser.parse_args().out)


if __name__ == "__main__":
    main()
