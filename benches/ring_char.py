#!/usr/bin/env python3
import csv
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from surotor import bench, ringchar, spice  # noqa: E402


def main():
    env = bench.environment()
    result = ringchar.characterise(env)

    with open(env["dir"] / "phases.csv", "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(["code"] + [f"ck{clock}_ps" for clock in range(ringchar.PHASES)])
        for code, phases in enumerate(result["phase_ps"]):
            writer.writerow([code] + [f"{phase:.2f}" for phase in phases])
    with open(env["dir"] / "frequencies.csv", "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(["code", "predicted_hz", "counted_hz", "still_hz"])
        for code, frequency in enumerate(result["frequencies_hz"]):
            writer.writerow([code, f"{frequency:.7g}", f"{result['measured_hz'].get(code, float('nan')):.7g}",
                             f"{result['still_hz'].get(code, float('nan')):.7g}"])

    print(f"freq_code = {result['freq_code']}")
    print(f"residual_signed_pct = {result['residual_pct']:.3f}")
    print(f"prediction_error_pct = {result['prediction_error_pct']:.3f}")
    print(f"predicted_step_pct = {result['largest_step_pct']:.3f}")
    print(f"pull_signed_pct = {result['pull_pct']:.4f}")
    print(f"inl_lsb = {result['inl_lsb']:.3f}")
    print(f"dnl_lsb = {result['dnl_lsb']:.3f}")
    print(f"table_spacing_ps = {result['spacing_error_ps']:.2f}")
    print(f"settle_ns = {result['settle_ns']:.2f}")
    print(f"settle_constant_ps = {result['settle_constant_ps']:.0f}")
    print(f"step_shift_ps = {result['step_shift_ps']:.2f}")
    print(f"shift_ps_per_pct = {result['shift_ps_per_pct']:.2f}")
    for code, check in result["lock_checks"].items():
        print(f"period_code{code}_ps = {check['period_s'] * 1e12:.2f}")
        print(f"drift_code{code}_ps = {check['drift_ps']:.2f}")
        print(f"spacing_code{code}_ps = {check['spacing_error_ps']:.2f}")
        print(f"locked_code{code} = {int(check['locked'])}")
    print(f"locked = {int(result['locked'])}")
    print(f"cpu_s = {result['cpu_s']:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (ringchar.RingError, spice.SpiceError, ValueError, OSError) as error:
        print(f"ring_char: {error}", file=sys.stderr)
        sys.exit(1)
