import math
import numbers

CODES = 64
BITS = 6
WINDOW = 512
REFERENCE_HZ = 500e6
DIVIDE = 4


def check_code(code):
    if isinstance(code, bool) or not isinstance(code, numbers.Integral):
        raise TypeError(f"frequency code must be an integer, got {code!r}")
    if not 0 <= code < CODES:
        raise ValueError(f"frequency code {code} is outside 0..{CODES - 1}")
    return int(code)


def code_bits(code):
    """(band, fine) of a frequency code, band the top two bits."""
    code = check_code(code)
    return code >> 4, code & 15


def count_of(ring_hz, reference_hz=REFERENCE_HZ):
    """clk125 edges in 512 cycles of ref125, as a real number."""
    if not (math.isfinite(ring_hz) and ring_hz > 0 and math.isfinite(reference_hz) and reference_hz > 0):
        raise ValueError(f"frequencies must be positive and finite, got {ring_hz} and {reference_hz}")
    return WINDOW * ring_hz / reference_hz


def residual_pct(count):
    """Frequency offset of the ring from the reference, percent, from a count."""
    return (count / WINDOW - 1) * 100


def pick(count):
    """Frequency code that the binary search settles on, and every count it took, by code.

    count(code) returns clk125's count over the window for a free-running ring on that code. The
    search starts from code 0 (the slowest ring), sets each bit from the top while the ring is still
    not faster than the reference, and then takes the code above if its count is strictly nearer
    512. Each code is counted once.
    """
    counts = {}

    def counted(code):
        if code not in counts:
            value = count(code)
            if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value < 0:
                raise ValueError(f"count {value!r} at code {code} is not a non-negative number")
            counts[code] = float(value)
        return counts[code]

    code = 0
    for bit in range(BITS - 1, -1, -1):
        trial = code | (1 << bit)
        if counted(trial) <= WINDOW:
            code = trial
    if code < CODES - 1 and abs(counted(code + 1) - WINDOW) < abs(counted(code) - WINDOW):
        code += 1
    return code, counts
