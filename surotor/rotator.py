import numbers

NODES = ("o0p", "o1p", "o2p", "o3p", "o0n", "o1n", "o2n", "o3n")
CODES = 64
PAIR_UNITS = 8
COUNT_BITS = 4


def check_code(code):
    if isinstance(code, bool) or not isinstance(code, numbers.Integral):
        raise TypeError(f"rotator code must be an integer, got {code!r}")
    if not 0 <= code < CODES:
        raise ValueError(f"rotator code {code} is outside 0..{CODES - 1}")
    return int(code)


def node_units(code):
    step, moved = divmod(check_code(code), PAIR_UNITS)
    units = [0] * len(NODES)
    units[step] = PAIR_UNITS - moved
    units[(step + 1) % len(NODES)] += moved
    return units


def inj_bits(code):
    return [(count >> bit) & 1 for count in node_units(code) for bit in range(COUNT_BITS)]


def units_from_bits(bits):
    bits = list(bits)
    if len(bits) != COUNT_BITS * len(NODES):
        raise ValueError(f"inj needs {COUNT_BITS * len(NODES)} bits, got {len(bits)}")
    if any(isinstance(bit, bool) or bit not in (0, 1) for bit in bits):
        raise ValueError(f"inj bits must be 0 or 1: {bits}")
    return [
        sum(bits[COUNT_BITS * node + bit] << bit for bit in range(COUNT_BITS))
        for node in range(len(NODES))
    ]


def code_from_units(units):
    units = list(units)
    if len(units) != len(NODES):
        raise ValueError(f"need {len(NODES)} node counts, got {len(units)}")
    if sum(units) != PAIR_UNITS or any(count < 0 for count in units):
        raise ValueError(f"node counts {units} do not total {PAIR_UNITS} units")

    active = [node for node, count in enumerate(units) if count]
    if len(active) == 1:
        return PAIR_UNITS * active[0]
    if len(active) == 2:
        first, second = active
        # the pair o3n, o0p shows up as nodes 0 and 7
        if second == first + 1:
            return PAIR_UNITS * first + units[second]
        if (first, second) == (0, len(NODES) - 1):
            return PAIR_UNITS * second + units[first]
    raise ValueError(f"node counts {units} are not two adjacent nodes")


def code_from_bits(bits):
    return code_from_units(units_from_bits(bits))
