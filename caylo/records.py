"""Recorded sweeps outside CI: the lane at both temperature ends, and the eye and slicer benches with
every wire load doubled."""

import argparse
import csv
import json
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/caylo.toml"
CORNERS = ("tt", "ss", "ff")
TEMPERATURES = (-40, 125)
WIRE_DOUBLED = 3.0e-16
FIGURE_LINE = re.compile(r"^([A-Za-z_][\w.]*) = (\S+)$")
SIGNOFF_RECORD = ROOT / "doc" / "records" / "signoff_run.md"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
CHECK_WORDS = {"pass": "passed", "open": "open", "fail": "failed", "n/a": "not applicable"}


class RecordError(Exception):
    pass


@dataclass
class Run:
    """One corner of one bench, as its command printed it."""
    folder: str
    corner: str
    setting: dict
    figures: dict = field(default_factory=dict)
    notes: list = field(default_factory=list)
    error: str = ""

    @property
    def failed(self):
        return bool(self.error)


# RUN LOGS
def parse_output(text):
    """Figures ('name = number') and notes ('# ...') of a bench's output; any other line is an error."""
    figures, notes = {}, []
    for line in text.splitlines():
        line = line.rstrip()
        if not line:
            continue
        if line.startswith("#"):
            notes.append(line.lstrip("# ").rstrip())
            continue
        found = FIGURE_LINE.match(line)
        if not found:
            raise RecordError(f"unparsed line: {line!r}")
        try:
            figures[found.group(1)] = float(found.group(2))
        except ValueError:
            raise RecordError(f"not a number: {line!r}") from None
    return figures, notes


def folder_setting(name):
    """Corner and swept values from a run folder's name, such as 'ss_temp_-40.0' or 'tt_cwire_3e-16'."""
    parts = name.split("_")
    if not parts[0] or len(parts) % 2 != 1:
        raise RecordError(f"run folder {name!r} is not CORNER[_KEY_VALUE...]")
    setting = {}
    for key, value in zip(parts[1::2], parts[2::2]):
        try:
            setting[key] = float(value)
        except ValueError:
            raise RecordError(f"run folder {name!r}: {value!r} is not a number") from None
    return parts[0], setting


def read_runs(out, bench):
    """Every run folder of a bench under a signoff sim output folder."""
    base = Path(out) / "spec" / bench
    if not base.is_dir():
        raise RecordError(f"{base}: no run folders")
    runs = []
    for folder in sorted(p for p in base.iterdir() if p.is_dir()):
        corner, setting = folder_setting(folder.name)
        run = Run(folder.name, corner, setting)
        log = folder / "command.log"
        if not log.is_file():
            run.error = "no command.log"
        else:
            text = log.read_text(errors="replace")
            stdout = [line for line in text.splitlines() if FIGURE_LINE.match(line.rstrip()) or line.startswith("#")]
            other = [line for line in text.splitlines() if line.strip() and line not in stdout]
            run.figures, run.notes = parse_output("\n".join(stdout))
            if other:
                run.error = other[-1].strip()
        runs.append(run)
    if not runs:
        raise RecordError(f"{base}: no run folders")
    order = {name: k for k, name in enumerate(CORNERS)}
    return sorted(runs, key=lambda run: (order.get(run.corner, len(order)), sorted(run.setting.items())))


def simulate(bench, out, at, corners=CORNERS):
    """One signoff sim of a bench over the corners and swept values; its own failures are recorded."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners), "--out", str(out.relative_to(ROOT)),
               "-j", str(os.cpu_count() or 1)]
    for key, values in at.items():
        command += ["--at", f"{key}=" + ",".join(f"{v:g}" for v in values)]
    print("$ " + " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    sys.stdout.write(result.stdout)
    sys.stderr.write(result.stderr)
    return result.returncode, " ".join(command)


# TABLES
def cell(run, name, form=".1f"):
    if name not in run.figures:
        return "missing"
    return format(run.figures[name], form)


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(x) for x in row) + " |" for row in rows]
    return lines


def lane_rows(runs):
    rows = []
    for run in runs:
        ok = not run.failed and run.figures.get("errors") == 0 and run.figures.get("bits", 0) >= 127
        refs = ", ".join(cell(run, f"reference_code{s}", ".0f") for s in range(4))
        rows.append([run.corner, f"{run.setting.get('temp', float('nan')):g}", cell(run, "bits", ".0f"),
                     cell(run, "errors", ".0f"), cell(run, "eye_height_mv"), cell(run, "eye_width_ui", ".3f"),
                     refs, f"{cell(run, 'delay_code_i', '.0f')}, {cell(run, 'delay_code_q', '.0f')}",
                     f"{cell(run, 'model_height_error_pct')} / {cell(run, 'model_width_error_pct')}",
                     cell(run, "energy_pj_bit", ".3f"), cell(run, "cpu_s", ".0f"),
                     "pass" if ok else "FAIL" + (f" ({run.error})" if run.error else "")])
    return rows


RECENTRE_FIGURES = ("drift_train_temp_c", "recentre_us", "recentre_lanes", "recentre_retrained", "recentre_outside",
                    "drift_tolerance_c", "recentre_bits", "recentre_errors")


def recentre_passed(run):
    """The re-centre proof of a lane run: every figure there, all 16 lanes re-centred and none
    outside its opening, and no error in at least 127 bits on the re-centred codes."""
    figures = run.figures
    return (not run.failed and all(name in figures for name in RECENTRE_FIGURES)
            and figures["recentre_lanes"] == 16 and figures["recentre_retrained"] == 0
            and figures["recentre_outside"] == 0 and figures["recentre_errors"] == 0
            and figures["recentre_bits"] >= 127)


def recentre_rows(runs):
    rows = []
    for run in runs:
        bound = ">" if run.figures.get("drift_tolerance_bound") == 1 else ""
        rows.append([run.corner, f"{run.setting.get('temp', float('nan')):g}", cell(run, "drift_train_temp_c", "g"),
                     cell(run, "recentre_us", ".2f"),
                     f"{cell(run, 'recentre_lanes', '.0f')} / {cell(run, 'recentre_retrained', '.0f')}",
                     f"{cell(run, 'drift_outside', '.0f')} / {cell(run, 'recentre_outside', '.0f')}",
                     bound + cell(run, "drift_tolerance_c", ".1f"), cell(run, "recentre_bits", ".0f"),
                     cell(run, "recentre_errors", ".0f"), "pass" if recentre_passed(run) else "FAIL"])
    return rows


def lane_record(runs, command, status):
    lines = ["# Lane at both temperature ends",
             "",
             "Written by `python -m caylo.records lane-all` (`make lane-all`). Do not edit by hand.",
             "",
             "The transistor lane ran PRBS7 on the codes that the logic trained on the model, at tt, ss and "
             "ff, each at -40 C and at 125 C with the corner's supply and passives. Every figure is from the "
             "schematic (block characterisation, training on the model, then the transistor deck). A run "
             "passes here when it compared at least 127 bits with no error.",
             "",
             f"Command: `{command}` (exit status {status}).",
             ""]
    lines += table(["Corner", "Temp (C)", "Bits", "Errors", "Eye height (mV)", "Eye width (UI)",
                    "Reference codes", "Delay I, Q", "Model error, height / width (%)", "Energy (pJ/bit)",
                    "CPU (s)", "Result"], lane_rows(runs))
    lines += ["", "## Re-centre after drift", "",
              "Each run also characterised the blocks at the other end of the temperature range, trained the "
              "slice's 16 lanes and a nominal lane there on the model, re-centred them at the run's own "
              "temperature, and ran the transistor lane on the nominal lane's re-centred codes (model, then "
              "schematic). Slicers outside count those of the 16 lanes outside their opening at an estimated "
              "1e-12, with the codes held and after the re-centre; the drift tolerance is the change from the "
              "training temperature at which the first of them leaves it with the codes held, > where none "
              "leaves. A run passes here when all 16 lanes re-centred, none outside, and the transistor lane "
              "compared at least 127 bits with no error.",
              ""]
    lines += table(["Corner", "Temp (C)", "Trained at (C)", "Re-centre (us)", "Re-centred / fell back",
                    "Slicers outside, held / re-centred", "Drift tolerance (C)", "Bits", "Errors", "Result"],
                   recentre_rows(runs))
    failed = [(run, run.error or 'errors in the compared bits') for run in runs
              if run.failed or run.figures.get("errors") != 0]
    failed += [(run, "the re-centre proof failed") for run in runs if not run.failed and run.figures.get("errors") == 0
               and not recentre_passed(run)]
    lines += ["", "## Failures", ""]
    lines += [f"- {run.folder}: {reason}" for run, reason in failed] or ["None."]
    return "\n".join(lines) + "\n"


def wireload_record(eye_runs, slicer_runs, commands, statuses):
    lines = ["# Wire loads doubled",
             "",
             "Written by `python -m caylo.records wireload` (`make wireload`). Do not edit by hand.",
             "",
             f"The eye and slicer benches ran at tt, ss and ff with cwire = {WIRE_DOUBLED * 1e15:.2f} fF on "
             "every local net and the clock trunk's wire capacitance doubled with it. Nothing analog is drawn "
             "on ASAP7, so this stands for the layout step. Every figure is from the schematic. The limits "
             "given are the specification's, which hold at the nominal wire load; at doubled load only the "
             "stretch row on eye width (0.45 UI at ss) applies.",
             ""]
    lines += ["Commands, with their exit status:", ""]
    lines += [f"- `{c}` ({s})" for c, s in zip(commands, statuses)]
    lines += ["", "## Eye at the receive pad", ""]
    rows = [[run.corner, cell(run, "height_mv"), cell(run, "width_ui", ".3f"), cell(run, "quiet_height_mv"),
             cell(run, "xtalk_loss_mv"), cell(run, "bits", ".0f"), cell(run, "cpu_s", ".0f"),
             "FAIL (" + run.error + ")" if run.failed else "ran"] for run in eye_runs]
    lines += table(["Corner", "Height (mV)", "Width (UI)", "Quiet height (mV)", "Crosstalk loss (mV)",
                    "Bits", "CPU (s)", "Run"], rows)
    lines += ["", "## Slicer offset", ""]
    rows = [[run.corner, cell(run, "raw_offset_mv"), cell(run, "residual_offset_mv", ".2f"), cell(run, "sigma_mv"),
             cell(run, "seeds", ".0f"), cell(run, "cpu_s", ".0f"),
             "FAIL (" + run.error + ")" if run.failed else "ran"] for run in slicer_runs]
    lines += table(["Corner", "Raw offset, worst (mV)", "Residual after trim, worst (mV)", "Sigma (mV)",
                    "Seeds", "CPU (s)", "Run"], rows)
    lines += ["", "## Against the limits", ""]
    checks = []
    for run in eye_runs:
        if "width_ui" in run.figures and run.corner == "ss":
            checks.append((f"eye width at ss {run.figures['width_ui']:.3f} UI against the stretch 0.45 UI",
                           run.figures["width_ui"] >= 0.45))
        if "height_mv" in run.figures and run.corner == "ss":
            checks.append((f"eye height at ss {run.figures['height_mv']:.1f} mV against 60 mV",
                           run.figures["height_mv"] >= 60))
        if "xtalk_loss_mv" in run.figures:
            checks.append((f"crosstalk loss at {run.corner} {run.figures['xtalk_loss_mv']:.1f} mV against 30 mV",
                           run.figures["xtalk_loss_mv"] <= 30))
    for run in slicer_runs:
        if "residual_offset_mv" in run.figures:
            checks.append((f"residual offset at {run.corner} {run.figures['residual_offset_mv']:.2f} mV "
                           "against 8 mV", run.figures["residual_offset_mv"] <= 8))
    for run in eye_runs + slicer_runs:
        if run.failed:
            checks.append((f"{run.folder}: the run failed ({run.error})", False))
    lines += [f"- {text}: {'met' if ok else 'NOT MET'}" for text, ok in checks] or ["- no figure was read"]
    return "\n".join(lines) + "\n"


# SIGN-OFF RUN
def checkout_state(folder):
    """Short commit of a checkout and whether its tree is clean."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=folder, capture_output=True,
                                text=True, check=True).stdout.strip()
        # no optional locks, so that reading a checkout never rewrites its index
        changes = subprocess.run(["git", "--no-optional-locks", "status", "--porcelain"], cwd=folder,
                                 capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise RecordError(f"{folder}: no git checkout ({error})") from None
    if not commit:
        raise RecordError(f"{folder}: git gave no commit")
    return commit, not changes.strip()


def signoff_config(checkout):
    """The sign-off configuration with its included files: corners and [[spec]] rows, included rows first."""
    path = Path(checkout) / CONFIG
    try:
        config = tomllib.loads(path.read_text())
        included = config.get("include", [])
        merged = {"corner": [], "spec": []}
        for name in [included] if isinstance(included, str) else included:
            part = tomllib.loads((Path(checkout) / name).read_text())
            merged["corner"] += part.get("corner", [])
            merged["spec"] += part.get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RecordError(f"{path}: {error}") from None
    merged["corner"] += config.get("corner", [])
    merged["spec"] += config.get("spec", [])
    if not merged["corner"] or not merged["spec"]:
        raise RecordError(f"{path}: no corners or no [[spec]] rows")
    return merged


def escape(text):
    return str(text).replace("|", "\\|").replace("\n", " ")


def markdown_rows(path, header):
    """Rows of the one table in a signoff table.md, checked against its header."""
    try:
        lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror or error}") from None
    if len(lines) < 2:
        raise RecordError(f"{path}: no table")
    found = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if found != header:
        raise RecordError(f"{path}: header {found} is not {header}")
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if not line.startswith("|") or len(cells) != len(header):
            raise RecordError(f"{path}: unparsed table line {line!r}")
        rows.append(dict(zip(header, cells)))
    return rows


def read_values(path):
    try:
        with open(path, newline="") as stream:
            reader = csv.reader(stream)
            header = next(reader, None)
            if header != VALUES_HEADER:
                raise RecordError(f"{path}: header {header} is not {VALUES_HEADER}")
            values = []
            for line in reader:
                if len(line) != len(VALUES_HEADER):
                    raise RecordError(f"{path}: unparsed line {line}")
                entry = dict(zip(VALUES_HEADER, line))
                try:
                    float(entry["value"])
                except ValueError:
                    raise RecordError(f"{path}: {entry['row']} at {entry['where']}: "
                                      f"{entry['value']!r} is not a number") from None
                values.append(entry)
    except OSError as error:
        raise RecordError(f"{path}: {error}") from None
    if not values:
        raise RecordError(f"{path}: no values")
    return values


def read_report(path):
    try:
        report = json.loads(path.read_text())
        verdict, release, checks = report["verdict"], report["release"], report["checks"]
        not_run = report.get("not_run", [])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise RecordError(f"{path}: {error}") from None
    if verdict == "PARTIAL" or not_run:
        raise RecordError(f"{path}: not a whole run (verdict {verdict}, not run: {not_run})")
    for name, check in checks.items():
        if not isinstance(check, dict) or "status" not in check or not isinstance(check.get("items"), list):
            raise RecordError(f"{path}: check {name} has no status or items")
    return report


def signoff_text(folder, checkout, commit, clean):
    """The record of the sign-off run whose output is in folder (build/signoff/NAME)."""
    folder = Path(folder)
    report = read_report(folder / "report.json")
    values = read_values(folder / "spec" / "values.csv")
    table_rows = markdown_rows(folder / "spec" / "table.md", TABLE_HEADER)
    specs = signoff_config(checkout)["spec"]

    # rows of table.md by name
    names = {spec.get("about"): spec["name"] for spec in specs}
    spec_items = {item["name"]: item for item in report["checks"].get("spec", {}).get("items", [])}
    rows = []
    for row in table_rows:
        if row["Row"] not in names:
            raise RecordError(f"{folder}/spec/table.md: row {row['Row']!r} is no [[spec]] row of {CONFIG}")
        name = names[row["Row"]]
        rows.append([f"`{name}`", escape(row["Limit"]), escape(row["Status"]),
                     spec_items[name]["status"] if name in spec_items else ""])
    if len(rows) != len(specs):
        raise RecordError(f"{folder}/spec/table.md: {len(rows)} rows for {len(specs)} [[spec]] rows of {CONFIG}")
    known = {spec["name"] for spec in specs}
    for entry in values:
        if entry["row"] not in known:
            raise RecordError(f"{folder}/spec/values.csv: {entry['row']} is no [[spec]] row of {CONFIG}")
    for name in spec_items:
        if name not in known:
            raise RecordError(f"{folder}/report.json: item {name} is no [[spec]] row of {CONFIG}")

    # verdict and checks
    groups = {}
    for name, check in report["checks"].items():
        groups.setdefault(check["status"], []).append(name)
    order = [status for status in CHECK_WORDS if status in groups] + sorted(set(groups) - set(CHECK_WORDS))
    summary = "; ".join(f"{CHECK_WORDS.get(status, status)}: {', '.join(groups[status])}" for status in order)
    command = f"signoff run {CONFIG}" + (" --release" if report["release"] else "")
    verdict = f"SIGNOFF {report['verdict']}" + ("" if report["verdict"] == "PASS" else " (not signed off)")
    opened = [[escape(check), f"`{item['name']}`", item["status"], escape(item.get("text", "")),
               escape(item.get("pending", ""))]
              for check, content in report["checks"].items() for item in content["items"]
              if item["status"] != "pass"]

    lines = ["# Sign-off run",
             "",
             f"Written by `python -m caylo.records signoff` from the output of the last `{command}` "
             "(report.json, spec/values.csv and spec/table.md). Do not edit by hand.",
             "",
             "## Run",
             ""]
    lines += table(["Item", "Value"], [["Command", f"`{command}`"],
                                       ["Commit", commit],
                                       ["Tree", "clean" if clean else "modified"],
                                       ["signoff", escape(report.get("version", ""))],
                                       ["Verdict", verdict],
                                       ["Checks", escape(summary)]])
    lines += ["", "The commit and the state of the tree are those of the checkout when the record was written.",
              "", "## Checks", ""]
    lines += table(["Check", "Status", "Items passed", "Seconds"],
                   [[escape(name), check["status"],
                     f"{sum(item['status'] == 'pass' for item in check['items'])} of {len(check['items'])}",
                     f"{check.get('seconds', 0):.0f}"] for name, check in report["checks"].items()])
    lines += ["", "## Rows", ""]
    lines += table(["Row", "Limit", "Status", "Item"], rows)
    lines += ["", "## Values", ""]
    lines += table(["Row", "Where", "Value", "Unit", "Netlist"],
                   [[f"`{entry['row']}`", escape(entry["where"]), entry["value"], escape(entry["unit"]),
                     escape(entry["netlist"])] for entry in values])
    lines += ["", "## Open items", ""]
    lines += table(["Check", "Item", "Status", "Text", "Pending"], opened) if opened else ["None."]
    return "\n".join(lines) + "\n"


def signoff(build):
    folder = Path(build) / "signoff" / Path(CONFIG).stem
    checkout = Path(build).resolve().parent
    commit, clean = checkout_state(checkout)
    return signoff_text(folder, checkout, commit, clean)


# COMMANDS
def lane_all(write):
    out = ROOT / "build" / "records" / "lane-all"
    status, command = simulate("lane", out, {"temp": TEMPERATURES})
    runs = read_runs(out, "lane")
    if len(runs) != len(CORNERS) * len(TEMPERATURES):
        raise RecordError(f"{len(runs)} lane runs found, {len(CORNERS) * len(TEMPERATURES)} expected")
    text = lane_record(runs, command, status)
    return text, runs


def wireload(write):
    commands, statuses, found = [], [], {}
    for bench in ("eye", "slicer"):
        out = ROOT / "build" / "records" / f"wireload-{bench}"
        status, command = simulate(bench, out, {"cwire": (WIRE_DOUBLED,)})
        commands.append(command)
        statuses.append(status)
        found[bench] = read_runs(out, bench)
        if len(found[bench]) != len(CORNERS):
            raise RecordError(f"{len(found[bench])} {bench} runs found, {len(CORNERS)} expected")
    text = wireload_record(found["eye"], found["slicer"], commands, statuses)
    return text, found["eye"] + found["slicer"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m caylo.records")
    parser.add_argument("sweep", choices=["lane-all", "wireload", "signoff"])
    parser.add_argument("--write", help="record file to write (default doc/lane_all.md, doc/wireload.md or "
                                        "doc/records/signoff_run.md)")
    parser.add_argument("--from", dest="build", default=str(ROOT / "build"),
                        help="build folder of the checkout that ran signoff (signoff only)")
    args = parser.parse_args(argv)
    if args.sweep == "signoff":
        target = Path(args.write or SIGNOFF_RECORD)
        try:
            text = signoff(args.build)
        except RecordError as error:
            print(f"records: {error}", file=sys.stderr)
            return 1
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(text)
        print(f"written to {target}")
        return 0
    target = Path(args.write or ROOT / "doc" / ("lane_all.md" if args.sweep == "lane-all" else "wireload.md"))
    try:
        text, runs = (lane_all if args.sweep == "lane-all" else wireload)(target)
    except RecordError as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    target.write_text(text)
    print(text)
    print(f"written to {target}")
    return 1 if any(run.failed for run in runs) else 0


if __name__ == "__main__":
    sys.exit(main())
