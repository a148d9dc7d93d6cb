import json
import shutil
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from caylo import bist, datasheet, records
from caylo.datasheet import DatasheetError, Row

CASE = Path(__file__).parent / "cases" / "datasheet"
SIGNOFF = "doc/records/signoff_run.md"


@pytest.fixture
def root(tmp_path):
    """A checkout of the small case with its sign-off record written from the trimmed sample."""
    tree = tmp_path / "root"
    shutil.copytree(CASE, tree)
    text = records.signoff_text(tree / "build" / "signoff" / "caylo", tree, "abc1234", True)
    (tree / SIGNOFF).write_text(text)
    return tree


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def row(low=None, high=None, stretch=False):
    return Row("r", "a row", "eye.height_mv", low, high, "mV", ["tt", "ss", "ff"], {}, stretch)


# TAGS AND TABLE LINES
def test_table_line_gives_figure_and_tag(root):
    run = datasheet.read_signoff(root)
    assert run.values["eye_height"] == [("ss", {}, 79.3205, "mV")]
    assert run.values["eye_width_wire2"] == [("ss", {"cwire": 3e-16}, 0.828, "UI")]
    assert run.statuses["flow_setup_slack"] == ("not measured", "fail")
    assert datasheet.split_cells("| `eye_height` | ss | 79.3205 | mV | schematic |") == \
        ["`eye_height`", "ss", "79.3205", "mV", "schematic"]
    for figure, tag in (("eye.height_mv", "schematic"), ("delay_walk.word_clock_slips", "schematic"),
                        ("model.train_us", "model"), ("logic.failures", "model"), ("bist.train_us", "model"),
                        ("flow.setup_slack_ns", "layout")):
        assert datasheet.tag(datasheet.source_of(figure)) == tag
    for figure in ("eyes.height_mv", "height_mv", "nokit.x"):
        with pytest.raises(DatasheetError):
            datasheet.tag(datasheet.source_of(figure))


# STATUS
@pytest.mark.parametrize("order", [1, -1])
def test_min_row_orders_its_corners_in_either_order(order):
    figures = dict(list({"tt": 70.0, "ss": 55.0, "ff": 64.0}.items())[::order])
    verdict = datasheet.verdict_of(row(low=60), figures, "not met on the schematic", "fail")
    assert verdict.status == "unmet" and verdict.unmet
    assert verdict.worst == ("ss", 55.0) and verdict.best == ("tt", 70.0)


@pytest.mark.parametrize("order", [1, -1])
def test_max_row_orders_its_corners_in_either_order(order):
    figures = dict(list({"tt": 2.0, "ss": 9.0, "ff": 7.5}.items())[::order])
    verdict = datasheet.verdict_of(row(high=8), figures, "not met on the schematic", "fail")
    assert verdict.unmet and verdict.worst == ("ss", 9.0) and verdict.best == ("tt", 2.0)


@pytest.mark.parametrize("order", [1, -1])
def test_two_sided_row_takes_the_nearer_limit(order):
    figures = dict(list({"tt": 170.0, "ss": 152.0, "ff": 186.0}.items())[::order])
    verdict = datasheet.verdict_of(row(low=153, high=187), figures, "met", "pass")
    assert verdict.worst == ("ss", 152.0) and verdict.best == ("tt", 170.0)
    verdict = datasheet.verdict_of(row(low=153, high=187), {"tt": 170.0, "ss": 188.0}, "met", "pass")
    assert verdict.worst == ("ss", 188.0)


def test_status_is_the_sign_off_run_own():
    assert datasheet.verdict_of(row(low=60), {"ss": 70.0}, "met on the schematic", "pass").status == "met"
    verdict = datasheet.verdict_of(row(low=60), {"ss": 70.0}, "not met on the schematic", "fail")
    assert verdict.status == "unmet" and verdict.unmet
    for item in ("", "maybe"):
        with pytest.raises(DatasheetError):
            datasheet.verdict_of(row(low=60), {"ss": 70.0}, "met on the schematic", item)


def test_stretch_row_is_printed_but_never_unmet():
    verdict = datasheet.verdict_of(row(low=0.45, stretch=True), {"ss": 0.40}, "not met on the schematic (stretch)", "")
    assert verdict.status == "stretch, not met" and not verdict.unmet
    verdict = datasheet.verdict_of(row(low=0.45, stretch=True), {"ss": 0.83}, "met on the schematic (stretch)", "")
    assert verdict.status == "stretch, met"
    verdict = datasheet.verdict_of(row(stretch=True), {"tt": 18.7}, "measured on the schematic (stretch)", "")
    assert verdict.status == "stretch, measured"
    with pytest.raises(DatasheetError):
        datasheet.verdict_of(row(low=0.45, stretch=True), {"ss": 0.83}, "met on the schematic (stretch)", "pass")


def test_row_with_no_figure_is_unmet():
    verdict = datasheet.verdict_of(row(low=0), {}, "not measured", "fail")
    assert verdict.unmet and verdict.best is None and verdict.status == "unmet, not measured"
    with pytest.raises(DatasheetError):
        datasheet.verdict_of(row(low=0), {}, "met", "pass")


# THE WHOLE DATASHEET
def test_datasheet_of_the_small_case(root):
    text = datasheet.datasheet(root)
    lines = {line.split("|")[1].strip(): line for line in text.splitlines() if line.startswith("| `")}
    assert "| ≥ 60 mV |  | 79.32 |  | schematic | sign-off abc1234 | met |" in lines["`eye_height`"]
    assert "| 1.633 | 6.086 | -1.989 | schematic |" in lines["`xtalk_height_loss`"]
    assert "(cwire = 3e-16)" in lines["`eye_width_wire2`"] and lines["`eye_width_wire2`"].endswith("stretch, met |")
    assert lines["`slicer_raw_offset`"].endswith("stretch, measured |")
    assert "| model |" in lines["`training_time`"] and "| model |" in lines["`logic_failures`"]
    assert any(line.startswith("| `flow_setup_slack` |") and "| layout | sign-off abc1234 | **unmet, not measured** |"
               in line for line in text.splitlines())
    assert "| 153 to 187 mV | 169.5 | 161.1 | 177.8 |" in lines["`voh_every_corner`"]
    assert "`flow_setup_slack` (≥ 0 ns) is unmet with no figure" in text
    assert "the logic has no flow script yet" in text
    assert "| `tx_data` | output | `[LANES*16-1:0]` | 256 |" in text
    assert "| r2c0 to r2c5 | 6 | input |" in text and "| na0, na2 | 2 | bench |" in text
    assert "| 0x100 + 16k | LANE_STATUS | ro |" in text
    assert "## Runtime re-centre\n\nRECENTRE in CONTROL re-centres" in text
    assert "| 1 | CONTROL = FAR, DATA, RECENTRE | the local receivers start |" in text
    assert "| Re-centre of 16 lanes (µs) | 2.24 | 1.92 | 2.53 |" in text
    assert "![Sampling error against temperature](recentre_drift.png)" in text
    assert "**FAIL at passives_low_ss**" in text and "3 ps time step" in text
    assert "| PRBS31 errors / bits checked |" in text
    assert text.splitlines()[2].startswith("Written by `make datasheet` (`python -m caylo.datasheet`)")


def test_measured_unmet_row_gives_its_best_figure(root):
    values = root / "build" / "signoff" / "caylo" / "spec" / "values.csv"
    edit(values, "eye_height,ss,79.3205", "eye_height,ss,55.5")
    report = root / "build" / "signoff" / "caylo" / "report.json"
    data = json.loads(report.read_text())
    for item in data["checks"]["spec"]["items"]:
        if item["name"] == "eye_height":
            item["status"] = "fail"
    report.write_text(json.dumps(data))
    (root / SIGNOFF).write_text(records.signoff_text(root / "build" / "signoff" / "caylo", root, "abc1234", True))
    text = datasheet.datasheet(root)
    assert "`eye_height` (≥ 60 mV) is unmet. Its best figure is 55.5 mV at ss" in text


def test_main_writes_nothing_on_a_failure(root, capsys):
    target = root / "doc" / "datasheet.md"
    assert datasheet.main(["--root", str(root)]) == 0 and target.is_file()
    target.unlink()
    (root / "doc" / "wireload.md").unlink()
    assert datasheet.main(["--root", str(root)]) == 1
    assert not target.exists()
    assert "doc/wireload.md" in capsys.readouterr().err


# MISSING OR GARBLED INPUTS
GARBLED = [
    (SIGNOFF, "## Values", "## Figures"),                                    # missing section
    (SIGNOFF, "| Row | Where | Value | Unit | Netlist |", "Row Where Value"),  # missing table
    (SIGNOFF, "| `eye_height` | ss | 79.3205 | mV | schematic |", "| `eye_height` | ss | 79.3205 | mV |"),
    (SIGNOFF, "| 79.3205 |", "| 79.3x |"),                                   # not a number
    (SIGNOFF, "| 79.3205 |", "| nan |"),
    (SIGNOFF, "| `eye_height` | ss | 79.3205 | mV | schematic |\n", ""),     # limits row with no figure
    (SIGNOFF, "| `voh_every_corner` | ff | 177.833 | mV | schematic |\n", ""),   # one corner gone
    (SIGNOFF, "| 79.3205 | mV |", "| 79.3205 | V |"),
    (SIGNOFF, "| `eye_height` | at least 60 | met on the schematic | pass |",
     "| `eye_height` | at least 50 | met on the schematic | pass |"),         # record and limits disagree
    (SIGNOFF, "| `eye_height` | at least 60 | met on the schematic | pass |",
     "| `eye_height` | at least 60 | met on the schematic | |"),             # no outcome
    ("signoff/caylo.toml", 'figure = "tx_bias.voh_mv"', 'figure = "nokit.voh_mv"'),  # unknown bench
    ("signoff/caylo.limits.toml", "max = 30\n", "max = 1\n"),               # limits moved since the run
    ("doc/lane_all.md", "| 105.4 |", "| 105.4.1 |"),
    ("doc/lane_all.md", "## Failures", "## Faults"),
    ("doc/wireload.md", "- eye height at ss 78.4 mV against 60 mV: met", "- eye height at ss 78.4 mV: fine"),
    ("doc/crossings.md", "| 161.5 |", "| 161.5 V |"),
    ("doc/crossings.md", "## Failures\n\n- clk_delay", "## Failures\n\nNone.\n\n- clk_delay"),
    ("doc/crossings.md", "| phase_cut_ps | ≤ step_max_ps | 2.29 | 2.31 | **3.14 FAIL** | 2.31 | FAIL |",
     "| phase_cut_ps | ≤ step_max_ps | 2.29 | 2.31 | 3.14 | 2.31 | FAIL |"),
    ("doc/records/bist_tt.md", "| bist.prbs31_errors | 0 |", "| bist.prbs31_errors | none |"),
    ("doc/records/bist_tt.md", "| bist.train_us |", "| bistro.train_us |"),
    ("README.md", "## Registers", "## Register map"),
    ("README.md", "### Runtime re-centre", "### Re-centring"),
    ("README.md", "| Step | Host writes or waits for | Why |", "| Step | Host | Why |"),
    ("README.md", "| Figure | tt | ss | ff |\n|---|---|---|---|", "| Figure | tt |\n|---|---|"),
    ("rtl/caylo_slice.sv", "  input  logic                rst_n,", "  input  logic  rst_n, rst2_n,"),
    ("rtl/caylo_slice.sv", "  input  logic                rst_n,", "  input  logic                rst_b,"),
    ("circuits/lane.sp", ".subckt lane", ".subckt lane_top"),
]


@pytest.mark.parametrize("name, old, new", GARBLED)
def test_garbled_input_fails(root, name, old, new):
    edit(root / name, old, new)
    with pytest.raises(DatasheetError):
        datasheet.datasheet(root)


@pytest.mark.parametrize("name", [SIGNOFF, "doc/lane_all.md", "doc/wireload.md", "doc/crossings.md",
                                  "doc/records/bist_tt.md", "doc/flow.md", "README.md", "rtl/caylo_slice.sv",
                                  "circuits/lane.sp",
                                  "signoff/caylo.limits.toml"])
def test_missing_input_fails(root, name):
    (root / name).unlink()
    with pytest.raises(DatasheetError):
        datasheet.datasheet(root)


# SIGN-OFF RECORD
def test_signoff_record_holds_the_run(root):
    text = (root / SIGNOFF).read_text()
    assert "| Command | `signoff run signoff/caylo.toml` |" in text
    assert "| Commit | abc1234 |" in text and "| Tree | clean |" in text
    assert "| Verdict | SIGNOFF OPEN (not signed off) |" in text
    assert "| `xtalk_height_loss` | ff | -1.98942 | mV | schematic |" in text
    assert "| `eye_width_wire2` | ss cwire=3e-16 | 0.828 | UI | schematic |" in text
    assert "| spec | `flow_setup_slack` | fail | there is no [[bench]] named flow yet | " \
           "the logic has no flow script yet |" in text


@pytest.mark.parametrize("name, old, new", [
    ("spec/values.csv", "eye_height,ss,79.3205", "eye_height,ss,79.3x"),
    ("spec/values.csv", "row,where,value,unit,netlist", "row,where,value,unit"),
    ("spec/values.csv", "eye_height,ss,79.3205", "eye_heights,ss,79.3205"),
    ("spec/table.md", "| Eye height at the receiver pad", "| Eye depth at the receiver pad"),
    ("spec/table.md", "| 79.32 | mV | ss |", "| 79.32 | mV |"),
    ("report.json", '"verdict": "OPEN"', '"verdict": "PARTIAL"'),
    ("report.json", '"verdict": "OPEN"', '"verdicts": "OPEN"'),
])
def test_garbled_signoff_output_fails(root, name, old, new):
    folder = root / "build" / "signoff" / "caylo"
    edit(folder / name, old, new)
    with pytest.raises(records.RecordError):
        records.signoff_text(folder, root, "abc1234", True)


def test_missing_signoff_output_fails(root):
    folder = root / "build" / "signoff" / "caylo"
    (folder / "spec" / "table.md").unlink()
    with pytest.raises(records.RecordError):
        records.signoff_text(folder, root, "abc1234", True)
    assert records.main(["signoff", "--from", str(root / "nowhere"), "--write", str(root / "out.md")]) == 1
    assert not (root / "out.md").exists()


def test_release_run_is_named_so(root):
    folder = root / "build" / "signoff" / "caylo"
    edit(folder / "report.json", '"release": false', '"release": true')
    assert "`signoff run signoff/caylo.toml --release`" in records.signoff_text(folder, root, "abc1234", False)


# BIST RECORD
def test_margin_summary_around_the_trained_codes():
    low, high, passed = np.zeros(64, int), np.zeros(64, int), np.zeros(64, bool)
    for code, (bottom, top) in {10: (20, 30), 12: (18, 40), 14: (25, 33), 16: (26, 28), 20: (10, 50)}.items():
        low[code], high[code], passed[code] = bottom, top, True
    scan = SimpleNamespace(low=low, high=high, passed=passed, slicer=0,
                           codes_before={"delay_i": 13, "delay_q": 40, "reference": [27, 0, 0, 0]})
    summary = bist.map_summary(scan, 1)
    assert summary["map_delay_codes_scanned"] == 32 and summary["map_delay_codes_passing"] == 5
    assert summary["map_widest_reference_opening"] == 41 and summary["map_widest_at_delay_code"] == 20
    # delay 13 is nearest the scanned code 12 (the first of 12 and 14); reference 27 passes at 10 to 16
    assert summary["map_reference_opening_at_trained"] == 23
    assert summary["map_delay_opening_at_trained"] == 8
    scan.codes_before["reference"] = [45, 0, 0, 0]
    assert bist.map_summary(scan, 1)["map_delay_opening_at_trained"] == 0


def test_failed_lane_run_may_lack_figures_but_a_passed_one_may_not(root):
    path = root / "doc" / "lane_all.md"
    edit(path, "| ss | 125 | 144 | 0 | 77.9 | 0.832 | 28, 28, 28, 27 |", "| ss | 125 | 144 | 0 | missing | 0.832 | "
         "missing, missing, missing, missing |")
    with pytest.raises(DatasheetError):
        datasheet.datasheet(root)
    edit(path, "| 1079 | pass |", "| 1079 | FAIL (lane deck stopped) |")
    edit(path, "## Failures\n\nNone.", "## Failures\n\n- ss_temp_125.0: lane deck stopped")
    text = datasheet.datasheet(root)
    assert "| ss | 125 | 144 | 0 | missing | 0.832 |" in text and "- ss_temp_125.0: lane deck stopped" in text


# FLOW
def test_flow_record_reaches_the_datasheet(root):
    sheet = datasheet.datasheet(root)
    assert "| `flow_setup_slack` | 0.0875 | ≥ 0 ns | layout | make flow abc1234 | met |" in sheet
    assert "| Standard cells in the slice, sixteen lanes included | 142512 |  | layout |" in sheet


@pytest.mark.parametrize("old, new", [("| 0.0875 |", "| 0.08x |"), ("## Size", "## Area"),
                                      ("| `flow_hold_slack` |", "| `flow_hold` |"),
                                      ("| clean | abc1234 |", "| first | abc1234 |")])
def test_garbled_flow_record_fails(root, old, new):
    edit(root / "doc" / "flow.md", old, new)
    with pytest.raises(DatasheetError):
        datasheet.datasheet(root)


# TIMING AT THE LOGIC'S PINS
def test_pin_timing_gives_each_budget_with_the_circuits_figures(root):
    sheet = datasheet.datasheet(root)
    section = sheet.split("### Timing at the logic's pins")[1].split("## Registers")[0]
    assert ("| `rx_data_launch_earliest` | Earliest rxd change after clk1g_rx rises (ps) | ≥ 10 ps | 22.52 | 29.99 | "
            "16.85 | schematic | sign-off abc1234 | met |") in section
    assert "| `tx_data_hold` | Earliest change of the next word on d0..d15 after clk1g rises that the serializer " \
           "takes (ps) | ≤ 20 ps | 0 | -10 | 10 | schematic |" in section
    assert "| `flow_rx_data_hold_slack` | Worst hold slack of the logic from rx_data (ns) | ≥ 0 ns |  |  |  | " \
           "layout | sign-off abc1234 | **unmet, not measured** |" in section
    assert "wired to the lane's rx_clk; the logic takes rxd on its falling edge" in sheet


def test_pin_timing_without_its_rows_fails(root):
    run = datasheet.read_signoff(root)
    corners, results = datasheet.row_results(root, run)
    assert datasheet.pin_timing_section(corners, results, "sign-off abc1234")
    kept = [result for result in results if result[0].name != "tx_data_hold"]
    with pytest.raises(DatasheetError, match="tx_data_hold"):
        datasheet.pin_timing_section(corners, kept, "sign-off abc1234")
