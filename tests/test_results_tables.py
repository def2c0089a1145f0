import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("results_tables", ROOT / "scripts" / "results_tables.py")
tables = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tables)

CEILING = {"name": "offset", "figure": "slicer.offset_mv", "max": 12, "unit": "mV"}
FLOOR = {"name": "span", "figure": "model.span_ratio", "min": 1.6, "unit": "ratio"}


def write_values(path, lines):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))


def write_log(run, bench, corner, text):
    log = run / "spec" / bench / corner / "command.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(text)


@pytest.mark.parametrize("values", [[1.0, 9.0], [9.0, 1.0]])
def test_worst_under_a_max_is_the_largest(values):
    assert tables.worst(values, CEILING) == 9.0


@pytest.mark.parametrize("values", [[1.7, 1.9], [1.9, 1.7]])
def test_worst_under_a_min_is_the_smallest(values):
    assert tables.worst(values, FLOOR) == 1.7


def test_samples_and_crossings_reduce_to_each_corner(tmp_path):
    path = tmp_path / "values.csv"
    write_values(path, [
        "offset,tt_1v20_27c sample 1,2.5,mV,schematic",
        "offset,tt_1v20_27c sample 2,7.25,mV,schematic",
        "offset,tt_1v20_27c sample 3,1.0,mV,schematic",
        "span,ss_1v14_125c,1.8,ratio,schematic",
        "span,ss_1v14_125c temp=-40,1.65,ratio,schematic",
        "span,ss_1v14_125c temp=125,1.9,ratio,schematic",
    ])
    lines = tables.row_table([CEILING, FLOOR], tables.read_values(path))
    assert lines[0] == ["offset", "at most 12", "mV", "7.25", "", "", "transistors", "schematic"]
    assert lines[1] == ["span", "at least 1.6", "ratio", "", "1.65", "", "model", "schematic"]


def test_a_row_without_values_reads_not_measured(tmp_path):
    path = tmp_path / "values.csv"
    write_values(path, [])
    assert tables.row_table([CEILING], tables.read_values(path))[0][-1] == "not measured"


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "values.csv"
    write_values(path, ["offset,tt_1v20_27c,twelve,mV,schematic"])
    with pytest.raises(tables.ResultsError):
        tables.read_values(path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(tables.ResultsError):
        tables.read_values(tmp_path / "values.csv")


def test_missing_columns_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,value\noffset,1\n")
    with pytest.raises(tables.ResultsError):
        tables.read_values(path)


def test_unknown_corner_fails():
    with pytest.raises(tables.ResultsError):
        tables.corner_of("nokit_1v00_27c")


def test_bench_figures_by_corner(tmp_path):
    for corner, value in zip(tables.CORNERS, (1.5, 2.25, 3.0)):
        write_log(tmp_path, "lane", corner, f"# a comment line\ncpu_s_per_bit = {value}\nbit_errors = 0\n")
    lines = tables.bench_table(tmp_path, "lane", [("cpu_s_per_bit", "cpu", "{:.2f}"), ("bit_errors", "errors", "{:.0f}")])
    assert lines == [["cpu", "1.50", "2.25", "3.00"], ["errors", "0", "0", "0"]]


def test_a_figure_missing_at_one_corner_fails(tmp_path):
    for corner in tables.CORNERS:
        write_log(tmp_path, "lane", corner, "bit_errors = 0\n" if corner != "ff_1v26_m40c" else "\n")
    with pytest.raises(tables.ResultsError):
        tables.bench_table(tmp_path, "lane", [("bit_errors", "errors", "{:.0f}")])


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(tables.ResultsError):
        tables.bench_table(tmp_path, "model", [("train_us", "training", "{:.1f}")])


def test_pending_row_without_reason_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("lane:spec:horizontal_eye   eye closed by mismatch\nband_drift\n")
    with pytest.raises(tables.ResultsError):
        tables.read_pending(path)


def test_readme_block_is_replaced_between_markers():
    text = f"intro\n{tables.README_START}\nold\n{tables.README_END}\nafter\n"
    block = f"{tables.README_START}\nnew\n{tables.README_END}"
    assert tables.replace_block(text, block) == f"intro\n{block}\nafter\n"


def test_readme_without_markers_fails():
    with pytest.raises(tables.ResultsError):
        tables.replace_block("no markers here\n", "block")


def write_ring_logs(run, bench, said):
    for corner, words in zip(tables.CORNERS, said):
        write_log(run, bench, corner, f"a = 1\n# ring_core simulated from its {words}\n")


def test_ring_netlist_read_from_the_logs(tmp_path):
    write_ring_logs(tmp_path, "lane", ["extracted layout"] * 3)
    assert tables.ring_netlist(tmp_path, "lane") == "ring core extracted, every other block schematic"
    write_ring_logs(tmp_path, "model", ["schematic"] * 3)
    assert tables.ring_netlist(tmp_path, "model") == "schematic"


@pytest.mark.parametrize("said", [["extracted layout", "schematic", "extracted layout"], ["drawn", "drawn", "drawn"]])
def test_ring_netlist_that_differs_or_is_unknown_fails(tmp_path, said):
    write_ring_logs(tmp_path, "lane", said)
    with pytest.raises(tables.ResultsError):
        tables.ring_netlist(tmp_path, "lane")


def test_ring_netlist_missing_fails(tmp_path):
    for corner in tables.CORNERS:
        write_log(tmp_path, "lane", corner, "a = 1\n")
    with pytest.raises(tables.ResultsError):
        tables.ring_netlist(tmp_path, "lane")
