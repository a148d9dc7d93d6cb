import json
import os
import re
import threading
import time
import tomllib
from pathlib import Path

import pytest

from caylo import crossings
from caylo.crossings import CROSSING_NAMES, LOCKED_SS, Budget, CrossingError, Run

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
SLOW_COLD = CROSSING_NAMES["slow_cold"]
FAST_HOT_LOW = CROSSING_NAMES["fast_hot_low"]
OUTPUT = (CASES / "crossings_tx_bias_slow_cold.out").read_text()
DECK = (CASES / "crossings_tx_bias_slow_cold.sp").read_text()
TABLE = crossings.corners()
PASSIVES_LOW_SS = CROSSING_NAMES["passives_low_ss"]

# own run of rx_dac at the locked ss corner, with signoff's run of the same
DAC_BENCH = (CASES / "crossings_rx_dac_bench.sp").read_text()
DAC_DECK = (CASES / "crossings_rx_dac_ss_own.sp").read_text()
DAC_CELLS = (CASES / "crossings_rx_dac_ss_own_cells.spice").read_text()
DAC_LOG = (CASES / "crossings_rx_dac_ss_own.log").read_text()
DAC_SIGNOFF = (CASES / "crossings_rx_dac_ss_signoff.out").read_text()
REFUSED = "SIGNOFF ERROR: the deck of bench rx_dac never uses {cscale}, which this row or its corners set"


def read(stdout=OUTPUT, exit=0, deck=DECK, crossing=SLOW_COLD, bench="tx_bias", source=DECK):
    return crossings.read_run(bench, crossing, stdout, {"exit": exit, "cpu_s": 49.5}, deck, TABLE, source)


def read_own(log=DAC_LOG, exit=0, deck=DAC_DECK, cells=DAC_CELLS, source=DAC_BENCH, crossing=LOCKED_SS):
    return crossings.read_own("rx_dac", crossing, log, {"exit": exit, "cpu_s": 9.7}, deck, cells, TABLE, source,
                              DAC_CELLS, REFUSED)


def run_with(figures, crossing=SLOW_COLD, bench="tx_bias"):
    return Run(bench, crossing, exit=0, figures={name: list(values) for name, values in figures.items()})


# PARSING A CAPTURED RUN
def test_captured_run_reads_its_figures():
    run = read()
    assert run.fault == ""
    assert run.figures["voh_mv"] == [161.02]
    assert run.figures["settle_ns"] == [0.6]
    assert run.figures["vgu_mv"] == [515.29]
    assert run.own == ""
    assert not run.truncated
    assert run.rows[0].startswith("row voh_every_corner, met")


def test_captured_deck_carries_the_crossing():
    settings = crossings.deck_settings(DECK)
    assert settings == {"process": "ss", "temp": -40.0, "vdd": 0.665, "rscale": 1.2, "cscale": 1.1, "cwire": 1.5e-16}
    assert crossings.expected(SLOW_COLD, TABLE) == settings


def test_deck_at_another_temperature_fails():
    run = read(deck=DECK.replace(".temp -40.0", ".temp 125"))
    assert "temp" in run.fault


def test_deck_whose_last_param_differs_fails():
    run = read(deck=DECK.replace(".end", ".param rscale=0.8\n.end"))
    assert "rscale" in run.fault


def test_missing_deck_fails():
    assert "deck" in read(deck=None).fault


def test_run_older_than_its_bench_fails():
    run = read(source=DECK.replace("cpad_clock pad_clock 0 {150f*cscale}", "cpad_clock pad_clock 0 {160f*cscale}"))
    assert "older than its bench" in run.fault and "160f" in run.fault


def test_label_without_the_crossing_fails():
    # the captured run is slow_cold, so it names temp but not the passives
    run = read(crossing=CROSSING_NAMES["passives_low_ss"])
    assert "rscale" in run.fault


def test_spice_numbers():
    assert crossings.spice_number("0.15f") == pytest.approx(1.5e-16)
    assert crossings.spice_number("2meg") == pytest.approx(2e6)
    assert crossings.spice_number("20p") == pytest.approx(2e-11)
    with pytest.raises(crossings.CrossingError):
        crossings.spice_number("{vdd}")


def test_crossing_options():
    assert FAST_HOT_LOW.options() == ["--corner", "ff", "--at", "temp=125", "--at", "vdd=0.665"]
    assert CROSSING_NAMES["passives_high_ff"].options() == ["--corner", "ff", "--at", "rscale=1.2", "--at",
                                                            "cscale=1.1"]


# MISSING AND GARBLED FIGURES
def test_missing_figure_fails():
    run = read(stdout=OUTPUT.replace("voh_mv=161.02, ", ""))
    assert run.fault == ""
    verdict = crossings.judge(Budget("tx_bias", "voh_mv", 153, 187), run)
    assert verdict.ok is False
    assert "not printed" in verdict.message


def test_garbled_figure_fails():
    run = read(stdout=OUTPUT.replace("voh_mv=161.02", "voh_mv=16x.02"))
    assert "voh_mv=16x.02" in run.fault
    assert crossings.judge(Budget("tx_bias", "voh_mv", 153, 187), run).ok is False


def test_figure_without_a_number_fails():
    run = read(stdout=OUTPUT.replace("voh_mv=161.02", "voh_mv=none"))
    assert run.fault == ""
    verdict = crossings.judge(Budget("tx_bias", "voh_mv", 153, 187), run)
    assert verdict.ok is False


def test_run_that_printed_no_figure_fails():
    stdout = "tx_bias ss temp=-40.0: no line 'name = number' was printed\n"
    assert "no line" in read(stdout=stdout).fault


def test_cut_summary_names_the_cut():
    figures, truncated = crossings.summary_figures("a=1, b=2 and 4 more")
    assert figures == {"a": [1.0], "b": [2.0]} and truncated
    run = read(stdout=OUTPUT.replace("power_uw=126.64", "power_uw=126.64 and 3 more").replace("voh_mv=161.02, ", ""))
    assert "cut short" in crossings.judge(Budget("tx_bias", "voh_mv", 153, 187), run).message


# ERRORED RUNS
def test_errored_run_is_a_failure():
    stdout = ("tx_bias ss temp=-40.0: ngspice: Error: no such vector vgu; "
              "see build/signoff/caylo.sim.tx_bias/spec/tx_bias/ss_temp_-40.0/run.log\n"
              "row voh_every_corner, not measured: ngspice: Error: no such vector vgu\n")
    run = read(stdout=stdout, exit=1)
    assert "no such vector vgu" in run.fault
    verdict = crossings.judge(Budget("tx_bias", "voh_mv", 153, 187), run)
    assert verdict.ok is False and verdict.text == "error"


def test_signoff_error_is_a_failure():
    run = read(stdout="SIGNOFF ERROR: there is no corner ss\n", exit=2)
    assert run.fault.startswith("SIGNOFF ERROR")


def test_exit_one_without_a_missed_row_fails():
    assert "exited with 1" in read(exit=1).fault


def test_crash_exit_fails():
    assert "exited with -9" in read(exit=-9).fault


def test_start_error_is_a_failure():
    run = crossings.read_run("tx_bias", SLOW_COLD, "", {"error": "signoff sim did not start: no such file"}, DECK,
                             TABLE, DECK)
    assert "did not start" in run.fault


def test_run_never_made_is_recorded(tmp_path):
    run = crossings.load_run("tx_bias", SLOW_COLD, tmp_path, TABLE)
    assert run.fault.startswith("not run")


def test_garbled_record_is_a_failure(tmp_path):
    folder = crossings.run_folder(tmp_path, "tx_bias", SLOW_COLD)
    folder.mkdir(parents=True)
    (folder / "stdout.txt").write_text(OUTPUT)
    (folder / "run.json").write_text("{")
    assert crossings.load_run("tx_bias", SLOW_COLD, tmp_path, TABLE).fault.startswith("unreadable record")


def test_record_from_runs_names_its_generator(tmp_path):
    folder = crossings.run_folder(tmp_path / "runs", "tx_bias", SLOW_COLD)
    folder.mkdir(parents=True)
    (folder / "stdout.txt").write_text(OUTPUT)
    (folder / "run.json").write_text(json.dumps({"exit": 0, "cpu_s": 49.5, "started": "2026-01-01T00:00:00"}))
    (folder / "run.sp").write_text(DECK)
    record = tmp_path / "crossings.md"
    assert crossings.main(["--from-runs", "--runs", str(tmp_path / "runs"), "--record", str(record)]) == 1
    text = record.read_text()
    assert "`python -m caylo.crossings`" in text.splitlines()[0]
    assert "| voh_mv | 153 to 187 | 161 | **error FAIL** |" in text
    assert "| Run by | | signoff sim | signoff sim |" in text


def test_errored_run_is_listed_in_the_record(tmp_path):
    folder = crossings.run_folder(tmp_path, "tx_bias", SLOW_COLD)
    folder.mkdir(parents=True)
    (folder / "stdout.txt").write_text("tx_bias ss temp=-40.0: ngspice: Error: timestep too small\n")
    (folder / "run.json").write_text(json.dumps({"exit": 1, "cpu_s": 3.0, "started": "2026-01-01T00:00:00"}))
    (folder / "run.sp").write_text(DECK)
    text, failures = crossings.record_text(*crossings.collect(tmp_path, TABLE), TABLE)
    assert any("tx_bias at slow_cold" in line and "timestep too small" in line for line in failures)
    assert any("not run" in line for line in failures)
    assert "timestep too small" in text


# OWN RUNS
def test_own_deck_carries_the_crossing():
    settings = crossings.expected(PASSIVES_LOW_SS, TABLE)
    deck = crossings.own_deck("rx_dac", DAC_BENCH, settings, pdk="/kit")
    assert crossings.deck_settings(deck) == settings
    assert settings == {"process": "ss", "temp": 125.0, "vdd": 0.665, "rscale": 0.8, "cscale": 0.9, "cwire": 1.5e-16}
    lines = deck.splitlines()
    assert lines[1] == ".include /kit/asap7/models/ngspice/7nm_SS.pm"
    # the deck's own defaults come first, and the crossing's values after them
    default = lines.index(".param vdd=0.7 rscale=1 cscale=1 cwire=0.15f")
    assert lines.index(".param rscale=0.8", default) > default
    assert lines.index(".param cscale=0.9", default) > default
    assert lines[-1] == ".end" and deck.count("\n.end\n") == 1
    assert crossings.missing_lines(deck, DAC_BENCH) == []


@pytest.mark.parametrize("name, value", [("rscale", "0.8x"), ("cscale", None), ("vdd", float("nan")), ("temp", "hot")])
def test_own_deck_refuses_a_garbled_or_missing_value(name, value):
    settings = crossings.expected(PASSIVES_LOW_SS, TABLE)
    if value is None:
        del settings[name]
    else:
        settings[name] = value
    with pytest.raises(CrossingError, match=name):
        crossings.own_deck("rx_dac", DAC_BENCH, settings)


def test_own_deck_refuses_a_process_the_kit_lacks():
    settings = crossings.expected(PASSIVES_LOW_SS, TABLE) | {"process": "nokit"}
    with pytest.raises(CrossingError, match="nokit"):
        crossings.own_deck("rx_dac", DAC_BENCH, settings)


def test_log_figures_of_a_captured_run():
    figures = crossings.log_figures(DAC_LOG)
    assert figures["inl_lsb"] == [pytest.approx(0.048099368143)]
    assert figures["settle_ns"] == [pytest.approx(1.23736)]
    assert figures["full_scale_mv"] == [pytest.approx(179.14479767)]
    assert figures["ripple"] == [pytest.approx(1.866717e-3)]           # a meas line with from= and to=
    assert "resolved" not in figures and "vdd" not in figures


@pytest.mark.parametrize("log", ["a = 1\nb = 2\na = 3.5\n", "a = 3.5\nb = 2\na = 1\n"])
def test_log_figure_printed_twice_gives_its_span(log):
    assert crossings.log_figures(log) == {"a": [1.0, 3.5], "b": [2.0]}


@pytest.mark.parametrize("line", ["inl_lsb = 4.8x-02", "inl_lsb = nan", "ripple = 1e-3 from= later"])
def test_garbled_log_figure_fails(line):
    with pytest.raises(CrossingError, match="garbled"):
        crossings.log_figures(DAC_LOG + line + "\n")


def test_log_without_figures_fails():
    with pytest.raises(CrossingError, match="no line"):
        crossings.log_figures("Circuit: * own run\nDoing analysis at TEMP = 125.000000 and TNOM = 27.000000\n")


def test_captured_own_run_reads_clean():
    run = read_own()
    assert run.fault == ""
    assert run.own == REFUSED
    assert run.figures["inl_lsb"] == [pytest.approx(0.048099368143)]


def test_own_run_matches_signoff_at_ss():
    figures, truncated = crossings.summary_figures(DAC_SIGNOFF.splitlines()[0].split(": ", 1)[1])
    reference = Run("rx_dac", LOCKED_SS, exit=0, figures=figures, truncated=truncated)
    check = crossings.compare("rx_dac", reference, read_own())
    assert check.ok and check.compared == 15
    assert check.worst < 1e-4


@pytest.mark.parametrize("factor, ok", [(1.009, True), (1.011, False), (0.989, False)])
def test_own_run_off_signoff_fails(factor, ok):
    own = read_own()
    own.figures["settle_ns"] = [own.figures["settle_ns"][0] * factor]
    figures, _ = crossings.summary_figures(DAC_SIGNOFF.splitlines()[0].split(": ", 1)[1])
    check = crossings.compare("rx_dac", Run("rx_dac", LOCKED_SS, exit=0, figures=figures), own)
    assert check.ok is ok and check.figure == "settle_ns"


def test_own_run_missing_a_figure_fails_the_check():
    own = read_own(log=DAC_LOG.replace("inl_lsb = ", "inl_lsb_x = "))
    figures, _ = crossings.summary_figures(DAC_SIGNOFF.splitlines()[0].split(": ", 1)[1])
    check = crossings.compare("rx_dac", Run("rx_dac", LOCKED_SS, exit=0, figures=figures), own)
    assert not check.ok and "inl_lsb" in check.fault


@pytest.mark.parametrize("log, words", [
    (DAC_LOG.replace("resolved vdd 0.665", "resolved vdd 0.7"), "vdd resolved to 0.7"),
    (DAC_LOG.replace("cscale 1.1 cwire", "cscale 1 cwire"), "cscale resolved to 1.0"),
    (DAC_LOG.replace("resolved vdd", "unresolved vdd"), "0 lines of resolved"),
    (DAC_LOG.replace("TEMP = 125.000000", "TEMP = 25.000000", 1), "analysed at [25.0, 125.0]"),
    (DAC_LOG + "Error: measure  settled_mid  :  out of interval\n", "out of interval"),
    (DAC_LOG + "doAnalyses: TRAN:  Timestep too small; time = 1e-9\n", "Timestep too small"),
    (None, "missing"),
])
def test_own_run_fault(log, words):
    assert words in read_own(log=log).fault


def test_own_run_exit_fails():
    assert "exited with 1" in read_own(exit=1).fault


def test_own_run_at_another_crossing_fails():
    # the captured run is at ss, with the locked rscale and cscale
    assert "rscale" in read_own(crossing=PASSIVES_LOW_SS).fault


def test_own_run_with_changed_cells_fails():
    assert "cells have changed" in read_own(cells=DAC_CELLS.replace("'30k*rscale'", "'31k*rscale'")).fault


def test_own_run_older_than_its_bench_fails():
    assert "older than its bench" in read_own(source=DAC_BENCH.replace("cslicer out 0 2f", "cslicer out 0 3f")).fault


def test_own_start_error_is_a_failure():
    run = crossings.read_own("rx_dac", LOCKED_SS, None, {"error": "ngspice did not start: no such file"}, None, None,
                             TABLE, DAC_BENCH, DAC_CELLS)
    assert "did not start" in run.fault


def test_parameters_that_neither_deck_nor_cells_read():
    cells = ".subckt inv a y vdd vss\nN1 y a vss vss nmos_rvt nfin=2 l=20n\nc1 y vss {cwire}\n.ends\n"
    deck = "bench\n.param vdd=0.7 rscale=1 cscale=1 cwire=0.15f\nx1 a y vdd 0 inv\ncl y 0 {2f*cscale}\n.end\n"
    assert crossings.uses(deck, cells) == {"cscale"}
    assert crossings.uses(deck.replace("{2f*cscale}", "2f"), cells) == set()
    assert crossings.uses(deck, cells.replace("{cwire}", "{1f*rscale}")) == {"rscale", "cscale"}


def test_cells_of_a_deck_follow_the_hierarchy():
    cells = {"top": [".subckt top a", "x1 a mid", ".ends"], "mid": [".subckt mid a", "r1 a 0 1", ".ends"],
             "other": [".subckt other a", ".ends"]}
    text = crossings.cells_text("bench", "title\nxdut in top\n.end\n", cells)
    assert ".subckt top a" in text and ".subckt mid a" in text and "other" not in text
    with pytest.raises(CrossingError):
        crossings.cells_text("bench", "title\nr1 a 0 1\n.end\n", cells)


@pytest.mark.parametrize("stdout, own", [
    (REFUSED + "\n", True),
    (REFUSED.replace("{cscale}", "{rscale}") + "\n", True),
    (REFUSED.replace("{cscale}", "{vdd}") + "\n", False),
    (REFUSED.replace("rx_dac", "rx_slicer") + "\n", False),
    ("SIGNOFF ERROR: there is no corner ss\n", False),
    (REFUSED + "\nSIGNOFF ERROR: there is no corner ss\n", False),
    ("", False),
])
def test_only_the_passives_refusal_makes_an_own_run(stdout, own):
    assert bool(crossings.refusal("rx_dac", stdout)) is own


def write_refused(runs, stdout, own=True):
    folder = crossings.run_folder(runs, "rx_dac", LOCKED_SS)
    (folder / "own").mkdir(parents=True)
    (folder / "stdout.txt").write_text(stdout)
    (folder / "run.json").write_text(json.dumps({"exit": 2, "cpu_s": 1.0, "started": "2026-01-01T00:00:00"}))
    if own:
        (folder / "own" / "run.json").write_text(json.dumps({"exit": 0, "cpu_s": 9.7}))
        (folder / "own" / "run.log").write_text(DAC_LOG)
        (folder / "own" / "run.sp").write_text(DAC_DECK)
        (folder / "own" / "cells.spice").write_text(DAC_CELLS)


def test_refused_run_is_read_from_its_own_run(tmp_path):
    write_refused(tmp_path, REFUSED + "\n")
    cells = crossings.subcircuits(DAC_CELLS)
    run = crossings.load_run("rx_dac", LOCKED_SS, tmp_path, TABLE, cells=cells, source=DAC_BENCH)
    assert run.fault == "" and run.own == REFUSED
    assert run.cpu_s == pytest.approx(10.7)


def test_refused_run_without_own_run_fails(tmp_path):
    write_refused(tmp_path, REFUSED + "\n", own=False)
    run = crossings.load_run("rx_dac", LOCKED_SS, tmp_path, TABLE, cells={}, source=DAC_BENCH)
    assert "there is no own run" in run.fault


def test_refused_run_with_another_message_stays_a_failure(tmp_path):
    write_refused(tmp_path, "SIGNOFF ERROR: the deck of bench rx_dac never uses {vdd}, which this row or its "
                            "corners set\n")
    run = crossings.load_run("rx_dac", LOCKED_SS, tmp_path, TABLE, cells=crossings.subcircuits(DAC_CELLS),
                             source=DAC_BENCH)
    assert run.fault.startswith("SIGNOFF ERROR") and run.own == ""


@pytest.mark.parametrize("message, own", [(REFUSED, True), ("SIGNOFF ERROR: there is no corner ss", False)])
def test_run_one_makes_an_own_run_only_on_the_refusal(monkeypatch, tmp_path, message, own):
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "signoff").write_text(f"#!/bin/sh\necho '{message}'\nexit 2\n")
    (tools / "signoff").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    made = []
    monkeypatch.setattr(crossings, "own_run", lambda bench, crossing, folder: made.append((bench, crossing.name)))
    crossings.run_one("rx_dac", PASSIVES_LOW_SS, tmp_path / "runs")
    assert made == ([("rx_dac", "passives_low_ss")] if own else [])
    assert json.loads((tmp_path / "runs" / "passives_low_ss" / "rx_dac" / "run.json").read_text())["exit"] == 2


def test_record_marks_own_runs_and_unread_passives():
    runs = {crossing.name: Run("rx_deserializer", crossing, exit=0, figures={"errors": [0.0]}) for crossing in
            crossings.CROSSINGS}
    for name in ("passives_low_ss", "passives_high_ff"):
        runs[name].own, runs[name].unused = REFUSED, ("rscale", "cscale")
    lines, _ = crossings.block_section("rx_deserializer", "rx_deserializer", runs)
    text = "\n".join(lines)
    assert "| Run by | | signoff sim | signoff sim | own run | own run | |" in text
    assert crossings.OWN_NOTE in text and "are the locked corners ss and ff" in text
    runs["passives_low_ss"].unused = runs["passives_high_ff"].unused = ("rscale",)
    lines, _ = crossings.block_section("rx_deserializer", "rx_deserializer", runs)
    assert "vary cscale alone" in "\n".join(lines)


def test_known_miss_stays_a_failure_with_its_cause():
    runs = {crossing.name: Run("delay", crossing, exit=0, figures={"step_max_ps": [3.01], "step_min_ps": [2.36],
                                                                    "range_ps": [180.0], "phase_cut_ps": [2.5]})
            for crossing in crossings.CROSSINGS}
    runs["passives_low_ss"].figures["phase_cut_ps"] = [3.14]
    _, failures = crossings.block_section("clk_delay", "delay", runs)
    assert len(failures) == 1
    assert failures[0].startswith("clk_delay at passives_low_ss: phase_cut_ps = 3.14") and "3 ps time step" in failures[0]


# BUDGETS
@pytest.mark.parametrize("value, ok", [(152.9, False), (153.1, True), (186.9, True), (187.1, False)])
def test_budget_both_sides(value, ok):
    verdict = crossings.judge(Budget("tx_bias", "voh_mv", 153, 187), run_with({"voh_mv": [value]}))
    assert verdict.ok is ok


@pytest.mark.parametrize("values", [[1.0, 12.0], [12.0, 1.0]])
def test_worst_of_a_spread_in_either_order(values):
    run = run_with({"sag_mv": values}, bench="tx_driver")
    assert crossings.judge(Budget("tx_driver", "sag_mv", high=10), run).ok is False
    assert crossings.judge(Budget("tx_driver", "sag_mv", low=5), run).ok is False
    assert crossings.judge(Budget("tx_driver", "sag_mv", low=0.5, high=12.5), run).ok is True


def test_slow_budget_is_judged_at_ss_crossings_only():
    budget = Budget("tx_driver", "sag_mv", high=10, side="slow")
    assert crossings.judge(budget, run_with({"sag_mv": [10.5]}, SLOW_COLD, "tx_driver")).ok is False
    verdict = crossings.judge(budget, run_with({"sag_mv": [10.5]}, FAST_HOT_LOW, "tx_driver"))
    assert verdict.ok is None and verdict.text == "10.5"


def test_fast_budget_is_judged_at_ff_crossings_only():
    budget = Budget("delay", "range_ps", low=102.5, side="fast")
    assert crossings.judge(budget, run_with({"range_ps": [100.0]}, FAST_HOT_LOW, "delay")).ok is False
    assert crossings.judge(budget, run_with({"range_ps": [100.0]}, SLOW_COLD, "delay")).ok is None


@pytest.mark.parametrize("cut, ok", [(3.0, True), (3.5, False)])
def test_limit_from_another_figure(cut, ok):
    budget = Budget("delay", "phase_cut_ps", high="step_max_ps")
    run = run_with({"phase_cut_ps": [cut], "step_max_ps": [3.24]}, bench="delay")
    assert crossings.judge(budget, run).ok is ok


def test_limit_from_a_missing_figure_fails():
    budget = Budget("delay", "phase_cut_ps", high="step_max_ps")
    assert crossings.judge(budget, run_with({"phase_cut_ps": [1.0]}, bench="delay")).ok is False


def test_budgets_follow_the_signoff_rows():
    rows = []
    for path in ("signoff/caylo.toml", "signoff/caylo.limits.toml"):
        rows += tomllib.loads((ROOT / path).read_text()).get("spec", [])
    benches = set(crossings.BLOCKS.values())
    rows = [row for row in rows if row["figure"].split(".")[0] in benches]
    assert len(rows) == 7
    for row in rows:
        bench, figure = row["figure"].split(".", 1)
        side = {(): "every", ("ss",): "slow", ("ff",): "fast"}[tuple(row.get("corners", ()))]
        matches = [budget for budget in crossings.BUDGETS if re.match(rf"row {row['name']}\b", budget.reason)]
        assert len(matches) == 1, row["name"]
        budget = matches[0]
        assert (budget.bench, budget.figure, budget.low, budget.high, budget.side) == \
            (bench, figure, row.get("min"), row.get("max"), side)
        assert not row.get("at")


# SCHEDULING
def test_runs_keep_to_the_workers_longest_first(monkeypatch, tmp_path):
    lock = threading.Lock()
    running, seen, done = [], [], []

    def fake(bench, crossing, runs):
        with lock:
            running.append(bench)
            seen.append(len(running))
            done.append((bench, crossing.name))
        time.sleep(0.01)
        with lock:
            running.remove(bench)

    monkeypatch.setattr(crossings, "run_one", fake)
    jobs = [("rx_slicer", SLOW_COLD)]
    jobs += [(bench, crossing) for bench in ("tx_bias", "delay", "rx_deserializer") for crossing in crossings.CROSSINGS]
    crossings.run_all(jobs, tmp_path, workers=3)
    assert sorted(done) == sorted((bench, crossing.name) for bench, crossing in jobs)
    assert max(seen) <= 3
    assert [bench for bench, _ in done[:3]] == ["rx_deserializer"] * 3


def test_signoff_runs_in_its_own_folder(monkeypatch, tmp_path):
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "signoff").write_text('#!/bin/sh\necho "$@" > "$(dirname "$0")/arguments"\nexit 0\n')
    (tools / "signoff").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    crossings.run_one("tx_bias", SLOW_COLD, tmp_path / "runs")
    arguments = (tools / "arguments").read_text().split()
    folder = crossings.run_folder(tmp_path / "runs", "tx_bias", SLOW_COLD)
    assert arguments[arguments.index("--out") + 1] == str(folder / "signoff")
    assert arguments[:4] == ["sim", "signoff/caylo.toml", "tx_bias", "--corner"]


@pytest.mark.parametrize("saved, ok", [
    ("* The cells\n.subckt tx_bias a b c d\nr1 a b 1k\n.ends tx_bias\n.subckt tx_driver a\nc1 a 0 1f\n.ends tx_driver\n",
     True),
    ("* The cells\n.subckt tx_bias a b c d\nr1 a b 2k\n.ends tx_bias\n.subckt tx_driver a\nc1 a 0 1f\n.ends tx_driver\n",
     False),
])
def test_signoff_run_with_changed_cells_fails(tmp_path, saved, ok):
    folder = crossings.run_folder(tmp_path, "tx_bias", SLOW_COLD)
    folder.mkdir(parents=True)
    (folder / "stdout.txt").write_text(OUTPUT)
    (folder / "run.json").write_text(json.dumps({"exit": 0, "cpu_s": 49.5}))
    (folder / "run.sp").write_text(DECK)
    (folder / "cells.spice").write_text(saved)
    cells = {"tx_bias": [".subckt tx_bias a b c d", "*.ipin a", "r1 a b 1k", ".ends"],
             "tx_driver": [".subckt tx_driver a", "c1 a 0 1f", ".ends"]}
    run = crossings.load_run("tx_bias", SLOW_COLD, tmp_path, TABLE, cells=cells, source=DECK)
    assert (run.fault == "") is ok
    assert ok or "cells have changed" in run.fault


def test_no_argument_runs_every_bench_at_every_crossing_and_the_checks(monkeypatch, tmp_path):
    taken = []
    monkeypatch.setattr(crossings, "run_all", lambda jobs, runs, workers: taken.extend(jobs))
    crossings.main(["--runs", str(tmp_path / "runs"), "--record", str(tmp_path / "crossings.md")])
    every = {(bench, crossing.name) for bench in crossings.BLOCKS.values() for crossing in crossings.CROSSINGS}
    every |= {(bench, "locked_ss") for bench in crossings.CHECKED}
    assert sorted((bench, crossing.name) for bench, crossing in taken) == sorted(every)
    assert (tmp_path / "crossings.md").exists()
