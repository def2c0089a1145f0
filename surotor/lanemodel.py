import argparse
import hashlib
import math
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from surotor import bench, measure  # noqa: E402

MODEL_FILES = ["lane_model_pkg.sv", "ring.sv", "track_ring.sv", "channel.sv", "ctle.sv", "slicer.sv", "demux.sv",
               "dividers.sv", "lane_model.sv"]
OPEN_TOP = "lane_open"
CLOSED_TOP = "lane_closed"
RUNTIME = ROOT / "build" / "verilator_runtime"
MODELS = ROOT / "build" / "verilator_model"

UI_PS = 500.0
TX_START_PS = 1000.0
LSB_PS = 31.25
CODES = 64
CLK125_PS = 8000.0

# keys of the parameter file and the number of values each holds; None for a response table
KEYS = {
    "response_step_ps": 1,
    "victim_mv": None,
    "near_mv": None,
    "far_mv": None,
    "frontend_offset_mv": 1,
    "frontend_noise_mv_rms": 1,
    "frontend_limit_mv": 1,
    "cal_gain": 1,
    "slicer_aperture_ps": 1,
    "slicer_offset_mv": 8,
    "slicer_trim_step_mv": 1,
    "slicer_noise_mv_rms": 1,
    "ring_free_mhz": CODES,
    "ring_phase_ps": CODES * 8,
    "ring_phase_code": 1,
    "ring_lock_range_pct": 1,
    "ring_settle_ps": 1,
    "ring_shift_ps_per_pct": 1,
    "ring_jitter_ps_rms": 1,
    "ring_spacing_mismatch_ps": 1,
    "ring_table_c": 1,
    "ring_drift_pct_per_c": 1,
    "track_offset_pct": 1,
    "clk250_delay_ps": 1,
    "clk125_delay_ps": 1,
    "ref125_delay_ps": 1,
    "word_latency_ps": 1,
    "word_delay_ps": 1,
}


class ModelError(Exception):
    pass


def _values(key, value):
    array = np.atleast_1d(np.asarray(value, dtype=float))
    if array.ndim != 1:
        raise ModelError(f"{key} must be a number or a flat list")
    if not np.all(np.isfinite(array)):
        raise ModelError(f"{key} holds a value that is not finite")
    count = KEYS[key]
    if count is None and array.size < 2:
        raise ModelError(f"{key} is a table and needs at least two values")
    if count is not None and array.size != count:
        raise ModelError(f"{key} holds {array.size} values, not {count}")
    return array


def check_params(params):
    missing = sorted(set(KEYS) - set(params))
    unknown = sorted(set(params) - set(KEYS))
    if missing or unknown:
        raise ModelError(f"parameters missing {missing}, unknown {unknown}")
    return {key: _values(key, params[key]) for key in KEYS}


def write_params(path, params, origin):
    """Write every key of the model's parameter file; origin is the first line's account of the file."""
    checked = check_params(params)
    lines = [f"# {origin}"]
    for key in KEYS:
        lines.append(f"{key} = " + " ".join(f"{value:.6g}" for value in checked[key]))
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    """Parameter file as key -> array, checked against KEYS."""
    params = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        key, equals, rest = text.partition("=")
        key = key.strip()
        if not equals or not key:
            raise ModelError(f"{path}:{number}: not `key = values`")
        if key in params:
            raise ModelError(f"{path}:{number}: {key} given twice")
        try:
            params[key] = [float(field) for field in rest.split()]
        except ValueError:
            raise ModelError(f"{path}:{number}: a value of {key} is not a number") from None
        if not params[key]:
            raise ModelError(f"{path}:{number}: {key} has no value")
    return check_params(params)


def _sources(top):
    sources = [ROOT / "model" / name for name in MODEL_FILES]
    if top == CLOSED_TOP:
        listed = (ROOT / "rtl" / "files.f").read_text().split()
        sources += [ROOT / "rtl" / name for name in listed]
    return sources + [ROOT / "model" / f"{top}.sv"]


def verilator_options(top):
    return ["--cc", "--exe", "--main", "--timing", "-O2", "-Wno-fatal", "-Wno-lint", "-Wno-style",
            f"-I{ROOT / 'model'}", "--top-module", top, "-o", top]


def verilate(top, work, jobs=2):
    """Verilate a bench into work, a fresh folder, so that a stale object of an edited source can never be linked.

    The C++ is grouped into jobs files a kind, as --binary with -j jobs groups it; ungrouped, the
    slow code of lane_open is fifteen files, each compiled on its own.
    """
    shutil.rmtree(work, ignore_errors=True)
    command = ["verilator", *verilator_options(top), "--output-groups", str(jobs), "-Mdir", str(work),
               *[str(path) for path in _sources(top)]]
    return subprocess.run(command, capture_output=True, text=True)


def source_digest(top, version, folders=(ROOT / "model", ROOT / "rtl")):
    """SHA-256 of what a bench's binary is built from: the Verilator version, its options and every file in folders.

    Every file counts, not only those listed, because the sources include headers (apb_tasks.svh).
    Python's bytecode caches are left out: importing model/stateye.py after make deps writes one.
    """
    digest = hashlib.sha256()
    for part in (version, *verilator_options(top)):
        digest.update(part.encode() + b"\0")
    for folder in folders:
        folder = Path(folder)
        if not folder.is_dir():
            raise ModelError(f"no source folder {folder}")
        for path in sorted(item for item in folder.rglob("*") if item.is_file() and "__pycache__" not in item.parts):
            digest.update(str(path.relative_to(folder.parent)).encode() + b"\0")
            digest.update(path.read_bytes() + b"\0")
    return digest.hexdigest()


def prebuilt(top, version, built=MODELS, folders=(ROOT / "model", ROOT / "rtl")):
    """Binary of a bench that build_models left in built, or None where there is none or its sources have changed."""
    stamp = Path(built) / f"{top}.sha256"
    if not stamp.exists():
        return None
    text = stamp.read_text().strip()
    if len(text) != 64 or any(character not in "0123456789abcdef" for character in text):
        raise ModelError(f"{stamp} does not hold a SHA-256 digest")
    if text != source_digest(top, version, folders):
        return None
    binary = Path(built) / top / top
    if not binary.is_file():
        raise ModelError(f"{stamp} is stamped but {binary} is missing")
    return binary


def runtime_objects(classes):
    """Objects of Verilator's runtime that a generated V<top>_classes.mk links, from its VM_GLOBAL lists."""
    names, inside = [], False
    for line in Path(classes).read_text().splitlines():
        if line.startswith(("VM_GLOBAL_FAST +=", "VM_GLOBAL_SLOW +=")):
            inside = True
        elif inside and line.strip().endswith("\\"):
            names.append(line.strip().rstrip("\\").strip())
        else:
            inside = False
    if not names:
        raise ModelError(f"{classes} lists no runtime objects")
    return [f"{name}.o" for name in names]


def verilator_version():
    done = subprocess.run(["verilator", "--version"], capture_output=True, text=True)
    if done.returncode != 0 or not done.stdout.strip():
        raise ModelError("verilator --version failed")
    return done.stdout.strip()


def build_runtime(folder=RUNTIME, jobs=2):
    """Compile Verilator's runtime once, as the benches' own makefiles would, for build to link.

    The runtime does not depend on the model, and compiling it for both benches took 13 of the
    build's 55 CPU seconds.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    work = folder / "work"
    done = verilate(OPEN_TOP, work, jobs)
    (folder / "runtime.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise ModelError(f"verilator failed on {OPEN_TOP}; see {folder / 'runtime.log'}")
    objects = runtime_objects(work / f"V{OPEN_TOP}_classes.mk")
    done = subprocess.run(["make", "-C", str(work), "-f", f"V{OPEN_TOP}.mk", "-j", str(jobs), *objects],
                          capture_output=True, text=True)
    with open(folder / "runtime.log", "a") as log:
        log.write(done.stdout + done.stderr)
    if done.returncode != 0:
        raise ModelError(f"the Verilator runtime did not compile; see {folder / 'runtime.log'}")
    for name in objects:
        shutil.copy2(work / name, folder / name)
    shutil.rmtree(work)
    (folder / "version").write_text(verilator_version() + "\n")
    return [folder / name for name in objects]


def build(folder, jobs=2, runtime=RUNTIME, built=MODELS):
    """Verilate the open-loop bench and the bench around lane_ctrl once; returns {top: binary}.

    A bench that build_models left in built from the same sources is taken from there (prebuilt).
    Otherwise its own C++ is compiled here and linked with the runtime objects that build_runtime
    left in runtime (make deps).
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    version = verilator_version()
    stamp = Path(runtime) / "version"
    if not stamp.is_file() or stamp.read_text().strip() != version:
        raise ModelError(f"the Verilator runtime in {runtime} is missing or from another Verilator (make deps)")
    binaries = {}
    for top in (OPEN_TOP, CLOSED_TOP):
        binary = None if built is None else prebuilt(top, version, built)
        if binary is not None:
            (folder / f"{top}.build.log").write_text(f"prebuilt {binary}\n")
            binaries[top] = binary
            continue
        work = folder / top
        log = folder / f"{top}.build.log"
        done = verilate(top, work, jobs)
        log.write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise ModelError(f"verilator failed on {top}; see {log}")
        objects = [Path(runtime) / name for name in runtime_objects(work / f"V{top}_classes.mk")]
        missing = [str(path) for path in objects if not path.is_file()]
        if missing:
            raise ModelError(f"the Verilator runtime is not built (make deps): {', '.join(missing)}")
        done = subprocess.run(["make", "-C", str(work), "-f", f"V{top}.mk", "-j", str(jobs), "VM_GLOBAL_FAST=",
                               "VM_GLOBAL_SLOW=", f"USER_LDLIBS={' '.join(str(path) for path in objects)}"],
                              capture_output=True, text=True)
        with open(log, "a") as output:
            output.write(done.stdout + done.stderr)
        binary = work / top
        if done.returncode != 0 or not binary.is_file():
            raise ModelError(f"the C++ of {top} did not build; see {log}")
        binaries[top] = binary
    return binaries


def build_models(folder=MODELS, jobs=2, runtime=RUNTIME):
    """Build both benches once into folder, each stamped with its source_digest, for every model run to take.

    The benches do not depend on the corner, and building them in each of the seven characterisations
    of a sign-off took about 40 CPU seconds each time.
    """
    folder = Path(folder)
    version = verilator_version()
    for top in (OPEN_TOP, CLOSED_TOP):
        (folder / f"{top}.sha256").unlink(missing_ok=True)
    digests = {top: source_digest(top, version) for top in (OPEN_TOP, CLOSED_TOP)}
    binaries = build(folder, jobs, runtime, built=None)
    for top, digest in digests.items():
        if source_digest(top, version) != digest:
            raise ModelError(f"the sources of {top} changed while it was built")
        (folder / f"{top}.sha256").write_text(digest + "\n")
    return binaries


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(binary, params, plusargs, log):
    """Run a model bench and return its `name = number` figures; an assertion or a missing figure fails."""
    arguments = [str(binary), f"+params={params}"] + [f"+{name}={value}" for name, value in plusargs.items()]
    done = subprocess.run(arguments, capture_output=True, text=True)
    Path(log).write_text(" ".join(arguments) + "\n" + done.stdout + done.stderr)
    if done.returncode != 0 or "%Error" in done.stdout + done.stderr or "%Fatal" in done.stdout + done.stderr:
        raise ModelError(f"{Path(binary).name} failed (exit {done.returncode}); see {log}")
    try:
        return bench.printed_figures(done.stdout.splitlines())
    except ValueError as error:
        raise ModelError(f"{log}: {error}") from None


def _require(figures, names, log):
    missing = [name for name in names if name not in figures]
    if missing:
        raise ModelError(f"{log}: the run printed no {', '.join(missing)}")


def unwrapped_codes(codes):
    """Rotator codes of (time, code) changes with 63 to 0 counted as one step."""
    codes = np.asarray(codes, dtype=float).reshape(-1, 2)
    steps = (np.diff(codes[:, 1]) + 32) % 64 - 32
    return codes[:, 0], codes[0, 1] + np.concatenate([[0.0], np.cumsum(steps)])


def loop_latency(codes, arrivals, directions, ring_settle_ps, update_ps, jump_lsb):
    """Loop latency in updates from the code's mean answer to repeated jumps of the data's phase.

    Each jump reaches the slicers at its arrival and asks the code to move jump_lsb in its
    direction. The code's answers, taken relative to their level before the jump, are averaged;
    the loop has answered once the mean has moved a quarter of an LSB, and the ring's settling
    is added to that delay.
    """
    times, values = unwrapped_codes(codes)
    grid = np.arange(-40_000.0, 240_000.0, 500.0)
    answers = []
    for arrival, direction in zip(arrivals, directions):
        if arrival + grid[-1] > times[-1] or arrival + grid[0] < times[0]:
            continue
        held = values[np.searchsorted(times, arrival + grid, side="right") - 1]
        answers.append(direction * (held - np.mean(held[grid < 0])))
    if len(answers) < 2:
        raise ModelError(f"{len(answers)} jumps inside the record; at least two are needed")
    mean = np.mean(answers, axis=0)
    before = np.max(np.abs(mean[grid < 0]))
    if before >= 0.25:
        raise ModelError(f"the code wanders {before:.2f} LSB on average before the jumps")
    answered = np.flatnonzero((grid >= 0) & (mean >= 0.25))
    if not answered.size or mean[-1] < 0.5 * jump_lsb:
        raise ModelError("the code's mean answer never follows the jump")
    return (grid[answered[0]] + ring_settle_ps) / update_ps, mean


def limit_cycle_latency(codes, start_ps, stop_ps, update_ps):
    """Loop latency in updates from the period of the code's dither.

    A bang-bang loop whose answer comes L updates late overshoots by L steps each way, so its
    dither repeats every 4 L updates; the half period is the first minimum of the autocorrelation.
    """
    times, values = unwrapped_codes(codes)
    grid = np.arange(start_ps, stop_ps, update_ps / 8)
    if grid.size < 64 or not np.any(times <= start_ps):
        raise ModelError("the window is too short or starts before the first code")
    held = values[np.searchsorted(times, grid, side="right") - 1]
    wander = held - np.mean(held)
    if not np.any(wander):
        raise ModelError("the code never moves inside the window")
    correlation = np.correlate(wander, wander, "full")[wander.size - 1:]
    correlation /= correlation[0]
    negative = np.flatnonzero(correlation < 0)
    if not negative.size:
        raise ModelError("the code's dither has no period inside the window")
    first = negative[0]
    reach = min(correlation.size, 4 * first)
    half = first + int(np.argmin(correlation[first:reach]))
    return half * (update_ps / 8) / (2 * update_ps)


def settled_code(codes, start_ps, stop_ps):
    """Time-weighted mean rotator code over a window, rounded, modulo 64."""
    times, values = unwrapped_codes(codes)
    edges = np.clip(np.append(times, stop_ps), start_ps, stop_ps)
    weights = np.diff(edges)
    if not np.sum(weights) > 0:
        raise ModelError("no time inside the window")
    return int(round(float(np.average(values, weights=weights)))) % CODES


def dither_lsb_pp(codes, start_ps, stop_ps):
    times, values = unwrapped_codes(codes)
    held = values[np.searchsorted(times, start_ps, side="right") - 1] if np.any(times <= start_ps) else values[0]
    inside = values[(times > start_ps) & (times < stop_ps)]
    return float(np.ptp(np.append(inside, held)))


CAUSES = {0: "none", 1: "band", 2: "lock", 3: "offset", 4: "cdr", 5: "prbs"}

TRAIN_FIGURES = ("state", "cause", "locked", "train_us", "freq_code", "rotator_code", "clk125_max_mhz",
                 *[f"trim{field}" for field in range(8)])

# a training run: the longest it may take, and what follows lock
TRAIN_LIMIT_UI = 800_000
DITHER_FROM_UI = 4_000
JUMP_AFTER_UI = 20_000
JUMP_HALF_UI = 2_000
JUMPS = 16
JUMP_LSB = 4
AFTER_LOCK_UI = JUMP_AFTER_UI + JUMPS * JUMP_HALF_UI + 1_000


def train(binaries, params, folder, ppm=0.0, seed=1, prbs=7, latency=True, extra=None):
    """Training with the real logic from reset: figures of the logic, DR5's dither and latency, DR12's clock.

    The loop updates once a clk125 cycle, or once every two with cdr_slow among the extra plusargs.
    """
    folder = Path(folder)
    name = f"train_{ppm:g}ppm"
    record = folder / f"{name}.rec"
    plusargs = {"ui": TRAIN_LIMIT_UI, "after_lock_ui": AFTER_LOCK_UI, "tx_ppm": ppm, "seed": seed, "prbs": prbs,
                "record": record, "record_after_lock_ui": 0, "record_samples": 0, "trace": folder / f"{name}.trace"}
    if latency:
        plusargs.update({"tx_jump_ps": JUMP_LSB * LSB_PS, "jump_after_lock_ui": JUMP_AFTER_UI,
                         "tx_jump_half_ui": JUMP_HALF_UI})
    plusargs.update(extra or {})
    log = folder / f"{name}.log"
    figures = run(binaries[CLOSED_TOP], params, plusargs, log)
    _require(figures, TRAIN_FIGURES, log)
    result = dict(figures)
    result["trims"] = [int(figures[f"trim{field}"]) for field in range(8)]
    if figures["locked"] != 1:
        return result

    from model import stateye

    codes = stateye.read_record(record)["codes"]
    if codes.shape[0] < 2:
        raise ModelError(f"{record}: too few rotator code changes after lock")
    lock_ps = codes[0, 0]
    start = lock_ps + DITHER_FROM_UI * UI_PS
    stop = lock_ps + JUMP_AFTER_UI * UI_PS if latency else codes[-1, 0]
    result["dither_lsb_pp"] = dither_lsb_pp(codes, start, stop)
    result["settled_code"] = settled_code(codes, start, stop)
    result["dither_window"] = (start, stop)
    if latency:
        _require(figures, ("jump_from_bit", "errors_before_jump"), log)
        values = read_params(params)
        peak = float(np.argmax(values["victim_mv"])) * float(values["response_step_ps"][0])
        unit = UI_PS / (1 + ppm * 1e-6)
        first = figures["jump_from_bit"]
        arrivals = [TX_START_PS + (first + index * JUMP_HALF_UI) * unit + peak for index in range(JUMPS)]

        # a later data phase asks for a later clock, which is a lower code
        directions = [-1 if index % 2 == 0 else 1 for index in range(JUMPS)]
        period = CLK125_PS * (2 if (extra or {}).get("cdr_slow") else 1)
        # a loop that wanders more than the jumps leaves no answer to read, which is reported, not hidden
        try:
            result["loop_latency_updates"], _ = loop_latency(codes, arrivals, directions,
                                                             float(values["ring_settle_ps"][0]), period, JUMP_LSB)
        except ModelError as error:
            result["loop_latency_updates"] = math.nan
            result["loop_latency_problem"] = str(error)
        result["limit_cycle_updates"] = limit_cycle_latency(codes, start, stop, period)
        result["update_period_ns"] = period / 1e3
    result["record"] = record
    return result


def eye(binaries, params, folder, frequency_code, rotator_code, trims, length_ui=8_000, settle_ui=4_000,
        scan_span_ps=500.0, scan_step_ps=5.0):
    """Slicer input at the data clocks' sampling instants, and the bits sent, at fixed codes, without noise or jitter."""
    folder = Path(folder)
    record = folder / "eye.rec"
    plusargs = {"freq_code": frequency_code, "code": rotator_code, "ui": length_ui, "noise": 0, "jitter": 0,
                "record": record, "record_from_ui": settle_ui, "record_edges": 0,
                "scan_span_ps": scan_span_ps, "scan_step_ps": scan_step_ps, "warmup_ui": settle_ui}
    plusargs.update({f"trim{field}": trim for field, trim in enumerate(trims)})
    log = folder / "eye.log"
    figures = run(binaries[OPEN_TOP], params, plusargs, log)
    _require(figures, ("bit_errors", "bits_checked"), log)

    from model import stateye

    samples = stateye.data_samples(stateye.read_record(record))
    inner, cursor = measure.eye_at_samples(samples["input_mv"], samples["sent"].astype(int))
    return {
        "samples_mv": samples["input_mv"],
        "bits": samples["sent"].astype(int),
        "veye_mv": inner,
        "main_cursor_mv": cursor,
        "bit_errors": int(figures["bit_errors"]),
        "bits_checked": int(figures["bits_checked"]),
        "record": record,
    }


def jtol(binaries, params, folder, mhz, amplitudes, periods=4, ppm=200.0, seed=1, prbs=7, extra=None):
    """Largest sinusoidal jitter (UIpp) of a rising staircase whose estimated error rate stays at 1e-12.

    The logic trains at the ppm offset, then the staircase starts; each step lasts a whole
    number of jitter periods and is judged on its own samples.
    """
    from model import stateye

    amplitudes = np.asarray(amplitudes, dtype=float)
    if amplitudes.size < 2 or np.any(np.diff(amplitudes) <= 0) or not np.allclose(np.diff(amplitudes), amplitudes[1] - amplitudes[0]):
        raise ModelError("the staircase needs at least two evenly rising amplitudes")
    folder = Path(folder)
    name = f"jtol_{mhz:g}mhz"
    record = folder / f"{name}.rec"
    step_ui = int(round(periods * 1e6 / (mhz * UI_PS)))
    lead_ui = 2_000
    plusargs = {"ui": TRAIN_LIMIT_UI + amplitudes.size * step_ui, "tx_ppm": ppm, "seed": seed, "prbs": prbs,
                "sj_mhz": mhz, "sj_uipp": amplitudes[0], "sj_step_uipp": amplitudes[1] - amplitudes[0],
                "sj_step_ui": step_ui, "sj_after_lock_ui": lead_ui, "record": record,
                "record_after_lock_ui": lead_ui, "record_edges": 0,
                "after_lock_ui": lead_ui + amplitudes.size * step_ui}
    plusargs.update(extra or {})
    log = folder / f"{name}.log"
    figures = run(binaries[CLOSED_TOP], params, plusargs, log)
    _require(figures, ("locked", "sj_from_bit"), log)
    if figures["locked"] != 1:
        raise ModelError(f"{log}: the logic did not lock before the jitter started")

    values = read_params(params)
    table = stateye.ErrorTable(values)
    samples = stateye.data_samples(stateye.read_record(record))
    rates = []
    for index in range(amplitudes.size):
        first = figures["sj_from_bit"] + index * step_ui
        inside = (samples["bit"] >= first) & (samples["bit"] < first + step_ui)
        rates.append(stateye.segment_rate({key: value[inside] for key, value in samples.items()}, values, table))
    tolerated, whole = stateye.tolerance(amplitudes, rates)
    return {"uipp": tolerated, "whole_staircase": whole, "rates": rates, "amplitudes": amplitudes,
            "errors_after_lock": figures.get("errors_after_lock")}


JTOL_STAIRS = {1.0: np.round(np.arange(0.1, 3.01, 0.1), 3), 10.0: np.round(np.arange(0.05, 1.01, 0.05), 3)}
JTOL_PERIODS = {1.0: 4, 10.0: 20}


def horizontal_eye(params, trained, found):
    """Horizontal eye at 1e-12 in UI from an eye run and the dither of a training, a model estimate."""
    from model import stateye

    values = read_params(params)
    codes = stateye.read_record(trained["record"])["codes"]
    dither = stateye.dither_pmf(codes, *trained["dither_window"])
    offsets, rates = stateye.bathtub(stateye.read_record(found["record"]), values, dither)
    return stateye.eye_width(offsets, rates) / UI_PS


def table_figures(params):
    """Worst gap between adjacent clocks against 250 ps, and worst peak-to-peak INL (LSB), of the phase table."""
    from surotor import ring_phase

    table = np.asarray(params["ring_phase_ps"]).reshape(CODES, 8)
    gaps = (np.roll(table, -1, axis=1) - table) % 2000.0 - 250.0
    inl = max(ring_phase.inl_lsb({code: table[code, clock] for code in range(CODES)}) for clock in range(8))
    return float(np.max(np.abs(gaps))), float(inl)


def evaluate(params, folder, seed=1, rate=None, say=print, binaries=None, extracted=False):
    """Every model figure of one parameter file: training, codes, DR5 and DR12 figures, eye, INL, bathtub, jitter tolerance.

    Figures go to say() as `name = number` lines; the trained run and the eye run are returned, or None
    when a training ends without PRBS lock. binaries, from build(), saves the build here. extracted says
    that the parameters come from the ring core extracted from its layout, so the INL is printed as such too.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    read_params(params)

    from model import stateye

    started = cpu_seconds()
    if binaries is None:
        binaries = build(folder)
        say(f"model_build_cpu_s = {cpu_seconds() - started:.1f}")
    built = cpu_seconds()

    rate = rate or {}
    trained = train(binaries, params, folder, ppm=0.0, seed=seed, extra=rate)
    offset = train(binaries, params, folder, ppm=200.0, seed=seed, latency=False, extra=rate)
    failed = [result for result in (trained, offset) if result["locked"] != 1]
    if failed:
        # a lane that never reaches PRBS lock has no training time, eye or tolerance: the run's length is
        # printed as a lower bound of the training time, and the other figures are left out, so their rows fail
        for result in failed:
            say(f"# training ended in state {result['state']:g} with cause {CAUSES.get(int(result['cause']), '?')} "
                f"without PRBS lock")
        say(f"train_us = {TRAIN_LIMIT_UI * UI_PS / 1e6:.3f}")
        say(f"train_failed = {len(failed)}")
        return None
    say(f"train_us = {max(trained['train_us'], offset['train_us']):.3f}")
    say(f"train_0ppm_us = {trained['train_us']:.3f}")
    say(f"train_200ppm_us = {offset['train_us']:.3f}")
    say(f"freq_code = {trained['freq_code']:g}")
    say(f"rotator_code = {trained['settled_code']}")
    for field, trim in enumerate(trained["trims"]):
        say(f"trim{field} = {trim}")
    say(f"clk125_max_mhz = {max(trained['clk125_max_mhz'], offset['clk125_max_mhz']):.3f}")
    if math.isfinite(trained["loop_latency_updates"]):
        say(f"loop_latency_updates = {trained['loop_latency_updates']:.2f}")
    else:
        say(f"# loop_latency_updates not measured: {trained['loop_latency_problem']}")
    say(f"limit_cycle_updates = {trained['limit_cycle_updates']:.2f}")
    say(f"update_period_ns = {trained['update_period_ns']:.2f}")
    say(f"dither_lsb_pp = {trained['dither_lsb_pp']:g}")
    say(f"errors_before_jump = {trained['errors_before_jump']:g}")

    found = eye(binaries, params, folder, int(trained["freq_code"]), trained["settled_code"], trained["trims"])
    say(f"veye_model_mv = {found['veye_mv']:.2f}")
    say(f"main_cursor_model_mv = {found['main_cursor_mv']:.2f}")
    say(f"eye_bit_errors = {found['bit_errors']}")

    spacing, inl = table_figures(read_params(params))
    say(f"spacing_error_ps = {spacing:.2f}")
    say(f"inl_lsb = {inl:.3f}")
    if extracted:
        say(f"inl_extracted_lsb = {inl:.3f}")
    say(f"# heye_ui: {stateye.CAVEAT}")
    say(f"heye_ui = {horizontal_eye(params, trained, found):.4f}")

    for mhz, stairs in JTOL_STAIRS.items():
        result = jtol(binaries, params, folder, mhz, stairs, JTOL_PERIODS[mhz], seed=seed, extra=rate)
        name = f"jtol_{mhz:g}mhz_uipp"
        say(f"# {name}: {stateye.CAVEAT}; 200 ppm, staircase to {stairs[-1]:g} UIpp"
            + ("" if not result["whole_staircase"] else ", every step met the target"))
        say(f"{name} = {result['uipp']:.3f}")
    say(f"model_run_cpu_s = {cpu_seconds() - built:.1f}")
    return {"binaries": binaries, "trained": trained, "found": found}


def main():
    parser = argparse.ArgumentParser(description="model runs from a parameter file, with the real logic")
    parser.add_argument("params", type=Path)
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "lanemodel")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--cdr-slow", action="store_true", help="CDR update every second clk125 cycle")
    args = parser.parse_args()
    evaluate(args.params, args.folder, args.seed, {"cdr_slow": 1} if args.cdr_slow else None)


if __name__ == "__main__":
    try:
        main()
    except (ModelError, OSError, ValueError) as error:
        print(f"lanemodel: {error}", file=sys.stderr)
        sys.exit(1)
