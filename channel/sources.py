import numpy as np

UNIT_INTERVAL = 500e-12
DATA_SWING = 0.8
DATA_EDGE = 60e-12
CLOCK_FREQUENCY = 500e6
CLOCK_SWING = 0.6
CLOCK_EDGE = 100e-12
COMMON_MODE = 0.6

# taps (n, m) of x^n + x^m + 1: b[k] = b[k - m] xor b[k - n]
POLYNOMIALS = {7: (7, 6), 31: (31, 28)}

VICTIM_SEED = 0x7F
NEAR_SEED = 0x2B1C_5D3E
FAR_SEED = 0x51F0_A6C7

# 10-90% of a linear ramp is 0.8 of its length
RAMP_PER_EDGE = 1 / 0.8


def prbs(order, count, seed):
    """Bits of PRBS7 or PRBS31, each the xor of the register's two taps.

    The seed is the register's initial state: bit 0 holds the latest bit before the
    sequence starts, bit n - 1 the oldest. Every new bit is shifted in at bit 0.
    """
    if order not in POLYNOMIALS:
        raise ValueError(f"no PRBS{order}: use one of {sorted(POLYNOMIALS)}")
    length, tap = POLYNOMIALS[order]
    mask = (1 << length) - 1
    if not isinstance(seed, (int, np.integer)) or not 0 < seed <= mask:
        raise ValueError(f"PRBS{order} seed must be a nonzero {length}-bit state, not {seed!r}")
    if count < 0:
        raise ValueError(f"negative bit count {count}")

    state = int(seed)
    bits = []
    for _ in range(count):
        bit = ((state >> (length - 1)) ^ (state >> (tap - 1))) & 1
        state = ((state << 1) | bit) & mask
        bits.append(bit)
    return bits


def prbs7(count, seed=VICTIM_SEED):
    return prbs(7, count, seed)


def prbs31(count, seed):
    return prbs(31, count, seed)


def aggressor_bits(count, aggressor, seed=None):
    """PRBS31 of the near-end or far-end aggressor, each with its own seed."""
    seeds = {"near": NEAR_SEED, "far": FAR_SEED}
    if aggressor not in seeds:
        raise ValueError(f"aggressor is near or far, not {aggressor!r}")
    return prbs31(count, seeds[aggressor] if seed is None else seed)


def _ramps(levels, crossings, ramp, start_level):
    times = [0.0]
    values = [start_level]
    for level, crossing in zip(levels, crossings):
        if crossing - ramp / 2 < times[-1]:
            raise ValueError(f"edge at {crossing:.4g} s leaves no room for a {ramp:.3g} s ramp")
        times += [crossing - ramp / 2, crossing + ramp / 2]
        values += [values[-1], level]
    return np.array(times), np.array(values)


def data_waveform(bits, swing=DATA_SWING, edge=DATA_EDGE, unit_interval=UNIT_INTERVAL, common=COMMON_MODE, delay=0.0,
                  quiet=False):
    """Times and the open-circuit voltages of the p and n sources.

    swing is the differential peak-to-peak voltage that reaches a matched load of 50 ohm
    a side, so the open-circuit value of each side is common +- swing / 2. Bit i is high
    (p above n) from delay + i * unit_interval for one unit interval. Each edge is
    centred on its bit boundary and its 10-90% time is edge.

    The waveform holds bit 0 from time 0, so the operating point sees that bit. With
    quiet, both sides sit at the common mode until the edge into bit 0, centred on delay.
    A bench with the board's coupling capacitors needs that, or the capacitors keep the
    first bit as an offset for the whole run.
    """
    bits = list(bits)
    if not bits or any(bit not in (0, 1) for bit in bits):
        raise ValueError("bits must be a non-empty list of 0 and 1")
    if swing <= 0 or edge <= 0 or unit_interval <= edge * RAMP_PER_EDGE:
        raise ValueError("swing and edge must be positive and the ramp shorter than a bit")

    half = swing / 2
    sign = [1 if bit else -1 for bit in bits]
    changes = [i for i in range(1, len(bits)) if bits[i] != bits[i - 1]]
    crossings = [delay + i * unit_interval for i in changes]
    ramp = edge * RAMP_PER_EDGE
    times, levels = _ramps([half * sign[i] for i in changes], crossings, ramp, half * sign[0])
    if quiet:
        if delay < ramp / 2:
            raise ValueError(f"a quiet start needs a delay of at least {ramp / 2:.3g} s")
        times = np.concatenate(([0.0, delay - ramp / 2, delay + ramp / 2], times[1:]))
        levels = np.concatenate(([0.0, 0.0], levels))
    end = delay + len(bits) * unit_interval
    if end > times[-1]:
        times = np.append(times, end)
        levels = np.append(levels, levels[-1])
    return times, common + levels, common - levels


def clock_waveform(cycles, swing=CLOCK_SWING, edge=CLOCK_EDGE, frequency=CLOCK_FREQUENCY, common=COMMON_MODE, delay=0.5e-9):
    """Times and open-circuit p and n voltages of the reference clock.

    Same swing convention as data_waveform. p - n rises through zero at delay + k / frequency
    and falls half a period later.
    """
    if cycles < 1:
        raise ValueError("at least one clock cycle")
    if swing <= 0 or edge <= 0 or 1 / frequency <= 2 * edge * RAMP_PER_EDGE:
        raise ValueError("swing and edge must be positive and the ramp shorter than half a period")

    half = swing / 2
    period = 1 / frequency
    crossings = [delay + k * period / 2 for k in range(2 * cycles)]
    levels = [half if k % 2 == 0 else -half for k in range(2 * cycles)]
    times, values = _ramps(levels, crossings, edge * RAMP_PER_EDGE, -half)
    return times, common + values, common - values


def pwl_text(times, values):
    """ngspice PWL of one source, for a line such as `vtxp srcp 0 <text>`."""
    pairs = " ".join(f"{t * 1e12:.3f}p {v:.6g}" for t, v in zip(times, values))
    return f"pwl({pairs})"


def behavioural_text(times, values):
    """ngspice B-source text of the waveform that pwl_text gives, for a line such as `bvtxp srcp 0 <text>`.

    A PWL source makes the simulator end a step on every corner and restart there at first order with a
    tenth of its step. A B source sets no breakpoints, so the circuit alone places the time points.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or times.size < 2:
        raise ValueError("a waveform needs equal 1-d times and values, at least two of each")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))) or np.any(np.diff(times) <= 0):
        raise ValueError("waveform times must be finite and rise")

    # the B source's pwl() carries its last segment on past the end, so the last level is held for a second
    times = np.append(times, times[-1] + 1.0)
    values = np.append(values, values[-1])
    pairs = ", ".join(f"{t * 1e12:.3f}e-12, {v:.6g}" for t, v in zip(times, values))
    return f"v = pwl(time, {pairs})"


def transmitter_pwl(bits, **options):
    """(p, n) PWL texts of a differential transmitter sending bits."""
    times, positive, negative = data_waveform(bits, **options)
    return pwl_text(times, positive), pwl_text(times, negative)


def transmitter_behavioural(bits, **options):
    """(p, n) B-source texts of the same transmitter waveform as transmitter_pwl."""
    times, positive, negative = data_waveform(bits, **options)
    return behavioural_text(times, positive), behavioural_text(times, negative)


def clock_pwl(cycles, **options):
    """(p, n) PWL texts of the differential reference clock."""
    times, positive, negative = clock_waveform(cycles, **options)
    return pwl_text(times, positive), pwl_text(times, negative)


def clock_behavioural(cycles, **options):
    """(p, n) B-source texts of the same reference clock as clock_pwl."""
    times, positive, negative = clock_waveform(cycles, **options)
    return behavioural_text(times, positive), behavioural_text(times, negative)


def channel_sources(bit_count, delay, offset=0, victim_ac=("", ""), behavioural=False):
    """Victim PRBS7 and both aggressors, 50 ohm a side, into the channel, each from offset bits into its sequence.

    Returns the three patterns by name and the netlist lines; victim_ac is appended to the victim's
    p and n sources for an ac analysis. With behavioural, the transmitters are B sources of the same
    waveforms, which take no ac value.
    """
    if behavioural and any(victim_ac):
        raise ValueError("a behavioural transmitter takes no ac value")
    patterns = {
        "victim": prbs7(offset + bit_count)[offset:],
        "near": aggressor_bits(offset + bit_count, "near")[offset:],
        "far": aggressor_bits(offset + bit_count, "far")[offset:],
    }
    lines = []
    texts, element = (transmitter_behavioural, "b") if behavioural else (transmitter_pwl, "v")
    for name, port in (("victim", "vtx"), ("near", "ntx"), ("far", "ftx")):
        positive, negative = texts(patterns[name], delay=delay, quiet=True)
        suffixes = victim_ac if name == "victim" else ("", "")
        lines += [
            f"{element}{name}p {name}sp 0 {positive}{suffixes[0]}",
            f"{element}{name}n {name}sn 0 {negative}{suffixes[1]}",
            f"r{name}p {name}sp {port}p 50",
            f"r{name}n {name}sn {port}n 50",
        ]
    lines.append("xchannel vtxp vtxn rxp rxn ntxp ntxn ftxp ftxn channel")
    return patterns, lines
