import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from surotor import freqpick, measure, ringchar, rotator, spice

ROOT = Path(__file__).resolve().parent.parent
TRACKRING = ROOT / "spice" / "trackring.sp"
HARNESS = ROOT / "tests" / "logic" / "track_harness.sv"
HARNESS_RTL = ("sync_bit.sv", "sync_bundle.sv", "freq_track.sv")

LSB_PS = ringchar.PERIOD_PS / rotator.CODES

# freq_track's count window in ref125 cycles, and the fraction bits of the CDR's phase that TRACK.shift feeds
TRACK_WINDOW = 1024
PHASE_FRACTION = 1024

# TRACK.limit at half the largest step that the specification allows (1.25 %), rounded up, because the
# bench counts no table of the corner's codes; it is a count above the tt table's 6, so the residual
# that the bench reads is, if anything, larger than the lane's
LARGEST_STEP = 0.0125
LIMIT = math.ceil(0.5 * LARGEST_STEP * TRACK_WINDOW)

# the main dac's reference diode on idac, which sets idac for the tracking ring's bias copy once the
# main ring's dac is left out
DAC_DIODE = "xdacdiode idac idac vss vss sg13_lv_nmos w=2u l=2u m=4"

# the tracking ring's settling after each code step and its count window, shorter than ringchar's for the
# main ring: at 42.5 C and 1.20 V (ss) they read codes 48 to 55 within 0.02 % of ringchar's 6 and 8 ns,
# and a window under 5 ns can hold a single edge of a slow code
TRACK_SETTLE = 4e-9
TRACK_COUNT = 6e-9

HARNESS_SECONDS = 120

# ends of the range as (temperature C, supply V), cold at the high supply and hot at the low one,
# where the ring on one code runs fastest and slowest
ENDS = ((-40.0, 1.26), (125.0, 1.14))


class DriftError(Exception):
    pass


def at_condition(env, folder, temperature, vdd):
    """A copy of env whose runs are at temperature and vdd, with its own header and run folder.

    The corner's header sets both once (`.temp` and `.param vdd`), and every source of the benches
    takes env's vdd.
    """
    text = env["header"].read_text()
    for pattern in (r"^\.temp[ \t]+\S+[ \t]*$", r"^\.param vdd=\S+[ \t]*$"):
        if len(re.findall(pattern, text, re.M)) != 1:
            raise DriftError(f"the header {env['header']} holds no single line matching {pattern!r}")
    text = re.sub(r"^\.temp[ \t]+\S+[ \t]*$", f".temp {temperature:g}", text, flags=re.M)
    text = re.sub(r"^\.param vdd=\S+[ \t]*$", f".param vdd={vdd:g}", text, flags=re.M)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(text)
    return {**env, "header": header, "dir": folder, "vdd": vdd}


def path(start, stop, points):
    """points conditions (temperature, vdd) evenly from start to stop, both included."""
    if points < 2:
        raise DriftError(f"a path needs both ends, not {points} points")
    shares = np.linspace(0.0, 1.0, points)
    return [tuple(float(a + share * (b - a)) for a, b in zip(start, stop)) for share in shares]


def shift_step(step_shift_ps):
    """TRACK.shift for a clock move of step_shift_ps for one frequency code up, in 1/1024 LSB of the rotator."""
    if isinstance(step_shift_ps, bool) or not np.isfinite(step_shift_ps):
        raise DriftError(f"shift {step_shift_ps!r} is not a finite number")
    value = int(round(step_shift_ps / LSB_PS * PHASE_FRACTION))
    if not -2 ** 13 <= value < 2 ** 13:
        raise DriftError(f"a shift of {step_shift_ps:.1f} ps a step does not fit TRACK.shift ({value})")
    return value


def window_count(ring_hz):
    """The tracker's count of a ring's clock divided by four over its window, as a whole count."""
    return int(round(2 * freqpick.count_of(ring_hz)))


def trackring_netlist(env, schedule, stop):
    """The tracking ring alone on the scheduled codes, with its bias copy, replica and loads, the reference running."""
    ports = " ".join(ringchar.FREQUENCY_BITS[4:] + ringchar.FREQUENCY_BITS[:4])
    controls = [line for line in ringchar.control_lines(env, schedule) if not line[1:].startswith("inj")]
    start = ringchar.start_condition(env).replace("xclock.", "xtrack.")
    return [
        f"vdd vdd 0 {env['vdd']}",
        "vss vss 0 0",
        "iiref vdd iref 50u",
        *ringchar.reference_lines(stop),
        *controls,
        "xbias iref ictle1 ictle2 irep idac vdd vss bias",
        "rctle1 ictle1 vss 10k",
        "rctle2 ictle2 vss 10k",
        "rirep irep vss 10k",
        DAC_DIODE,
        f"xtrack refp refn idac {ports} clktrack vdd vss trackring",
        "cload clktrack 0 45f",
        start,
    ]


def track_frequencies(env, name, codes, settle=TRACK_SETTLE, window=TRACK_COUNT):
    """Tracking ring frequency (Hz) at each code, stepped through in one transient, from its own o0 crossings."""
    codes = [freqpick.check_code(code) for code in codes]
    if not codes or len(set(codes)) != len(codes):
        raise ValueError(f"codes {codes} must be given once each")
    schedule = [(0.0, codes[0], None)]
    windows = [(ringchar.START_SETTLE, ringchar.START_SETTLE + window)]
    time = ringchar.START_SETTLE + window
    for code in codes[1:]:
        schedule.append((time, code, None))
        windows.append((time + settle, time + settle + window))
        time += settle + window
    vectors = {"track": "v(xtrack.o0p)-v(xtrack.o0n)"}
    data = spice.run(env, name, trackring_netlist(env, schedule, time), f"tran {ringchar.TRAN_STEP} {time}", vectors,
                     [TRACKRING], klu=True)
    edges = measure.clock_edges(data["time"], data["track"], 0.0)
    return {code: ringchar.frequency_between(edges, start, stop) for code, (start, stop) in zip(codes, windows)}


def batch(known, wanted, direction, size):
    """Codes to count next at one condition: wanted and up to size - 1 beyond it in direction (+1 or -1).

    Codes already known there or outside 0..63 are left out.
    """
    freqpick.check_code(wanted)
    if direction not in (1, -1) or size < 1:
        raise DriftError(f"direction {direction!r} and size {size!r} do not give a batch")
    codes = [wanted + index * direction for index in range(size)]
    return [code for code in codes if 0 <= code < freqpick.CODES and code not in known]


def travel(parsed, sign):
    """Direction of the code that the harness asks for: from the code of the point's last window, else sign."""
    if parsed["ending"] != "need":
        raise DriftError(f"the harness ended with {parsed['ending']}, not need")
    need = parsed["need"][0]
    windows = [window for window in parsed["window"] if window["point"] == need["point"]]
    if windows and windows[-1]["code"] != need["code"]:
        return 1 if need["code"] > windows[-1]["code"] else -1
    return sign


def harness_build(folder):
    """Icarus image of freq_track in its harness."""
    tools = {name: shutil.which(name) for name in ("iverilog", "vvp")}
    for name, found in tools.items():
        if found is None:
            raise DriftError(f"{name} is not on PATH")
    image = Path(folder) / "track_harness.vvp"
    sources = [str(ROOT / "rtl" / name) for name in HARNESS_RTL] + [str(HARNESS)]
    result = subprocess.run([tools["iverilog"], "-g2012", "-Wno-timescale", "-o", str(image), "-s", "track_harness",
                             *sources], capture_output=True, text=True, timeout=HARNESS_SECONDS)
    if result.returncode != 0 or not image.exists():
        raise DriftError(f"Icarus could not build the tracker harness: {result.stderr.strip()}")
    return {"vvp": tools["vvp"], "image": image, "folder": Path(folder)}


def harness_table(tables):
    """Harness table lines, `point code period_ps`, of clktrack at each point and code from ring frequencies (Hz)."""
    lines = []
    for point, table in enumerate(tables):
        for code, ring_hz in sorted(table.items()):
            freqpick.check_code(code)
            if not np.isfinite(ring_hz) or ring_hz <= 0:
                raise DriftError(f"ring frequency {ring_hz!r} at point {point}, code {code} is not positive")
            lines.append(f"{point} {code} {4e12 / ring_hz:.6f}")
    if not lines:
        raise DriftError("the harness needs at least one frequency")
    return "\n".join(lines) + "\n"


def harness_run(built, name, training, tables, windows):
    """freq_track through training and then each point of tables, parsed (parse_harness).

    training holds the picked code, the main ring's and the tracking ring's frequencies there (Hz),
    the limit and the shift; tables holds the tracking ring's frequency by code at each point.
    """
    table = built["folder"] / f"{name}.table"
    table.write_text(harness_table(tables))
    arguments = [
        f"+table={table}",
        f"+points={len(tables)}",
        f"+windows={windows}",
        f"+train_ps={4e12 / training['track_hz']:.6f}",
        f"+pick_code={freqpick.check_code(training['code'])}",
        f"+main_count={window_count(training['main_hz'])}",
        f"+limit={training['limit']}",
        f"+shift={training['shift']}",
    ]
    try:
        result = subprocess.run([built["vvp"], "-n", str(built["image"]), *arguments], capture_output=True, text=True,
                                timeout=HARNESS_SECONDS)
    except subprocess.TimeoutExpired:
        raise DriftError(f"the tracker harness ran past {HARNESS_SECONDS} s") from None
    (built["folder"] / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise DriftError(f"the tracker harness exited with {result.returncode} (log {built['folder'] / name}.log)")
    return parse_harness(result.stdout)


HARNESS_LINES = {
    "train": ("track", "main"),
    "window": ("point", "code", "estimate", "step"),
    "shift": ("point", "value", "ring_code"),
    "hold": ("point", "code"),
    "need": ("point", "code"),
    "stepping": ("point", "code"),
    "done": ("steps",),
}
ENDINGS = ("done", "need", "stepping")


def parse_harness(text):
    """The harness's lines as lists by kind, and its ending: `done`, `need` (a code without a frequency) or `stepping`.

    Every line must be one of the harness's own or Icarus's $finish line, and exactly one ending must close it.
    """
    result = {kind: [] for kind in HARNESS_LINES}
    for line in text.splitlines():
        if not line.strip() or re.match(r"^\S+:\d+: \$finish called at \d+ \(\w+\)$", line):
            continue
        kind, *fields = line.split()
        if kind not in HARNESS_LINES:
            raise DriftError(f"unread harness line {line!r}")
        values = {}
        for field in fields:
            key, equals, value = field.partition("=")
            if not equals or not re.fullmatch(r"-?\d+", value):
                raise DriftError(f"unread field {field!r} in harness line {line!r}")
            values[key] = int(value)
        if set(values) != set(HARNESS_LINES[kind]):
            raise DriftError(f"harness line {line!r} does not give {', '.join(HARNESS_LINES[kind])}")
        result[kind].append(values)
    endings = [kind for kind in ENDINGS if result[kind]]
    if len(result["train"]) != 1:
        raise DriftError(f"the harness gave {len(result['train'])} training lines where one was expected")
    if len(endings) != 1 or len(result[endings[0]]) != 1:
        raise DriftError(f"the harness ended {endings or 'without an ending'}")
    result["ending"] = endings[0]
    return result


def points_of(parsed, points):
    """Held code, steps each way, largest estimate (counts) and the shift (1/1024 LSB) summed up to each point."""
    if parsed["ending"] != "done":
        raise DriftError(f"the harness ended with {parsed['ending']}, not done")
    holds = {hold["point"]: hold["code"] for hold in parsed["hold"]}
    if sorted(holds) != list(range(points)):
        raise DriftError(f"the harness held at points {sorted(holds)} of {points}")
    result = []
    for point in range(points):
        windows = [window for window in parsed["window"] if window["point"] == point]
        shifts = [shift["value"] for shift in parsed["shift"] if shift["point"] <= point]
        steps = [window["step"] for window in windows if window["step"]]
        if len(shifts) != len([window for window in parsed["window"] if window["point"] <= point and window["step"]]):
            raise DriftError(f"the harness shows {len(shifts)} shifts for the steps up to point {point}")
        result.append({
            "code": holds[point],
            "up": steps.count(1),
            "down": steps.count(-1),
            "estimate": max(abs(window["estimate"]) for window in windows),
            "shift": sum(shifts),
        })
    return result


def rotation(shift):
    """Rotator codes moved by a summed tracker shift in 1/1024 LSB, to the nearest code."""
    if isinstance(shift, bool) or int(shift) != shift:
        raise DriftError(f"shift {shift!r} is not a whole number")
    return int(round(shift / PHASE_FRACTION))
