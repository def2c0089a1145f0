#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from surotor import lanemodel  # noqa: E402

UI_PS = 500.0
LSB_PS = 31.25
TARGET = 1e-12

# crosstalk bins and the phases at which its distribution is taken
MARGIN_STEP_MV = 0.25
PHASE_STEP_PS = 5.0

CAVEAT = ("model estimate at 1e-12; its noise, jitter and crosstalk assumptions are listed in the model's "
          "reference manual (doc/model.rst, Estimates)")


class EyeError(Exception):
    pass


def q_function(z):
    """Gaussian tail probability, accurate to the far tail."""
    z = np.asarray(z, dtype=float)
    flat = z.reshape(-1)
    result = np.array([0.5 * math.erfc(value / math.sqrt(2.0)) for value in flat])
    return result.reshape(z.shape)


_Z = np.arange(-12.0, 40.0, 0.002)
_LOG_Q = np.log(np.maximum(q_function(_Z), 1e-320))


def fast_q(z):
    z = np.asarray(z, dtype=float)
    result = np.exp(np.interp(z, _Z, _LOG_Q))
    result[z >= _Z[-1]] = 0.0
    result[z <= _Z[0]] = 1.0
    return result


def crosstalk_pmf(tables, step_ps, peak_ps, phase_ps, bin_mv=MARGIN_STEP_MV):
    """Distribution of the sum of both aggressors at a phase from the victim's peak, random symbols.

    The aggressors share the victim's bit boundaries, so their cursors lie one UI apart from
    peak + phase. Returns (values in mV, probabilities).
    """
    if bin_mv <= 0:
        raise EyeError("bin width must be positive")
    cursors = []
    for table in tables:
        table = np.asarray(table, dtype=float)
        grid = np.arange(table.size) * step_ps
        start = (peak_ps + phase_ps) % UI_PS
        instants = np.arange(start, grid[-1], UI_PS)
        cursors.extend(np.interp(instants, grid, table))
    steps = np.round(np.abs(np.array(cursors)) / bin_mv).astype(int)
    steps = steps[steps > 0]
    reach = int(np.sum(steps))
    pmf = np.zeros(2 * reach + 1)
    pmf[reach] = 1.0
    for step in steps:
        shifted = np.zeros_like(pmf)
        shifted[:-step] += 0.5 * pmf[step:]
        shifted[step:] += 0.5 * pmf[:-step]
        pmf = shifted
    values = (np.arange(pmf.size) - reach) * bin_mv
    keep = pmf > 1e-30
    return values[keep], pmf[keep]


class ErrorTable:
    """Probability that noise and crosstalk flip a decision, from its margin, phase and slope."""

    def __init__(self, params):
        self.step_ps = float(params["response_step_ps"][0])
        self.peak_ps = float(np.argmax(params["victim_mv"])) * self.step_ps
        self.noise_mv = math.hypot(float(params["frontend_noise_mv_rms"][0]), float(params["slicer_noise_mv_rms"][0]))
        self.jitter_ps = float(params["ring_jitter_ps_rms"][0])
        if not self.noise_mv > 0:
            raise EyeError("the estimate needs some noise at the slicers")
        self.aggressors = [params["near_mv"], params["far_mv"]]
        self.phases = np.arange(0.0, UI_PS, PHASE_STEP_PS)
        self.pmfs = {}

    def crosstalk(self, index):
        if index not in self.pmfs:
            values, weights = crosstalk_pmf(self.aggressors, self.step_ps, self.peak_ps, self.phases[index])
            keep = weights > 1e-20
            self.pmfs[index] = (values[keep], weights[keep])
        return self.pmfs[index]

    def probability(self, margin_mv, phase_ps, slope_mv_per_ps):
        """Error probability of each decision from its margin, phase from the victim's peak and slope."""
        margin = np.atleast_1d(np.asarray(margin_mv, dtype=float))
        sigma = np.sqrt(self.noise_mv ** 2 + (np.atleast_1d(slope_mv_per_ps) * self.jitter_ps) ** 2)
        sigma = np.broadcast_to(sigma, margin.shape)
        phase = np.round((np.broadcast_to(phase_ps, margin.shape) % UI_PS) / PHASE_STEP_PS).astype(int)
        phase %= self.phases.size
        result = np.zeros(margin.shape)
        for index in np.unique(phase):
            values, weights = self.crosstalk(index)
            reach = np.max(np.abs(values))
            chosen = (phase == index) & (margin - reach < 40.0 * sigma)
            if np.any(chosen):
                z = (margin[chosen][:, None] + values[None, :]) / sigma[chosen][:, None]
                result[chosen] = fast_q(z) @ weights
        return result


def read_record(path):
    """Sample lines (S) and rotator code changes (C) of a model record."""
    samples, codes, scan = [], [], None
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "#":
            if len(fields) == 4 and fields[1] == "scan":
                scan = (float(fields[2]), float(fields[3]))
            continue
        try:
            if fields[0] == "S":
                samples.append([float(field) for field in fields[1:]])
            elif fields[0] == "C":
                codes.append([float(fields[1]), float(fields[2])])
            else:
                raise ValueError
        except ValueError:
            raise EyeError(f"{path}:{number}: not a model record line") from None
    columns = ("clock", "ideal_ps", "phase_ps", "bit", "sent", "victim_mv", "slope", "crosstalk_mv", "threshold_mv",
               "input_mv", "decision")
    if samples:
        widths = {len(row) for row in samples}
        if len(widths) != 1 or min(widths) < len(columns):
            raise EyeError(f"{path}: sample lines of unequal or short length")
        table = np.array(samples)
    else:
        table = np.zeros((0, len(columns)))
    record = {name: table[:, index] for index, name in enumerate(columns)}
    record["scan_mv"] = table[:, len(columns):]
    record["scan"] = scan
    record["codes"] = np.array(codes).reshape(-1, 2)
    return record


def data_samples(record):
    keep = (record["clock"] % 2 == 0) & (record["bit"] >= 0)
    if not np.any(keep):
        raise EyeError("the record holds no data-slicer sample")
    return {name: value[keep] for name, value in record.items() if isinstance(value, np.ndarray) and
            value.shape[:1] == record["clock"].shape}


def signs(sent):
    return np.where(np.asarray(sent) > 0.5, 1.0, -1.0)


def dither_pmf(codes, start_ps, stop_ps):
    """Time-weighted distribution of the rotator code about its mean, in LSB, over a window."""
    codes = np.asarray(codes, dtype=float).reshape(-1, 2)
    if codes.shape[0] == 0:
        raise EyeError("no rotator code in the record")
    times, values = codes[:, 0], codes[:, 1]
    if np.any(values < 0):
        raise EyeError("injection was off inside the dither window")
    steps = np.diff(values)
    steps = (steps + 32) % 64 - 32
    unwrapped = np.concatenate([[values[0]], values[0] + np.cumsum(steps)])
    edges = np.clip(np.append(times, stop_ps), start_ps, stop_ps)
    weights = np.diff(edges)
    if not np.sum(weights) > 0:
        raise EyeError("the dither window holds no time")
    offsets = (unwrapped - round(float(np.average(unwrapped, weights=weights)))).astype(int)
    found = {}
    for offset, weight in zip(offsets, weights):
        if weight > 0:
            found[offset] = found.get(offset, 0.0) + weight
    total = sum(found.values())
    return {offset: weight / total for offset, weight in sorted(found.items())}


def moved(offsets, rates, shift_ps):
    """Rates of a clock that samples shift_ps later than the offsets say, on the same offsets.

    The rates are interpolated in their logarithm, because near 1e-12 they change by decades
    within one step of the scan.
    """
    log = np.log(np.maximum(rates, 1e-300))
    return np.exp(np.interp(offsets + shift_ps, offsets, log, left=math.log(0.5), right=math.log(0.5)))


def clock_mismatch(params):
    """The static phase error of each data clock from mismatch, ps, as the parameter file states it."""
    if "ring_spacing_mismatch_ps" not in params:
        raise EyeError("the parameters state no ring_spacing_mismatch_ps")
    mismatch = float(params["ring_spacing_mismatch_ps"][0])
    if not mismatch >= 0:
        raise EyeError(f"ring_spacing_mismatch_ps is {mismatch:g}, a magnitude cannot be negative")
    return mismatch


def bathtub(record, params, dither, table=None):
    """Error rate against a common offset of every data clock (ps), from the model's scan."""
    table = table or ErrorTable(params)
    mismatch = clock_mismatch(params)
    samples = data_samples(record)
    if record["scan"] is None or samples["scan_mv"].shape[1] < 3:
        raise EyeError("the record holds no scan of the victim around each sample")
    span, step = record["scan"]
    offsets = np.arange(-span, span + step / 2, step)
    if offsets.size != samples["scan_mv"].shape[1]:
        raise EyeError(f"scan of {samples['scan_mv'].shape[1]} points against {offsets.size} offsets")

    # a periodic victim pattern repeats each decision many times, so equal rows are taken once with their count
    rows = np.column_stack([samples["clock"], signs(samples["sent"]), samples["threshold_mv"], samples["phase_ps"],
                            samples["scan_mv"]])
    rows, counts = np.unique(np.round(rows, 3), axis=0, return_counts=True)
    clock, sign, threshold, phase, scan = rows[:, 0], rows[:, 1], rows[:, 2], rows[:, 3], rows[:, 4:]
    clocks, which = np.unique(clock, return_inverse=True)
    shares = np.bincount(which, counts) / counts.sum()
    weights = counts / counts.sum()
    slopes = np.gradient(scan, step, axis=1)
    by_clock = np.empty((clocks.size, offsets.size))
    for index, offset in enumerate(offsets):
        margin = sign * (scan[:, index] - threshold)
        chances = weights * table.probability(margin, phase + offset, slopes[:, index])
        by_clock[:, index] = np.bincount(which, chances, minlength=clocks.size) / shares

    # mismatch leaves each data clock off its place by a static error of either sign, so each clock's
    # bathtub is taken at the worse sign at every offset and the eye can lose twice the stated error
    if mismatch:
        for row, alone in enumerate(by_clock):
            by_clock[row] = np.maximum(moved(offsets, alone, mismatch), moved(offsets, alone, -mismatch))
    rates = shares @ by_clock

    # the loop's dither moves every clock together
    total = np.zeros_like(rates)
    for code, weight in dither.items():
        total += weight * np.interp(offsets + code * LSB_PS, offsets, rates, left=0.5, right=0.5)
    return offsets, total


def eye_width(offsets, rates, target=TARGET):
    """Width (ps) of the open stretch around the lowest rate where the rate stays at or below target."""
    offsets = np.asarray(offsets, dtype=float)
    rates = np.asarray(rates, dtype=float)
    if offsets.shape != rates.shape or offsets.size < 2:
        raise EyeError("offsets and rates must be equal 1-d arrays")
    best = int(np.argmin(rates))
    if rates[best] > target:
        return 0.0
    log = np.log10(np.maximum(rates, 1e-300))
    goal = math.log10(target)
    left = best
    while left > 0 and rates[left - 1] <= target:
        left -= 1
    right = best
    while right < rates.size - 1 and rates[right + 1] <= target:
        right += 1
    if left == 0 or right == rates.size - 1:
        raise EyeError("the eye stays open to the end of the scan; widen the scan")

    def crossing(inside, outside):
        span = log[outside] - log[inside]
        fraction = (goal - log[inside]) / span if span else 0.0
        return offsets[inside] + fraction * (offsets[outside] - offsets[inside])

    return float(crossing(right, right + 1) - crossing(left, left - 1))


def segment_rate(samples, params, table=None):
    """Estimated error rate of a stretch of closed-loop samples, each at its own phase."""
    table = table or ErrorTable(params)
    mismatch = clock_mismatch(params)
    if samples["bit"].size == 0:
        raise EyeError("no sample in the stretch")
    order = np.argsort(samples["ideal_ps"])
    bits = samples["bit"][order]

    # a data clock that slips by a bit drops or repeats one, which the checker sees as a burst
    if np.any(np.diff(bits) != 1):
        return 0.5
    # as in the bathtub, each data clock keeps a static error of the worse sign, here moved along the
    # victim's slope at each decision
    clocks, which = np.unique(samples["clock"], return_inverse=True)
    counts = np.bincount(which, minlength=clocks.size)
    worst = np.zeros(clocks.size)
    for shift in (mismatch, -mismatch):
        victim = samples["victim_mv"] + samples["slope"] * shift
        margin = signs(samples["sent"]) * (victim - samples["threshold_mv"])
        chances = table.probability(margin, samples["phase_ps"] + shift, samples["slope"])
        worst = np.maximum(worst, np.bincount(which, chances, minlength=clocks.size) / counts)
    return float(counts @ worst / counts.sum())


def tolerance(amplitudes, rates, target=TARGET):
    """Largest amplitude of a rising staircase below the first one that misses the target."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    rates = np.asarray(rates, dtype=float)
    if amplitudes.shape != rates.shape or amplitudes.size == 0:
        raise EyeError("amplitudes and rates must be equal, non-empty 1-d arrays")
    if np.any(np.diff(amplitudes) <= 0):
        raise EyeError("the staircase must rise")
    passed = 0.0
    for amplitude, rate in zip(amplitudes, rates):
        if not rate <= target:
            return passed, False
        passed = float(amplitude)
    return passed, True


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("params", type=Path)
    parser.add_argument("record", type=Path, help="record of an eye run with a scan")
    parser.add_argument("--dither-record", type=Path, help="record of a closed-loop run with its code changes")
    parser.add_argument("--from-ps", type=float, default=0.0)
    args = parser.parse_args()
    params = lanemodel.read_params(args.params)
    dither = {0: 1.0}
    if args.dither_record:
        codes = read_record(args.dither_record)["codes"]
        dither = dither_pmf(codes, max(args.from_ps, codes[0, 0]), codes[-1, 0])
    offsets, rates = bathtub(read_record(args.record), params, dither)
    print(f"# heye_ui: {CAVEAT}")
    print(f"heye_ui = {eye_width(offsets, rates) / UI_PS:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (EyeError, lanemodel.ModelError, OSError, ValueError) as error:
        print(f"stateye: {error}", file=sys.stderr)
        sys.exit(1)
