#!/usr/bin/env python3
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from surotor import banddrift, bench, freqpick, ringchar, spice, trackchar  # noqa: E402

# conditions from training to the far end, both ends included
POINTS = 3
# count windows that the tracker may take at one point, one step each; a point of the path is
# about 80 C and 60 mV from the last, some five steps of the code
WINDOWS = 12
# reference cycles of each locked run
LOCK_CYCLES = 20


def train(env, condition):
    """Pick at the training condition, then the tracker's reference counts, code step and phase shift per step."""
    temperature, _ = condition
    counter = ringchar.Counter(env, klu=True)
    code, _, _ = ringchar.bracketed_pick(counter)
    both = trackchar.both_rings(env, code, temperature, name="train")
    other = ringchar.neighbour(code)
    step = abs(counter(other) - counter(code))
    shift = ringchar.lock_runs(env, code)["step_shift_ps"]
    return {
        "code": code,
        "difference": freqpick.count_of(both["main_hz"]) - freqpick.count_of(both["track_hz"]),
        "step": step,
        "shift_ps": shift,
    }


def follow(env, condition, code, trained):
    """The tracker's windows at one condition: a count of the tracking ring and at most one code step each."""
    temperature, _ = condition
    moved = 0
    for window in range(WINDOWS):
        both = trackchar.both_rings(env, code, temperature, name=f"window{window}_{code}")
        change = banddrift.decision(freqpick.count_of(both["track_hz"]) + trained["difference"], trained["step"])
        if change == 0:
            return code, moved, freqpick.residual_pct(freqpick.count_of(both["main_hz"]))
        code += change
        moved += change
        if not 0 <= code < freqpick.CODES:
            raise banddrift.DriftError(f"the tracker left the code range at {temperature:g} C")
    raise banddrift.DriftError(f"the tracker still stepped after {WINDOWS} windows at {temperature:g} C")


def locked(env, code, steps, trained):
    """Lock check of the main ring at rotator codes 0 and 4, each moved by the tracker's correction."""
    offset = banddrift.rotator_shift(steps, trained["shift_ps"])
    checks = []
    for base in ringchar.LOCK_CODES:
        rotation = (base + offset) % 64
        run = ringchar.locked_run(env, f"lock{rotation}_{code}", [(code, rotation, LOCK_CYCLES)], klu=True)
        phases, _, _, _ = ringchar.segment(run, 0)
        checks.append(ringchar.lock_check(phases))
    return checks


def direction(env, name, start, stop):
    conditions = banddrift.path(start, stop, POINTS)
    first = banddrift.at_condition(env, env["dir"] / name / "0", *conditions[0])
    trained = train(first, conditions[0])
    code, steps, residuals, checks = trained["code"], 0, [], []
    for index, condition in enumerate(conditions):
        here = banddrift.at_condition(env, env["dir"] / name / str(index), *condition)
        code, moved, residual = follow(here, condition, code, trained)
        steps += moved
        residuals.append(residual)
        checks += locked(here, code, steps, trained)
    return {"trained": trained, "code": code, "steps": steps, "residuals": residuals, "checks": checks}


def main():
    env = bench.environment()
    # niced as the other ring benches, below the lane and the model
    os.nice(bench.PRIORITY["ring_free"])
    started = spice.children_cpu()

    for name, (start, stop) in (("warming", banddrift.ENDS), ("cooling", banddrift.ENDS[::-1])):
        result = direction(env, name, start, stop)
        print(f"{name}_trained_code = {result['trained']['code']}")
        print(f"{name}_final_code = {result['code']}")
        print(f"{name}_steps = {abs(result['steps'])}")
        print(f"{name}_locked = {int(all(check['locked'] for check in result['checks']))}")
        print(f"{name}_spacing_error_ps = {max(check['spacing_error_ps'] for check in result['checks']):.2f}")
        print(f"{name}_residual_pct = {max(abs(value) for value in result['residuals']):.3f}")
    print(f"cpu_s = {spice.children_cpu() - started:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (banddrift.DriftError, ringchar.RingError, trackchar.TrackError, spice.SpiceError, ValueError, OSError) as error:
        print(f"band_drift: {error}", file=sys.stderr)
        sys.exit(1)
