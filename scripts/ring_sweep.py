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
BENCH = "ring_lock"

# a run locks from start-up, so the step in ring_lock is put at 1 ns and out of the way
SWEEP_TIMES = [("tstep", "1e-09"), ("tstop", "4.8e-08")]
LOCK_TIMES = [("tstep", "1e-09"), ("tstop", "1e-07"), ("lockcycles", "30")]


def simulate(out, corner, jobs, settings):
    """Run ring_lock once for every combination of settings and read every run."""
    command = ["signoff", "sim", "-j", str(jobs), "--out", str(out), CONFIG, BENCH, "--corner", corner]
    for name, values in settings:
        command += ["--at", f"{name}={values}"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    out.mkdir(parents=True, exist_ok=True)
    (out / "signoff.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"signoff sim failed ({done.returncode}), see {out / 'signoff.log'}")
    logs = sorted(out.rglob("run.log"))
    expected = 1
    for _, values in settings:
        expected *= len(values.split(","))
    if len(logs) != expected:
        raise RuntimeError(f"{len(logs)} runs in {out}, expected {expected}")
    return [ring_phase.lock_result(ring_phase.read_run(log.parent)) for log in logs]


def sweep_codes(out, corner, jobs, band):
    settings = [("code", ",".join(str(code) for code in range(ring_phase.CODES)))] + SWEEP_TIMES
    if band is not None:
        settings.append(("band", str(band)))
    results = simulate(out, corner, jobs, settings)
    unlocked = sorted(code for code, _, locked, _ in results if not locked)
    phases = {code: node_phases for code, _, _, node_phases in results}
    return phases, unlocked


def search_lock_range(out, corner, jobs, band, first, step, limit, resolution, locked_to=0.0):
    """Walk both offsets out from `first` in `step` until lock is lost, then halve the gap.

    Offsets up to +-locked_to are taken as locked, from an earlier search.
    """
    found = {1: {0.0: True, locked_to: True}, -1: {0.0: True, -locked_to: True}}

    def run(offsets, label):
        settings = [("code", "0"), ("offset", ",".join(f"{offset:g}" for offset in offsets))] + LOCK_TIMES
        if band is not None:
            settings.append(("band", str(band)))
        for _, offset, locked, _ in simulate(out / label, corner, jobs, settings):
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
                raise RuntimeError("code 0 did not lock at the reference frequency")
            if lost is not None and abs(lost - held) > resolution:
                offsets.append((held + lost) / 2)
        if not offsets:
            break
        run(offsets, f"halve{round_number}")

    return {sign: ring_phase.lock_edge(results) for sign, results in found.items()}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt_1v20_27c")
    parser.add_argument("--band", type=int, choices=range(4), help="default: the bench's choice for the corner")
    parser.add_argument("--jobs", type=int, default=2)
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
    unlocked = []
    if not args.skip_codes:
        phases, unlocked = sweep_codes(out / "codes", args.corner, args.jobs, args.band)
        inl = {node: ring_phase.inl_lsb({code: phases[code][node] for code in phases}) for node in ring_phase.NODES}
        dnl = {node: ring_phase.dnl_lsb({code: phases[code][node] for code in phases}) for node in ring_phase.NODES}
        worst, worst_inl = ring_phase.worst_node(inl)

        with open(out / "phases.csv", "w", newline="") as table:
            writer = csv.writer(table)
            writer.writerow(["code"] + [f"{node}_ps" for node in ring_phase.NODES])
            for code in sorted(phases):
                writer.writerow([code] + [f"{phases[code][node]:.2f}" for node in ring_phase.NODES])

        print(f"codes_unlocked = {len(unlocked)}")
        for node in ring_phase.NODES:
            print(f"inl_{node}_lsb = {inl[node]:.3f}")
        print(f"inl_lsb = {worst_inl:.3f}")
        print(f"inl_worst_node = {ring_phase.NODES.index(worst)}")
        print(f"dnl_lsb = {max(abs(step) for node in dnl for step in dnl[node]):.3f}")

    if not args.skip_lock_range:
        edges = search_lock_range(out / "lock", args.corner, args.jobs, args.band,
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
