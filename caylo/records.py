"""Recorded sweeps outside CI: the lane at both temperature ends, and the eye and slicer benches with
every wire load doubled."""

import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/caylo.toml"
CORNERS = ("tt", "ss", "ff")
TEMPERATURES = (-40, 125)
WIRE_DOUBLED = 3.0e-16
FIGURE_LINE = re.compile(r"^([A-Za-z_][\w.]*) = (\S+)$")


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
    failed = [run for run in runs if run.failed or run.figures.get("errors") != 0]
    lines += ["", "## Failures", ""]
    lines += [f"- {run.folder}: {run.error or 'errors in the compared bits'}" for run in failed] or ["None."]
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
    parser.add_argument("sweep", choices=["lane-all", "wireload"])
    parser.add_argument("--write", help="record file to write (default doc/lane_all.md or doc/wireload.md)")
    args = parser.parse_args(argv)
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
