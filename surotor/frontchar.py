import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from channel import sources
from surotor import bench, spice

ROOT = Path(__file__).resolve().parent.parent
INCLUDES = [ROOT / "spice" / "frontend.sp", ROOT / "channel" / "channel.sp"]

UI = 500e-12
TX_START = 1e-9
STEP = 10e-12
SPAN_BITS = 40
BITS = 360
CAL_BITS = 80
TRAN_STEP = "10p"

# a fit whose rms error exceeds this share of the main cursor is no model of the front end; the
# largest error is printed, and sits at the CTLE's compressed peaks beyond 300 mV
MAX_FIT_ERROR = 0.03

AGGRESSORS = ("near", "far")

# the probe column only makes the simulator keep what the slicer-load measurement reads
VECTORS = {"slicer": "v(sinp)-v(sinn)", "common": "(v(sinp)+v(sinn))/2", "probe": "i(vslicep)+v(slicerp)"}

# one slicer with its clock held low, the other seven as its input capacitance at 1 GHz
SLICER_LOAD = """ac lin 1 1e9 1e9
let slicer_cap = imag(i(vslicep) / v(slicerp)) / (2 * pi * 1e9)
let others = 7 * slicer_cap
alter cothersp = $&others
alter cothersn = $&others"""

# output noise of the front end with every transmitter quiet, its 50 ohm and the channel included
NOISE = """noise v(sinp,sinn) vvictimp dec 20 1e6 2e10
setplot noise2
let frontchar_noise_v = onoise_total
echo "frontchar_noise_v = $&frontchar_noise_v"
"""


class FitError(Exception):
    pass


def transmitters(bit_count, behavioural=False):
    """Source lines and the symbols (+1 or -1) of the victim and both aggressors.

    The victim's p side carries ac 1 for the slicer-load and noise analyses. With behavioural, the
    transmitters are B sources, which set no breakpoints at the edges' corners, and the ac value
    sits on a 0 V source vvictimp in series with the victim's p side.
    """
    if not behavioural:
        patterns, lines = sources.channel_sources(bit_count, TX_START, victim_ac=(" ac 1", ""))
    else:
        patterns, lines = sources.channel_sources(bit_count, TX_START, behavioural=True)
        victim = [index for index, line in enumerate(lines) if line.startswith("bvictimp victimsp 0 ")]
        if len(victim) != 1:
            raise FitError(f"{len(victim)} victim p transmitters among the channel's sources, not one")
        lines[victim[0]] = lines[victim[0]].replace("bvictimp victimsp 0 ", "bvictimp victimtx 0 ", 1)
        lines.insert(victim[0], "vvictimp victimsp victimtx 0 ac 1")
    symbols = {name: 2 * np.asarray(bits) - 1 for name, bits in patterns.items()}
    return lines, symbols


def frontend_deck(env, bit_count, cal, behavioural=False):
    lines, symbols = transmitters(bit_count, behavioural)
    level = env["vdd"] if cal else 0
    netlist = [
        f"vdd vdd 0 {env['vdd']}",
        "vss vss 0 0",
        "iiref vdd iref 50u",
        f"vcal cal 0 {level}",
        "vclock clock 0 0",
        "vtrim trim 0 0",
        *lines,
        "xbias iref ictle1 ictle2 irep idac vdd vss bias",
        "rrep irep vss 10k",
        "rdac idac vss 10k",
        "xfront rxp rxn sinp sinn cal ictle1 ictle2 vdd vss frontend",
        "vslicep sinp slicerp 0",
        "vslicen sinn slicern 0",
        "xslicer slicerp slicern clock trim trim trim trim trim trim q qb vdd vss slicer",
        "cothersp sinp 0 1f",
        "cothersn sinn 0 1f",
    ]
    stop = TX_START + bit_count * UI
    return netlist, f"{SLICER_LOAD}\ntran {TRAN_STEP} {stop}", symbols


def design_matrix(symbols, phase, span_bits, count):
    """Columns of the symbols that reach each sample, for every response tap, and a constant.

    Sample n sits at TX_START + n UI + phase. Tap m of a response is its value m UI after
    the bit boundary, so it multiplies the symbol sent m bits before the sample's bit.
    """
    columns = []
    for name in ("victim", *AGGRESSORS):
        padded = np.concatenate([np.zeros(span_bits), symbols[name][:count]])
        for tap in range(span_bits):
            columns.append(padded[span_bits - tap:span_bits - tap + count])
    columns.append(np.ones(count))
    return np.stack(columns, axis=1)


def fit_responses(times, values, symbols, span_bits=SPAN_BITS, step=STEP, unit_interval=UI, start=TX_START):
    """Least-squares pulse responses of the victim and both aggressors, in volts a symbol, and the offset.

    Each response is tabled every step from its own bit boundary over span_bits bits. The
    transmitters are silent before start, so every sample after start enters the fit.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or times.size < 2:
        raise FitError("waveform times and values must be 1-d and of equal length")
    if not np.all(np.isfinite(values)):
        raise FitError("waveform holds a non-finite value")
    lengths = {len(symbols[name]) for name in ("victim", *AGGRESSORS)}
    if len(lengths) != 1:
        raise FitError(f"victim and aggressors sent different numbers of bits: {sorted(lengths)}")
    count = int(np.floor((times[-1] - start) / unit_interval))
    count = min(count, lengths.pop())
    phases = int(round(unit_interval / step))
    if count < 2 * (3 * span_bits + 1):
        raise FitError(f"{count} bits leave too few samples to fit {3 * span_bits + 1} unknowns a phase")

    responses = {name: np.zeros(phases * span_bits) for name in ("victim", *AGGRESSORS)}
    offsets = []
    for index in range(phases):
        phase = index * step
        instants = start + np.arange(count) * unit_interval + phase
        keep = instants <= times[-1]
        matrix = design_matrix(symbols, phase, span_bits, count)[keep]
        sampled = np.interp(instants[keep], times, values)
        solution = np.linalg.lstsq(matrix, sampled, rcond=None)[0]
        for which, name in enumerate(("victim", *AGGRESSORS)):
            taps = solution[which * span_bits:(which + 1) * span_bits]
            responses[name][index::phases] = taps
        offsets.append(solution[-1])
    return responses, float(np.mean(offsets))


def reconstruct(times, responses, offset, symbols, step=STEP, unit_interval=UI, start=TX_START):
    """Waveform that the tabled responses predict at the given instants."""
    times = np.asarray(times, dtype=float)
    total = np.full(times.shape, offset)
    for name, table in responses.items():
        grid = np.arange(len(table)) * step
        for bit, symbol in enumerate(symbols[name]):
            after = times - (start + bit * unit_interval)
            inside = (after >= 0) & (after <= grid[-1])
            if np.any(inside):
                total[inside] += symbol * np.interp(after[inside], grid, table)
    return total


def fit_error(times, values, responses, offset, symbols, start=TX_START):
    """Largest and rms difference between the waveform and its reconstruction, after start."""
    times = np.asarray(times, dtype=float)
    keep = times >= start
    error = np.asarray(values)[keep] - reconstruct(times[keep], responses, offset, symbols, start=start)
    return float(np.max(np.abs(error))), float(np.sqrt(np.mean(error ** 2)))


def noise_run(env, includes):
    """Output noise of the front end at its quiet operating point; a deck of its own, which saves everything."""
    netlist, _, _ = frontend_deck(env, 8, cal=False)
    deck = env["dir"] / "frontchar_noise.sp"
    log = env["dir"] / "frontchar_noise.log"
    deck.write_text("\n".join([
        "frontchar: output noise of the front end",
        f".include {env['header']}",
        f".include {env['netlist']}",
        *[f".include {path}" for path in includes],
        *netlist,
        ".control",
        "set num_threads=1",
        SLICER_LOAD,
        NOISE,
        ".endc",
        ".end",
    ]) + "\n")
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=env["dir"], stdout=output, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise spice.SpiceError(f"ngspice failed on the noise deck (exit {done.returncode}); see {log}")
    return read_noise(log)


def read_noise(log):
    """Integrated output noise, volts rms, from the simulator's log."""
    found = re.findall(r"^frontchar_noise_v = (\S+)", Path(log).read_text(errors="replace"), re.MULTILINE)
    if len(found) != 1:
        raise FitError(f"{log}: {len(found)} noise figures, not one")
    value = float(found[0])
    if not (np.isfinite(value) and value > 0):
        raise FitError(f"{log}: output noise {value} V is not positive")
    return value


def characterise(env, spice_dir=None):
    """Pulse responses from the transmitters to the slicer inputs, offset, noise and cal leakage at one corner."""
    includes = INCLUDES if spice_dir is None else [Path(spice_dir) / "frontend.sp", INCLUDES[1]]
    netlist, analysis, symbols = frontend_deck(env, BITS, cal=False, behavioural=True)
    data = spice.run(env, "frontchar", netlist, analysis, VECTORS, includes, klu=True)
    responses, offset = fit_responses(data["time"], data["slicer"], symbols)
    noise = noise_run(env, includes)
    worst, rms = fit_error(data["time"], data["slicer"], responses, offset, symbols)

    victim = responses["victim"]
    peak = int(np.argmax(victim))
    cursor = float(victim[peak])
    if not cursor > 0:
        raise FitError("the victim's response has no positive main cursor")
    if rms > MAX_FIT_ERROR * cursor:
        raise FitError(f"reconstruction misses the waveform by {rms * 1e3:.2f} mV rms against a "
                       f"{cursor * 1e3:.1f} mV main cursor")

    # data that reaches the slicers with cal asserted, against the same span without it. This run
    # stays on the sparse solver, because on klu its operating point failed gmin and source stepping
    # at tt and the run took a third more CPU.
    netlist, analysis, cal_symbols = frontend_deck(env, CAL_BITS, cal=True, behavioural=True)
    cal_data = spice.run(env, "frontchar_cal", netlist, analysis, VECTORS, includes)
    settled = TX_START + SPAN_BITS / 2 * UI
    keep = cal_data["time"] >= settled
    normal = data["time"] >= settled
    normal &= data["time"] <= cal_data["time"][-1]
    cal_swing = float(np.ptp(cal_data["slicer"][keep]))
    data_swing = float(np.ptp(data["slicer"][normal]))

    return {
        "step_ps": STEP * 1e12,
        "victim_mv": victim * 1e3,
        "near_mv": responses["near"] * 1e3,
        "far_mv": responses["far"] * 1e3,
        "offset_mv": offset * 1e3,
        "noise_mv_rms": noise * 1e3,
        "cal_gain": cal_swing / data_swing,
        "swing_mv": data_swing * 1e3,
        "common_v": float(np.mean(data["common"][data["time"] >= settled])),
        "main_cursor_mv": cursor * 1e3,
        "peak_ps": peak * STEP * 1e12,
        "fit_max_mv": worst * 1e3,
        "fit_rms_mv": rms * 1e3,
        "bits": BITS,
    }


def main():
    result = characterise(bench.environment())
    for name in ("main_cursor_mv", "peak_ps", "offset_mv", "noise_mv_rms", "cal_gain", "swing_mv", "common_v", "fit_max_mv",
                 "fit_rms_mv", "bits"):
        print(f"frontchar_{name} = {result[name]:.6g}")
    for name in ("near_mv", "far_mv"):
        print(f"frontchar_{name[:-3]}_peak_mv = {np.max(np.abs(result[name])):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (FitError, spice.SpiceError, ValueError, OSError) as error:
        print(f"frontchar: {error}", file=sys.stderr)
        sys.exit(1)
