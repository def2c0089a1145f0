#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from channel import sources  # noqa: E402
from surotor import bench, eyescan, freqpick, measure, ringchar, rotator, sampling, spice  # noqa: E402
from surotor.spice import children_cpu, side_by_side  # noqa: E402

UI = 500e-12
REF_PERIOD = 4 * UI
BIT_RATE = 1 / UI

# transmitter and reference timing
TX_START = 1e-9
REF_START = 0.4e-9

# the simulator's largest step; 5 ps gave the same ring frequency within 0.01 % at four times the cost
TRAN_STEP = "20p"

# lane run, in segments simulated side by side; segment s sends the PRBS from bit s x COMPARED_BITS,
# a multiple of 8, so every segment samples each bit on the slicer and word lane of the whole stream
SEGMENTS = 3
SETTLE_BITS = 64
COMPARED_BITS = 176
TAIL_BITS = 48
MAX_LATENCY = 100

# the StrongARM samples slightly after its clock crosses mid-rail
APERTURE = 20e-12

# estimated loads of the logic that takes the lane's outputs
OUTPUT_LOAD = "5f"
CLOCK_LOAD = "40f"


class LaneError(Exception):
    pass


LANE_FILES = [ROOT / "spice" / "frontend.sp", ROOT / "spice" / "clockpath.sp", ROOT / "spice" / "lane.sp",
              ROOT / "channel" / "channel.sp"]


def run_ngspice(env, name, body, vectors):
    return spice.run(env, name, body["netlist"], body["analysis"], vectors, LANE_FILES)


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


def reference_source(env, stop, running=True):
    if running:
        positive, negative = sources.clock_pwl(int(np.ceil(stop / REF_PERIOD)) + 1, delay=REF_START)
    else:
        positive = negative = f"{sources.COMMON_MODE}"
    return [
        f"vrefp refsp 0 {positive}",
        f"vrefn refsn 0 {negative}",
        "rrefp refsp refp 50",
        "rrefn refsn refn 50",
    ]


def transmitter_sources(bit_count, offset=0):
    """Victim PRBS7 at the far end, near- and far-end aggressors with their own PRBS31 seeds.

    Every pattern starts offset bits into its sequence.
    """
    victim = sources.prbs7(offset + bit_count)[offset:]
    near = sources.aggressor_bits(offset + bit_count, "near")[offset:]
    far = sources.aggressor_bits(offset + bit_count, "far")[offset:]
    lines = []
    for name, bits in (("vtx", victim), ("ntx", near), ("ftx", far)):
        positive, negative = sources.transmitter_pwl(bits, delay=TX_START, quiet=True)
        lines += [
            f"v{name}p {name}sp 0 {positive}",
            f"v{name}n {name}sn 0 {negative}",
            f"r{name}p {name}sp {name}p 50",
            f"r{name}n {name}sn {name}n 50",
        ]
    lines.append("xchannel vtxp vtxn rxp rxn ntxp ntxn ftxp ftxn channel")
    return victim, lines


def clock_ports():
    return " ".join(f"ck{index}" for index in range(8))


def clockpath_deck(env, frequency, code, stop, reference=True):
    netlist = supply_sources(env) + reference_source(env, stop, reference)
    netlist += control_sources(env, frequency, code, [0] * 8, 0)
    netlist += [
        "xbias iref ictle1 ictle2 irep idac vdd vss bias",
        "rctle1 ictle1 vss 10k",
        "rctle2 ictle2 vss 10k",
        f"xclock refp refn irep idac band0 band1 fine0 fine1 fine2 fine3 {' '.join(f'inj{i}' for i in range(32))} {clock_ports()} ckref vdd vss clockpath",
    ]
    netlist += [f"cload{index} ck{index} 0 {CLOCK_LOAD}" for index in range(8)]
    return {"netlist": netlist, "analysis": f"tran {TRAN_STEP} {stop}"}


def clock_phase(env, frequency, code):
    """Mean time of ck0's rising edges after the reference's rising crossings, modulo its period."""
    stop = 50e-9
    data = run_ngspice(
        env, f"phase{code}", clockpath_deck(env, frequency, code, stop),
        {"ck0": "v(ck0)"},
    )
    edges = measure.clock_edges(data["time"], data["ck0"], env["vdd"] / 2)
    edges = edges[edges > stop / 2]
    period = np.mean(np.diff(edges))
    if abs(period - REF_PERIOD) > 1e-3 * REF_PERIOD:
        raise LaneError(f"code {code}: the ring runs at a period of {period * 1e12:.1f} ps and has not locked")
    offsets = np.angle(np.mean(np.exp(2j * np.pi * (edges - REF_START) / REF_PERIOD)))
    return (offsets / (2 * np.pi) * REF_PERIOD) % REF_PERIOD


def frontend_eye(env):
    """Sampling phase, against the transmitter's bit grid, at which the slicers' input eye is widest."""
    bit_count = 160
    stop = TX_START + bit_count * UI
    victim, lines = transmitter_sources(bit_count)
    netlist = supply_sources(env) + lines + [
        "vcal cal 0 0",
        "xbias iref ictle1 ictle2 irep idac vdd vss bias",
        "rrep irep vss 10k",
        "rdac idac vss 10k",
        "xfront rxp rxn sinp sinn cal ictle1 ictle2 vdd vss frontend",
        # the eight slicers' inputs as estimated capacitance
        "cslicep sinp 0 40f",
        "cslicen sinn 0 40f",
    ]
    data = run_ngspice(env, "frontend", {"netlist": netlist, "analysis": f"tran {TRAN_STEP} {stop}"},
                          {"slicer": "v(sinp)-v(sinn)"})
    keep = data["time"] > TX_START + 39 * UI
    found = eyescan.scan(data["time"][keep], data["slicer"][keep], victim[40:], TX_START + 40 * UI, UI,
                         np.arange(0, UI, 10e-12), MAX_LATENCY)
    return eyescan.centre(found, UI), found


def lane_deck(env, frequency, code, segment):
    bit_count = SETTLE_BITS + COMPARED_BITS + TAIL_BITS
    stop = TX_START + bit_count * UI
    victim, lines = transmitter_sources(bit_count, segment * COMPARED_BITS)
    outputs = [f"data{i}" for i in range(8)] + [f"edge{i}" for i in range(8)] + ["clk250", "clk125", "ref125"]
    netlist = supply_sources(env) + reference_source(env, stop) + lines
    netlist += control_sources(env, frequency, code, [0] * 8, 0)
    netlist += [
        "xlane rxp rxn refp refn iref vdd vss cal band0 band1 fine0 fine1 fine2 fine3 "
        + " ".join(f"inj{i}" for i in range(32)) + " "
        + " ".join(f"trim{i}" for i in range(48)) + " "
        + " ".join(outputs) + " lane",
    ]
    netlist += [f"cout_{name} {name} 0 {OUTPUT_LOAD}" for name in outputs]
    return victim, {"netlist": netlist, "analysis": f"tran {TRAN_STEP} {stop}"}


def lane_segment(env, frequency, code, segment):
    """Received and sent bits, and the slicer input at the data clocks' sampling instants, of one segment."""
    victim, deck = lane_deck(env, frequency, code, segment)
    vectors = {f"data{i}": f"v(data{i})" for i in range(8)}
    vectors.update({f"ck{i}": f"v(xlane.ck{i})" for i in (0, 2, 4, 6)})
    vectors.update({"clk250": "v(clk250)", "slicer": "v(xlane.sinp)-v(xlane.sinn)", "supply": "-i(vdd)"})
    data = run_ngspice(env, f"lane{segment}", deck, vectors)
    times = data["time"]
    vdd = env["vdd"]
    start = TX_START + SETTLE_BITS * UI
    sent = victim[SETTLE_BITS:SETTLE_BITS + COMPARED_BITS]

    # words on clk250, read half a cycle after each rising edge
    edges = measure.clock_edges(times, data["clk250"], vdd / 2)
    edges = edges[(edges > start) & (edges + REF_PERIOD < times[-1])]
    words = np.array([measure.sample_logic(times, data[f"data{i}"], edges + REF_PERIOD / 2, vdd) for i in range(8)])
    latency, errors, compared = measure.align_and_count(sent, words.T.reshape(-1), MAX_LATENCY)

    # slicer input where the data slicers sample
    instants = np.sort(np.concatenate([
        measure.clock_edges(times, data[f"ck{i}"], vdd / 2) for i in (0, 2, 4, 6)
    ])) + APERTURE
    instants = instants[(instants > start) & (instants < times[-1])]
    samples = np.interp(instants, times, data["slicer"])
    sample_latency, _, sample_count = measure.align_and_count(sent, (samples > 0).astype(int), MAX_LATENCY)

    stop = instants[sample_latency + sample_count - 1]
    energy = measure.energy_pj_per_bit(times, data["supply"], vdd, start, stop, BIT_RATE)
    return {
        "errors": errors,
        "compared": compared,
        "samples": samples[sample_latency:sample_latency + sample_count],
        "bits": np.asarray(sent)[:sample_count],
        "energy": energy,
        "duration": stop - start,
    }


def main():
    env = bench.environment()
    started = children_cpu()

    # frequency code, and the eye centre against the transmitter's bit grid
    (frequency, counts), (sample_phase, _) = side_by_side([(freqpick.pick, (ringchar.Counter(env),)),
                                                           (frontend_eye, (env,))])
    print(f"freq_code = {frequency}")
    print(f"pick_residual_signed_pct = {freqpick.residual_pct(counts[frequency]):.3f}")

    # rotator code from the data clock at codes 0 and 8
    phases = side_by_side([(clock_phase, (env, frequency, code)) for code in (0, 8)])
    instants = [REF_START + phase + APERTURE for phase in phases]
    code = sampling.rotator_code(TX_START + sample_phase, *instants, UI, REF_PERIOD)
    print(f"code = {code}")

    segments = side_by_side([(lane_segment, (env, frequency, code, segment)) for segment in range(SEGMENTS)])
    print(f"bit_errors = {sum(segment['errors'] for segment in segments)}")
    print(f"bits_checked = {sum(segment['compared'] for segment in segments)}")
    simulated = SEGMENTS * (SETTLE_BITS + COMPARED_BITS + TAIL_BITS)
    print(f"bits_simulated = {simulated}")

    eye, cursor = measure.eye_at_samples(np.concatenate([segment["samples"] for segment in segments]),
                                         np.concatenate([segment["bits"] for segment in segments]))
    print(f"veye_mv = {eye * 1e3:.2f}")
    print(f"main_cursor_mv = {cursor * 1e3:.2f}")

    durations = np.array([segment["duration"] for segment in segments])
    energies = np.array([segment["energy"] for segment in segments])
    print(f"energy_pj_per_bit = {np.sum(energies * durations) / np.sum(durations):.3f}")
    print(f"cpu_s_per_bit = {(children_cpu() - started) / simulated:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (LaneError, ringchar.RingError, spice.SpiceError, ValueError, OSError) as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)
