import re
from pathlib import Path

import numpy as np

from model import budget
from surotor import frontchar, lanemodel, measure, ringchar, ringdrift, slicerchar, spice

ROOT = Path(__file__).resolve().parent.parent
RETIME_FILES = [ROOT / "spice" / "clockpath.sp"]

REF_PERIOD = ringchar.REF_PERIOD
REF_START = ringchar.REF_START

# the lane bench samples the slicer input this long after a data clock crosses mid-rail
APERTURE_PS = 20.0

# stated, not measured: ngspice's transient is noiseless
SLICER_NOISE_MV = 1.0
RING_JITTER_PS = 1.5
# the committed result of make ring_mismatch, of which the model takes 3 sigma of a clock's deviation
MISMATCH_RESULT = ROOT / "doc" / "ring_mismatch.txt"
MISMATCH_FIGURE = "clock_3sigma_ps"

# divider run: locked at rotator code 0, delays read over the last DIVIDER_SPAN, which holds two
# rising edges of clk250 and exactly one of each 125 MHz clock. ref125's delay settles slowly, at ss
# from 1125 ps at 11.5 ns to 1117 ps at 19.5 ns and 1115 ps at 27.5 ns, so only its last edge is read.
DIVIDER_STOP = 20e-9
DIVIDER_SPAN = 8e-9
LEAST_EDGES = {"ck0": 2, "ck5": 2, "clk250": 2, "clk125": 1, "ref125": 1}

# wire and logic loads as in the lane
DIVIDER_LOADS = [
    "cwireclk500 clk500 vss 20f",
    "cwireclkdiv clkdiv vss 10f",
    "cwireclk250 clk250 vss 20f",
    "clogicclk250 clk250 vss 45f",
    "clogicclk125 clk125 vss 45f",
    "clogicref125 ref125 vss 45f",
    "cwireckref ckref vss 10f",
]


class ParamsError(Exception):
    pass


def divider_netlist(env, frequency_code):
    netlist = ringchar.clockpath_netlist(env, [(0.0, frequency_code, 0)], DIVIDER_STOP)
    quiet = " ".join(["vss"] * 8)
    netlist += [
        f"xretime {quiet} {' '.join(f'ck{index}' for index in range(8))} rd0 rd1 rd2 rd3 re0 re1 re2 re3 clk500 clkdiv vdd vss retime",
        "xdemuxdata rd0 rd1 rd2 rd3 clk500 clk250 data0 data1 data2 data3 data4 data5 data6 data7 vdd vss demux4to8",
        "xdemuxedge re0 re1 re2 re3 clk500 clk250 edge0 edge1 edge2 edge3 edge4 edge5 edge6 edge7 vdd vss demux4to8",
        "xdiv250 clkdiv clk250 vdd vss div2",
        "xdiv125 clk250 clk125 vdd vss div2",
        "xrefdiv ckref ref125 vdd vss refdiv",
        *DIVIDER_LOADS,
    ]
    return netlist


def delays_after(events, triggers):
    """Median time from each event back to the latest trigger before it."""
    gaps = [event - triggers[triggers < event].max() for event in events if np.any(triggers < event)]
    if not gaps:
        raise ParamsError("a divider output has no edge after its input's")
    return float(np.median(gaps))


def divider_delays(env, frequency_code):
    """Delays of clk250 after ck5 and after ck0, of clk125 after clk250, and of ref125 after the reference (ps).

    The delay after ck0 is read here from a run that is still settling; characterise replaces it by
    after_earlier_clock on the phase table.
    """
    vectors = {name: f"v({name})" for name in LEAST_EDGES}
    data = spice.run(env, "dividers", divider_netlist(env, frequency_code), f"tran {ringchar.TRAN_STEP} {DIVIDER_STOP}",
                     vectors, RETIME_FILES, klu=True)
    late = data["time"][-1] - DIVIDER_SPAN
    edges = {}
    for name, least in LEAST_EDGES.items():
        found = measure.clock_edges(data["time"], data[name], env["vdd"] / 2)
        edges[name] = found[found > late]
        if edges[name].size < least:
            raise ParamsError(f"{name} has {edges[name].size} rising edges in the last {DIVIDER_SPAN * 1e9:.0f} ns, "
                              f"fewer than {least}")
    references = REF_START + np.arange(int(data["time"][-1] / REF_PERIOD) + 1) * REF_PERIOD
    return {
        "clk250_delay_ps": delays_after(edges["clk250"], edges["ck5"]) * 1e12,
        "clk250_after_ck0_ps": delays_after(edges["clk250"], edges["ck0"]) * 1e12,
        "clk125_delay_ps": delays_after(edges["clk125"], edges["clk250"]) * 1e12,
        "ref125_delay_ps": delays_after(edges["ref125"], references) * 1e12,
    }


def after_earlier_clock(delay_ps, phases, later=5, earlier=0, period_ps=round(REF_PERIOD * 1e12, 6)):
    """Delay of an edge after the latest rising edge of clock earlier, from its delay after clock later (ps).

    phases holds the clocks' phases (ps) at one rotator code, so the earlier clock's edges lead the
    later one's by their phase difference modulo the period.
    """
    phases = np.asarray(phases, dtype=float)
    if phases.ndim != 1 or max(later, earlier) >= phases.size or not np.all(np.isfinite(phases)):
        raise ParamsError(f"need finite phases of ck{earlier} and ck{later}, got {phases}")
    if not (np.isfinite(delay_ps) and 0 <= delay_ps < period_ps):
        raise ParamsError(f"delay {delay_ps} ps after ck{later} is not within one period")
    return float((delay_ps + (phases[later] - phases[earlier]) % period_ps) % period_ps)


def characterise(env, workers=4):
    """Front end, clock path and slicer at env's corner, side by side, and the dividers on the picked code beside the phase table.

    clk250's delay after ck0 is its delay after ck5 in the divider run plus ck5's lead over ck0 at
    rotator code 0 in the phase table. Read against ck0 in the divider run itself, it moves by up to
    5 ps between 13 and 29 ns at tt, while the clocks' spacing settles after the acquisition.
    """
    front, ring, slicer, drift = spice.side_by_side([
        (frontchar.characterise, (env,)),
        (ringchar.characterise, (env, max(1, workers - 2), divider_delays)),
        (slicerchar.characterise, (env,)),
        (ringdrift.characterise, (env,)),
    ])
    dividers = ring.pop("beside")
    dividers["clk250_after_ck0_ps"] = after_earlier_clock(dividers["clk250_delay_ps"], ring["phase_ps"][0])
    return {"front": front, "ring": ring, "slicer": slicer, "dividers": dividers, "drift": drift}


def parameters(found):
    """The model's parameter file, key by key, from one corner's characterisation."""
    front, ring, slicer, dividers = found["front"], found["ring"], found["slicer"], found["dividers"]
    n1 = budget.choose_n1()
    return {
        "response_step_ps": front["step_ps"],
        "victim_mv": front["victim_mv"],
        "near_mv": front["near_mv"],
        "far_mv": front["far_mv"],
        "frontend_offset_mv": front["offset_mv"],
        "frontend_noise_mv_rms": front["noise_mv_rms"],
        "frontend_limit_mv": 1.5 * front["swing_mv"] / 2,
        "cal_gain": front["cal_gain"],
        "slicer_aperture_ps": APERTURE_PS,
        "slicer_offset_mv": [slicer["offset_mv"]] * 8,
        "slicer_trim_step_mv": slicer["trim_step_mv"],
        "slicer_noise_mv_rms": SLICER_NOISE_MV,
        "ring_free_mhz": np.asarray(ring["frequencies_hz"]) / 1e6,
        "ring_phase_ps": np.asarray(ring["phase_ps"]).reshape(-1),
        "ring_phase_code": ring["freq_code"],
        "ring_lock_range_pct": 100 * budget.lock_range(n1),
        "ring_settle_ps": ring["settle_constant_ps"],
        "ring_shift_ps_per_pct": ring["shift_ps_per_pct"],
        "ring_jitter_ps_rms": RING_JITTER_PS,
        "ring_spacing_mismatch_ps": ring_spacing_mismatch(),
        "ring_table_c": found["drift"]["base_c"],
        "ring_drift_pct_per_c": found["drift"]["drift_pct_per_c"],
        "track_offset_pct": found["drift"]["track_offset_pct"],
        "clk250_delay_ps": dividers["clk250_delay_ps"],
        "clk125_delay_ps": dividers["clk125_delay_ps"],
        "ref125_delay_ps": dividers["ref125_delay_ps"],
        # retime catches a word on ck6 and ck2 and the demux holds it on ck0, so the clk250 edge that
        # presents a 2 ns word as the lower half comes two words after its D0 decision
        "word_latency_ps": 2 * REF_PERIOD * 1e12 + dividers["clk250_after_ck0_ps"],
        "word_delay_ps": dividers["clk125_delay_ps"],
    }


def ring_spacing_mismatch(path=MISMATCH_RESULT):
    """3 sigma of a clock's deviation under mismatch, ps, from the result file of make ring_mismatch."""
    path = Path(path)
    if not path.is_file():
        raise lanemodel.ModelError(f"{path} is missing")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        found = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        try:
            figures[found.group(1)] = float(found.group(2))
        except (AttributeError, ValueError):
            raise lanemodel.ModelError(f"{path}:{number}: not a `name = number` line") from None
    if figures.get("samples", 0) < 2:
        raise lanemodel.ModelError(f"{path} states no run of two or more samples")
    value = figures.get(MISMATCH_FIGURE)
    if value is None or not (np.isfinite(value) and value > 0):
        raise lanemodel.ModelError(f"{path} holds no positive {MISMATCH_FIGURE}")
    return value


def origin(corner, extracted=False):
    netlists = "schematic runs with the ring core extracted from its layout" if extracted else "schematic runs"
    return (f"generated by the model bench (benches/lane.py model) at {corner or 'an unnamed corner'} from {netlists}: "
            f"front end by "
            f"surotor/frontchar.py, clock path by surotor/ringchar.py, slicer by surotor/slicerchar.py, dividers "
            f"by surotor/laneparams.py, drift and tracking ring offset by surotor/ringdrift.py; lock range from model/budget.py (N1 = {budget.choose_n1()}); slicer noise "
            f"{SLICER_NOISE_MV} mV rms and ring jitter {RING_JITTER_PS} ps rms stated, clock mismatch "
            f"{ring_spacing_mismatch()} ps from doc/ring_mismatch.txt")


def write(path, found, corner, extracted=False):
    lanemodel.write_params(path, parameters(found), origin(corner, extracted))
