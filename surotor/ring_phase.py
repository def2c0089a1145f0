import math
import pathlib
import re

PERIOD_PS = 2000.0
CODES = 64
LSB_PS = PERIOD_PS / CODES
NODES = ("o0p", "o1p", "o2p", "o3p", "o0n", "o1n", "o2n", "o3n")

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?=\s|$)")


def read_figures(text):
    """Every `name = number` line of an ngspice log, as name -> list of values in order."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    if not figures:
        raise ValueError("no `name = number` line in the log")
    return figures


def read_run(folder, name="command.log"):
    log = pathlib.Path(folder) / name
    if not log.is_file():
        raise FileNotFoundError(f"{log} is missing")
    return read_figures(log.read_text(errors="replace"))


def last(figures, name):
    values = figures.get(name)
    if not values:
        raise KeyError(f"figure {name} is missing")
    value = values[-1]
    if not math.isfinite(value):
        raise ValueError(f"figure {name} is {value}")
    return value


def lock_result(figures):
    """(frequency code, offset in percent, locked, {node: phase in ps at rotator code 0}) of one ring_lock run."""
    code = last(figures, "freq_code")
    if code != int(code) or not 0 <= code < CODES:
        raise ValueError(f"frequency code {code} is not one of 0..{CODES - 1}")
    phases = {node: last(figures, f"phase_ck{index}_code0_ps") for index, node in enumerate(NODES)}
    locked = last(figures, "locked")
    if locked not in (0.0, 1.0):
        raise ValueError(f"locked reads {locked}, not 0 or 1")
    return int(code), last(figures, "offset_pct"), bool(locked), phases


def wrap(delta, period=PERIOD_PS):
    """delta folded into (-period / 2, period / 2]."""
    folded = math.fmod(delta, period)
    if folded > period / 2:
        folded -= period
    elif folded <= -period / 2:
        folded += period
    return folded


def code_errors(phases):
    """Phase error of one node at every code, ps, against a rotation of one LSB a code.

    A higher code moves the injection to a later node, so the ring's phase against the
    reference falls by one LSB a code. The error at code 0 is zero by construction.
    """
    missing = [code for code in range(CODES) if code not in phases]
    if missing:
        raise ValueError(f"codes {missing} have no phase")
    for code in range(CODES):
        if not math.isfinite(phases[code]):
            raise ValueError(f"phase at code {code} is {phases[code]}")
    return [wrap(phases[code] - phases[0] + code * LSB_PS) for code in range(CODES)]


def inl_lsb(phases):
    errors = code_errors(phases)
    return (max(errors) - min(errors)) / LSB_PS


def dnl_lsb(phases):
    """Step from every code to the next (63 wraps to 0), in LSB, less one LSB."""
    code_errors(phases)
    return [wrap(phases[code] - phases[(code + 1) % CODES]) / LSB_PS - 1 for code in range(CODES)]


def worst_node(inl_by_node):
    """(node, INL) of the largest peak-to-peak INL."""
    if not inl_by_node:
        raise ValueError("no node to compare")
    node = max(inl_by_node, key=lambda name: inl_by_node[name])
    return node, inl_by_node[node]


def lock_edge(results):
    """Offsets (percent, one sign) with their lock flags -> (last locked, first unlocked).

    The lock range ends between the largest offset that locked with every smaller one
    locked, and the smallest offset that did not lock.
    """
    if not results:
        raise ValueError("no lock result")
    signs = {math.copysign(1.0, offset) for offset in results if offset != 0}
    if len(signs) > 1:
        raise ValueError("offsets of both signs in one edge search")
    held = None
    for offset in sorted(results, key=abs):
        if not results[offset]:
            return held, offset
        held = offset
    return held, None
