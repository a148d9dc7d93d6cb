import re
import subprocess
import tomllib

import pytest

from caylo import flow
from caylo.flow import FlowError

REPORT = """OpenROAD 26Q2
[WARNING STA-1212] something the libraries say
worst slack max {setup}
worst slack min {hold}
tns max -0.0000
pin slack rx_data setup 512.30
pin slack rx_data hold {rx_hold}
pin slack tx_data setup 180.25
pin slack tx_data hold 61.00
max slew

Pin                                    Limit    Slew   Slack
cells = 131502
cell_area_um2 = 21876.5
core_area_um2 = 44120.3
"""


def report(setup="152.40", hold="8.10", rx_hold="-170.65"):
    return REPORT.format(setup=setup, hold=hold, rx_hold=rx_hold)


# REPORTS
def test_report_gives_slack_in_ps_and_the_size():
    slack, values = flow.parse_report(report(), "slow")
    assert slack == {"max": 152.4, "min": 8.1, "rx_data setup": 512.3, "rx_data hold": -170.65,
                     "tx_data setup": 180.25, "tx_data hold": 61.0}
    assert values == {"cells": 131502, "cell_area_um2": 21876.5, "core_area_um2": 44120.3}


@pytest.mark.parametrize("order", [1, -1])
def test_pin_slack_is_the_least_of_levels_and_corners_in_either_order(order):
    reports = {where: flow.parse_report(report(rx_hold=hold), where)
               for where, hold in [("lane slow", "40.5"), ("lane fast", "-3.25"), ("slice fast", "12.0")][::order]}
    figures, notes = flow.pin_figures(reports)
    assert figures["rx_data_hold_slack_ns"] == pytest.approx(-0.00325)
    assert figures["rx_data_setup_slack_ns"] == pytest.approx(0.5123)
    assert figures["tx_data_setup_slack_ns"] == pytest.approx(0.18025)
    assert figures["lane_slow_rx_data_hold_ps"] == pytest.approx(40.5)
    assert "rx_data: setup set by the" in notes[0] and "hold by the lane fast corner" in notes[0]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_slack_is_the_least_of_the_corners_in_either_order(order):
    reports = {"slow": ({"max": 152.4, "min": 31.0}, {}), "fast": ({"max": 512.0, "min": -4.5}, {})}
    reports = dict(list(reports.items())[::order])
    (setup, setup_corner), (hold, hold_corner) = flow.worst_slacks(reports)
    assert setup == pytest.approx(0.1524) and setup_corner == "slow"
    assert hold == pytest.approx(-0.0045) and hold_corner == "fast"


@pytest.mark.parametrize("text", [
    report().replace("worst slack min 8.10\n", ""),
    report().replace("cells = 131502\n", ""),
    report().replace("pin slack tx_data hold 61.00\n", ""),
    report(setup="INF"),
    report(rx_hold="none"),
    "",
])
def test_report_without_a_figure_fails(text):
    with pytest.raises(FlowError):
        flow.parse_report(text, "fast")


def test_placed_slack_is_read_in_ns_with_its_sign():
    text = "[WARNING STA-1212] a library line\nworst slack max -16.6288\n"
    assert flow.placed_slack(text) == pytest.approx(-0.0166288)
    assert flow.placed_slack("worst slack max 250.0\n") == pytest.approx(0.25)


@pytest.mark.parametrize("text", ["", "worst slack min 3.0\n", "worst slack max INF\n",
                                  "worst slack max 1.0\nworst slack max 2.0\n"])
def test_placed_report_without_one_setup_slack_fails(text):
    with pytest.raises(FlowError):
        flow.placed_slack(text)


def test_constraint_gaps_are_listed():
    text = ("Warning: There are 3064 unclocked register/latch pins.\n  lanes[10].lane_logic.rx.ack/CLK\n"
            "Warning: There are 3072 unconstrained endpoints.\n  lanes[10].x/D\nconstraints checked\n")
    assert flow.constraint_gaps(text) == ["3064 unclocked register/latch pins", "3072 unconstrained endpoints"]
    assert flow.constraint_gaps("[INFO] read\nconstraints checked\n") == []
    with pytest.raises(FlowError):
        flow.constraint_gaps("Warning: There is 1 combinational loop in the design.\n")


def test_violations_are_counted_from_the_router_report(tmp_path):
    drc = tmp_path / "5_route_drc.rpt"
    drc.write_text("violation type: Short\n\tsrcs: net1 net2\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer M2\n"
                   "violation type: Metal Spacing\n\tsrcs: net3\n\tbbox = ( 5, 6 ) - ( 7, 8 ) on Layer M3\n")
    assert flow.count_violations(drc) == 2
    drc.write_text("")
    assert flow.count_violations(drc) == 0
    with pytest.raises(FlowError):
        flow.count_violations(tmp_path / "missing.rpt")


# RECORD
def pin_slacks(levels=("lane", "slice"), rx_hold=0.3):
    figures = {"rx_data_setup_slack_ns": 0.5, "rx_data_hold_slack_ns": rx_hold, "tx_data_setup_slack_ns": 0.18,
               "tx_data_hold_slack_ns": 0.06}
    for level in levels:
        for corner in ("slow", "fast"):
            for pin, check in flow.PIN_CHECKS:
                figures[f"{level}_{corner}_{pin}_{check}_ps"] = figures[f"{pin}_{check}_slack_ns"] * 1000
    return figures


def run_result(setup=0.0875, hold=0.0112, violations=0, error="", patch=None, rx_hold=0.3):
    figures = {"setup_slack_ns": setup, "hold_slack_ns": hold, "route_violations": violations, "cells": 1000,
               "cell_area_um2": 100.0, "core_area_um2": 300.0, "lane_core_area_um2": 20.0, "lane_cells": 50,
               "slice_level_cells": 200, "lane_violations": violations, "slice_violations": 0,
               **pin_slacks(rx_hold=rx_hold)}
    for level in ("lane", "slice"):
        for corner in ("slow", "fast"):
            figures[f"{level}_{corner}_setup_ps"] = setup * 1000
            figures[f"{level}_{corner}_hold_ps"] = hold * 1000
    return {"commit": "abc1234", "patch": patch, "threads": 2, "cpu_s": 3600.0,
            "figures": {} if error else figures, "notes": [], "error": error}


def test_record_judges_each_row_in_both_directions():
    text = flow.record_text(run_result(), None)
    assert "| `flow_setup_slack` | `flow.setup_slack_ns` | 0.0875 | ≥ 0 ns | met |" in text
    assert "| `flow_violations` | `flow.route_violations` | 0 | ≤ 0 | met |" in text
    text = flow.record_text(run_result(setup=-0.02, hold=0.004, violations=3), None)
    assert "| `flow_setup_slack` | `flow.setup_slack_ns` | -0.02 | ≥ 0 ns | **not met** |" in text
    assert "| `flow_hold_slack` | `flow.hold_slack_ns` | 0.004 | ≥ 0 ns | met |" in text
    assert "| `flow_violations` | `flow.route_violations` | 3 | ≤ 0 | **not met** |" in text
    assert "The planted fault was not run." in text
    text = flow.record_text(run_result(rx_hold=-0.17), None)
    assert "| `flow_rx_data_hold_slack` | `flow.rx_data_hold_slack_ns` | -0.17 | ≥ 0 ns | **not met** |" in text
    assert "| `flow_tx_data_setup_slack` | `flow.tx_data_setup_slack_ns` | 0.18 | ≥ 0 ns | met |" in text
    assert "| slice | fast | 500.0 | -170.0 | 180.0 | 60.0 |" in text


def test_record_tells_whether_the_fault_was_caught():
    patch = "tests/faults/flow_crossing_bound_ns.patch"
    caught = flow.record_text(run_result(), run_result(setup=-0.4, patch=patch))
    assert "worst setup slack of the slice was -0.4 ns, so the row `flow_setup_slack` caught it." in caught
    lane_only = flow.record_text(run_result(), dict(run_result(setup=-0.4, patch=patch), lane_only=True))
    assert "worst setup slack of the lane, where the run stopped, was -0.4 ns" in lane_only
    missed = flow.record_text(run_result(), run_result(setup=0.05, patch=patch))
    assert "did not catch it" in missed
    crashed = flow.record_text(run_result(), run_result(error="the lane flow wrote no 6_final.odb", patch=patch))
    assert "was not caught: the flow failed" in crashed
    stopped = dict(run_result(error="the placed lane misses setup by 380 ps", patch=patch), placed_setup_ns=-0.38)
    assert "clock tree with a worst setup slack of -0.38 ns" in flow.record_text(run_result(), stopped)
    assert "caught it." in flow.record_text(run_result(), stopped)
    stopped["placed_setup_ns"] = 0.01
    assert "did not catch it" in flow.record_text(run_result(), stopped)


def test_record_of_a_failed_clean_run_fails():
    with pytest.raises(FlowError):
        flow.record_text(run_result(error="synthesis failed"), None)


def test_saved_run_without_a_key_fails(tmp_path):
    result = run_result()
    flow.save_run(tmp_path, result)
    assert flow.load_run(tmp_path)["figures"]["setup_slack_ns"] == 0.0875
    del result["figures"]["hold_slack_ns"]
    flow.save_run(tmp_path, result)
    with pytest.raises(FlowError):
        flow.load_run(tmp_path)
    (tmp_path / "run.json").write_text("{")
    with pytest.raises(FlowError):
        flow.load_run(tmp_path)


def test_die_holds_two_rows_of_eight_lanes():
    die, core = flow.slice_die(40.0, 50.0)
    x0, y0, x1, y1 = (float(value) for value in core.split())
    assert x1 - x0 == pytest.approx(8 * (40.0 + flow.LANE_GAP + flow.TRACK_GRID) + flow.LANE_GAP + flow.TRACK_GRID, abs=0.01)
    assert y1 - y0 == pytest.approx(2 * (50.0 + flow.LANE_GAP + flow.TRACK_GRID) + flow.MIDDLE_CHANNEL, abs=0.01)
    assert die.split()[2] == f"{x1 + flow.DIE_MARGIN:.2f}"


def test_macro_size_is_read_from_the_abstract(tmp_path):
    lef = tmp_path / "caylo_lane.lef"
    lef.write_text("MACRO caylo_lane\n  CLASS BLOCK ;\n  SIZE 46.656 BY 45.36 ;\nEND caylo_lane\n")
    assert flow.macro_size(lef) == (46.656, 45.36)
    lef.write_text("MACRO caylo_lane\nEND caylo_lane\n")
    with pytest.raises(FlowError):
        flow.macro_size(lef)


def test_planted_fault_applies_to_the_lane_constraints(tmp_path):
    root = flow.ROOT
    (tmp_path / "flow" / "lane").mkdir(parents=True)
    sdc = tmp_path / "flow" / "lane" / "constraint.sdc"
    sdc.write_text((root / "flow" / "lane" / "constraint.sdc").read_text())
    patch = (root / flow.FAULT).read_text()
    assert patch.splitlines()[0].startswith("Deliberate test bug")
    done = subprocess.run(["patch", "-p1"], input=patch, cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "set crossing_bound 1.0\n" in sdc.read_text()
    assert "set crossing_bound 1000\n" in (root / "flow" / "lane" / "constraint.sdc").read_text()


def test_record_of_a_lane_only_clean_run_says_so():
    figures = {"setup_slack_ns": 0.071, "hold_slack_ns": 0.006, "route_violations": 0, "lane_cells": 8700,
               "lane_cell_area_um2": 1040.0, "lane_core_area_um2": 2690.0, "lane_slow_setup_ps": 71.0,
               "lane_fast_setup_ps": 190.0, "lane_slow_hold_ps": 40.0, "lane_fast_hold_ps": 6.0,
               **pin_slacks(("lane",))}
    clean = dict(run_result(), figures=figures, lane_only=True)
    text = flow.record_text(clean, None)
    assert "| `flow_setup_slack` | `flow.setup_slack_ns` | 0.071 | ≥ 0 ns | met by the lane; the slice not routed |" in text
    assert "| Standard cells of one lane | 8700 |" in text and "| lane | fast | 190.0 | 6.0 |" in text
    assert "| slice |" not in text
    clean["figures"] = dict(figures, setup_slack_ns=-0.05)
    assert "| -0.05 | ≥ 0 ns | **not met** |" in flow.record_text(clean, None)


def test_step_cpu_is_summed_from_the_level_logs(tmp_path):
    for level, lines in (("lane", ["CPU time: user 100.5 sys 2.5 (99%)", "CPU time: user 10 sys 0"]),
                         ("slice", ["CPU time: user 40 sys 1"])):
        log = tmp_path / level / "logs" / "asap7" / "x" / "base" / "2_1_floorplan.log"
        log.parent.mkdir(parents=True)
        log.write_text("\n".join(lines) + "\n")
    assert flow.step_cpu_seconds(tmp_path) == pytest.approx(154.0)
    assert flow.step_cpu_seconds(tmp_path, ("lane",)) == pytest.approx(113.0)


def test_record_of_a_slice_stopped_after_placement_takes_its_slack():
    figures = {"setup_slack_ns": -0.4, "hold_slack_ns": 0.006, "route_violations": 0, "lane_cells": 8700,
               "lane_cell_area_um2": 1040.0, "lane_core_area_um2": 2690.0, "lane_slow_setup_ps": 71.0,
               "lane_fast_setup_ps": 190.0, "lane_slow_hold_ps": 40.0, "lane_fast_hold_ps": 6.0,
               "slice_placed_setup_ps": -400.0, **pin_slacks(("lane",))}
    text = flow.record_text(dict(run_result(), figures=figures), None)
    assert "after the clock tree was -400 ps" in text
    assert "| `flow_setup_slack` | `flow.setup_slack_ns` | -0.4 | ≥ 0 ns | **not met** |" in text
    assert "| `flow_hold_slack` | `flow.hold_slack_ns` | 0.006 | ≥ 0 ns | met by the lane; the slice not routed |" in text


# BENCH
@pytest.mark.parametrize("cores, threads", [(8, 4), (16, 4), (6, 3), (2, 1), (1, 1), (0, 1)])
def test_flow_takes_four_threads_at_most_and_half_the_cores(cores, threads):
    assert flow.flow_threads(cores) == threads


def bench_output(monkeypatch, tmp_path, capsys, outcome):
    def fake_run(tree, work, threads):
        if isinstance(outcome, Exception):
            raise outcome
        return outcome, ["setup set by the slice slow corner"]
    monkeypatch.setattr(flow, "flow_run", fake_run)
    code = flow.bench(tmp_path)
    lines = capsys.readouterr().out.splitlines()
    return code, dict(line.split(" = ") for line in lines if " = " in line and not line.startswith("#"))


def test_bench_prints_the_rows_of_the_routed_slice(monkeypatch, tmp_path, capsys):
    figures = {"setup_slack_ns": 0.012, "hold_slack_ns": 0.004, "route_violations": 0, "cells": 171000,
               "cell_area_um2": 24000.0, "core_area_um2": 81000.0, **pin_slacks()}
    code, printed = bench_output(monkeypatch, tmp_path, capsys, figures)
    assert code == 0
    assert float(printed["setup_slack_ns"]) == pytest.approx(0.012)
    assert float(printed["hold_slack_ns"]) == pytest.approx(0.004)
    assert float(printed["rx_data_hold_slack_ns"]) == pytest.approx(0.3)
    assert float(printed["tx_data_hold_slack_ns"]) == pytest.approx(0.06)
    assert float(printed["route_violations"]) == 0 and float(printed["threads"]) >= 1 and "cpu_s" in printed
    assert flow.load_run(tmp_path / "flow")["figures"] == figures


def test_bench_of_an_unrouted_level_prints_only_the_setup_slack(monkeypatch, tmp_path, capsys):
    code, printed = bench_output(monkeypatch, tmp_path, capsys, flow.NotRouted("missed", -0.3629))
    assert code == 0
    assert float(printed["setup_slack_ns"]) == pytest.approx(-0.3629)
    assert "hold_slack_ns" not in printed and "route_violations" not in printed
    stopped = {"setup_slack_ns": -0.29, "slice_placed_setup_ps": -290.0, "hold_slack_ns": 0.008,
               "route_violations": 0}
    code, printed = bench_output(monkeypatch, tmp_path, capsys, stopped)
    assert float(printed["setup_slack_ns"]) == pytest.approx(-0.29)
    assert "hold_slack_ns" not in printed and "route_violations" not in printed
    assert "rx_data_hold_slack_ns" not in printed


def test_bench_of_a_failed_flow_raises(monkeypatch, tmp_path, capsys):
    with pytest.raises(FlowError):
        bench_output(monkeypatch, tmp_path, capsys, FlowError("the lane flow wrote no 6_final.odb"))


# ANALOG LANE PINS
def analog_pins():
    text = (flow.FLOW / "analog_pins.tcl").read_text()
    return {name: float(value) for name, value in re.findall(r"^set (\w+)\s+(-?[\d.]+)", text, re.MULTILINE)}


def test_the_circuit_rows_hold_the_circuits_to_the_figures_the_flow_times():
    pins = analog_pins()
    assert set(pins) == {"rx_data_earliest", "rx_data_latest", "tx_data_settled", "tx_data_held"}
    rows = {spec["name"]: spec for spec in tomllib.loads((flow.ROOT / "signoff" / "caylo.toml").read_text())["spec"]}
    assert rows["rx_data_launch_earliest"]["min"] == pins["rx_data_earliest"]
    assert rows["rx_data_launch_latest"]["max"] == pins["rx_data_latest"]
    assert rows["tx_data_settle"]["min"] == pins["tx_data_settled"]
    assert rows["tx_data_hold"]["max"] == pins["tx_data_held"]
    assert pins["rx_data_earliest"] < pins["rx_data_latest"] and pins["tx_data_held"] < pins["tx_data_settled"]


@pytest.mark.parametrize("sdc", ["constraint.sdc", "lane/constraint.sdc"])
def test_both_levels_time_the_analog_pins_from_the_clock_at_the_pin(sdc):
    text = (flow.FLOW / sdc).read_text()
    assert "source $::env(CAYLO_FLOW)/analog_pins.tcl" in text
    for variable in analog_pins():
        assert f"${variable}" in text
    # the deserializer's and serializer's clocks are the pins' own, so no tree arrival is added
    assert not re.search(r"at_mean_arrival [rt]x_clk", text)
