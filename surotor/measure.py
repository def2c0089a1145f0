import numbers
from pathlib import Path

import numpy as np

LOW_FRACTION = 0.3
HIGH_FRACTION = 0.7
MATCH_LIMIT = 0.25


def _waveform(times, values):
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape:
        raise ValueError(f"times {times.shape} and values {values.shape} must be 1-d and of equal length")
    if times.size < 2:
        raise ValueError("a waveform needs at least two samples")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise ValueError("waveform holds a non-finite sample")
    if np.any(np.diff(times) < 0):
        raise ValueError("waveform times go backwards")
    return times, values


def _bits(bits, name):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-d sequence of bits")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError(f"{name} holds values other than 0 and 1")
    return bits.astype(int)


def sample_logic(times, volts, clock_times, vdd):
    """Logic values (0/1) of a waveform at the given instants; raises where one is undecided."""
    times, volts = _waveform(times, volts)
    instants = np.atleast_1d(np.asarray(clock_times, dtype=float))
    if instants.ndim != 1 or instants.size == 0:
        raise ValueError("no sampling instants given")
    if not vdd > 0:
        raise ValueError(f"vdd must be positive, got {vdd}")
    if instants.min() < times[0] or instants.max() > times[-1]:
        raise ValueError(
            f"sampling instants {instants.min():.4g}..{instants.max():.4g} s fall outside "
            f"the waveform's {times[0]:.4g}..{times[-1]:.4g} s"
        )

    values = np.interp(instants, times, volts)
    low = values <= LOW_FRACTION * vdd
    high = values >= HIGH_FRACTION * vdd
    undecided = np.flatnonzero(~(low | high))
    if undecided.size:
        first = undecided[0]
        raise ValueError(
            f"{undecided.size} undecided samples, the first {values[first]:.3f} V at "
            f"{instants[first]:.4g} s (thresholds {LOW_FRACTION * vdd:.3f} and {HIGH_FRACTION * vdd:.3f} V)"
        )
    return high.astype(int)


def clock_edges(times, volts, level, rising=True):
    """Times at which the waveform crosses level in the given direction; raises if there are none."""
    times, volts = _waveform(times, volts)
    before, after = volts[:-1], volts[1:]
    if rising:
        hits = np.flatnonzero((before < level) & (after >= level))
    else:
        hits = np.flatnonzero((before > level) & (after <= level))
    if not hits.size:
        raise ValueError(f"no {'rising' if rising else 'falling'} crossing of {level} V")
    fraction = (level - before[hits]) / (after[hits] - before[hits])
    return times[hits] + fraction * (times[hits + 1] - times[hits])


def align_and_count(sent, received, max_latency, min_compared=16):
    """Latency L (received[i + L] against sent[i]), errors and bits compared at the best match.

    Raises when no latency matches within 25 % errors or when more than one does.
    """
    sent = _bits(sent, "sent")
    received = _bits(received, "received")
    if isinstance(max_latency, bool) or not isinstance(max_latency, numbers.Integral) or max_latency < 0:
        raise ValueError(f"max_latency must be a non-negative integer, got {max_latency!r}")

    scores = []
    for latency in range(max_latency + 1):
        count = min(sent.size, received.size - latency)
        if count < min_compared:
            break
        errors = int(np.count_nonzero(sent[:count] != received[latency:latency + count]))
        scores.append((errors / count, latency, errors, count))
    if not scores:
        raise ValueError(f"fewer than {min_compared} bits overlap at every latency")

    best = min(scores)
    if best[0] > MATCH_LIMIT:
        raise ValueError(
            f"no latency up to {max_latency} matches: best is {best[1]} with {best[2]} errors in {best[3]}"
        )
    rivals = [score[1] for score in scores if score[0] <= MATCH_LIMIT and score[1] != best[1]]
    if rivals:
        raise ValueError(f"latency is ambiguous: {best[1]} and {rivals} all match")
    return best[1], best[2], best[3]


def edge_errors(sent, edges, latency):
    """Errors and bits compared of an edge stream, where edges[i + latency] lies between sent[i] and sent[i + 1].

    Only edges between two equal bits are compared, since the edge slicer must then agree with both.
    """
    sent = _bits(sent, "sent")
    edges = _bits(edges, "edges")
    if isinstance(latency, bool) or not isinstance(latency, numbers.Integral) or latency < 0:
        raise ValueError(f"latency must be a non-negative integer, got {latency!r}")
    count = min(sent.size - 1, edges.size - latency)
    if count < 1:
        raise ValueError("no edge lies between two sent bits")
    equal = sent[:count] == sent[1:count + 1]
    wrong = edges[latency:latency + count] != sent[:count]
    return int(np.count_nonzero(equal & wrong)), int(np.count_nonzero(equal))


def eye_at_samples(values, bits):
    """Inner eye (signed, min of ones minus max of zeros) and main cursor, in the values' unit."""
    values = np.asarray(values, dtype=float)
    bits = _bits(bits, "bits")
    if values.shape != bits.shape:
        raise ValueError(f"{values.size} values against {bits.size} bits")
    if not np.all(np.isfinite(values)):
        raise ValueError("sampled values hold a non-finite entry")

    ones = values[bits == 1]
    zeros = values[bits == 0]
    if not ones.size or not zeros.size:
        raise ValueError(f"need both classes, got {ones.size} ones and {zeros.size} zeros")
    return float(ones.min() - zeros.max()), float((ones.mean() - zeros.mean()) / 2)


def energy_pj_per_bit(times, supply_current, vdd, t0, t1, bit_rate):
    """Average supply power over [t0, t1] over the bit rate, in pJ; current drawn is positive."""
    times, current = _waveform(times, supply_current)
    if not t0 < t1:
        raise ValueError(f"empty window {t0}..{t1}")
    if t0 < times[0] or t1 > times[-1]:
        raise ValueError(f"window {t0:.4g}..{t1:.4g} s falls outside the data's {times[0]:.4g}..{times[-1]:.4g} s")
    if not vdd > 0 or not bit_rate > 0:
        raise ValueError(f"vdd {vdd} and bit rate {bit_rate} must be positive")

    inside = (times > t0) & (times < t1)
    window = np.concatenate(([t0], times[inside], [t1]))
    drawn = np.interp(window, times, current)
    charge = float(np.sum((drawn[1:] + drawn[:-1]) / 2 * np.diff(window)))
    power = vdd * charge / (t1 - t0)

    # ngspice reports a source's current flowing into its + node, so a bench that forgets to
    # negate it lands here
    if power <= 0:
        raise ValueError(f"average supply power {power:.4g} W is not positive: check the current's sign")
    return power / bit_rate * 1e12


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) as arrays, by vector name."""
    path = Path(path)
    names = list(names)
    if not names:
        raise ValueError("no vector names asked for")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty")

    header = lines[0].split()
    try:
        float(header[0])
    except ValueError:
        pass
    else:
        raise ValueError(f"{path}: no vector names on the first line (set wr_vecnames)")
    columns = [name.lower() for name in header]
    if len(set(columns)) != len(columns):
        raise ValueError(f"{path}: repeated column names {header} (set wr_singlescale)")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise ValueError(f"{path}:{number}: {len(fields)} fields where the header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if not rows:
        raise ValueError(f"{path}: no data after the header")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite values")

    result = {}
    for name in names:
        if name.lower() not in columns:
            raise ValueError(f"{path}: no vector {name}, only {header}")
        result[name] = data[:, columns.index(name.lower())]
    return result
