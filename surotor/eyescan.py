import numpy as np

from surotor.measure import align_and_count, eye_at_samples


def eye_at_phase(times, values, sent, t_first, ui, phase, max_latency):
    """Inner eye and main cursor when sampling at t_first + phase + k ui, against the sent bits."""
    if not ui > 0:
        raise ValueError(f"unit interval must be positive, got {ui}")
    start = t_first + phase
    count = int(np.floor((times[-1] - start) / ui)) + 1
    if start < times[0] or count < 2:
        raise ValueError(f"sampling from {start:.4g} s leaves no samples in {times[0]:.4g}..{times[-1]:.4g} s")

    instants = start + ui * np.arange(count)
    samples = np.interp(instants, times, values)
    latency, errors, compared = align_and_count(sent, (samples > 0).astype(int), max_latency)
    eye, cursor = eye_at_samples(samples[latency:latency + compared], np.asarray(sent)[:compared])
    return eye, cursor, latency


def scan(times, values, sent, t_first, ui, phases, max_latency):
    """Eye against sampling phase; a phase whose decisions match no latency gets no entry."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or times.size < 2:
        raise ValueError("times and values must be 1-d and of equal length")

    found = {}
    for phase in phases:
        try:
            found[float(phase)] = eye_at_phase(times, values, sent, t_first, ui, phase, max_latency)
        except ValueError as error:
            if "match" not in str(error):
                raise
    if not found:
        raise ValueError("no sampling phase gives decisions that match the sent bits")
    return found


def centre(found, ui):
    """Phase in [0, ui) at the middle of the widest run of phases whose eye is open."""
    phases = sorted(found)
    open_phases = [phase for phase in phases if found[phase][0] > 0]
    if not open_phases:
        raise ValueError(f"the eye is closed at every phase scanned (best {max(v[0] for v in found.values()):.4g})")

    step = min(np.diff(phases)) if len(phases) > 1 else ui
    runs, run = [], [open_phases[0]]
    for phase in open_phases[1:]:
        if phase - run[-1] <= step * 1.01:
            run.append(phase)
        else:
            runs.append(run)
            run = [phase]
    runs.append(run)

    # a run that reaches both ends of the scan wraps round the unit interval
    if len(runs) > 1 and runs[0][0] - phases[0] < step * 0.01 and ui - step - runs[-1][-1] <= step * 0.01 + 1e-18:
        runs[0] = [phase - ui for phase in runs[-1]] + runs[0]
        runs.pop()

    widest = max(runs, key=len)
    return float(((widest[0] + widest[-1]) / 2) % ui)
