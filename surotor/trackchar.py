import re
from pathlib import Path

import numpy as np

from surotor import measure, ringchar, spice

ROOT = Path(__file__).resolve().parent.parent
TRACKRING = ROOT / "spice" / "trackring.sp"

# both ends of the temperature range, in the order that the error is taken
ENDS = (-40.0, 125.0)

# the logic's clock root and its wire, as on clk125 in the lane
CLKTRACK_LOAD = "45f"


class TrackError(Exception):
    pass


def start_condition(env, amplitude=0.03):
    """ringchar's snapshot start, given to the tracking ring too.

    Both rings start from one phase against the reference, so the part of the running reference's
    pull that depends on that phase moves both alike and drops out of their ratio.
    """
    line = ringchar.start_condition(env, amplitude)
    return line + " " + " ".join(value.replace("xclock.", "xtrack.") for value in line.split()[1:])


def netlist(env, code, stop, temperature):
    """Clock path and tracking ring on one frequency code, every injector off, the reference running.

    The tracking ring has a supply of its own, vddtrack, so that its current can be read.
    """
    lines = ringchar.clockpath_netlist(env, [(0.0, code, None)], stop)
    lines = [line for line in lines if not line.startswith(".ic ")]
    ports = " ".join(ringchar.FREQUENCY_BITS[4:] + ringchar.FREQUENCY_BITS[:4])
    return lines + [
        f".temp {temperature:g}",
        f"vddtrack vddtrack 0 {env['vdd']}",
        f"xtrack refp refn idac {ports} clktrack vddtrack vss trackring",
        f"cload clktrack 0 {CLKTRACK_LOAD}",
        start_condition(env),
    ]


def simulated_temperature(text):
    """Temperature (C) of the one analysis in an ngspice log."""
    found = re.findall(r"^Doing analysis at TEMP = (\S+) and TNOM", text, re.M)
    if len(found) != 1:
        raise TrackError(f"the log names {len(found)} analysis temperatures where one was expected")
    try:
        return float(found[0])
    except ValueError:
        raise TrackError(f"analysis temperature {found[0]!r} is not a number") from None


def mean_current(times, current, start, stop):
    """Mean of a current over [start, stop], from the simulator's own time points."""
    times, current = np.asarray(times, dtype=float), np.asarray(current, dtype=float)
    if times.shape != current.shape or times.ndim != 1 or not np.all(np.isfinite(current)):
        raise TrackError("current and time must be finite and of one length")
    inside = (times >= start) & (times <= stop)
    if np.count_nonzero(inside) < 2 or not stop > start:
        raise TrackError(f"fewer than two time points between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return float(np.trapezoid(current[inside], times[inside]) / (times[inside][-1] - times[inside][0]))


def ring_edges_per_period(ring_edges, divided_edges):
    """Ring rising edges in the last whole period of the divided clock, which is the division ratio."""
    ring_edges, divided_edges = np.asarray(ring_edges, dtype=float), np.asarray(divided_edges, dtype=float)
    if divided_edges.size < 2:
        raise TrackError(f"{divided_edges.size} divided clock edges where a period needs two")
    for edges in (ring_edges, divided_edges):
        if np.any(np.diff(edges) <= 0):
            raise TrackError("clock edges must rise in time")
    first, last = divided_edges[-2:]
    return int(np.count_nonzero((ring_edges > first) & (ring_edges <= last)))


def both_rings(env, code, temperature, name=None, divided=True):
    """Main and tracking ring frequencies (Hz), clktrack's division and the tracking ring's supply current (A).

    A code far below the reference (a drift count at the slow corner) leaves fewer than two clktrack
    edges in the window, so a caller that needs only the frequencies passes divided=False.
    """
    name = name or f"both{code}_{temperature:+g}".replace("+", "p").replace("-", "m")
    stop = ringchar.START_SETTLE + ringchar.COUNT_WINDOW
    vectors = {
        "main": "v(xclock.o0p)-v(xclock.o0n)",
        "track": "v(xtrack.o0p)-v(xtrack.o0n)",
        "clktrack": "v(clktrack)",
        "supply": "-i(vddtrack)",
    }
    data = spice.run(env, name, netlist(env, code, stop, temperature), f"tran {ringchar.TRAN_STEP} {stop}", vectors,
                     [ringchar.CLOCKPATH, TRACKRING], klu=True)
    simulated = simulated_temperature((env["dir"] / f"{name}.log").read_text(errors="replace"))
    if simulated != temperature:
        raise TrackError(f"{name} ran at {simulated:g} C, not {temperature:g} C")

    start = ringchar.START_SETTLE
    times = data["time"]
    edges = {ring: measure.clock_edges(times, data[ring], 0.0) for ring in ("main", "track")}
    result = {
        "main_hz": ringchar.frequency_between(edges["main"], start, stop),
        "track_hz": ringchar.frequency_between(edges["track"], start, stop),
        "supply_a": mean_current(times, data["supply"], start, stop),
    }
    if divided:
        result["divide"] = ring_edges_per_period(edges["track"], measure.clock_edges(times, data["clktrack"], env["vdd"] / 2))
    return result


def track_error(ends):
    """Change of f_main / f_track from the first end of temperature to the second, as a fraction.

    ends holds one both_rings result for each end, in ENDS order.
    """
    if len(ends) != 2:
        raise TrackError(f"need the two ends of temperature, got {len(ends)}")
    ratios = []
    for end in ends:
        for key in ("main_hz", "track_hz"):
            value = end.get(key)
            if value is None or not np.isfinite(value) or value <= 0:
                raise TrackError(f"{key} {value!r} is not a positive frequency")
        ratios.append(end["main_hz"] / end["track_hz"])
    return ratios[1] / ratios[0] - 1
