import argparse
import json
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .bench import cpu_seconds, figure, note

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
PLATFORM = "asap7"
MOST_THREADS = 4
LANES = 16
LANES_PER_ROW = 8
LANE_GAP = 3.0               # um around each lane, for the wires between lanes and to the die edge
MIDDLE_CHANNEL = 24.0        # um between the rows, for the register block
DIE_MARGIN = 5.0             # um from die to core, for the pins
TRACK_GRID = 0.576           # um, as flow/macros.tcl places the lanes
CORNERS = {"slow": "WC_NLDM_LIB_FILES", "fast": "BC_NLDM_LIB_FILES"}
# A block whose setup slack after the clock tree lies further below zero than this is not routed: the
# stock flow repairs no setup after the tree here, and routing took the lane's slack from -17 ps
# estimated to +6 ps extracted, a small fraction of this.
PLACED_STOP_NS = -0.1
FIGURE_LINE = re.compile(r"^(\w+) = (-?[\d.]+)$")
SLACK_LINE = re.compile(r"^worst slack (max|min) (\S+)$")
PIN_SLACK_LINE = re.compile(r"^pin slack (\w+) (setup|hold) (\S+)$")
# the analog lane's pins: paths from the deserializer's rx_data and to the serializer's tx_data
PINS = ("rx_data", "tx_data")
PIN_CHECKS = [(pin, check) for pin in PINS for check in ("setup", "hold")]
DRC_ENTRY = re.compile(r"^\s*violation type:", re.MULTILINE)
SETUP_WARNING = re.compile(r"^Warning: There (?:is|are) (\d+) (.+?)\.?$", re.MULTILINE)


class FlowError(Exception):
    pass


class NotRouted(FlowError):
    """A block left unrouted because its placed setup slack cannot close."""
    def __init__(self, message, slack_ns):
        super().__init__(message)
        self.slack_ns = slack_ns


def flow_threads(cores=None):
    """Threads for the flow: four at most and never more than half the machine's cores, since the
    sign-off run does not count them against its pool."""
    cores = os.cpu_count() if cores is None else cores
    return max(1, min(MOST_THREADS, (cores or 1) // 2))


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name the OpenROAD flow's folder")
    return Path(home)


@dataclass
class Design:
    """One run of the stock flow: the lane macro or the slice around it."""
    name: str
    tree: Path                # checkout whose rtl/ and flow/ the run reads
    work: Path
    variables: dict = field(default_factory=dict)

    @property
    def folder(self):
        return self.tree / "flow" / ("lane" if self.name == "lane" else "")

    @property
    def config(self):
        return self.folder / "config.mk"

    @property
    def sdc(self):
        return self.folder / "constraint.sdc"

    @property
    def results(self):
        return self.work / "results" / PLATFORM / self.nickname / "base"

    @property
    def reports(self):
        return self.work / "reports" / PLATFORM / self.nickname / "base"

    @property
    def tools(self):
        """What a constraint file reads from the environment, for a script run outside the flow."""
        return {"CAYLO_FLOW": str(self.tree / "flow")}

    @property
    def nickname(self):
        return "caylo_lane" if self.name == "lane" else "caylo"

    def make(self, home, threads, *targets):
        settings = {"DESIGN_CONFIG": self.config, "WORK_HOME": self.work, "CAYLO_RTL": self.tree / "rtl",
                    "CAYLO_FLOW": self.tree / "flow", "CAYLO_SDC": self.sdc, "NUM_CORES": threads,
                    **self.variables}
        return ["make", "-C", str(home), *(f"{key}={value}" for key, value in settings.items()), *targets]


def run(command, log, env=None):
    with open(log, "w") as out:
        done = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env)
    if done.returncode:
        tail = Path(log).read_text().splitlines()[-15:]
        raise FlowError(f"{shlex.join(str(c) for c in command[:3])} ... failed ({done.returncode}); "
                        f"end of {log}:\n" + "\n".join(tail))


def platform_libraries(home, design):
    """The Liberty files of each corner, as the flow's platform lists them."""
    libraries = {}
    for corner, variable in CORNERS.items():
        done = subprocess.run(design.make(home, 1, f"print-{variable}") + ["-s"], capture_output=True, text=True)
        found = re.search(rf"^{variable}: (.+)$", done.stdout, re.MULTILINE)
        if done.returncode or not found:
            raise FlowError(f"the flow does not list {variable}: {done.stderr.strip()[-300:]}")
        libraries[corner] = found.group(1).split()
    return libraries


def macro_size(lef):
    """Width and height in um of the macro in a LEF abstract."""
    if not lef.is_file():
        raise FlowError(f"the lane has no abstract ({lef})")
    found = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", lef.read_text(), re.MULTILINE)
    if not found:
        raise FlowError(f"{lef}: no SIZE")
    return float(found.group(1)), float(found.group(2))


def slice_die(width, height):
    """Die and core of the slice: two rows of eight lanes with a middle channel for the registers."""
    # each lane's origin is rounded up onto the track grid of flow/macros.tcl
    core_width = LANES_PER_ROW * (width + LANE_GAP + TRACK_GRID) + LANE_GAP + TRACK_GRID
    core_height = 2 * (height + LANE_GAP + TRACK_GRID) + MIDDLE_CHANNEL
    core = (DIE_MARGIN, DIE_MARGIN, DIE_MARGIN + core_width, DIE_MARGIN + core_height)
    die = (0, 0, core[2] + DIE_MARGIN, core[3] + DIE_MARGIN)
    return " ".join(f"{value:.2f}" for value in die), " ".join(f"{value:.2f}" for value in core)


# REPORTS
def constraint_gaps(text):
    """What check_setup found missing in the constraints: unclocked registers, unconstrained
    endpoints, loops and the like, one line each."""
    if "constraints checked" not in text:
        raise FlowError("the constraint check did not finish")
    return [f"{count} {what}" for count, what in SETUP_WARNING.findall(text)]


def slack_value(text, line, corner):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    # no constrained path gives an infinite slack, which is no figure
    if not math.isfinite(value):
        raise FlowError(f"{corner}: slack is not a number: {line!r}")
    return value


def parse_report(text, corner):
    """Worst setup and hold slack (ps), the worst of each analog pin check (ps, keyed 'rx_data
    setup' and so on) and the figures that report.tcl prints."""
    slack, values = {}, {}
    for line in text.splitlines():
        line = line.strip()
        if found := SLACK_LINE.match(line):
            slack[found.group(1)] = slack_value(found.group(2), line, corner)
        elif found := PIN_SLACK_LINE.match(line):
            slack[f"{found.group(1)} {found.group(2)}"] = slack_value(found.group(3), line, corner)
        elif found := FIGURE_LINE.match(line):
            values[found.group(1)] = float(found.group(2))
    missing = [kind for kind in ("max", "min", *(f"{pin} {check}" for pin, check in PIN_CHECKS)) if kind not in slack]
    missing += [name for name in ("cells", "cell_area_um2", "core_area_um2") if name not in values]
    if missing:
        raise FlowError(f"{corner}: the report has no {', '.join(missing)}")
    return slack, values


def count_violations(drc_report):
    if not drc_report.is_file():
        raise FlowError(f"the router wrote no violation report ({drc_report})")
    return len(DRC_ENTRY.findall(drc_report.read_text()))


def worst_slacks(reports, setup_key="max", hold_key="min"):
    """Worst setup and hold slack in ns over the corners, with the corner that sets each."""
    setup = min(((slack[setup_key], corner) for corner, (slack, _) in reports.items()), key=lambda item: item[0])
    hold = min(((slack[hold_key], corner) for corner, (slack, _) in reports.items()), key=lambda item: item[0])
    return (setup[0] / 1000, setup[1]), (hold[0] / 1000, hold[1])


def pin_figures(reports):
    """Worst slack in ns of each analog pin check over levels and corners, and the slack of each in
    ps by level and corner."""
    figures, notes = {}, []
    for pin in PINS:
        (setup, setup_at), (hold, hold_at) = worst_slacks(reports, f"{pin} setup", f"{pin} hold")
        figures[f"{pin}_setup_slack_ns"] = setup
        figures[f"{pin}_hold_slack_ns"] = hold
        notes.append(f"{pin}: setup set by the {setup_at} corner, hold by the {hold_at} corner")
    for where, (slack, _) in reports.items():
        for pin, check in PIN_CHECKS:
            figures[f"{where.replace(' ', '_')}_{pin}_{check}_ps"] = slack[f"{pin} {check}"]
    return figures, notes


# FLOW
def check_constraints(design, libraries):
    """Stops before placement when the constraints leave part of the netlist untimed."""
    log = design.work / "constraints.log"
    env = dict(os.environ, **design.tools, RESULTS=str(design.results), SDC=str(design.sdc),
               LIBS=" ".join(libraries))
    run(["openroad", "-exit", "-no_init", "-threads", "1", str(design.tree / "flow" / "constraints.tcl")], log,
        env=env)
    gaps = constraint_gaps(log.read_text())
    if gaps:
        raise FlowError(f"the constraints leave parts of the {design.name} untimed: " + "; ".join(gaps))


def placed_slack(text):
    """Worst setup slack in ns from the report of placed.tcl."""
    slack = []
    for line in text.splitlines():
        if (found := SLACK_LINE.match(line.strip())) and found.group(1) == "max":
            try:
                slack.append(float(found.group(2)))
            except ValueError:
                slack.append(math.nan)
    if len(slack) != 1 or not math.isfinite(slack[0]):
        raise FlowError("the placed block's report gives no worst setup slack")
    return slack[0] / 1000


def placed_setup_slack(design, home, libraries):
    """Worst setup slack in ns of the placed block after its clock tree, at the slow libraries."""
    log = design.work / "placed.log"
    env = dict(os.environ, **design.tools, RESULTS=str(design.results), SDC=str(design.sdc),
               LIBS=" ".join(libraries), RC=str(home / "platforms" / PLATFORM / "setRC.tcl"))
    run(["openroad", "-exit", "-no_init", "-threads", "1", str(design.tree / "flow" / "placed.tcl")], log, env=env)
    return placed_slack(log.read_text())


def harden(design, home, threads, libraries):
    design.work.mkdir(parents=True, exist_ok=True)
    run(design.make(home, threads, "synth"), design.work / "synth.log")
    check_constraints(design, libraries["slow"])
    run(design.make(home, threads, "cts"), design.work / "flow.log")

    # ROUTE ONLY WHAT CAN CLOSE
    placed = placed_setup_slack(design, home, libraries["slow"])
    note(f"{design.name} after the clock tree at slow, wires estimated: worst setup slack {placed * 1000:.1f} ps")
    if placed < PLACED_STOP_NS:
        raise NotRouted(f"the placed {design.name} misses setup by {-placed * 1000:.0f} ps after its clock tree, "
                        f"more than routing was seen to move it ({-PLACED_STOP_NS * 1000:.0f} ps), so it was "
                        "not routed", placed)
    run(design.make(home, threads, "finish"), design.work / "route.log")
    for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
        if not (design.results / name).is_file():
            raise FlowError(f"the {design.name} flow wrote no {name}")


def corner_reports(design, libraries):
    reports = {}
    for corner, corner_libraries in libraries.items():
        log = design.work / f"report_{corner}.log"
        env = dict(os.environ, **design.tools, RESULTS=str(design.results), SDC=str(design.sdc),
                   LIBS=" ".join(corner_libraries))
        run(["openroad", "-exit", "-no_init", "-threads", "1", str(design.tree / "flow" / "report.tcl")], log,
            env=env)
        slack, values = parse_report(log.read_text(), f"{design.name} {corner}")
        note(f"{design.name} at {corner}: worst setup slack {slack['max']:.1f} ps, hold {slack['min']:.1f} ps")
        reports[f"{design.name} {corner}"] = (slack, values)
    return reports


def lane_figures(lane, reports):
    """The rows' figures and the size of the lane macro alone."""
    (setup, setup_at), (hold, hold_at) = worst_slacks(reports)
    size = reports["lane slow"][1]
    figures = {"setup_slack_ns": setup, "hold_slack_ns": hold,
               "route_violations": count_violations(lane.reports / "5_route_drc.rpt"),
               "cells": size["cells"], "cell_area_um2": size["cell_area_um2"], "core_area_um2": size["core_area_um2"],
               "lane_cells": size["cells"], "lane_cell_area_um2": size["cell_area_um2"],
               "lane_core_area_um2": size["core_area_um2"]}
    for where, (slack, _) in reports.items():
        figures[f"{where.replace(' ', '_')}_setup_ps"] = slack["max"]
        figures[f"{where.replace(' ', '_')}_hold_ps"] = slack["min"]
    pins, pin_notes = pin_figures(reports)
    figures.update(pins)
    return figures, "; ".join([f"setup set by the {setup_at} corner, hold by the {hold_at} corner", *pin_notes])


def flow_run(tree, work, threads, lane_only=False):
    """The lane macro and the slice around it through the stock flow; the figures and the notes.
    With lane_only the run stops after the lane, whose slack bounds the slice's from above."""
    home = flow_home()
    notes = []

    # LANE MACRO
    lane = Design("lane", tree, work / "lane")
    libraries = platform_libraries(home, lane)
    harden(lane, home, threads, libraries)
    run(lane.make(home, threads, "generate_abstract"), lane.work / "abstract.log")
    views = {"CAYLO_LANE_LEF": lane.results / "caylo_lane.lef",
             "CAYLO_LANE_SLOW": lane.results / "caylo_lane_slow.lib",
             "CAYLO_LANE_FAST": lane.results / "caylo_lane_fast.lib",
             "CAYLO_LANE_GDS": lane.results / "6_final.gds"}
    for path in views.values():
        if not path.is_file():
            raise FlowError(f"the lane's abstract has no {path.name}")

    if lane_only:
        figures, corners = lane_figures(lane, corner_reports(lane, libraries))
        return figures, [f"the lane alone: {corners}"]

    # SLICE
    die, core = slice_die(*macro_size(views["CAYLO_LANE_LEF"]))
    top = Design("slice", tree, work / "slice", {**views, "DIE_AREA": die, "CORE_AREA": core,
                                                 "CAYLO_LANE_GAP": LANE_GAP})
    top_libraries = {"slow": libraries["slow"] + [str(views["CAYLO_LANE_SLOW"])],
                     "fast": libraries["fast"] + [str(views["CAYLO_LANE_FAST"])]}
    try:
        harden(top, home, threads, top_libraries)
    except NotRouted as stop:
        figures, corners = lane_figures(lane, corner_reports(lane, libraries))
        figures["slice_placed_setup_ps"] = stop.slack_ns * 1000
        figures["setup_slack_ns"] = min(figures["setup_slack_ns"], stop.slack_ns)
        return figures, [f"the lane: {corners}", str(stop)]

    # FIGURES
    reports = corner_reports(lane, libraries)
    reports.update(corner_reports(top, top_libraries))
    (setup, setup_at), (hold, hold_at) = worst_slacks(reports)
    lane_violations = count_violations(lane.reports / "5_route_drc.rpt")
    top_violations = count_violations(top.reports / "5_route_drc.rpt")
    lane_size, top_size = reports["lane slow"][1], reports["slice slow"][1]
    figures = {"setup_slack_ns": setup, "hold_slack_ns": hold, "route_violations": lane_violations + top_violations,
               "cells": LANES * lane_size["cells"] + top_size["cells"],
               "cell_area_um2": LANES * lane_size["cell_area_um2"] + top_size["cell_area_um2"],
               "core_area_um2": top_size["core_area_um2"],
               "lane_core_area_um2": lane_size["core_area_um2"], "lane_cells": lane_size["cells"],
               "slice_level_cells": top_size["cells"],
               "lane_violations": lane_violations, "slice_violations": top_violations}
    for where, (slack, _) in reports.items():
        figures[f"{where.replace(' ', '_')}_setup_ps"] = slack["max"]
        figures[f"{where.replace(' ', '_')}_hold_ps"] = slack["min"]
    pins, pin_notes = pin_figures(reports)
    figures.update(pins)
    notes += [f"setup set by the {setup_at} corner, hold by the {hold_at} corner", *pin_notes]
    return figures, notes


def patched_tree(patch, folder):
    """A copy of the checkout, tracked and new files, with a planted fault applied."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    listed = subprocess.run(["git", "ls-files", "-z", "--cached", "--others", "--exclude-standard"], cwd=ROOT,
                            capture_output=True, check=True).stdout
    for name in filter(None, listed.decode().split("\0")):
        target = folder / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, target)
    done = subprocess.run(["patch", "-p1", "-i", str(Path(patch).resolve())], cwd=folder, capture_output=True,
                          text=True)
    if done.returncode:
        raise FlowError(f"{patch} does not apply: {done.stdout.strip()} {done.stderr.strip()}")
    return folder


def plot(work, png):
    """The routed layout of a finished run as a small PNG, drawn by KLayout: the slice, or the lane
    macro when the run stopped there."""
    work = Path(work)
    found = [gds for gds in (work / "slice" / "results" / PLATFORM / "caylo" / "base" / "6_final.gds",
                             work / "lane" / "results" / PLATFORM / "caylo_lane" / "base" / "6_final.gds")
             if gds.is_file()]
    if not found:
        raise FlowError(f"no routed layout in {work}")
    python = os.environ.get("PYTHON_EXE")
    if not python:
        raise FlowError("PYTHON_EXE does not name a Python with klayout")
    layers = flow_home() / "platforms" / PLATFORM / "KLayout" / "asap7.lyp"
    run([python, str(FLOW / "layout_png.py"), str(found[0]), str(layers), str(png)], work / "plot.log")


# RECORD
RECORD = ROOT / "doc" / "flow.md"
RUNS = ROOT / "build" / "flow"
FAULT = "tests/faults/flow_crossing_bound_ns.patch"
ROWS = {"flow_setup_slack": "setup_slack_ns", "flow_hold_slack": "hold_slack_ns",
        "flow_violations": "route_violations",
        **{f"flow_{pin}_{check}_slack": f"{pin}_{check}_slack_ns" for pin, check in PIN_CHECKS}}


def checkout_commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    changes = subprocess.run(["git", "--no-optional-locks", "status", "--porcelain", "rtl", "flow"], cwd=ROOT,
                             capture_output=True, text=True)
    if done.returncode or changes.returncode or not done.stdout.strip():
        raise FlowError("git gives no commit for the checkout")
    return done.stdout.strip() + ("" if not changes.stdout.strip() else " with changes to rtl/ or flow/")


def save_run(work, result):
    (work / "run.json").write_text(json.dumps(result, indent=1) + "\n")


def load_run(work):
    path = Path(work) / "run.json"
    try:
        result = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"{path}: {error}") from None
    for key in ("commit", "patch", "threads", "cpu_s", "figures", "notes", "error"):
        if key not in result:
            raise FlowError(f"{path}: no {key}")
    if not result["error"]:
        missing = [name for name in ROWS.values() if name not in result["figures"]]
        if missing:
            raise FlowError(f"{path}: no {', '.join(missing)}")
    return result


def flow_limits():
    """The flow's rows, from the locked limits and the project's own configuration."""
    found = {}
    for name in ("caylo.limits.toml", "caylo.toml"):
        limits = tomllib.loads((ROOT / "signoff" / name).read_text())
        found.update({spec["name"]: spec for spec in limits.get("spec", []) if spec["name"] in ROWS})
    if set(found) != set(ROWS):
        raise FlowError(f"the limits lack the rows {sorted(set(ROWS) - set(found))}")
    return found


def within(spec, value):
    return ("min" not in spec or value >= spec["min"]) and ("max" not in spec or value <= spec["max"])


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    return " and ".join(([f"≥ {spec['min']:g}{unit}"] if "min" in spec else [])
                        + ([f"≤ {spec['max']:g}{unit}"] if "max" in spec else []))


CPU_LINE = re.compile(r"CPU time: user ([\d.]+) sys ([\d.]+)")


def step_cpu_seconds(work, levels=("lane", "slice")):
    """CPU seconds of every step of the flow that ran in a work folder, from the steps' own logs, so
    that a run resumed in the same folder still counts the steps done before."""
    total = 0.0
    for log in (log for level in levels for log in (Path(work) / level).glob("logs/**/*.log")):
        for user, system in CPU_LINE.findall(log.read_text(errors="replace")):
            total += float(user) + float(system)
    return total


def record_text(clean, fault, source="the runs in `build/flow`"):
    limits = flow_limits()
    lines = ["# Slice logic through the stock flow",
             "",
             f"Written by `python -m caylo.flow record` (`make flow`) from {source}. Do not edit by hand.",
             "",
             "The slice logic goes through the kit's stock OpenROAD flow in two levels. One lane (`caylo_lane`) "
             "is synthesised, placed, routed and abstracted once, and the slice (`caylo_slice`) places sixteen "
             "copies of it in two rows of eight around the register block and routes the whole. Each level is "
             "timed alone at the kit's slow and fast libraries, with the 5 % derate of its constraints, after "
             "extraction. A level whose setup slack after its clock tree lies more than "
             f"{-PLACED_STOP_NS * 1000:.0f} ps below zero is not routed.",
             "",
             "The same script is the `flow` bench of the sign-off run (`python -m caylo.flow bench`), which judges "
             f"the rows on its own run in CI. The clean run below took {clean['cpu_s']:.0f} CPU s in the flow's "
             f"steps on {clean['threads']} threads.",
             "",
             "## Runs",
             ""]
    runs = [("clean", clean)] + ([("fault", fault)] if fault else [])
    lines += ["| Run | Commit | Planted fault | Threads | CPU of the steps (s) | Result |", "|---|---|---|---|---|---|"]
    for name, result in runs:
        if result.get("placed_setup_ns") is not None:
            outcome = "stopped after the lane's clock tree"
        elif result["error"]:
            outcome = f"failed: {result['error']}"
        elif "slice_placed_setup_ps" in result["figures"]:
            outcome = "finished, the slice stopped after its clock tree"
        else:
            outcome = "finished"
        if result.get("lane_only"):
            outcome += ", lane macro only"
        lines.append(f"| {name} | {result['commit']} | {result['patch'] or 'none'} | {result['threads']} | "
                     f"{result['cpu_s']:.0f} | {outcome} |")
    if clean["error"]:
        raise FlowError(f"the clean run failed: {clean['error']}")
    figures = clean["figures"]
    stopped = "slice_placed_setup_ps" in figures
    lane_only = clean.get("lane_only", False) or stopped
    if stopped:
        lines += ["", f"The slice level was placed, but its worst setup slack after the clock tree was "
                  f"{figures['slice_placed_setup_ps']:.0f} ps at the slow library with wires estimated, so it "
                  "was not routed. The setup row takes that figure, and the other rows and the tables below are "
                  "the lane macro's, each from its routed layout."]
    elif lane_only:
        lines += ["", "The clean run stopped after the lane macro, so its figures bound the slice's from one side "
                  "only: a row that the lane misses, the slice misses too, and a row that the lane meets is not "
                  "yet shown for the slice. The slice level was not routed in this record."]
    lines += ["", "## Rows", "", "| Row | Figure | Value | Limit | Result |", "|---|---|---|---|---|"]
    for row, name in ROWS.items():
        spec = limits[row]
        value = figures[name]
        if not within(spec, value):
            result = "**not met**"
        else:
            result = "met by the lane; the slice not routed" if lane_only else "met"
        lines.append(f"| `{row}` | `flow.{name}` | {value:.4g} | {limit_text(spec)} | {result} |")
    lines += ["", "## Size", "", "| Figure | Value |", "|---|---|"]
    if lane_only:
        lines += [f"| Standard cells of one lane | {figures['lane_cells']:.0f} |",
                  f"| Cell area of one lane (µm²) | {figures['lane_cell_area_um2']:.0f} |",
                  f"| Core area of one lane (µm²) | {figures['lane_core_area_um2']:.0f} |"]
        levels = ("lane",)
    else:
        lines += [f"| Standard cells in the slice, sixteen lanes included | {figures['cells']:.0f} |",
                  f"| Cell area (µm²) | {figures['cell_area_um2']:.0f} |",
                  f"| Core area of the slice (µm²) | {figures['core_area_um2']:.0f} |",
                  f"| Cells of one lane / of the slice level | {figures['lane_cells']:.0f} / "
                  f"{figures['slice_level_cells']:.0f} |",
                  f"| Core area of one lane (µm²) | {figures['lane_core_area_um2']:.0f} |",
                  f"| Routing violations in the lane / at the slice level | {figures['lane_violations']:.0f} / "
                  f"{figures['slice_violations']:.0f} |"]
        levels = ("lane", "slice")
    lines += ["", "## Slack by level and corner", "",
              "| Level | Corner | Worst setup slack (ps) | Worst hold slack (ps) |", "|---|---|---|---|"]
    for level in levels:
        for corner in CORNERS:
            lines.append(f"| {level} | {corner} | {figures[f'{level}_{corner}_setup_ps']:.1f} | "
                         f"{figures[f'{level}_{corner}_hold_ps']:.1f} |")
    lines += ["", "## Analog lane pins by level and corner", "",
              "Slack in ps of the paths from rx_data and to tx_data, timed with the figures of "
              "`flow/analog_pins.tcl`.", "",
              "| Level | Corner | rx_data setup | rx_data hold | tx_data setup | tx_data hold |", "|---|---|---|---|---|---|"]
    for level in levels:
        for corner in CORNERS:
            lines.append(f"| {level} | {corner} | " + " | ".join(f"{figures[f'{level}_{corner}_{pin}_{check}_ps']:.1f}"
                                                          for pin, check in PIN_CHECKS) + " |")
    lines += ["", *[f"- {note}" for note in clean["notes"]], "", "## Planted fault", ""]
    if not fault:
        lines.append("The planted fault was not run.")
    elif fault.get("placed_setup_ns") is not None:
        spec = limits["flow_setup_slack"]
        caught = not within(spec, fault["placed_setup_ns"])
        lines.append(f"With `{fault['patch']}` applied to a copy, the run stopped after the lane's clock tree with a "
                     f"worst setup slack of {fault['placed_setup_ns']:.4g} ns at the slow library, wires estimated, "
                     f"so the row `flow_setup_slack` {'caught it' if caught else 'did not catch it'}.")
    elif fault["error"]:
        lines.append(f"`{fault['patch']}` was not caught: the flow failed ({fault['error']}).")
    else:
        spec = limits["flow_setup_slack"]
        caught = not within(spec, fault["figures"]["setup_slack_ns"])
        where = "of the lane, where the run stopped," if fault.get("lane_only") else "of the slice"
        lines.append(f"With `{fault['patch']}` applied to a copy, the worst setup slack {where} was "
                     f"{fault['figures']['setup_slack_ns']:.4g} ns, so the row `flow_setup_slack` "
                     f"{'caught it' if caught else 'did not catch it'}.")
    return "\n".join(lines) + "\n"


BENCH_FIGURES = (*ROWS.values(), "cells", "cell_area_um2", "core_area_um2")


def bench(work):
    """The lane macro and the routed slice from this checkout, with the rows' figures printed. A
    level that misses setup by too much after its clock tree is not routed: the setup figure is
    then that of the stop, and the hold and violation figures are left out, so their rows fail."""
    work = work.resolve() / "flow"
    work.mkdir(parents=True, exist_ok=True)
    threads = flow_threads()
    try:
        commit = checkout_commit()
    except FlowError:
        commit = "no git checkout"
    result = {"commit": commit, "patch": None, "threads": threads, "error": "", "lane_only": False,
              "command": "python -m caylo.flow bench"}
    figures, notes = {}, []
    try:
        figures, notes = flow_run(ROOT, work, threads)
    except NotRouted as stop:
        note(str(stop))
        figures = {"setup_slack_ns": stop.slack_ns}
        result.update(error=str(stop), placed_setup_ns=stop.slack_ns)
    finally:
        result.update(cpu_s=cpu_seconds(), figures=figures, notes=notes)
        save_run(work, result)
    stopped = "slice_placed_setup_ps" in figures
    for text in notes:
        note(text)
    for name in BENCH_FIGURES:
        if name in figures and not (stopped and name != "setup_slack_ns"):
            figure(name, figures[name])
    if stopped:
        note("the slice was not routed, so its hold slack and routing violations are not printed")
    figure("threads", threads)
    figure("cpu_s", cpu_seconds())
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m caylo.flow")
    commands = parser.add_subparsers(dest="command", required=True)
    flow = commands.add_parser("run", help="run the flow and keep its figures in the work folder")
    flow.add_argument("--work", default=str(RUNS / "clean"))
    flow.add_argument("--threads", type=int, default=flow_threads())
    flow.add_argument("--patch", help="plant this fault in a copy of the checkout first")
    flow.add_argument("--lane-only", action="store_true", help="stop after the lane macro")
    commands.add_parser("bench", help="the flow bench of the sign-off run, in $SIGNOFF_DIR")
    record = commands.add_parser("record", help="write the record from the runs, running nothing")
    record.add_argument("--runs", default=str(RUNS))
    record.add_argument("--write", default=str(RECORD))
    record.add_argument("--plot", metavar="PNG", help="also draw the clean run's routed slice")
    record.add_argument("--source", default="the runs in `build/flow`", help="where the runs came from, for the text")
    args = parser.parse_args(argv)
    try:
        if args.command == "bench":
            return bench(Path(os.environ.get("SIGNOFF_DIR") or RUNS / "bench"))
        if args.command == "record":
            clean = load_run(Path(args.runs) / "clean")
            clean["cpu_s"] = step_cpu_seconds(Path(args.runs) / "clean",
                                              ("lane",) if clean.get("lane_only") else ("lane", "slice"))
            fault_folder = Path(args.runs) / "fault"
            fault = load_run(fault_folder) if (fault_folder / "run.json").exists() else None
            if fault and not fault["patch"]:
                # the sign-off run applies its fault's patch itself, so its bench sees a changed checkout only
                fault["patch"] = FAULT
            if fault:
                fault["cpu_s"] = step_cpu_seconds(fault_folder, ("lane",) if fault.get("lane_only") else
                                                  ("lane", "slice"))
            text = record_text(clean, fault, args.source)
            Path(args.write).write_text(text)
            if args.plot:
                plot(Path(args.runs) / "clean", Path(args.plot).resolve())
            print(f"written to {args.write}")
            return 0

        work = Path(args.work).resolve()
        work.mkdir(parents=True, exist_ok=True)
        result = {"commit": checkout_commit(), "patch": args.patch, "threads": args.threads, "figures": {},
                  "notes": [], "error": "", "lane_only": args.lane_only,
                  "command": shlex.join(["python", "-m", "caylo.flow", *(argv if argv is not None else sys.argv[1:])])}
        try:
            tree = patched_tree(args.patch, work / "tree") if args.patch else ROOT
            result["figures"], result["notes"] = flow_run(tree, work, args.threads, args.lane_only)
        except FlowError as error:
            result["error"] = str(error).splitlines()[0]
            if isinstance(error, NotRouted):
                result["placed_setup_ns"] = error.slack_ns
            raise
        finally:
            result["cpu_s"] = cpu_seconds()
            save_run(work, result)
        for note_text in result["notes"]:
            note(note_text)
        for name, value in result["figures"].items():
            if name in (*ROWS.values(), "cells", "cell_area_um2", "core_area_um2"):
                figure(name, value)
        figure("cpu_s", result["cpu_s"])
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
