#!/usr/bin/env python3
import argparse
import math
import numbers

import numpy as np

PERIOD = 2e-9
NODES = 8
RING_STAGES = 4
CODES = 64
STAGE_DELAY = PERIOD / NODES
LSB = PERIOD / CODES
PAIR_UNITS = 8
COMPLEMENT_UNITS = 30

N1_SWEEP = range(2, 41)
RESIDUALS = (0.0, 0.01, 0.02, 0.032, 0.05)
WORST_RESIDUAL = 0.0125
LOCK_MARGIN = 2.0
INL_LIMIT_LSB = 1.0
INL_RESIDUAL_LIMIT_LSB = 2.0
# equation (16) at the weakest code, held 6 ps inside the 18 ps spacing line: the schematic ring's
# nodes sat about 5 ps beyond it at N1 = 2, and the residual and mismatch take the rest
SPACING_LATE_LIMIT = 12e-12


class NoLock(ValueError):
    pass


def stage_units(n1):
    if isinstance(n1, bool) or not isinstance(n1, numbers.Integral):
        raise TypeError(f"N1 must be an integer count of units, got {n1!r}")
    if n1 <= 0:
        raise ValueError(f"N1 must be positive, got {n1}")
    return n1 + COMPLEMENT_UNITS


def kmax(n1):
    return PAIR_UNITS / stage_units(n1)


def shares(code, n1):
    if isinstance(code, bool) or not isinstance(code, numbers.Integral):
        raise TypeError(f"rotator code must be an integer, got {code!r}")
    if not 0 <= code < CODES:
        raise ValueError(f"rotator code {code} is outside 0..{CODES - 1}")
    total = stage_units(n1)
    moved = code % PAIR_UNITS
    return (PAIR_UNITS - moved) / total, moved / total


def pair_timing(k_from, k_to, residual=0.0):
    """Return (t_d, t_1, t_2, t_free) of the injected pair, timed from the start of node s."""
    if not (0 <= k_from < 1 and 0 <= k_to < 1 and k_from + k_to > 0):
        raise ValueError(f"injection shares {k_from}, {k_to} must lie in [0, 1) and not both be 0")

    # the free-running stages take t_p / (1 + residual) and the injected pair makes up the rest of
    # the half period (four stages, one injection edge each), after the constant-loop-delay
    # postulate of Zhou and Nikolic, Section II-D, whose equations are cited below
    t_free = STAGE_DELAY / (1 + residual)
    t_2 = 2 * t_free + RING_STAGES * (STAGE_DELAY - t_free)

    # eq. (10) with the moved-to share on top, and eq. (11)
    t_d = (k_to * t_free + t_2 - 2 * t_free) / (k_from + k_to - k_from * k_to)
    t_1 = t_free + k_from * t_d

    # a fast ring lets node s cross before the edge arrives, which is the first case of eq. (9),
    # extraneous only at zero residual
    if t_d - t_1 > 1e-6 * LSB:
        if k_to == 0:
            raise NoLock(f"no lock: residual {residual} against a single share {k_from:.3f}")
        t_1 = t_free / (1 - k_from)
        t_d = (t_2 - t_free - (1 - k_to) * t_1) / k_to
        if not t_1 < t_d <= t_2:
            raise NoLock(f"no lock: residual {residual} at shares {k_from:.3f}, {k_to:.3f}")

    # a slow ring pulls the edge early, and it must still reach both crossings within its half period
    if t_d < t_2 - PERIOD / 2:
        raise NoLock(f"no lock: residual {residual} at shares {k_from:.3f}, {k_to:.3f}")
    return t_d, t_1, t_2, t_free


def lock_phase(code, n1, residual=0.0):
    k_from, k_to = shares(code, n1)
    return code // PAIR_UNITS * STAGE_DELAY + pair_timing(k_from, k_to, residual)[0]


def phase_tables(n1, residual=0.0):
    """Rotation phase of every node (rows o0p..o3n) at every code, in seconds."""
    tables = np.empty((NODES, CODES))
    for code in range(CODES):
        step = code // PAIR_UNITS
        t_d, t_1, t_2, t_free = pair_timing(*shares(code, n1), residual)

        # crossing delays of nodes s .. s + 3 against nominal, eq. (16) for node s
        late = (t_1 - STAGE_DELAY, t_2 - 2 * STAGE_DELAY, t_2 + t_free - 3 * STAGE_DELAY, 0.0)
        for node in range(NODES):
            tables[node, code] = step * STAGE_DELAY + t_d - late[(node - step) % RING_STAGES]
    return tables


def inl_lsb(n1, residual=0.0):
    """Peak-to-peak INL of the worst node, slope fixed at one LSB a code, offset removed."""
    errors = phase_tables(n1, residual) - np.arange(CODES) * LSB
    return float(np.max(np.ptp(errors, axis=1)) / LSB)


def monotonic(n1, residual=0.0):
    tables = phase_tables(n1, residual)
    wrapped = np.hstack([tables, tables[:, :1] + PERIOD])
    return bool(np.all(np.diff(wrapped, axis=1) > 0))


def lock_range(n1):
    # adler's estimate, residual = k / (2 q sqrt(1 - k^2)), with q = (N/2) sin(pi/N) for a ring
    # of N single-pole stages and k the weakest code's injection, equal halves 45 degrees apart
    k = kmax(n1) * math.cos(math.pi / NODES)
    q = RING_STAGES / 2 * math.sin(math.pi / RING_STAGES)
    return k / (2 * q * math.sqrt(1 - k * k))


def pair_stage_late(n1):
    half = PAIR_UNITS // 2 / stage_units(n1)
    return pair_timing(half, half)[1] - STAGE_DELAY


def budget_point(n1, residual):
    """INL (LSB) and monotonicity at the worse of a fast and a slow ring; inf on no lock."""
    try:
        figures = [(inl_lsb(n1, sign * residual), monotonic(n1, sign * residual)) for sign in (1, -1)]
    except NoLock:
        return math.inf, False
    return max(inl for inl, _ in figures), all(flag for _, flag in figures)


def meets(n1, worst_residual=WORST_RESIDUAL, margin=LOCK_MARGIN, spacing_limit=SPACING_LATE_LIMIT):
    if lock_range(n1) < margin * worst_residual:
        return False
    if spacing_limit is not None and pair_stage_late(n1) > spacing_limit:
        return False
    inl_zero, monotonic_zero = budget_point(n1, 0.0)
    inl_worst, monotonic_worst = budget_point(n1, worst_residual)
    return (
        inl_zero <= INL_LIMIT_LSB
        and inl_worst <= INL_RESIDUAL_LIMIT_LSB
        and monotonic_zero
        and monotonic_worst
    )


def choose_n1(worst_residual=WORST_RESIDUAL, margin=LOCK_MARGIN, spacing_limit=SPACING_LATE_LIMIT):
    for n1 in N1_SWEEP:
        if meets(n1, worst_residual, margin, spacing_limit):
            return n1
    raise ValueError(
        f"no N1 in {N1_SWEEP.start}..{N1_SWEEP.stop - 1} meets the INL and spacing limits with a lock range "
        f"of {margin} x {worst_residual}"
    )


def table(residuals):
    heading = "  n1   kmax  lock %" + "".join(f"{100 * r:>8.2f}%" for r in residuals)
    lines = [heading]
    for n1 in N1_SWEEP:
        cells = []
        for residual in residuals:
            inl, flag = budget_point(n1, residual)
            if math.isinf(inl):
                cells.append(f"{'-':>9}")
            else:
                cells.append(f"{inl:>8.2f}{' ' if flag else '*'}")
        row = f"{n1:>4} {kmax(n1):>6.3f} {100 * lock_range(n1):>7.1f}" + "".join(cells)
        lines.append(row.rstrip())
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--residual", type=float, default=WORST_RESIDUAL,
                        help="worst free-running frequency offset, as a fraction")
    parser.add_argument("--margin", type=float, default=LOCK_MARGIN,
                        help="lock range over worst residual")
    args = parser.parse_args()
    if not 0 < args.residual < 1 or args.margin <= 0:
        parser.error("residual must lie in (0, 1) and margin must be positive")

    residuals = sorted(set(RESIDUALS) | {args.residual})
    print("peak-to-peak INL (LSB) against residual, worse of a fast and a slow ring")
    print("a dash marks no lock in the model, a star a phase that is not monotonic")
    print(table(residuals))
    print()

    n1 = choose_n1(args.residual, args.margin)
    print(f"n1 = {n1}")
    print(f"kmax = {kmax(n1):.4f}")
    print(f"lock_range = {lock_range(n1):.4f}")
    print(f"residual = {args.residual:.4f}")
    print(f"inl_lsb = {budget_point(n1, 0.0)[0]:.3f}")
    print(f"inl_residual_lsb = {budget_point(n1, args.residual)[0]:.3f}")
    print(f"pair_stage_late_ps = {pair_stage_late(n1) * 1e12:.1f}")


if __name__ == "__main__":
    main()
