#!/usr/bin/env python3
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from surotor import banddrift, bench, freqpick, ringchar, spice  # noqa: E402

# conditions from training to the far end, both ends included, shared by the two directions
POINTS = 3
# count windows that the tracker may take at one point, one step each; a point of the path is
# about 80 C and 60 mV from the last, some five to eight steps of the code
WINDOWS = 12
# tracking ring codes counted in one transient from the code that the tracker asks for, at a point's
# first window and after it
BATCH = 8
MORE = 3
# reference cycles at rotator code 0 after the jump from code 4: settling, then the lock check's window;
# the clocks approach with a time constant of about two cycles from some 130 ps away
HOLD_CYCLES = 14 + ringchar.LOCK_WINDOW + 1
# the rings slow as they warm, so the tracker steps the code up on the warming path
DIRECTIONS = (("warming", (0, 1, 2), 1), ("cooling", (2, 1, 0), -1))


class Condition:
    """One point of the path: its runs, the main ring's free counts and the tracking ring's frequencies by code."""

    def __init__(self, env, index, temperature, vdd):
        self.env = banddrift.at_condition(env, env["dir"] / f"point{index}", temperature, vdd)
        self.temperature = temperature
        self.counter = ringchar.Counter(self.env, klu=True)
        self.track = {}

    def count_track(self, wanted, direction, size=BATCH):
        codes = banddrift.batch(self.track, wanted, direction, size)
        if not codes:
            raise banddrift.DriftError(f"code {wanted} is counted at {self.temperature:g} C but the harness asked for it")
        self.track.update(banddrift.track_frequencies(self.env, f"track{codes[0]}_{codes[-1]}", codes))


def lock_segments(code, offset):
    """Lock at rotator code 4 and then 0, both moved by offset codes."""
    return [(code, (ringchar.LOCK_CODES[1] + offset) % 64, ringchar.LOCK_CYCLES), (code, offset % 64, HOLD_CYCLES)]


def checks_of(run):
    """Lock checks of a run's first two segments, at rotator codes 4 and 0."""
    return [ringchar.lock_check(ringchar.segment(run, index)[0]) for index in (0, 1)]


def train(condition, direction_name):
    """The pick at the training condition and one locked run for the tracker's settings.

    The run holds rotator codes 4 and 0 for the lock check of the first point and then steps to
    the neighbouring frequency code, which gives the phase shift per step for TRACK.shift.
    """
    code, _, _ = ringchar.bracketed_pick(condition.counter, workers=1)
    if code not in condition.track:
        condition.count_track(code, 1, size=1)
    other = ringchar.neighbour(code)
    segments = lock_segments(code, 0) + [(other, 0, ringchar.LONG_CYCLES)]
    run = ringchar.locked_run(condition.env, f"train_{direction_name}", segments, klu=True)
    at_four, at_zero, stepped = (ringchar.segment(run, index)[0][-1] for index in range(3))
    step_shift = ringchar.step_shift(at_zero, stepped, code, other)
    shift = banddrift.shift_step(step_shift)

    # ck0 after a step up with its correction, from the step's own move and the rotator's move per code
    # between codes 0 and 4 of the same run, because the CDR carries the shift's fraction of a code
    up = 1 if other > code else -1
    stepped_ck0 = at_zero[0] + up * ringchar.wrapped(stepped[0] - at_zero[0])
    per_code = ringchar.wrapped(at_four[0] - at_zero[0]) / ringchar.LOCK_CODES[1]
    return {
        "code": code,
        "main_hz": condition.counter.frequencies[code],
        "track_hz": condition.track[code],
        "limit": banddrift.LIMIT,
        "shift": shift,
        "step_shift_ps": step_shift,
        "checks": checks_of(run),
        "ck0_before_ps": float(at_zero[0]),
        "ck0_stepped_ps": float(stepped_ck0),
        "ck0_after_ps": float(stepped_ck0 + shift / banddrift.PHASE_FRACTION * per_code),
    }


def follow(conditions, order, sign, trained, name):
    """freq_track through the points in order, counting the tracking ring wherever the harness asks for a code."""
    built = banddrift.harness_build(conditions[order[0]].env["dir"])
    for attempt in range(len(order) * WINDOWS):
        tables = [conditions[index].track for index in order]
        parsed = banddrift.harness_run(built, f"harness_{name}{attempt}", trained, tables, WINDOWS)
        if parsed["ending"] != "need":
            return banddrift.points_of(parsed, len(order))
        need = parsed["need"][0]
        condition = conditions[order[need["point"]]]
        first = not any(window["point"] == need["point"] for window in parsed["window"])
        condition.count_track(need["code"], banddrift.travel(parsed, sign), BATCH if first else MORE)
    raise banddrift.DriftError(f"the harness still asked for codes after {len(order) * WINDOWS} counts")


def direction(conditions, name, order, sign):
    trained = train(conditions[order[0]], name)
    points = follow(conditions, order, sign, trained, name)
    checks, residuals = [], []
    for index, point in zip(order, points):
        condition = conditions[index]
        offset = banddrift.rotation(point["shift"])
        if point["code"] == trained["code"] and offset == 0 and index == order[0]:
            checks += trained["checks"]
        else:
            run = ringchar.locked_run(condition.env, f"lock_{name}{point['code']}_{offset % 64}",
                                      lock_segments(point["code"], offset), klu=True)
            checks += checks_of(run)
        main_hz = condition.counter.frequency(point["code"])
        residuals.append(freqpick.residual_pct(freqpick.count_of(main_hz)))
        point.update(offset=offset, residual=residuals[-1])
    return {"trained": trained, "points": points, "checks": checks, "residuals": residuals}


def main():
    env = bench.environment()
    # niced as the other ring benches, below the lane and the model
    os.nice(bench.PRIORITY["ring_free"])
    started = spice.children_cpu()

    conditions = [Condition(env, index, *condition)
                  for index, condition in enumerate(banddrift.path(*banddrift.ENDS, POINTS))]
    results = {name: direction(conditions, name, order, sign) for name, order, sign in DIRECTIONS}

    for name, result in results.items():
        trained, points = result["trained"], result["points"]
        print(f"{name}_trained_code = {trained['code']}")
        print(f"{name}_final_code = {points[-1]['code']}")
        print(f"{name}_codes = {' '.join(str(point['code']) for point in points)}")
        print(f"{name}_steps_up = {sum(point['up'] for point in points)}")
        print(f"{name}_steps_down = {sum(point['down'] for point in points)}")
        print(f"{name}_rotator_codes = {' '.join(str(point['offset']) for point in points)}")
        print(f"{name}_track_limit = {trained['limit']}")
        print(f"{name}_track_shift = {trained['shift']}")
        print(f"{name}_step_shift_ps = {trained['step_shift_ps']:.2f}")
        print(f"{name}_ck0_before_ps = {trained['ck0_before_ps']:.2f}")
        print(f"{name}_ck0_stepped_ps = {trained['ck0_stepped_ps']:.2f}")
        print(f"{name}_ck0_after_ps = {trained['ck0_after_ps']:.2f}")
        print(f"{name}_estimate_max_pct = {100 * max(point['estimate'] for point in points) / banddrift.TRACK_WINDOW:.3f}")
        print(f"{name}_locked = {int(all(check['locked'] for check in result['checks']))}")
        print(f"{name}_spacing_error_ps = {max(check['spacing_error_ps'] for check in result['checks']):.2f}")
        print(f"{name}_residual_pct = {max(abs(value) for value in result['residuals']):.3f}")

    every = [check for result in results.values() for check in result["checks"]]
    print(f"locked = {int(all(check['locked'] for check in every))}")
    print(f"spacing_error_ps = {max(check['spacing_error_ps'] for check in every):.2f}")
    print(f"residual_pct = {max(abs(value) for result in results.values() for value in result['residuals']):.3f}")
    print(f"estimate_max_pct = {100 * max(point['estimate'] for result in results.values() for point in result['points']) / banddrift.TRACK_WINDOW:.3f}")
    print(f"steps_up = {sum(point['up'] for result in results.values() for point in result['points'])}")
    print(f"steps_down = {sum(point['down'] for result in results.values() for point in result['points'])}")
    print(f"cpu_s = {spice.children_cpu() - started:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (banddrift.DriftError, ringchar.RingError, spice.SpiceError, ValueError, OSError) as error:
        print(f"band_drift: {error}", file=sys.stderr)
        sys.exit(1)
