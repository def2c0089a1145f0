#!/usr/bin/env python3
import argparse
import csv
import pathlib
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from surotor import ring_phase  # noqa: E402

CONFIG = "signoff/lane.toml"


def simulate(out, bench, corner, jobs, settings=()):
    """Run one bench for every combination of settings and return the folders of its runs."""
    command = ["signoff", "sim", "-j", str(jobs), "--out", str(out), CONFIG, bench, "--corner", corner]
    for name, values in settings:
        command += ["--at", f"{name}={values}"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    out.mkdir(parents=True, exist_ok=True)
    (out / "signoff.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"signoff sim failed ({done.returncode}), see {out / 'signoff.log'}")
    folders = sorted(log.parent for log in out.rglob("command.log"))
    expected = 1
    for _, values in settings:
        expected *= len(str(values).split(","))
    if len(folders) != expected:
        raise RuntimeError(f"{len(folders)} runs in {out}, expected {expected}")
    return folders


def code_table(out, corner):
    """Phases of every node at every rotator code from one ring_char run, by node and code."""
    folder = simulate(out, "ring_char", corner, 1)[0]
    with open(folder / "phases.csv", newline="") as table:
        rows = list(csv.DictReader(table))
    if len(rows) != ring_phase.CODES:
        raise RuntimeError(f"{folder / 'phases.csv'} holds {len(rows)} codes")
    return {node: {int(row["code"]): float(row[f"ck{index}_ps"]) for row in rows}
            for index, node in enumerate(ring_phase.NODES)}, ring_phase.read_run(folder)


def search_lock_range(out, corner, jobs, code, first, step, limit, resolution, locked_to=0.0):
    """Walk both offsets out from `first` in `step` until lock is lost, then halve the gap.

    Offsets up to +-locked_to are taken as locked, from an earlier search.
    """
    found = {1: {0.0: True, locked_to: True}, -1: {0.0: True, -locked_to: True}}

    def run(offsets, label):
        settings = [("freq_code", str(code)), ("offset", ",".join(f"{offset:g}" for offset in offsets))]
        for folder in simulate(out / label, "ring_lock", corner, jobs, settings):
            _, offset, locked, _ = ring_phase.lock_result(ring_phase.read_run(folder))
            found[1 if offset > 0 else -1][offset] = locked

    level = 0
    while True:
        open_sides = [sign for sign in found if ring_phase.lock_edge(found[sign])[1] is None]
        offsets = [sign * (first + level * step) for sign in open_sides if first + level * step <= limit]
        if not offsets:
            break
        level += 1
        run(offsets, f"walk{level}")

    for round_number in range(1, 20):
        offsets = []
        for sign, results in found.items():
            held, lost = ring_phase.lock_edge(results)
            if held is None:
                raise RuntimeError("the ring did not lock at the reference frequency")
            if lost is not None and abs(lost - held) > resolution:
                offsets.append((held + lost) / 2)
        if not offsets:
            break
        run(offsets, f"halve{round_number}")

    return {sign: ring_phase.lock_edge(results) for sign, results in found.items()}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt_1v20_27c")
    parser.add_argument("--jobs", type=int, default=1, help="ring_lock runs side by side, two ngspice each")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build" / "ring_sweep")
    parser.add_argument("--first", type=float, default=2.0, help="first offset tried, percent")
    parser.add_argument("--step", type=float, default=2.0, help="offset step before the gap is halved, percent")
    parser.add_argument("--limit", type=float, default=30.0, help="largest offset tried, percent")
    parser.add_argument("--resolution", type=float, default=0.25, help="lock edge resolution, percent")
    parser.add_argument("--locked-to", type=float, default=0.0,
                        help="offsets up to this, percent, locked in an earlier search and are not run again")
    parser.add_argument("--skip-codes", action="store_true")
    parser.add_argument("--skip-lock-range", action="store_true")
    args = parser.parse_args()
    out = args.out / args.corner

    print(f"corner = {args.corner}")
    unlocked = False
    if not args.skip_codes:
        phases, figures = code_table(out / "codes", args.corner)
        unlocked = not ring_phase.last(figures, "locked")
        inl = {node: ring_phase.inl_lsb(phases[node]) for node in ring_phase.NODES}
        dnl = {node: ring_phase.dnl_lsb(phases[node]) for node in ring_phase.NODES}
        worst, worst_inl = ring_phase.worst_node(inl)
        for node in ring_phase.NODES:
            print(f"inl_{node}_lsb = {inl[node]:.3f}")
        print(f"inl_lsb = {worst_inl:.3f}")
        print(f"inl_worst_node = {ring_phase.NODES.index(worst)}")
        print(f"dnl_lsb = {max(abs(step) for node in dnl for step in dnl[node]):.3f}")

    if not args.skip_lock_range:
        pick = simulate(out / "pick", "ring_lock", args.corner, 1)[0]
        code, _, _, _ = ring_phase.lock_result(ring_phase.read_run(pick))
        print(f"freq_code = {code}")
        edges = search_lock_range(out / "lock", args.corner, args.jobs, code,
                                  args.first, args.step, args.limit, args.resolution, args.locked_to)
        if args.locked_to:
            print(f"lock at offsets up to +-{args.locked_to:g}% is taken from an earlier search")
        for sign, name in ((1, "plus"), (-1, "minus")):
            held, lost = edges[sign]
            if lost is None:
                print(f"lock held to {held:+g}% ({name} side), the search limit")
            print(f"lock_range_{name}_pct = {abs(held):.3f}")
        print(f"lock_range_pct = {min(abs(edges[1][0]), abs(edges[-1][0])):.3f}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")
    return 1 if unlocked else 0


if __name__ == "__main__":
    sys.exit(main())
