from pathlib import Path

import numpy as np
import pytest

from channel import sources
from model import stateye
from surotor import lanemodel

PARAMS = Path(__file__).resolve().parent / "cases" / "model_tt.params"


def test_params_round_trip(tmp_path):
    params = lanemodel.read_params(PARAMS)
    path = tmp_path / "copy.params"
    lanemodel.write_params(path, params, "copy for a test")
    assert path.read_text().splitlines()[0] == "# copy for a test"
    again = lanemodel.read_params(path)
    for key in lanemodel.KEYS:
        assert np.allclose(again[key], params[key], rtol=1e-5, atol=1e-9), key


def test_params_refuse_missing_short_and_garbled(tmp_path):
    params = dict(lanemodel.read_params(PARAMS))
    del params["ring_settle_ps"]
    with pytest.raises(lanemodel.ModelError):
        lanemodel.write_params(tmp_path / "a.params", params, "missing")
    params = dict(lanemodel.read_params(PARAMS))
    params["slicer_offset_mv"] = params["slicer_offset_mv"][:7]
    with pytest.raises(lanemodel.ModelError):
        lanemodel.write_params(tmp_path / "b.params", params, "short")
    text = PARAMS.read_text().replace("ring_settle_ps = ", "ring_settle_ps = x")
    (tmp_path / "c.params").write_text(text)
    with pytest.raises(lanemodel.ModelError):
        lanemodel.read_params(tmp_path / "c.params")


def answers(delay, period=8000.0, jumps=4, half=400_000.0, lsb=4):
    """Code changes of a loop that dithers by one LSB and follows each jump one LSB an update after delay."""
    rows = []
    base = 20
    for jump in range(jumps):
        start = jump * half
        direction = -1 if jump % 2 == 0 else 1
        for index in range(int(half // period)):
            instant = start + index * period
            moved = 0 if instant < start + delay else min(lsb, 1 + int((instant - start - delay) // period))
            rows.append((instant, base + direction * moved + (index % 2 if moved in (0, lsb) else 0)))
        base += direction * lsb
    arrivals = [jump * half for jump in range(jumps)]
    directions = [-1 if jump % 2 == 0 else 1 for jump in range(jumps)]
    return np.array(rows, dtype=float), arrivals, directions


def test_loop_latency_of_a_known_delay():
    codes, arrivals, directions = answers(24000.0)
    updates, mean = lanemodel.loop_latency(codes, arrivals, directions, 2000.0, 8000.0, 4)
    assert updates == pytest.approx((24000.0 + 2000.0) / 8000.0, abs=0.1)
    later, _ = lanemodel.loop_latency(*answers(48000.0), 2000.0, 8000.0, 4)
    assert later - updates == pytest.approx(3.0, abs=0.1)


def test_loop_latency_refuses_a_loop_that_never_answers():
    codes, arrivals, directions = answers(24000.0)
    with pytest.raises(lanemodel.ModelError):
        lanemodel.loop_latency(codes, arrivals, [-value for value in directions], 2000.0, 8000.0, 4)
    with pytest.raises(lanemodel.ModelError):
        lanemodel.loop_latency(codes, arrivals[:1], directions[:1], 2000.0, 8000.0, 4)


def triangle(latency, steps=600, period=8000.0):
    """Codes of a bang-bang loop that answers latency updates late: it runs latency steps past each turn."""
    rows, code, direction, run = [], 30, 1, 0
    for index in range(steps):
        code += direction
        run += 1
        if run == 2 * latency:
            direction, run = -direction, 0
        rows.append((index * period, code % 64))
    return np.array(rows, dtype=float)


def test_limit_cycle_gives_the_latency_in_either_order():
    for latency in (2, 3):
        codes = triangle(latency)
        found = lanemodel.limit_cycle_latency(codes, 8000.0 * 10, 8000.0 * 590, 8000.0)
        assert found == pytest.approx(latency, abs=0.15)
    assert lanemodel.limit_cycle_latency(triangle(3), 80000.0, 4.7e6, 8000.0) > \
        lanemodel.limit_cycle_latency(triangle(2), 80000.0, 4.7e6, 8000.0)


def test_limit_cycle_refuses_a_still_code():
    codes = np.array([[0.0, 5.0], [1e6, 5.0]])
    with pytest.raises(lanemodel.ModelError):
        lanemodel.limit_cycle_latency(codes, 10.0, 9e5, 8000.0)


def test_settled_code_weights_time_across_the_wrap():
    codes = np.array([[0.0, 62], [10.0, 63], [40.0, 0], [50.0, 1]])
    assert lanemodel.settled_code(codes, 0.0, 60.0) == 63
    assert lanemodel.settled_code(codes, 40.0, 60.0) in (0, 1)
    with pytest.raises(lanemodel.ModelError):
        lanemodel.settled_code(codes, 70.0, 70.0)


def test_dither_across_the_wrap():
    codes = np.array([[0.0, 62], [10.0, 63], [20.0, 0], [30.0, 1], [40.0, 63]])
    assert lanemodel.dither_lsb_pp(codes, 5.0, 50.0) == 3.0
    assert lanemodel.dither_lsb_pp(codes, 25.0, 50.0) == 2.0


@pytest.fixture(scope="module")
def binaries(tmp_path_factory):
    return lanemodel.build(tmp_path_factory.mktemp("model"), jobs=4)


def victim_at(params, instants_ps, count):
    """Victim voltage from the tabled response and the bits sent, as the transistor bench times them."""
    step = float(params["response_step_ps"][0])
    table = params["victim_mv"]
    grid = np.arange(table.size) * step
    bits = np.array(sources.prbs7(count))
    symbols = 2 * bits - 1
    total = np.zeros(len(instants_ps))
    for index, symbol in enumerate(symbols):
        after = np.asarray(instants_ps) - (lanemodel.TX_START_PS + index * lanemodel.UI_PS)
        inside = (after >= 0) & (after <= grid[-1])
        total[inside] += symbol * np.interp(after[inside], grid, table)
    return total


def eye_centre_code(params):
    """Rotator code whose ck0 sampling instant lies nearest the victim's main cursor."""
    step = float(params["response_step_ps"][0])
    peak = float(np.argmax(params["victim_mv"])) * step
    table = params["ring_phase_ps"].reshape(64, 8)
    instants = 400.0 + table[:, 0] + float(params["slicer_aperture_ps"][0])
    offsets = (instants - lanemodel.TX_START_PS - peak + 250.0) % 500.0 - 250.0
    return int(np.argmin(np.abs(offsets)))


def test_model_keeps_the_benches_times(binaries, tmp_path):
    params = lanemodel.read_params(PARAMS)
    code = eye_centre_code(params)
    frequency = int(params["ring_phase_code"][0])
    record = tmp_path / "open.rec"
    figures = lanemodel.run(binaries[lanemodel.OPEN_TOP], PARAMS,
                            {"freq_code": frequency, "code": code, "ui": 6000, "noise": 0, "jitter": 0,
                             "record": record, "record_from_ui": 4000},
                            tmp_path / "open.log")
    assert figures["bits_checked"] > 1500
    assert figures["bit_errors"] == 0

    found = stateye.read_record(record)
    table = params["ring_phase_ps"].reshape(64, 8)
    for clock in range(8):
        instants = found["ideal_ps"][found["clock"] == clock]
        phases = (instants - 400.0) % 2000.0
        assert np.max(np.abs((phases - table[code, clock] + 1000.0) % 2000.0 - 1000.0)) < 0.5, clock

    aperture = float(params["slicer_aperture_ps"][0])
    expected = victim_at(params, found["ideal_ps"] + aperture, 8000)
    assert np.max(np.abs(found["victim_mv"] - expected)) < 0.05


def test_model_refuses_a_missing_key(binaries, tmp_path):
    text = "\n".join(line for line in PARAMS.read_text().splitlines() if not line.startswith("ring_settle_ps"))
    broken = tmp_path / "broken.params"
    broken.write_text(text + "\n")
    with pytest.raises(lanemodel.ModelError):
        lanemodel.run(binaries[lanemodel.OPEN_TOP], broken, {"ui": 100}, tmp_path / "broken.log")


def test_logic_trains_on_the_model(binaries, tmp_path):
    result = lanemodel.train(binaries, PARAMS, tmp_path, latency=False)
    assert result["locked"] == 1 and result["cause"] == 0
    free = lanemodel.read_params(PARAMS)["ring_free_mhz"][int(result["freq_code"])]
    assert abs(free / 500.0 - 1) < 0.02


def test_table_figures_of_an_even_table_and_a_late_clock():
    codes = np.arange(64)[:, None]
    table = (1000.0 + 250.0 * np.arange(8)[None, :] - 31.25 * codes) % 2000.0
    spacing, inl = lanemodel.table_figures({"ring_phase_ps": table.reshape(-1)})
    assert spacing == pytest.approx(0.0, abs=1e-9) and inl == pytest.approx(0.0, abs=1e-9)
    late = table.copy()
    late[:, 3] = (late[:, 3] + 10.0) % 2000.0
    late[20, 5] = (late[20, 5] + 31.25) % 2000.0
    spacing, inl = lanemodel.table_figures({"ring_phase_ps": late.reshape(-1)})
    assert spacing == pytest.approx(31.25)
    assert inl == pytest.approx(1.0)


CLASSES = """VM_CLASSES_FAST += \\
  Vlane_open \\

VM_SUPPORT_SLOW += \\
  Vlane_open__Syms__Slow \\

VM_GLOBAL_FAST += \\
  verilated \\
  verilated_timing \\

VM_GLOBAL_SLOW += \\
  verilated_threads \\

"""


def test_runtime_objects_come_from_both_global_lists(tmp_path):
    path = tmp_path / "Vlane_open_classes.mk"
    path.write_text(CLASSES)
    assert lanemodel.runtime_objects(path) == ["verilated.o", "verilated_timing.o", "verilated_threads.o"]


def test_runtime_objects_refuse_a_file_without_them(tmp_path):
    path = tmp_path / "Vlane_open_classes.mk"
    path.write_text(CLASSES.split("VM_GLOBAL_FAST")[0])
    with pytest.raises(lanemodel.ModelError):
        lanemodel.runtime_objects(path)


def test_build_refuses_a_missing_or_stale_runtime(tmp_path):
    with pytest.raises(lanemodel.ModelError, match="runtime"):
        lanemodel.build(tmp_path / "model", runtime=tmp_path / "runtime")
    (tmp_path / "runtime").mkdir()
    (tmp_path / "runtime" / "version").write_text("Verilator 0.000\n")
    with pytest.raises(lanemodel.ModelError, match="runtime"):
        lanemodel.build(tmp_path / "model", runtime=tmp_path / "runtime")


def source_folders(tmp_path):
    (tmp_path / "model").mkdir()
    (tmp_path / "rtl").mkdir()
    (tmp_path / "model" / "ring.sv").write_text("module ring; endmodule\n")
    (tmp_path / "model" / "apb_tasks.svh").write_text("task automatic poke; endtask\n")
    (tmp_path / "rtl" / "files.f").write_text("lane_ctrl.sv\n")
    return (tmp_path / "model", tmp_path / "rtl")


def test_source_digest_follows_every_byte_name_version_and_top(tmp_path):
    folders = source_folders(tmp_path)
    first = lanemodel.source_digest("lane_open", "Verilator 5.046", folders)
    assert first == lanemodel.source_digest("lane_open", "Verilator 5.046", folders)
    assert len(first) == 64
    assert first != lanemodel.source_digest("lane_closed", "Verilator 5.046", folders)
    assert first != lanemodel.source_digest("lane_open", "Verilator 5.048", folders)

    header = folders[0] / "apb_tasks.svh"
    header.write_text("task automatic poke; endtask \n")
    changed = lanemodel.source_digest("lane_open", "Verilator 5.046", folders)
    assert changed != first
    header.rename(folders[0] / "apb_task.svh")
    assert lanemodel.source_digest("lane_open", "Verilator 5.046", folders) not in (first, changed)


def test_source_digest_leaves_out_bytecode_caches(tmp_path):
    folders = source_folders(tmp_path)
    first = lanemodel.source_digest("lane_open", "Verilator 5.046", folders)
    (folders[0] / "__pycache__").mkdir()
    (folders[0] / "__pycache__" / "stateye.cpython-311.pyc").write_bytes(b"\x00\x01")
    assert lanemodel.source_digest("lane_open", "Verilator 5.046", folders) == first
    (folders[0] / "stateye.py").write_text("import numpy\n")
    assert lanemodel.source_digest("lane_open", "Verilator 5.046", folders) != first


def test_source_digest_refuses_a_missing_folder(tmp_path):
    with pytest.raises(lanemodel.ModelError, match="source folder"):
        lanemodel.source_digest("lane_open", "Verilator 5.046", (tmp_path / "model",))


def stamped(tmp_path, top, version, folders, binary=True):
    built = tmp_path / "built"
    (built / top).mkdir(parents=True, exist_ok=True)
    if binary:
        (built / top / top).write_text("binary\n")
    (built / f"{top}.sha256").write_text(lanemodel.source_digest(top, version, folders) + "\n")
    return built


def test_prebuilt_only_from_the_same_sources(tmp_path):
    folders = source_folders(tmp_path)
    assert lanemodel.prebuilt("lane_open", "Verilator 5.046", tmp_path / "built", folders) is None
    built = stamped(tmp_path, "lane_open", "Verilator 5.046", folders)
    assert lanemodel.prebuilt("lane_open", "Verilator 5.046", built, folders) == built / "lane_open" / "lane_open"
    assert lanemodel.prebuilt("lane_open", "Verilator 5.048", built, folders) is None
    assert lanemodel.prebuilt("lane_closed", "Verilator 5.046", built, folders) is None
    (folders[1] / "files.f").write_text("lane_ctrl.sv\ngearbox.sv\n")
    assert lanemodel.prebuilt("lane_open", "Verilator 5.046", built, folders) is None


def test_prebuilt_refuses_a_garbled_stamp_or_a_missing_binary(tmp_path):
    folders = source_folders(tmp_path)
    built = stamped(tmp_path, "lane_open", "Verilator 5.046", folders, binary=False)
    with pytest.raises(lanemodel.ModelError, match="missing"):
        lanemodel.prebuilt("lane_open", "Verilator 5.046", built, folders)
    (built / "lane_open.sha256").write_text("8875ed06a451 lane_open\n")
    with pytest.raises(lanemodel.ModelError, match="SHA-256"):
        lanemodel.prebuilt("lane_open", "Verilator 5.046", built, folders)


def test_build_takes_both_prebuilt_benches_without_verilating(tmp_path):
    version = lanemodel.verilator_version()
    runtime = tmp_path / "runtime"
    runtime.mkdir()
    (runtime / "version").write_text(version + "\n")
    folders = (lanemodel.ROOT / "model", lanemodel.ROOT / "rtl")
    for top in (lanemodel.OPEN_TOP, lanemodel.CLOSED_TOP):
        built = stamped(tmp_path, top, version, folders)
    binaries = lanemodel.build(tmp_path / "model", runtime=runtime, built=built)
    assert binaries == {top: built / top / top for top in (lanemodel.OPEN_TOP, lanemodel.CLOSED_TOP)}
    assert not (tmp_path / "model" / lanemodel.OPEN_TOP).exists()
    assert (tmp_path / "model" / f"{lanemodel.CLOSED_TOP}.build.log").read_text().startswith("prebuilt ")
