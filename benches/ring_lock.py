#!/usr/bin/env python3
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from surotor import bench, freqpick, ringchar, spice  # noqa: E402


def main():
    env = bench.environment()
    bench.yield_to_lane("ring_lock")
    started = spice.children_cpu()

    # a lock-range search gives the code that a pick at the corner found, and offsets the reference
    offset = float(os.environ.get("SIGNOFF_OFFSET", "0"))
    if os.environ.get("SIGNOFF_FREQ_CODE"):
        code = freqpick.check_code(int(float(os.environ["SIGNOFF_FREQ_CODE"])))
    else:
        code, counts, predicted = ringchar.bracketed_pick(ringchar.Counter(env, klu=True))
        print(f"pick_residual_signed_pct = {freqpick.residual_pct(counts[code]):.3f}")
        print(f"pick_counts_simulated = {len(counts) - len(predicted)}")
    result = ringchar.lock_runs(env, code, offset=offset)
    print(f"freq_code = {code}")
    print(f"offset_pct = {offset:g}")

    checks = result["checks"]
    for rotation in ringchar.LOCK_CODES:
        check = checks[rotation]
        for clock, phase in enumerate(result["phases"][rotation]):
            print(f"phase_ck{clock}_code{rotation}_ps = {phase:.2f}")
        print(f"period_code{rotation}_ps = {check['period_s'] * 1e12:.2f}")
        print(f"drift_code{rotation}_ps = {check['drift_ps']:.2f}")
        print(f"spacing_code{rotation}_ps = {check['spacing_error_ps']:.2f}")
        print(f"locked_code{rotation} = {int(check['locked'])}")

    print(f"spacing_error_ps = {max(check['spacing_error_ps'] for check in checks.values()):.2f}")
    print(f"locked = {int(all(check['locked'] for check in checks.values()))}")
    print(f"step_shift_ps = {result['step_shift_ps']:.2f}")
    print(f"step_settle_ns = {result['step_settle_s'] * 1e9:.2f}")
    print(f"ring_swing_mv = {result['ring_swing_v'] * 1e3:.1f}")
    print(f"ring_middle_mv = {result['ring_middle_v'] * 1e3:.1f}")
    print(f"inj_swing_mv = {result['inj_swing_v'] * 1e3:.1f}")
    print(f"inj_middle_mv = {result['inj_middle_v'] * 1e3:.1f}")
    print(f"cpu_s = {spice.children_cpu() - started:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (ringchar.RingError, spice.SpiceError, ValueError, OSError) as error:
        print(f"ring_lock: {error}", file=sys.stderr)
        sys.exit(1)
