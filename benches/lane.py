#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from channel import sources  # noqa: E402
from surotor import bench, lanemodel, laneparams, measure, netlist, ringchar, rotator, spice, trackchar, trackcurrent  # noqa: E402
from surotor.spice import children_cpu, side_by_side  # noqa: E402
from model import stateye  # noqa: E402

UI = 500e-12
REF_PERIOD = 4 * UI
BIT_RATE = 1 / UI

# transmitter and reference timing
TX_START = 1e-9
REF_START = 0.4e-9

# The ring starts from its operating point on the reference's first rising crossing, about half a period from
# the phase that it locks to, and took 28 ns to pull in at tt. The lane deck's reference therefore makes its first
# rising crossing off its grid, REF_KICK after REF_START, and joins the grid at the next falling crossing, so the
# ring is within about 40 ps of its lock phase from its third edge on. REF_KICK is a period more than that needs,
# so the dividers count as many ring cycles before the data as from an on-grid start and frame the same words.
REF_KICK = 3.2e-9

# the simulator's largest step; 5 ps gave the same ring frequency within 0.01 % at four times the cost
TRAN_STEP = "20p"

# lane run, in segments simulated side by side; segment s compares the PRBS from bit COMPARED_FROM + s x
# COMPARED_BITS, as the model's eye run does, and sends it from SETTLE_BITS earlier, a multiple of 8, so every
# segment samples each bit on the slicer and word lane of the whole stream
# a word leaves the lane 18 bits after its bit arrives at tt, so a 24-bit tail holds every compared word
SEGMENTS = 2
COMPARED_FROM = 40
SETTLE_BITS = 24
COMPARED_BITS = 256
TAIL_BITS = 24
MODEL_TAIL_BITS = 32
MAX_LATENCY = 100

# the StrongARM samples slightly after its clock crosses mid-rail
APERTURE = 20e-12

# the model's noise and jitter draws
MODEL_SEED = 1

# input gate of the logic on each data and edge output; its wire and clock tree are in the lane netlist
OUTPUT_LOAD = "5f"


class LaneError(Exception):
    pass


LANE_FILES = [ROOT / "spice" / "frontend.sp", ROOT / "spice" / "clockpath.sp", ROOT / "spice" / "trackring.sp",
              ROOT / "spice" / "lane.sp", ROOT / "channel" / "channel.sp"]

# the lane without its tracking ring, whose current comes from a short run of its own
LANE_CELL = "lane_core"


def run_ngspice(env, name, body, vectors):
    return spice.run(env, name, body["netlist"], body["analysis"], vectors, LANE_FILES, klu=True, usage=True)


USAGE = {"points": "Transient timepoints", "rejected": "Rejected timepoints", "iterations": "Transient iterations"}


def transient_usage(text):
    """Time points, rejected time points and Newton iterations of the one transient in an ngspice log."""
    found = {}
    for key, label in USAGE.items():
        values = re.findall(rf"^{label} = (\S+)[ \t]*$", text, re.M)
        if len(values) != 1:
            raise LaneError(f"the log holds {len(values)} '{label}' lines where one was expected")
        if not values[0].isdigit():
            raise LaneError(f"'{label}' is {values[0]!r}, not a count")
        found[key] = int(values[0])
    if not 0 <= found["rejected"] < found["points"] <= found["iterations"]:
        raise LaneError(f"the transient's counts do not fit together: {found}")
    return found


def logic_level(env, bit):
    return f"{env['vdd'] if bit else 0}"


def control_sources(env, frequency, code, trims, cal):
    lines = [f"vcal cal 0 {logic_level(env, cal)}"]
    lines += [f"v{name} {name} 0 {logic_level(env, (frequency >> index) & 1)}" for index, name in enumerate(ringchar.FREQUENCY_BITS)]
    lines += [f"vinj{index} inj{index} 0 {logic_level(env, bit)}" for index, bit in enumerate(rotator.inj_bits(code))]
    for slicer, trim in enumerate(trims):
        if not -31 <= trim <= 31:
            raise LaneError(f"trim {trim} of slicer {slicer} is outside -31..31")
        field = (abs(trim) & 31) | (32 if trim < 0 else 0)
        lines += [f"vtrim{6 * slicer + bit} trim{6 * slicer + bit} 0 {logic_level(env, (field >> bit) & 1)}" for bit in range(6)]
    return lines


def supply_sources(env):
    return [
        f"vdd vdd 0 {env['vdd']}",
        "vss vss 0 0",
        "iiref vdd iref 50u",
    ]


def kicked_clock(stop, kick=REF_KICK):
    """p and n B-source texts of the reference whose first rising crossing is at REF_START + kick, after which it
    falls at the grid's first falling crossing a quarter period or more later and follows the grid (rising at
    REF_START + k REF_PERIOD) past stop."""
    if not kick > 0:
        raise LaneError(f"the reference's first crossing must come after its start, not {kick:.4g} s from it")
    half = sources.CLOCK_SWING / 2
    ramp = sources.CLOCK_EDGE * sources.RAMP_PER_EDGE
    first = REF_START + kick
    falling = REF_START + (np.ceil((kick + REF_PERIOD / 4) / REF_PERIOD - 0.5) + 0.5) * REF_PERIOD
    count = 2 * int(np.ceil((stop - falling) / REF_PERIOD)) + 2
    crossings = [first] + list(falling + np.arange(count) * REF_PERIOD / 2)
    times, values = [0.0], [-half]
    for index, crossing in enumerate(crossings):
        times += [crossing - ramp / 2, crossing + ramp / 2]
        values += [values[-1], half if index % 2 == 0 else -half]
    times, values = np.array(times), np.array(values)
    return (sources.behavioural_text(times, sources.COMMON_MODE + values),
            sources.behavioural_text(times, sources.COMMON_MODE - values))


def reference_source(env, stop, running=True, kicked=False):
    if kicked:
        positive, negative = kicked_clock(stop)
    elif running:
        positive, negative = sources.clock_behavioural(int(np.ceil(stop / REF_PERIOD)) + 1, delay=REF_START)
    else:
        positive = negative = f"v = {sources.COMMON_MODE}"
    return [
        f"brefp refsp 0 {positive}",
        f"brefn refsn 0 {negative}",
        "rrefp refsp refp 50",
        "rrefn refsn refn 50",
    ]


def lane_deck(env, frequency, code, trims, compared, offset):
    bit_count = SETTLE_BITS + compared + TAIL_BITS
    stop = TX_START + bit_count * UI
    patterns, lines = sources.channel_sources(bit_count, TX_START, offset, behavioural=True)
    victim = patterns["victim"]
    outputs = [f"data{i}" for i in range(8)] + [f"edge{i}" for i in range(8)] + ["clk250", "clk125", "ref125"]
    netlist = supply_sources(env) + reference_source(env, stop, kicked=True) + lines
    netlist += control_sources(env, frequency, code, trims, 0)
    netlist += [
        "xlane rxp rxn refp refn iref vdd vss cal band0 band1 fine0 fine1 fine2 fine3 "
        + " ".join(f"inj{i}" for i in range(32)) + " "
        + " ".join(f"trim{i}" for i in range(48)) + " "
        + " ".join(outputs) + f" idac {LANE_CELL}",
    ]
    netlist += [f"cout_{name} {name} 0 {OUTPUT_LOAD}" for name in outputs]
    return victim, {"netlist": netlist, "analysis": f"tran {TRAN_STEP} {stop}"}


def read_words(times, data, prefix, start, vdd):
    """Bits of the 8-bit words on clk250, each read half a cycle after its rising edge, earliest bit first."""
    edges = measure.clock_edges(times, data["clk250"], vdd / 2)
    edges = edges[(edges > start) & (edges + REF_PERIOD < times[-1])]
    words = np.array([measure.sample_logic(times, data[f"{prefix}{i}"], edges + REF_PERIOD / 2, vdd) for i in range(8)])
    return words.T.reshape(-1)


def segment_start(segment):
    """Bit of the PRBS that segment's transmitters send first, SETTLE_BITS before its first compared bit."""
    start = COMPARED_FROM - SETTLE_BITS + segment * COMPARED_BITS
    if start < 0 or start % 8:
        raise LaneError(f"segment {segment} would send from bit {start}, not a multiple of 8 from bit 0")
    return start


def clock_drift(edges, start, period):
    """Largest distance, wrapped to half a period, of the rising edges after start from the phase of the last one."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise LaneError("clock edges must be finite and rising in time")
    edges = edges[edges > start]
    if edges.size < 2:
        raise LaneError(f"{edges.size} clock edges after {start:.4g} s, where the drift needs two or more")
    offsets = (edges - edges[-1] + period / 2) % period - period / 2
    return float(np.max(np.abs(offsets)))


def lane_segment(env, frequency, code, trims, segment):
    """Received and sent bits, and the slicer input at the data clocks' sampling instants, of one segment."""
    victim, deck = lane_deck(env, frequency, code, trims, COMPARED_BITS, segment_start(segment))
    vectors = {f"data{i}": f"v(data{i})" for i in range(8)}
    vectors.update({f"edge{i}": f"v(edge{i})" for i in range(8)})
    vectors.update({f"ck{i}": f"v(xlane.ck{i})" for i in (0, 2, 4, 6)})
    vectors.update({"clk250": "v(clk250)", "slicer": "v(xlane.sinp)-v(xlane.sinn)", "supply": "-i(vdd)"})
    data = run_ngspice(env, f"lane{segment}", deck, vectors)
    usage = transient_usage((env["dir"] / f"lane{segment}.log").read_text(errors="replace"))
    times = data["time"]
    vdd = env["vdd"]
    start = TX_START + SETTLE_BITS * UI
    sent = victim[SETTLE_BITS:SETTLE_BITS + COMPARED_BITS]
    latency, errors, compared = measure.align_and_count(sent, read_words(times, data, "data", start, vdd), MAX_LATENCY)

    # edge words share the data words' latency, edge[i] lying between data[i] and data[i + 1]
    edge_errors, edge_compared = measure.edge_errors(sent, read_words(times, data, "edge", start, vdd), latency)

    # slicer input where the data slicers sample
    instants = np.sort(np.concatenate([
        measure.clock_edges(times, data[f"ck{i}"], vdd / 2) for i in (0, 2, 4, 6)
    ])) + APERTURE
    instants = instants[(instants > start) & (instants < times[-1])]
    samples = np.interp(instants, times, data["slicer"])
    sample_latency, _, sample_count = measure.align_and_count(sent, (samples > 0).astype(int), MAX_LATENCY)

    drift = clock_drift(measure.clock_edges(times, data["ck0"], vdd / 2), start, REF_PERIOD)

    stop = instants[sample_latency + sample_count - 1]
    energy = measure.energy_pj_per_bit(times, data["supply"], vdd, start, stop, BIT_RATE)
    return {
        "errors": errors,
        "compared": compared,
        "edge_errors": edge_errors,
        "edge_compared": edge_compared,
        "samples": samples[sample_latency:sample_latency + sample_count],
        "bits": np.asarray(sent)[:sample_count],
        "energy": energy,
        "drift": drift,
        "duration": stop - start,
        "simulated": SETTLE_BITS + COMPARED_BITS + TAIL_BITS,
        "simulated_ns": times[-1] * 1e9,
        **usage,
    }


def block_figures(found):
    """Figures of the corner's block runs that the model takes, as the bench prints them."""
    front, ring, slicer, dividers = found["front"], found["ring"], found["slicer"], found["dividers"]
    figures = {
        "pick_code": ring["freq_code"],
        "pick_residual_pct": abs(ring["residual_pct"]),
        "largest_step_pct": ring["largest_step_pct"],
        "pull_pct": abs(ring["pull_pct"]),
        "ring_locked": int(ring["locked"]),
        "ring_spacing_error_ps": ring["spacing_error_ps"],
        "ring_settle_ns": ring["settle_ns"],
        "step_shift_ps": ring["step_shift_ps"],
        "track_offset_pct": found["drift"]["track_offset_pct"],
        "front_cursor_mv": front["main_cursor_mv"],
        "front_fit_rms_mv": front["fit_rms_mv"],
        "front_common_v": front["common_v"],
        "cal_gain": front["cal_gain"],
        "slicer_trim_step_mv": slicer["trim_step_mv"],
        "slicer_offset_abs_mv": abs(slicer["offset_mv"]),
        "slicer_clk_to_q_ps": slicer["clk_to_q_ps"],
        "clk250_after_ck0_ps": dividers["clk250_after_ck0_ps"],
        "ref125_delay_ps": dividers["ref125_delay_ps"],
    }
    return figures


def model_eye_on_lane_bits(run, segments):
    """The model's vertical eye over the bits that the transistor lane compares, at the lane's codes."""
    length = COMPARED_FROM + segments * COMPARED_BITS + MODEL_TAIL_BITS
    trained = run["trained"]
    folder = run["folder"] / "agreement"
    folder.mkdir(parents=True, exist_ok=True)
    eye = lanemodel.eye(run["binaries"], run["params"], folder, int(trained["freq_code"]), trained["settled_code"],
                        trained["trims"], length_ui=length, settle_ui=COMPARED_FROM)
    samples = stateye.data_samples(stateye.read_record(eye["record"]))
    keep = (samples["bit"] >= COMPARED_FROM) & (samples["bit"] < COMPARED_FROM + segments * COMPARED_BITS)
    if np.count_nonzero(keep) < segments * COMPARED_BITS * 0.9:
        raise LaneError(f"the model's eye run holds {np.count_nonzero(keep)} samples of the lane's compared bits")
    inner, _ = measure.eye_at_samples(samples["input_mv"][keep] / 1e3, samples["sent"][keep].astype(int))
    return inner


def model_run(env):
    """Block runs at the corner, the model's parameter file, and every model figure with the real logic."""
    # the model is built while the blocks run
    started = children_cpu()
    folder = env["dir"] / "model"
    found, binaries = side_by_side([(laneparams.characterise, (env,)), (lanemodel.build, (folder,))])
    for name, value in block_figures(found).items():
        print(f"{name} = {value:.4g}")
    print(f"characterisation_and_build_cpu_s = {children_cpu() - started:.1f}")

    params = env["dir"] / "model.params"
    extracted = ring_extracted(env)
    laneparams.write(params, found, env["corner"], extracted)
    run = lanemodel.evaluate(params, folder, seed=MODEL_SEED, binaries=binaries, extracted=extracted)
    if run is not None:
        run.update({"params": params, "folder": folder, "extracted": extracted})
    return run


def ring_extracted(env):
    """Whether the cells simulated hold the ring core extracted from its layout, as a comment line too."""
    extracted = netlist.holds_extracted(env["netlist"], "ring_core")
    print(f"# ring_core simulated from its {'extracted layout' if extracted else 'schematic'}")
    return extracted


def lane_run(env, run):
    """The whole transistor lane at the codes that the logic found on the model, and its comparison."""
    trained = run["trained"]
    frequency, code, trims = int(trained["freq_code"]), int(trained["settled_code"]), list(trained["trims"])
    started = children_cpu()
    segments = side_by_side([(lane_segment, (env, frequency, code, trims, segment)) for segment in range(SEGMENTS)])
    simulated = sum(segment["simulated"] for segment in segments)
    cpu = children_cpu() - started

    print(f"lane_freq_code = {frequency}")
    print(f"lane_rotator_code = {code}")
    errors = sum(segment["errors"] for segment in segments)
    print(f"bit_errors = {errors}")
    if run["extracted"]:
        print(f"bit_errors_extracted = {errors}")
    print(f"bits_checked = {sum(segment['compared'] for segment in segments)}")
    print(f"bits_simulated = {simulated}")
    print(f"edge_bit_errors = {sum(segment['edge_errors'] for segment in segments)}")
    print(f"edge_bits_checked = {sum(segment['edge_compared'] for segment in segments)}")

    eye, cursor = measure.eye_at_samples(np.concatenate([segment["samples"] for segment in segments]),
                                         np.concatenate([segment["bits"] for segment in segments]))
    print(f"veye_mv = {eye * 1e3:.2f}")
    print(f"main_cursor_mv = {cursor * 1e3:.2f}")
    model = model_eye_on_lane_bits(run, SEGMENTS)
    print(f"veye_model_same_bits_mv = {model * 1e3:.2f}")
    if not eye > 0:
        raise LaneError(f"the transistor eye is closed ({eye * 1e3:.2f} mV), so the model's error against it is undefined")
    print(f"veye_error_pct = {abs(model - eye) / eye * 100:.2f}")

    print(f"lane_clock_drift_ps = {max(segment['drift'] for segment in segments) * 1e12:.2f}")

    # the tracking ring after the lane, so that the lane's cpu figure holds the lane alone
    started = children_cpu()
    track = trackcurrent.supply(env, frequency, BIT_RATE, OUTPUT_LOAD)
    track_cpu = children_cpu() - started
    print(f"clktrack_mhz = {track['clktrack_hz'] / 1e6:.3f}")

    durations = np.array([segment["duration"] for segment in segments])
    energies = np.array([segment["energy"] for segment in segments])
    core = np.sum(energies * durations) / np.sum(durations)
    print(f"energy_lane_core_pj_per_bit = {core:.3f}")
    print(f"track_supply_ma = {track['supply_a'] * 1e3:.3f}")
    print(f"energy_track_pj_per_bit = {track['energy_pj_per_bit']:.3f}")
    print(f"energy_pj_per_bit = {core + track['energy_pj_per_bit']:.3f}")
    print(f"cpu_s_per_bit = {cpu / simulated:.3f}")
    print(f"track_current_cpu_s = {track_cpu:.1f}")
    points = sum(segment["points"] for segment in segments)
    print(f"lane_time_points_per_ns = {points / sum(segment['simulated_ns'] for segment in segments):.2f}")
    print(f"lane_iterations_per_point = {sum(segment['iterations'] for segment in segments) / points:.3f}")


def main():
    parser = argparse.ArgumentParser(description="model and transistor lane at one corner, as signoff runs them")
    parser.add_argument("mode", choices=("model", "lane"))
    args = parser.parse_args()
    env = bench.environment()
    bench.yield_to_lane(args.mode)
    run = model_run(env)
    if args.mode == "lane":
        if run is None:
            raise LaneError("the logic found no codes on the model, so the transistor lane has none to run with")
        lane_run(env, run)


if __name__ == "__main__":
    try:
        main()
    except (LaneError, laneparams.ParamsError, lanemodel.ModelError, netlist.NetlistError, ringchar.RingError,
            trackchar.TrackError, spice.SpiceError, ValueError, OSError) as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)
