import threading
from pathlib import Path

import numpy as np

from channel import sources
from surotor import freqpick, measure, ring_phase, rotator, spice

ROOT = Path(__file__).resolve().parent.parent
CLOCKPATH = ROOT / "spice" / "clockpath.sp"

REF_PERIOD = 2e-9
REF_START = 0.4e-9
PERIOD_PS = ring_phase.PERIOD_PS
PHASES = len(ring_phase.NODES)
CODES = freqpick.CODES
FREQUENCY_BITS = ("fine0", "fine1", "fine2", "fine3", "band0", "band1")

# the simulator's largest step, as in the lane bench
TRAN_STEP = "20p"
CONTROL_EDGE = 50e-12

# 30 fF of wire to the slicers and retiming, and about 20 fF of slicer clock and phase buffer gates
CLOCK_LOAD = "50f"

# free-running counts
# the ring reaches its frequency within about 0.1 % 8 ns after the operating point, and within
# two cycles of a code step
START_SETTLE = 8e-9
CODE_SETTLE = 6e-9
COUNT_WINDOW = 8e-9
SURVEY_WINDOW = 7e-9

# The pick's counts predicted from ring_free's survey came within 0.24 % of the simulated counts at
# every trial code within 3 % of the reference, and within 0.77 % at codes 4.8 % or more from it,
# at three corners of 128ddb0 at -40 and 125 C, whose surveys' worst leave-one-out errors were 0.19
# to 0.29 %. A count predicted further than PICK_MARGIN from a decision is not simulated while the
# survey's own error stays within PICK_FIT_ERROR.
PICK_MARGIN = 0.005 * freqpick.WINDOW
PICK_FIT_ERROR = 0.0035

# codes that show every binary carry at its fastest place and both ends of the range
SURVEY = ((63, 62, 61, 60, 59, 56, 55), (48, 47, 32, 31, 1, 0))

# codes that fix the period's quadratic in the bank's units, with one to spare
SPREAD = (63, 48, 32, 16, 0)

# locked runs, in reference cycles, with every code step just after a reference edge
ACQUIRE_CYCLES = 12
LONG_CYCLES = 8
# the table run holds each code DWELL_CYCLES and reads it at two edges; the table is what the third
# edge reads in a staircase that holds each code STAIRCASE_CYCLES
DWELL_CYCLES = 3
STAIRCASE_CYCLES = 4
# codes stepped through between the acquisition and code 0, while the clocks' slow start-up drift
# dies away, so that code 0 too is entered from a code in the staircase
LEAD_IN = 3
STEP_DELAY = 0.1e-9
STABLE_PS = 5.0
SPACING_LIMIT_PS = 18.0
PERIOD_TOLERANCE = 1e-3
LOCK_CODES = (0, 4)

# lock window, judged after settling
# From the operating point the clocks approach their lock phase with a tail of about 12 ns at ss, so
# ring_lock settles LOCK_SETTLE cycles before its window. A code held in the table run keeps its
# first LONG_CYCLES for the approach fit and four more to settle from its one-code step.
LOCK_WINDOW = 20
DRIFT_LIMIT_PS = 1.0
LOCK_SETTLE = 26
LOCK_CYCLES = LOCK_SETTLE + LOCK_WINDOW
LOCK_HELD = LONG_CYCLES + 4 + LOCK_WINDOW


class RingError(Exception):
    pass


def logic_level(env, bit):
    return env["vdd"] if bit else 0.0


def bit_source(env, name, node, levels):
    """Source of one control bit named v..., levels a list of (time, bit), the first at time 0.

    A bit that changes is a B source named b... with the same corners. With the reference a B
    source, a PWL bit's breakpoints stopped the table run on a too-small step under both solvers.
    """
    points = [(0.0, levels[0][1])]
    for time, bit in levels[1:]:
        if bit != points[-1][1]:
            points += [(time, points[-1][1]), (time + CONTROL_EDGE, bit)]
    if len(points) == 1:
        return f"{name} {node} 0 {logic_level(env, points[0][1])}"
    times, values = zip(*[(time, logic_level(env, bit)) for time, bit in points])
    return f"b{name[1:]} {node} 0 {sources.behavioural_text(times, values)}"


def control_lines(env, schedule):
    """Frequency and inj bits from (time, frequency code, rotator code or None for every injector off)."""
    lines = []
    for index, node in enumerate(FREQUENCY_BITS):
        levels = [(time, (freqpick.check_code(code) >> index) & 1) for time, code, _ in schedule]
        lines.append(bit_source(env, f"v{node}", node, levels))
    words = [(time, [0] * 32 if rotation is None else rotator.inj_bits(rotation)) for time, _, rotation in schedule]
    for index in range(32):
        lines.append(bit_source(env, f"vinj{index}", f"inj{index}", [(time, bits[index]) for time, bits in words]))
    return lines


def reference_lines(stop, running=True, period=REF_PERIOD, delay=REF_START):
    """The reference behind 50 ohm a side, from B sources, which set no breakpoints at the edges' corners."""
    if running:
        positive, negative = sources.clock_behavioural(int(np.ceil(stop / period)) + 1, delay=delay, frequency=1 / period)
    else:
        positive = negative = f"v = {sources.COMMON_MODE}"
    return [
        f"brefp refsp 0 {positive}",
        f"brefn refsn 0 {negative}",
        "rrefp refsp refp 50",
        "rrefn refsn refn 50",
    ]


def clockpath_netlist(env, schedule, stop, reference=True, period=REF_PERIOD, delay=REF_START):
    ports = " ".join(FREQUENCY_BITS[4:] + FREQUENCY_BITS[:4])
    netlist = [f"vdd vdd 0 {env['vdd']}", "vss vss 0 0", "iiref vdd iref 50u"]
    netlist += reference_lines(stop, reference, period, delay)
    netlist += control_lines(env, schedule)
    netlist += [
        "xbias iref ictle1 ictle2 irep idac vdd vss bias",
        "rctle1 ictle1 vss 10k",
        "rctle2 ictle2 vss 10k",
        f"xclock refp refn irep idac {ports} {' '.join(f'inj{i}' for i in range(32))} "
        f"{' '.join(f'ck{i}' for i in range(PHASES))} ckref vdd vss clockpath",
    ]
    netlist += [f"cload{index} ck{index} 0 {CLOCK_LOAD}" for index in range(PHASES)]
    netlist.append(start_condition(env))
    return netlist


def start_condition(env, amplitude=0.03):
    """Initial condition that starts the ring from a small snapshot of its own oscillation.

    A large kick on one stage drives the others to the rails in the operating point, and the
    cml2cmos input capacitors then take some 30 ns at ss to recover their bias. The snapshot sits
    on the ring's common mode, 0.5 mA into half a load below vdd.
    """
    middle = env["vdd"] - 0.23
    values = []
    for stage, share in enumerate((0.5, 0.35, 0.0, -0.35)):
        values += [f"v(xclock.o{stage}p)={middle + share * amplitude:.4f}", f"v(xclock.o{stage}n)={middle - share * amplitude:.4f}"]
    return ".ic " + " ".join(values)


def simulate(env, name, schedule, stop, reference=True, clocks=False, extra=None, period=REF_PERIOD, delay=REF_START,
             klu=False):
    netlist = clockpath_netlist(env, schedule, stop, reference, period, delay)
    if clocks:
        vectors = {f"ck{index}": f"v(ck{index})" for index in range(PHASES)}
    else:
        vectors = {"ring": "v(xclock.o0p)-v(xclock.o0n)"}
    vectors.update(extra or {})
    return spice.run(env, name, netlist, f"tran {TRAN_STEP} {stop}", vectors, [CLOCKPATH], klu=klu)


def frequency_between(edges, start, stop, least=2):
    """Mean frequency of the rising edges that lie in [start, stop]."""
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < least:
        raise RingError(f"{inside.size} ring edges between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return (inside.size - 1) / (inside[-1] - inside[0])


def free_frequencies(env, name, codes, reference=True, window=COUNT_WINDOW, delay=REF_START, klu=False):
    """Free-running frequency of each code, stepped through in one transient with every injector off.

    The frequency is read from the ring's own o0 crossings, which the clk125 count follows on average,
    because the cml2cmos bias is still settling when the ring already has.
    """
    codes = [freqpick.check_code(code) for code in codes]
    if not codes or len(set(codes)) != len(codes):
        raise ValueError(f"codes {codes} must be given once each")
    schedule = [(0.0, codes[0], None)]
    windows = [(START_SETTLE, START_SETTLE + window)]
    time = START_SETTLE + window
    for code in codes[1:]:
        schedule.append((time, code, None))
        windows.append((time + CODE_SETTLE, time + CODE_SETTLE + window))
        time += CODE_SETTLE + window
    data = simulate(env, name, schedule, time, reference, delay=delay, klu=klu)
    edges = measure.clock_edges(data["time"], data["ring"], 0.0)
    return {code: frequency_between(edges, start, stop) for code, (start, stop) in zip(codes, windows)}


class Counter:
    """clk125 counts of the free-running ring, every injector off and the reference running.

    A code not yet known is simulated alone from the operating point. Threads may share a counter.
    """

    def __init__(self, env, known=None, klu=False):
        self.env = env
        self.frequencies = dict(known or {})
        self.alone = set()
        self.klu = klu
        self.guard = threading.Lock()
        self.locks = {}

    def lock(self, code):
        with self.guard:
            return self.locks.setdefault(freqpick.check_code(code), threading.Lock())

    def frequency(self, code):
        with self.lock(code):
            if code not in self.frequencies:
                self.frequencies[code] = free_frequencies(self.env, f"count{code}", [code], klu=self.klu)[code]
                self.alone.add(code)
        return self.frequencies[code]

    def measure(self, name, codes):
        """Counts the codes in one stepped run, holding them so that no other thread runs them too."""
        locks = [self.lock(code) for code in codes]
        for lock in locks:
            lock.acquire()
        try:
            missing = [code for code in codes if code not in self.frequencies]
            if missing:
                self.frequencies.update(free_frequencies(self.env, name, missing, klu=self.klu))
        finally:
            for lock in locks:
                lock.release()

    def __call__(self, code):
        return freqpick.count_of(self.frequency(code))


def survey(env, workers=2):
    """Free-running frequencies of the SURVEY codes with every injector off and the reference held still, by code.

    The running reference moves the ring's period by up to about 0.1 % from cycle to cycle at the
    beat between them, which a window of a few cycles does not average and which would swamp the
    steps between codes. Held still, it leaves the injector pairs about 0.15 % slower at 125 C,
    nearly alike at every code, so steps and span keep their values.
    """
    runs = spice.side_by_side([(free_frequencies, (env, f"survey{index}", codes, False, SURVEY_WINDOW, REF_START, True))
                               for index, codes in enumerate(SURVEY)], workers)
    return {code: frequency for run in runs for code, frequency in run.items()}


def code_steps(frequencies):
    """Relative step from code c to c + 1, for every c where both were measured."""
    return {code: frequencies[code + 1] / frequencies[code] - 1
            for code in sorted(frequencies) if code + 1 in frequencies}


def pull(env, counter, code, workers=2):
    """Free-running frequency with the reference running against it held still, less one.

    Both are measured alone from the operating point over the same window, so the settling of
    the bias and buffers cancels.
    """
    calls = [(free_frequencies, (env, f"still{code}", [code], False, COUNT_WINDOW, REF_START, True))]
    if code not in counter.alone:
        calls.append((counter.frequency, (code,)))
        counter.frequencies.pop(code, None)
    results = spice.side_by_side(calls, workers)
    return counter.frequency(code) / results[0][code] - 1


# reference start phases of the counts near the pick, in reference periods
START_SHARES = (0.0, 1 / 3, 2 / 3)


def around(code):
    """The code and its neighbours inside the range."""
    code = freqpick.check_code(code)
    return [other for other in (code - 1, code, code + 1) if 0 <= other < CODES]


def phase_frequencies(counter, codes, workers=2, shares=START_SHARES, found=None):
    """Free-running frequencies (Hz) of codes with the reference started at each of shares, as [share][code].

    Every count runs alone from the operating point, so the settling of the bias and buffers is the
    same at every phase. The first share must be 0, whose counts are the counter's own. found holds
    counts already made, in the same form, which are kept.
    """
    if not shares or shares[0] != 0:
        raise ValueError(f"start phases {shares} must begin at 0")
    codes = sorted({freqpick.check_code(code) for code in codes})
    found = [dict(known) for known in (found or [{} for _ in shares])]
    if len(found) != len(shares):
        raise ValueError(f"{len(found)} sets of counts for {len(shares)} start phases")
    calls, wanted = [], []
    for index, share in enumerate(shares[1:], start=1):
        for code in codes:
            if code not in found[index]:
                delay = REF_START + share * REF_PERIOD
                calls.append((free_frequencies, (counter.env, f"phase{index}_{code}", [code], True, COUNT_WINDOW, delay, counter.klu)))
                wanted.append((index, code))
    calls += [(counter.frequency, (code,)) for code in codes]
    results = spice.side_by_side(calls, workers)
    for (index, code), run in zip(wanted, results):
        found[index][code] = run[code]
    found[0].update({code: counter.frequencies[code] for code in codes})
    return found


class Uncounted(Exception):
    def __init__(self, phase, codes):
        super().__init__(f"the pick at start phase {phase} rests on codes {sorted(codes)}, not counted there")
        self.phase = phase
        self.codes = set(codes)


def picks_at_phases(count, frequencies, code, margin=PICK_MARGIN):
    """Code that freqpick.pick finds at each start phase and the count it took there, as [(code, count)].

    frequencies[k] holds the frequencies (Hz) counted at start phase k, code among them at every
    phase. Another code takes count(code), the count of the pick at phase 0, scaled by the change
    at code from phase 0 to phase k. Where a decision at some phase could turn on such a count
    within margin, or the pick lands on a code not counted there, Uncounted is raised with the
    codes to count.
    """
    picks = []
    for index, known in enumerate(frequencies):
        scale = known[code] / frequencies[0][code]

        def at_phase(other):
            return freqpick.count_of(known[other]) if other in known else count(other) * scale

        picked, counts = freqpick.pick(at_phase)
        wanted = turning_codes(counts, set(known), margin) | ({picked} - set(known))
        if wanted:
            raise Uncounted(index, wanted)
        picks.append((picked, counts[picked]))
    return picks


def phase_picks(counter, count, code, workers=2, shares=START_SHARES):
    """The pick at every start phase, from counts of the picked code and its neighbours at each phase.

    count(code) is the count that the pick at phase 0 took. Where the pick at some phase rests on
    a code not counted there (picks_at_phases), that code is counted at every phase and the picks
    are made again. Returns [(code, count)] by phase and the frequencies, as [share][code].
    """
    codes = set(around(code))
    frequencies = phase_frequencies(counter, codes, workers, shares)
    while True:
        try:
            return picks_at_phases(count, frequencies, code), frequencies
        except Uncounted as missing:
            codes |= missing.codes
            frequencies = phase_frequencies(counter, codes, workers, shares, frequencies)


def worst_residual(picks):
    """Largest residual magnitude (percent) over the picks at every start phase, with its phase."""
    if not picks:
        raise ValueError("no picks")
    residuals = [abs(freqpick.residual_pct(count)) for _, count in picks]
    worst = int(np.argmax(residuals))
    return residuals[worst], worst


def half_spread(values):
    """Half the peak-to-peak spread of values against their mean."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)) or np.mean(values) <= 0:
        raise ValueError(f"need two or more positive finite values, got {values}")
    return float(np.ptp(values) / 2 / np.mean(values))


def units_in(codes):
    """Bank units switched in at each code: a low bit k switches in 2^k equal units."""
    return np.array([CODES - 1 - freqpick.check_code(code) for code in codes], dtype=float)


def fit_periods(frequencies, degree=2):
    """Polynomial of the ring's period (seconds) in the number of bank units switched in, fitted to measured codes.

    Every unit is a copy of one capacitor and switch, so a code's load is its count of units. The
    period is not quite linear in it, because the ring's swing grows as it slows, and a quadratic
    follows the surveyed codes within about 0.1 %.
    """
    codes = sorted(frequencies)
    if len(set(units_in(codes))) <= degree + 1:
        raise RingError(f"codes {codes} are too few to fit a polynomial of degree {degree} and check it")
    periods = np.array([1 / frequencies[code] for code in codes])
    return np.polyfit(units_in(codes), periods, degree)


def predicted_frequencies(coefficients):
    return [float(1 / period) for period in np.polyval(coefficients, units_in(range(CODES)))]


def prediction_errors(frequencies, degree=2):
    """Error of each measured code's frequency predicted from a fit to the others, by code."""
    errors = {}
    for code in sorted(frequencies):
        others = {other: value for other, value in frequencies.items() if other != code}
        errors[code] = predicted_frequencies(fit_periods(others, degree))[code] / frequencies[code] - 1
    return errors


def reference_edge(index, period=REF_PERIOD):
    return REF_START + index * period


def locked_run(env, name, segments, extra=None, period=REF_PERIOD, klu=False):
    """Rising crossings of ck0..ck7 through (frequency code, rotator code, reference cycles) segments.

    The first segment starts at the operating point, every later one STEP_DELAY after a reference
    edge. For each segment the run keeps its start and the reference edges whose whole following
    cycle lies inside it, for the first segment at most the last LOCK_WINDOW + 1 of them.
    """
    starts, readings = [0.0], []
    total = 0
    for index, (_, _, cycles) in enumerate(segments):
        first = max(total + 1, total + cycles - LOCK_WINDOW - 1) if index == 0 else total + 1
        readings.append(list(range(first, total + cycles)))
        total += cycles
        starts.append(reference_edge(total, period) + STEP_DELAY)
    schedule = [(start, frequency, rotation) for start, (frequency, rotation, _) in zip(starts, segments)]
    data = simulate(env, name, schedule, starts[-1], clocks=True, extra=extra, period=period, klu=klu)
    edges = [measure.clock_edges(data["time"], data[f"ck{index}"], env["vdd"] / 2) for index in range(PHASES)]
    return {"edges": edges, "starts": starts, "readings": readings, "data": data, "period": period}


def phases_at(edges, indices, period=REF_PERIOD):
    """Crossing of each clock after each reference edge, ps, as array [edge, clock], with the crossing times."""
    phases = np.empty((len(indices), PHASES))
    times = np.empty((len(indices), PHASES))
    for row, index in enumerate(indices):
        instant = reference_edge(index, period)
        for clock, crossings in enumerate(edges):
            later = crossings[crossings >= instant]
            # a clock that crosses right at the edge may land just beyond a period of it
            if not later.size or later[0] - instant >= 1.5 * period:
                raise RingError(f"ck{clock} does not cross within a period of the reference edge at {instant * 1e9:.2f} ns")
            times[row, clock] = later[0]
            phases[row, clock] = ((later[0] - instant) % period) * 1e12
    return phases, times


def segment(run, index):
    """Phases and crossing times at a segment's readings, its reference edge indices and its start."""
    phases, times = phases_at(run["edges"], run["readings"][index], run["period"])
    return phases, times, run["readings"][index], run["starts"][index]


def wrapped(delta):
    return (np.asarray(delta, dtype=float) + PERIOD_PS / 2) % PERIOD_PS - PERIOD_PS / 2


def spacing_error(phases, period=REF_PERIOD):
    """Largest deviation of the gap between adjacent clocks from an eighth of the period, ps."""
    phases = np.asarray(phases, dtype=float)
    if phases.shape != (PHASES,) or not np.all(np.isfinite(phases)):
        raise ValueError(f"need {PHASES} finite phases, got {phases}")
    gaps = (np.roll(phases, -1) - phases) % (period * 1e12)
    return float(np.max(np.abs(gaps - period * 1e12 / PHASES)))


def lock_check(phases, reference=REF_PERIOD):
    """Lock judged over the last LOCK_WINDOW cycles of one segment's readings at consecutive reference edges.

    Locked means that no clock moves by more than DRIFT_LIMIT_PS over the window, that ck0's mean
    period over the window is the reference's within PERIOD_TOLERANCE, and that the final spacing
    error is within SPACING_LIMIT_PS. A ring that slips by 1 ps a cycle moves 20 ps over the window.
    """
    phases = np.asarray(phases, dtype=float)
    if phases.ndim != 2 or phases.shape[1] != PHASES or phases.shape[0] < LOCK_WINDOW + 1:
        raise RingError(f"a lock check needs {LOCK_WINDOW + 1} readings of {PHASES} clocks, got shape {phases.shape}")
    if not np.all(np.isfinite(phases)):
        raise RingError("a lock check reading is not finite")
    window = phases[-(LOCK_WINDOW + 1):]
    moved = wrapped(window - window[-1])
    drift = float(np.max(np.ptp(moved, axis=0)))
    period = reference - float(moved[0, 0]) * 1e-12 / LOCK_WINDOW
    spacing = spacing_error(phases[-1], reference)
    locked = (abs(period / reference - 1) <= PERIOD_TOLERANCE and drift <= DRIFT_LIMIT_PS
              and spacing <= SPACING_LIMIT_PS)
    return {"locked": bool(locked), "period_s": period, "drift_ps": drift, "spacing_error_ps": spacing}


def settling(phases, indices, start, period=REF_PERIOD):
    """Time from a step to the reference edge after which every clock stays within STABLE_PS of its final phase."""
    away = np.any(np.abs(wrapped(phases - phases[-1])) >= STABLE_PS, axis=1)
    if away[-2]:
        raise RingError("the phase is still moving at the end of the segment")
    first = int(np.flatnonzero(away)[-1]) + 1 if np.any(away) else 0
    return reference_edge(indices[first], period) - start


def settle_constant(phases):
    """Time constant of the clocks' approach to their final phases over one segment's readings, seconds.

    A straight line is fitted to the log of the mean deviation at every reading 0.3 ps or more away.
    """
    deviation = np.mean(np.abs(wrapped(phases[:-1] - phases[-1])), axis=1)
    keep = deviation >= 0.3
    if np.count_nonzero(keep) < 2:
        raise RingError("fewer than two readings to fit the settling to")
    slope = np.polyfit(np.flatnonzero(keep) * REF_PERIOD, np.log(deviation[keep]), 1)[0]
    if slope >= 0:
        raise RingError("the phase does not settle over the segment")
    return float(-1 / slope)


def step_shift(at_frequency, at_other, frequency, other):
    """Mean phase change of the eight clocks for one frequency code up, ps, from their phases at two adjacent codes."""
    if abs(other - frequency) != 1:
        raise ValueError(f"codes {frequency} and {other} are not adjacent")
    higher, lower = (at_other, at_frequency) if other > frequency else (at_frequency, at_other)
    return float(np.mean(wrapped(np.asarray(higher) - np.asarray(lower))))


def shift_per_percent(step_shift_ps, lower_hz, higher_hz):
    """Later lock phase, ps, for a ring one percent slower, from the step shift between two adjacent codes."""
    if not lower_hz > 0 or not higher_hz > 0:
        raise ValueError("counts must be positive frequencies")
    step_pct = 100 * (higher_hz / lower_hz - 1)
    if step_pct <= 0:
        raise ValueError(f"the higher code does not run faster ({step_pct:.4f} %)")
    return -step_shift_ps / step_pct


def neighbour(frequency):
    return frequency + 1 if frequency < CODES - 1 else frequency - 1


def table_run(frequency):
    """Segments of the table run: every rotator code entered by a one-code step and held DWELL_CYCLES.

    The run acquires LEAD_IN codes below 63 and steps up through 63 to code 0, held LOCK_HELD (lock
    at n = 0, settling from 63), and on to code 63 again. Code 4 is held LOCK_HELD too (lock at
    n = 4, settling from 3), and the last code 63 LONG_CYCLES, after which the frequency code steps
    to its neighbour while locked. The approach and settling are read from the first LONG_CYCLES
    of every such hold.
    """
    held = {LOCK_CODES[0]: LOCK_HELD, LOCK_CODES[1]: LOCK_HELD, CODES - 1: LONG_CYCLES}
    segments = [(frequency, CODES - 1 - LEAD_IN, ACQUIRE_CYCLES)]
    segments += [(frequency, code, DWELL_CYCLES) for code in range(CODES - LEAD_IN, CODES)]
    segments += [(frequency, code, held.get(code, DWELL_CYCLES)) for code in range(CODES)]
    segments.append((neighbour(frequency), CODES - 1, LONG_CYCLES))
    return segments


def approach_constant(steps, shortest=0.3e-9, longest=30e-9):
    """Time constant shared by every clock's approach to its final phase after a code step, seconds.

    steps holds (phases, delays) of held segments, each an array [reading, clock] of phases (ps) and of
    times since the step (s). Each clock is fitted as final + amplitude * exp(-delay / constant), with
    a final and an amplitude of its own, and the constant minimises the squared error of them all.
    """
    prepared = []
    for phases, delays in steps:
        phases = np.asarray(phases, dtype=float)
        delays = np.asarray(delays, dtype=float)
        if phases.ndim != 2 or phases.shape != delays.shape or phases.shape[0] < 3:
            raise RingError(f"a held step needs three or more readings of each clock, got shape {phases.shape}")
        if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(delays)) and np.all(delays > 0)):
            raise RingError("a held step has a reading that is not finite or not after its step")
        prepared.append((phases[-1] + wrapped(phases - phases[-1]), delays))
    if not prepared:
        raise RingError("no held step to fit the approach to")

    def error(constant):
        total = 0.0
        for phases, delays in prepared:
            for clock in range(phases.shape[1]):
                matrix = np.stack([np.ones(delays.shape[0]), np.exp(-delays[:, clock] / constant)], axis=1)
                solution = np.linalg.lstsq(matrix, phases[:, clock], rcond=None)[0]
                total += float(np.sum((matrix @ solution - phases[:, clock]) ** 2))
        return total

    # a coarse grid in log time, then golden sections around its best point
    grid = np.geomspace(shortest, longest, 61)
    errors = [error(constant) for constant in grid]
    best = int(np.argmin(errors))
    if best in (0, len(grid) - 1):
        raise RingError(f"the approach's time constant lies outside {shortest * 1e9:.1f} to {longest * 1e9:.0f} ns")
    low, high = np.log(grid[best - 1]), np.log(grid[best + 1])
    golden = (np.sqrt(5) - 1) / 2
    for _ in range(40):
        inner, outer = high - golden * (high - low), low + golden * (high - low)
        if error(np.exp(inner)) < error(np.exp(outer)):
            high = outer
        else:
            low = inner
    return float(np.exp((low + high) / 2))


def step_fit(phases, delays, constant):
    """Final phase and amplitude of each clock from two readings after a code step.

    phases (ps) and delays (s since the step) are arrays [2, clock], fitted exactly by
    final + amplitude * exp(-delay / constant). The amplitude is referred to the step itself.
    """
    phases = np.asarray(phases, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if phases.shape != (2, PHASES) or delays.shape != (2, PHASES):
        raise RingError(f"a step fit needs two readings of {PHASES} clocks, got shapes {phases.shape} and {delays.shape}")
    if not (np.all(np.isfinite(phases)) and np.all(delays[1] > delays[0]) and np.all(delays[0] > 0)):
        raise RingError("the readings of a step are not finite or not in order after it")
    ratio = np.exp(-(delays[1] - delays[0]) / constant)
    later = phases[0] + wrapped(phases[1] - phases[0])
    final = (later - ratio * phases[0]) / (1 - ratio)
    amplitude = (phases[0] - final) * np.exp(delays[0] / constant)
    return final, amplitude


def staircase_amplitudes(amplitudes, carried, constant, gain, hold=STAIRCASE_CYCLES * REF_PERIOD):
    """Amplitude of each code's approach in a staircase that steps up one code every hold, by code.

    amplitudes[c] is code c's amplitude as measured, after a step that found the code below still
    carried[c] ps from its own final phase. A step's amplitude is gain times the distance that the
    clock has to go at the step, so each code takes gain times the change in what the code below
    leaves. The staircase wraps from code 63 to 0.
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    carried = np.asarray(carried, dtype=float)
    if amplitudes.shape != (CODES, PHASES) or carried.shape != (CODES, PHASES):
        raise RingError(f"need amplitudes and carried deviations of {CODES} codes and {PHASES} clocks")
    wanted = amplitudes.copy()
    # the share of the code below shrinks by gain * exp(-hold / constant), about 0.13 a code, so the
    # second turn round the wrap changes nothing that shows
    for _ in range(2):
        for code in range(CODES):
            wanted[code] = amplitudes[code] + gain * (wanted[code - 1] * np.exp(-hold / constant) - carried[code])
    return wanted


def first_crossing(final, amplitude, delay, constant):
    """Phase of each clock's first rising crossing at or after the reference edge that lies delay after a step, ps.

    The clock's phase approaches final + amplitude * exp(-t / constant), t after the step, and a
    crossing x ps after the edge is read at t = delay + x.
    """
    final = np.asarray(final, dtype=float)
    amplitude = np.asarray(amplitude, dtype=float)
    phase = np.zeros(final.shape)
    for _ in range(4):
        phase = np.mod(final + amplitude * np.exp(-(delay + phase * 1e-12) / constant), PERIOD_PS)
    return phase


def staircase_table(readings, starts, constant, lead=None):
    """Phases of every code at the third reference edge after its one-code step, in a staircase of STAIRCASE_CYCLES.

    readings[c] holds code c's first two readings after its step, as (phases, delays) arrays [2, clock];
    starts[c] is the time of the step into c. Code c was entered from c - 1, and code 0 from the
    code 63 whose readings and step time lead holds, or from a settled code 63 without it. Returns
    the table [code, clock] and the step gain.
    """
    if sorted(readings) != list(range(CODES)) or sorted(starts) != list(range(CODES)):
        raise RingError("the staircase needs the readings and step times of every code")
    fits = [step_fit(*readings[code], constant) for code in range(CODES)]
    final = np.array([fit[0] for fit in fits])
    amplitude = np.array([fit[1] for fit in fits])

    # what the code below had still to go at each step, and the whole distance of the step
    carried = np.zeros((CODES, PHASES))
    for code in range(1, CODES):
        carried[code] = amplitude[code - 1] * np.exp(-(starts[code] - starts[code - 1]) / constant)
    if lead is not None:
        (phases, delays), start = lead
        before, left = step_fit(phases, delays, constant)
        carried[0] = left * np.exp(-(starts[0] - start) / constant) + wrapped(before - final[CODES - 1])
    distances = wrapped(np.roll(final, 1, axis=0) - final) + carried
    gain = step_gain(amplitude, distances)

    wanted = staircase_amplitudes(amplitude, carried, constant, gain)
    delay = (STAIRCASE_CYCLES - 1) * REF_PERIOD - STEP_DELAY
    return np.array([first_crossing(final[code], wanted[code], delay, constant) for code in range(CODES)]), gain


def step_gain(amplitudes, distances, least=10.0):
    """Median ratio of a step's amplitude to the distance its clock had to go at the step, over distances of least ps or more."""
    amplitudes = np.asarray(amplitudes, dtype=float).ravel()
    distances = np.asarray(distances, dtype=float).ravel()
    if amplitudes.shape != distances.shape or not np.all(np.isfinite(amplitudes)) or not np.all(np.isfinite(distances)):
        raise RingError("amplitudes and distances must be finite and as many")
    keep = np.abs(distances) >= least
    if np.count_nonzero(keep) < 3:
        raise RingError(f"fewer than three steps of {least} ps or more to take the gain from")
    gain = float(np.median(amplitudes[keep] / distances[keep]))
    if not gain > 0:
        raise RingError(f"the steps' amplitudes run against their distances (gain {gain:.3g})")
    return gain


def phase_table(env, frequency):
    """Phases of ck0..ck7 at every rotator code, lock at n = 0 and n = 4, settling and the frequency-step shift.

    The table is what the clocks read at the third reference edge after a one-code step when the
    rotator steps up one code every STAIRCASE_CYCLES reference cycles, 5.9 ns after the step, a few ps
    short of the settled phase. The run holds each code DWELL_CYCLES and reads it at the first two
    edges. Each clock's approach is taken as first order, with the time constant fitted to the codes
    held long, and every code's two readings are carried to the staircase's third edge.
    """
    segments = table_run(frequency)
    return table_from_run(locked_run(env, "table", segments, klu=True), segments, frequency)


def table_from_run(run, segments, frequency):
    """phase_table's figures from the crossings of its run (locked_run) through the segments of table_run."""
    readings, starts, held, windows, lead = {}, {}, {}, {}, None
    for index in range(1, len(segments) - 1):
        phases, times, indices, start = segment(run, index)
        code, cycles = segments[index][1], segments[index][2]
        if index <= LEAD_IN:
            lead = ((phases[:2], (times - start)[:2]), start)
            continue
        readings[code] = (phases[:2], (times - start)[:2])
        starts[code] = start
        if cycles >= LONG_CYCLES:
            kept = LONG_CYCLES - 1
            held[code] = (phases[:kept], times[:kept], indices[:kept], start)
            windows[code] = phases
    constant = approach_constant([(phases, times - start) for phases, times, _, start in held.values()])
    table, gain = staircase_table(readings, starts, constant, lead)

    checks, settle, constants = {}, [], []
    for code in LOCK_CODES:
        phases, _, indices, start = held[code]
        checks[code] = lock_check(windows[code])
        settle.append(settling(phases, indices, start))
        constants.append(settle_constant(phases))

    at_frequency = held[CODES - 1][0][-1]
    at_other = segment(run, len(segments) - 1)[0][-1]
    return {
        "phases": [[float(value) for value in row] for row in table],
        "checks": checks,
        "settle_s": max(settle),
        "settle_constant_s": max(constants),
        "approach_constant_s": constant,
        "step_gain": gain,
        "step_shift_ps": step_shift(at_frequency, at_other, frequency, neighbour(frequency)),
    }


def table_figures(phases):
    """INL and DNL (LSB, worst node, as surotor.ring_phase defines them) and the worst spacing error (ps) over codes."""
    if len(phases) != CODES:
        raise ValueError(f"need {CODES} codes, got {len(phases)}")
    by_node = {node: {code: phases[code][index] for code in range(CODES)} for index, node in enumerate(ring_phase.NODES)}
    inl = max(ring_phase.inl_lsb(table) for table in by_node.values())
    dnl = max(abs(step) for table in by_node.values() for step in ring_phase.dnl_lsb(table))
    spacing = max(spacing_error(phases[code]) for code in range(CODES))
    return inl, dnl, spacing


def swing(data, name, start):
    """Peak-to-peak and middle of a node's voltage after start, volts."""
    values = data[name][data["time"] >= start]
    if values.size < 2:
        raise RingError(f"no samples of {name} after {start * 1e9:.2f} ns")
    return float(values.max() - values.min()), float((values.max() + values.min()) / 2)


def lock_runs(env, frequency, workers=2, offset=0.0):
    """Lock at n = 0 and at n = 4, each acquired from the operating point, and the frequency-step shift at n = 0.

    offset moves the reference's frequency, in percent, for a search of the lock range.
    """
    period = REF_PERIOD / (1 + offset / 100)
    other = neighbour(frequency)
    first = [(frequency, LOCK_CODES[0], LOCK_CYCLES), (other, LOCK_CODES[0], LONG_CYCLES)]
    second = [(frequency, LOCK_CODES[1], LOCK_CYCLES)]
    levels = {"o0p": "v(xclock.o0p)", "injp": "v(xclock.injp)"}
    runs = spice.side_by_side([(locked_run, (env, "lock0", first, levels, period, True)),
                               (locked_run, (env, "lock4", second, levels, period, True))], workers)

    result = {"checks": {}, "phases": {}}
    for code, run in zip(LOCK_CODES, runs):
        phases, _, _, _ = segment(run, 0)
        result["checks"][code] = lock_check(phases, period)
        result["phases"][code] = [float(value) for value in phases[-1]]
    at_frequency = segment(runs[0], 0)[0][-1]
    after, _, indices, start = segment(runs[0], 1)
    result["step_shift_ps"] = step_shift(at_frequency, after[-1], frequency, other)
    result["step_settle_s"] = settling(after, indices, start, period)

    # levels over the last four cycles at n = 4
    since = runs[1]["starts"][-1] - 4 * period
    result["ring_swing_v"], result["ring_middle_v"] = swing(runs[1]["data"], "o0p", since)
    result["inj_swing_v"], result["inj_middle_v"] = swing(runs[1]["data"], "injp", since)
    return result


def table_pick(frequencies):
    """Code that surotor.freqpick picks from a table of the 64 codes' free-running frequencies (Hz), and the counts it took."""
    if len(frequencies) != CODES:
        raise ValueError(f"need {CODES} frequencies, got {len(frequencies)}")
    return freqpick.pick(lambda code: freqpick.count_of(frequencies[code]))


def count_bounds(count, exact, margin):
    return (count, count) if exact else (count - margin, count + margin)


def distance_bounds(low, high):
    """Least and greatest distance from the window's 512 of a count between low and high."""
    ends = (abs(low - freqpick.WINDOW), abs(high - freqpick.WINDOW))
    return (0.0 if low <= freqpick.WINDOW <= high else min(ends)), max(ends)


def search_end(counts):
    """Code at which freqpick.pick's binary search stops, before its last comparison, from the counts (by code) that it took."""
    code = 0
    for bit in range(freqpick.BITS - 1, -1, -1):
        trial = code | (1 << bit)
        if trial not in counts:
            raise ValueError(f"the counts lack trial code {trial}")
        if counts[trial] <= freqpick.WINDOW:
            code = trial
    return code


def turning_codes(counts, exact, margin):
    """Codes not in exact whose counts, each off by up to margin, could turn a decision of a pick that took counts.

    A trial's decision (count at most 512) turns only for a count within margin of 512. The last
    comparison, between the code at which the search stops and the code above, turns only where
    the two distances can swap order, whichever of the two the pick ended on.
    """
    if margin < 0:
        raise ValueError(f"negative margin {margin}")
    bounds = {other: count_bounds(value, other in exact, margin) for other, value in counts.items()}
    wanted = {other for other, (low, high) in bounds.items() if other not in exact and low <= freqpick.WINDOW < high}
    end = search_end(counts)
    if end + 1 in bounds:
        below, above = distance_bounds(*bounds[end]), distance_bounds(*bounds[end + 1])
        if not (above[1] < below[0] or above[0] >= below[1]):
            wanted |= {end, end + 1} - set(exact)
    return wanted


def predicted_pick(counter, predicted, margin=PICK_MARGIN, workers=2):
    """freqpick.pick on counts that the counter simulates only where a decision can turn on them.

    A code that the counter has not counted takes its count from predicted (Hz by code). Every code
    whose predicted count could turn a decision within margin, and the picked code, is then
    counted, and the pick is made again until no decision rests on such a count. Returns the code,
    the pick's counts and the codes whose counts stayed predicted.
    """
    if len(predicted) != CODES:
        raise ValueError(f"need {CODES} predicted frequencies, got {len(predicted)}")

    def count(code):
        return counter(code) if code in counter.frequencies else freqpick.count_of(predicted[code])

    while True:
        code, counts = freqpick.pick(count)
        counted = set(counter.frequencies)
        wanted = turning_codes(counts, counted, margin) | ({code} - counted)
        if not wanted:
            return code, counts, sorted(set(counts) - counted)
        spice.side_by_side([(counter.frequency, (other,)) for other in sorted(wanted)], workers)


# codes counted first around a trial that no counted code brackets, so that no interpolation spans
# more than 16 codes
ANCHORS = (0, 16, 32, 48, 63)


def interpolated(frequencies, code):
    """Frequency (Hz) at code, linear in period against the code between the nearest codes of frequencies on either side.

    The period is nearly linear in the bank units switched in, one a code. Returns None where no
    code of frequencies lies on one side.
    """
    code = freqpick.check_code(code)
    for other, value in frequencies.items():
        freqpick.check_code(other)
        if not (np.isfinite(value) and value > 0):
            raise ValueError(f"frequency {value!r} at code {other} is not positive and finite")
    if code in frequencies:
        return float(frequencies[code])
    below = [other for other in frequencies if other < code]
    above = [other for other in frequencies if other > code]
    if not below or not above:
        return None
    low, high = max(below), min(above)
    share = (code - low) / (high - low)
    return float(1 / ((1 - share) / frequencies[low] + share / frequencies[high]))


class Unbracketed(Exception):
    def __init__(self, code):
        super().__init__(f"code {code} has no counted code on one side")
        self.code = code


def bracketed_pick(counter, margin=PICK_MARGIN, anchors=ANCHORS, workers=2):
    """freqpick.pick on counts simulated at the anchors around its trials and wherever a decision can turn.

    A code that the counter has not counted takes the count interpolated between the counted codes
    on either side of it (interpolated). A trial that no counted code brackets has the anchors
    nearest it on either side counted first. Every code whose interpolated count could turn a
    decision within margin, and the picked code, is then counted, and the pick is made again until
    no decision rests on such a count. Where the counts do not rise with the code, every trial is
    counted. Returns the code, the pick's counts and the codes whose counts stayed interpolated.
    """
    anchors = sorted({freqpick.check_code(anchor) for anchor in anchors})
    if anchors[0] != 0 or anchors[-1] != CODES - 1:
        raise ValueError(f"anchors {anchors} must hold both ends of the range")
    if margin < 0:
        raise ValueError(f"negative margin {margin}")

    def count(code):
        value = interpolated(counter.frequencies, code)
        if value is None:
            raise Unbracketed(code)
        return freqpick.count_of(value)

    while True:
        try:
            code, counts = freqpick.pick(count)
        except Unbracketed as missing:
            around = {max(anchor for anchor in anchors if anchor <= missing.code),
                      min(anchor for anchor in anchors if anchor >= missing.code)}
            spice.side_by_side([(counter.frequency, (other,)) for other in sorted(around - set(counter.frequencies))], workers)
            continue
        counted = set(counter.frequencies)
        values = [counter.frequencies[other] for other in sorted(counted)]
        rising = all(later > earlier for earlier, later in zip(values, values[1:]))
        wanted = turning_codes(counts, counted, margin if rising else float("inf")) | ({code} - counted)
        if not wanted:
            return code, counts, sorted(set(counts) - counted)
        spice.side_by_side([(counter.frequency, (other,)) for other in sorted(wanted)], workers)


def pull_runs(env, code, workers=3, klu=False):
    """Free-running frequencies at a code and its neighbour with the reference running, and at the code with it held still.

    Each is a run of its own from the operating point over the same window, so the settling of the
    bias and buffers cancels in the pull, the running over the still frequency less one.
    """
    calls = [(free_frequencies, (env, f"count{other}", [other], True, COUNT_WINDOW, REF_START, klu))
             for other in (code, neighbour(code))]
    calls.append((free_frequencies, (env, f"still{code}", [code], False, COUNT_WINDOW, REF_START, klu)))
    running, other, still = spice.side_by_side(calls, workers)
    running.update(other)
    return {"running": running, "still": still[code], "pull": running[code] / still[code] - 1}


def characterise(env, workers=2, beside=None):
    """The clock path at env's corner, for the lane and model benches.

    frequencies_hz holds all 64 codes predicted by fit_periods from the SPREAD codes, measured with
    every injector off and the reference held still, and scaled by the pull at the picked code to
    what a count with the reference running sees. The frequency code is picked from that table by
    surotor.freqpick, as the logic picks it from the model's ring_free_mhz. Each SPREAD code is also
    predicted from a fit to the other four, and prediction_error_pct is the worst of those errors
    (the 13 survey codes of ring_free fall within 0.06 % of such a fit at tt). largest_step_pct
    comes from the predicted frequencies. residual_pct, from the count at the picked code, and
    pull_pct are signed, in percent. measured_hz holds the counts at the picked code and its
    neighbour. phase_ps[c][k] is ck k's rising mid-rail crossing after the reference's rising
    crossing at rotator code c, ps modulo 2000, as phase_table reads it. locked holds the lock check
    at n = 0 and n = 4 (lock_check), settle_ns the slower of the one-code steps into those two codes
    and settle_constant_ps the longer time constant of the two (settle_constant). step_shift_ps is
    the phase change of the eight clocks for one frequency code up while locked, and
    shift_ps_per_pct the later phase for a ring one percent slower, from that step and the two
    codes' counts. beside(env, code), when given, runs on the picked code side by side with the
    phase table, and its result is under beside.
    """
    started = spice.children_cpu()
    still = free_frequencies(env, "spread", SPREAD, False, SURVEY_WINDOW, klu=True)
    errors = prediction_errors(still)
    predicted = predicted_frequencies(fit_periods(still))

    # the pull is measured at the code picked from the table before it is scaled, and again at
    # any code that the scaled table picks instead
    code, counts = table_pick(predicted)
    for _ in range(3):
        counted = pull_runs(env, code, workers, klu=True)
        frequencies = [frequency * (1 + counted["pull"]) for frequency in predicted]
        picked, counts = table_pick(frequencies)
        if picked == code:
            break
        code = picked
    else:
        raise RingError(f"the pick does not settle on the table scaled by its own code's pull; last code {code}")
    steps = [frequencies[index + 1] / frequencies[index] - 1 for index in range(CODES - 1)]

    calls = [(phase_table, (env, code))]
    if beside is not None:
        calls.append((beside, (env, code)))
    table, alongside = (spice.side_by_side(calls) + [None])[:2]
    inl, dnl, spacing = table_figures(table["phases"])
    running = counted["running"]
    lower, higher = sorted((code, neighbour(code)))
    return {
        "freq_code": code,
        "counts": counts,
        "measured_hz": dict(sorted(running.items())),
        "still_hz": dict(sorted(still.items())),
        "frequencies_hz": frequencies,
        "prediction_error_pct": 100 * max(abs(error) for error in errors.values()),
        "residual_pct": freqpick.residual_pct(freqpick.count_of(running[code])),
        "largest_step_pct": 100 * max(abs(step) for step in steps),
        "monotonic": all(step > 0 for step in steps),
        "pull_pct": 100 * counted["pull"],
        "phase_ps": table["phases"],
        "inl_lsb": inl,
        "dnl_lsb": dnl,
        "spacing_error_ps": spacing,
        "settle_ns": table["settle_s"] * 1e9,
        "settle_constant_ps": table["settle_constant_s"] * 1e12,
        "approach_constant_ps": table["approach_constant_s"] * 1e12,
        "step_gain": table["step_gain"],
        "step_shift_ps": table["step_shift_ps"],
        "shift_ps_per_pct": shift_per_percent(table["step_shift_ps"], running[lower], running[higher]),
        "locked": all(check["locked"] for check in table["checks"].values()),
        "lock_checks": table["checks"],
        "beside": alongside,
        "cpu_s": spice.children_cpu() - started,
    }
