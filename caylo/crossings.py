import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import threading
import tomllib
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

from caylo.lane import subcircuits
from caylo.spice import FATAL, HARMLESS, OSDI

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/caylo.toml"
LIMITS = ROOT / "signoff" / "caylo.limits.toml"
RECORD = ROOT / "doc" / "crossings.md"
RUNS = ROOT / "build" / "crossings"
CIRCUITS = ROOT / "build" / "circuits"
WORKERS = 3                  # simulation processes at once
OWN = "own"                  # subfolder of a run that signoff sim refused
TOLERANCE = 0.01             # own run against signoff sim at a locked corner
PASSIVES = ("rscale", "cscale")
PARAMETERS = ("vdd", "rscale", "cscale", "cwire")
REFUSAL = re.compile(r"SIGNOFF ERROR: the deck of bench (\w+) never uses \{(\w+)\}, which this row or its corners set")
OWN_NOTE = "own run: signoff sim refuses --at rscale/cscale for a deck that does not name them"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class CrossingError(Exception):
    pass


# CROSSINGS
@dataclass(frozen=True)
class Crossing:
    name: str
    corner: str
    at: tuple

    @property
    def side(self):
        return {"ss": "slow", "ff": "fast"}[self.corner]

    def options(self):
        words = ["--corner", self.corner]
        for key, value in self.at:
            words += ["--at", f"{key}={value:g}"]
        return words


CROSSINGS = (
    Crossing("slow_cold", "ss", (("temp", -40),)),
    Crossing("fast_hot_low", "ff", (("temp", 125), ("vdd", 0.665))),
    Crossing("passives_low_ss", "ss", (("rscale", 0.8), ("cscale", 0.9))),
    Crossing("passives_high_ff", "ff", (("rscale", 1.2), ("cscale", 1.1))),
)
CROSSING_NAMES = {crossing.name: crossing for crossing in CROSSINGS}

# own runs at the locked ss corner, compared with signoff sim there before the own runs are trusted
LOCKED_SS = Crossing("locked_ss", "ss", ())
CHECKED = ("rx_dac", "tx_serializer", "delay")

# BLOCK BENCHES
BLOCKS = {
    "tx_serializer": "tx_serializer",
    "tx_driver": "tx_driver",
    "tx_bias": "tx_bias",
    "rx_slicer": "rx_slicer",
    "rx_dac": "rx_dac",
    "rx_deserializer": "rx_deserializer",
    "clk_amp": "clk_amp",
    "clk_delay": "delay",
}
LONGEST = ("rx_deserializer", "delay")   # started first


def bench_decks(path=ROOT / CONFIG):
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingError(f"no benches in {path}: {error}") from error
    return {bench["name"]: ROOT / bench["deck"] for bench in table.get("bench", []) if "deck" in bench}


def bench_text(bench):
    deck = bench_decks().get(bench)
    if deck is None:
        raise CrossingError(f"{CONFIG} has no deck for bench {bench}")
    try:
        return deck.read_text()
    except OSError as error:
        raise CrossingError(f"the deck of {bench} is unreadable: {error}") from error


# BUDGETS
# high may name another figure of the same run. side is every, slow (ss crossings) or fast (ff crossings).
@dataclass(frozen=True)
class Budget:
    bench: str
    figure: str
    low: float | None = None
    high: float | str | None = None
    side: str = "every"
    reason: str = ""

    def text(self):
        if self.low is not None and self.high is not None:
            words = f"{self.low:g} to {self.high:g}"
        elif self.low is not None:
            words = f"≥ {self.low:g}"
        elif isinstance(self.high, str):
            words = f"≤ {self.high}"
        else:
            words = f"≤ {self.high:g}"
        return words + {"every": "", "slow": " at ss", "fast": " at ff"}[self.side]

    def applies(self, crossing):
        return self.side in ("every", crossing.side)


BUDGETS = (
    Budget("tx_serializer", "setup_margin_ps", low=0, reason="q stable from 40 ps before its UI (block budget)"),
    Budget("tx_serializer", "hold_margin_ps", low=0, reason="q stable until 20 ps after its UI (block budget)"),
    Budget("tx_serializer", "errors", high=0, reason="no bit outside its window (block budget)"),
    Budget("tx_driver", "rup_ohm", 37.5, 62.5, reason="pull-up 50 ohm within 25 % (block budget)"),
    Budget("tx_driver", "rdn_ohm", 37.5, 62.5, reason="pull-down 50 ohm within 25 % (block budget)"),
    Budget("tx_driver", "sag_mv", high=10, side="slow", reason="row driver_sag_ss"),
    Budget("tx_driver", "crossing_error_ps", high=2, side="slow", reason="row driver_crossing_ss"),
    Budget("tx_bias", "voh_mv", 153, 187, reason="row voh_every_corner"),
    Budget("rx_slicer", "decision_ps", high=60, side="slow", reason="decision at 5 mV, stated at ss (block budget)"),
    Budget("rx_slicer", "input_ff", high=5, reason="input capacitance (block budget)"),
    Budget("rx_dac", "inl_lsb", high=1, reason="block budget"),
    Budget("rx_dac", "settle_ns", high=10, reason="mid-scale step to half an LSB (block budget)"),
    Budget("rx_dac", "settle_full_ns", high=10, reason="full-scale step to half an LSB (block budget)"),
    Budget("rx_deserializer", "errors", high=0, reason="every word captured (block budget)"),
    Budget("rx_deserializer", "start_states_ok", low=4, reason="from each of the divider's four start states"),
    Budget("rx_deserializer", "capture_margin_ps", low=0, reason="capture inside the slicer's hold (block budget)"),
    Budget("clk_amp", "duty_error_ps", -3, 3, reason="150 mV at the pad, far end of the trunk (block budget)"),
    Budget("clk_amp", "settle_ns", high=2, reason="bias settling (block budget)"),
    Budget("delay", "step_max_ps", high=4, reason="row delay_step"),
    Budget("delay", "step_min_ps", low=0.1, reason="row delay_monotonic"),
    Budget("delay", "range_ps", low=65, reason="row delay_range"),
    Budget("delay", "range_ps", low=102.5, side="fast", reason="row delay_range_full_opening, a fast-corner row"),
    Budget("delay", "phase_cut_ps", high="step_max_ps",
           reason="a one-step change cuts no phase by more than one step (block budget), taken as the run's largest"),
)

# block budgets that the bench prints no figure for
NO_FIGURE = (
    ("tx_driver", "VOH 170 mV", "the bench sets its stand-in bias to 170 mV itself, so VOH is judged on the "
                                "tx_bias bench"),
    ("tx_bias", "iref 20 µA", "the bench drives the block from an ideal 20 µA source"),
    ("rx_slicer", "raw offset sigma ≤ 15 mV", "the bench simulates one nominal device, and the sigma comes from "
                                              "the mismatch seeds of the slicer bench"),
)

# misses with a known cause, printed with the failure
KNOWN = {
    ("delay", "phase_cut_ps", "passives_low_ss"):
        "Both figures come from a transient with a 3 ps time step, about the size of the step being judged. "
        "The same deck run at a 1 ps step gave phase_cut_ps 3.00 ps against step_max_ps 3.03 ps.",
}

# context figures, no budget
CONTEXT = (
    ("tx_bias", "settle_ns"),
    ("rx_slicer", "offset_mv"),
    ("rx_dac", "code28_mv"),
    ("rx_dac", "full_scale_mv"),
    ("clk_amp", "duty_error_100_ps"),
    ("clk_amp", "duty_error_200_ps"),
    ("delay", "min_pulse_ps"),
)


# CORNERS
def corners(path=LIMITS):
    try:
        table = tomllib.loads(Path(path).read_text())
        return {corner["name"]: corner for corner in table["corner"]}
    except (OSError, KeyError, TypeError, tomllib.TOMLDecodeError) as error:
        raise CrossingError(f"no corners in {path}: {error}") from error


def expected(crossing, table):
    """Settings that the crossing's deck must carry."""
    corner = table.get(crossing.corner)
    if corner is None:
        raise CrossingError(f"there is no corner {crossing.corner}")
    settings = {"process": corner["process"].lower(), "temp": float(corner["temp"]), "vdd": float(corner["vdd"])}
    settings |= {name: float(value) for name, value in corner.get("params", {}).items()}
    settings |= {name: float(value) for name, value in crossing.at}
    return settings


# PARSING
def spice_number(word):
    match = re.fullmatch(rf"({NUMBER})(meg|[tgkmunpf])?[a-z]*", word.strip().lower())
    if not match:
        raise CrossingError(f"{word!r} is not a number")
    return float(match[1]) * SCALES.get(match[2], 1.0)


def deck_settings(text):
    """Process, temperature and parameters of a run.sp. The last .param of a name wins, as in ngspice."""
    settings = {}
    models = re.findall(r"(?im)^\.(?:include|lib)\s+\S*7nm_(tt|ss|ff)\.pm", text)
    if models:
        settings["process"] = models[-1].lower()
    for value in re.findall(r"(?im)^\.temp\s+(\S+)", text):
        settings["temp"] = spice_number(value)
    for line in re.findall(r"(?im)^\.param\s+(.*)$", text):
        for name, value in re.findall(r"(\w+)\s*=\s*([^\s{}']+)(?=\s|$)", line):
            if name.lower() in ("vdd", "rscale", "cscale", "cwire"):
                try:
                    settings[name.lower()] = spice_number(value)
                except CrossingError:
                    settings[name.lower()] = value
    return settings


def summary_figures(body):
    """Figures of a summary line 'a=1.5, b=2..3, c=none'. A part that is no figure is an error."""
    figures = {}
    cut = re.search(r" and (\d+) more$", body)
    if cut:
        body = body[:cut.start()]
    for word in body.split(", "):
        match = re.fullmatch(rf"(\w+)=(?:({NUMBER})(?:\.\.({NUMBER}))?(?:\(sigma [^)]*\))?|(none))", word.strip())
        if not match:
            raise CrossingError(body if len(body) < 400 else body[:400] + " ...")
        if match[4]:
            figures[match[1]] = None
        else:
            figures[match[1]] = [float(match[2])] + ([float(match[3])] if match[3] else [])
    return figures, bool(cut)


FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)(.*)$")
TRAILER = re.compile(rf"(?:\s+(?:from|to|at|targ|trig)=\s*{NUMBER})*\s*")


def log_figures(log):
    """Figures of an ngspice log: echo, print and meas lines 'name = number'. Repeats give their span."""
    values = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value, rest = match.groups()
        if not re.fullmatch(NUMBER, value) or not TRAILER.fullmatch(rest):
            raise CrossingError(f"garbled figure line '{line.strip()}'")
        values.setdefault(name, []).append(float(value))
    if not values:
        raise CrossingError("no line 'name = number' in the log")
    return {name: [min(found), max(found)] if len(set(found)) > 1 else found[:1] for name, found in values.items()}


def log_fault(log):
    """The first log line that says the run went wrong, or None."""
    for line in log.splitlines():
        low = line.lower()
        if FIGURE.match(line) or any(word in low for word in HARMLESS):
            continue
        if FATAL.search(line) or "failed" in low:
            return line.strip()
    return None


def refusal(bench, stdout):
    """signoff's message where it refused --at rscale or cscale for this bench's deck, else ''."""
    errors = [line.strip() for line in stdout.splitlines() if line.startswith("SIGNOFF ERROR")]
    if len(errors) != 1:
        return ""
    match = REFUSAL.fullmatch(errors[0])
    if not match or match[1] != bench or match[2] not in PASSIVES:
        return ""
    return errors[0]


# DECKS AND CELLS
def statements(text, title=False):
    """Lines as ngspice reads them: no comments, continuations joined, spaces collapsed, lower case."""
    lines = []
    for row in text.splitlines()[1 if title else 0:]:
        row = row.strip()
        if not row or row.startswith("*"):
            continue
        if row.startswith("+") and lines:
            lines[-1] += " " + row[1:]
        else:
            lines.append(row)
    return [" ".join(line.split()).lower() for line in lines]


def missing_lines(run_deck, bench_deck):
    """Lines of the bench that its run's deck lacks: a run older than its bench."""
    have = set(statements(run_deck))
    return [line for line in statements(bench_deck, title=True) if line not in have]


def instances(lines):
    names = set()
    for line in lines:
        if line.startswith("x"):
            words = [word for word in line.split()[1:] if "=" not in word]
            if words:
                names.add(words[-1])
    return names


def library(folder=CIRCUITS):
    cells = {}
    for path in sorted(Path(folder).glob("*.spice")):
        cells |= {name.lower(): lines for name, lines in subcircuits(path.read_text()).items()}
    if not cells:
        raise CrossingError(f"no cells in {folder}; make netlists builds them")
    return cells


def cells_text(bench, deck, cells):
    """The library cells that a deck instantiates, directly or inside other cells."""
    chosen, pending = [], sorted(instances(statements(deck, title=True)))
    while pending:
        name = pending.pop(0)
        if name in cells and name not in chosen:
            chosen.append(name)
            pending += sorted(instances(statements("\n".join(cells[name]))))
    if not chosen:
        raise CrossingError(f"the deck of {bench} instantiates no cell of the library")
    lines = [f"* cells of bench {bench}, from build/circuits"]
    for name in chosen:
        lines += cells[name]
    return "\n".join(lines) + "\n"


def uses(deck, cells):
    """Which of rscale and cscale a deck and its cells read, outside their .param defaults."""
    body = [line for line in statements(deck, title=True) + statements(cells) if not line.startswith(".param")]
    return {name for name in PASSIVES if any(re.search(rf"\b{name}\b", line) for line in body)}


def own_deck(bench, deck, settings, pdk=None):
    """The bench deck behind a header of the crossing's models, temperature and parameters."""
    pdk = pdk or os.environ.get("PDK_ROOT", "/opt/pdk")
    if settings.get("process") not in ("tt", "ss", "ff"):
        raise CrossingError(f"own run of {bench}: process {settings.get('process')!r} is no corner of the kit")
    for name in ("temp", *PARAMETERS):
        value = settings.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CrossingError(f"own run of {bench}: {name} is {value!r}, not a number")
    params = [f".param {name}={float(settings[name])!r}" for name in PARAMETERS]
    body = deck.splitlines()[1:]
    ends = [index for index, line in enumerate(body) if line.strip().lower() == ".end"]
    if ends:
        body = body[:ends[-1]]
    lines = [
        f"* own run of {bench} at {settings['process']}, {settings['vdd']:g} V, {settings['temp']:g} C, "
        f"rscale {settings['rscale']:g}, cscale {settings['cscale']:g}",
        f".include {pdk}/asap7/models/ngspice/7nm_{settings['process'].upper()}.pm",
        ".option seed=1",
        f".temp {float(settings['temp'])!r}",
        *params,
        ".include cells.spice",
        *(f".csparam own_{name}={{{name}}}" for name in PARAMETERS),
        ".control",
        'echo "resolved ' + " ".join(f"{name} $&own_{name}" for name in PARAMETERS) + '"',
        ".endc",
        *body,
        "* the crossing's values once more, because the last .param of a name wins over the deck's defaults",
        *params,
        ".end",
    ]
    return "\n".join(lines) + "\n"


def spiceinit(pdk=None):
    pdk = pdk or os.environ.get("PDK_ROOT", "/opt/pdk")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", OSDI.format(pdk=pdk),
             f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]
    return "\n".join(lines) + "\n"


def resolved(log):
    """Parameter values that an own run echoed once its .param lines were resolved."""
    lines = re.findall(r"(?m)^resolved (.*)$", log)
    if len(lines) != 1:
        raise CrossingError(f"{len(lines)} lines of resolved parameters in the log")
    values = {}
    for name, value in re.findall(r"(\w+) (\S+)", lines[0]):
        if not re.fullmatch(NUMBER, value):
            raise CrossingError(f"{name} resolved to {value!r}")
        values[name] = float(value)
    return values


def same(have, want):
    if isinstance(want, float):
        return isinstance(have, float) and abs(have - want) <= 1e-9 * max(1.0, abs(want))
    return have == want


# READING RUNS
@dataclass
class Run:
    bench: str
    crossing: Crossing
    exit: int | None = None
    cpu_s: float | None = None
    started: str = ""
    figures: dict = field(default_factory=dict)
    truncated: bool = False
    rows: list = field(default_factory=list)
    fault: str = ""
    own: str = ""                                   # signoff's refusal, for an own run
    unused: tuple = ()                              # crossing values that neither deck nor cells read


def read_run(bench, crossing, stdout, record, deck, table, source):
    """One signoff run from what it printed, its record and its deck, against the bench's deck source.
    Whatever cannot be confirmed is a fault."""
    run = Run(bench, crossing, exit=record.get("exit"), cpu_s=record.get("cpu_s"), started=record.get("started", ""))
    try:
        if record.get("error"):
            raise CrossingError(record["error"])
        lines = stdout.splitlines()
        if errors := [line for line in lines if line.startswith("SIGNOFF ERROR")]:
            raise CrossingError(errors[0])
        summaries = [line for line in lines if line.startswith(f"{bench} {crossing.corner}") and ": " in line]
        if len(summaries) != 1:
            raise CrossingError(f"{len(summaries)} summary lines for {bench} at {crossing.corner}; "
                                f"last output: {lines[-1] if lines else 'none'}")
        label, body = summaries[0].split(": ", 1)
        changes = dict(re.findall(r"(\w+)=(\S+)", label))
        for name, value in crossing.at:
            if name not in changes or not re.fullmatch(NUMBER, changes[name]) or float(changes[name]) != value:
                raise CrossingError(f"the run is labelled '{label}', without {name}={value:g}")
        if body.startswith("no line 'name = number'"):
            raise CrossingError(body)
        run.figures, run.truncated = summary_figures(body)
        run.rows = [line for line in lines if line.startswith("row ")]
        if run.exit not in (0, 1):
            raise CrossingError(f"signoff sim exited with {run.exit}")
        if run.exit == 1 and not any(re.match(r"row \w+, (missed|not measured)", line) for line in run.rows):
            raise CrossingError("signoff sim exited with 1, and no row was missed")
        if deck is None:
            raise CrossingError("no copy of the run's deck, so its settings are unconfirmed")
        check_deck(deck, source, crossing, table)
    except CrossingError as error:
        run.fault = str(error)
    return run


def check_deck(deck, source, crossing, table):
    found = deck_settings(deck)
    for name, value in expected(crossing, table).items():
        if not same(found.get(name), value):
            raise CrossingError(f"the deck ran with {name} = {found.get(name)}, not {value}")
    if missing := missing_lines(deck, source):
        raise CrossingError(f"the run is older than its bench: {len(missing)} lines of the bench are not in its "
                            f"deck, the first '{missing[0]}'")


def read_own(bench, crossing, log, record, deck, cells, table, source, current_cells, message=""):
    """One own run from its log, record, deck and cells. Whatever cannot be confirmed is a fault."""
    run = Run(bench, crossing, exit=record.get("exit"), cpu_s=record.get("cpu_s"), started=record.get("started", ""),
              own=message or "own run")
    try:
        if record.get("error"):
            raise CrossingError(record["error"])
        if deck is None or cells is None or log is None:
            raise CrossingError("the own run's deck, cells or log is missing")
        run.figures = log_figures(log)
        if run.exit != 0:
            raise CrossingError(f"ngspice exited with {run.exit}")
        if line := log_fault(log):
            raise CrossingError(f"ngspice: {line}")
        check_deck(deck, source, crossing, table)
        if statements(cells) != statements(current_cells):
            raise CrossingError("the cells have changed since the own run")
        want = expected(crossing, table)
        found = resolved(log)
        for name in PARAMETERS:
            if not same(found.get(name), want[name]):
                raise CrossingError(f"{name} resolved to {found.get(name)} in the run, not {want[name]}")
        temps = {float(value) for value in re.findall(rf"Doing analysis at TEMP = ({NUMBER})", log)}
        if temps != {want["temp"]}:
            raise CrossingError(f"the run analysed at {sorted(temps) or 'no'} °C, not {want['temp']:g} °C")
        used = uses(source, cells)
        run.unused = tuple(name for name, _ in crossing.at if name in PASSIVES and name not in used)
    except CrossingError as error:
        run.fault = str(error)
    return run


# JUDGING
@dataclass
class Verdict:
    text: str
    ok: bool | None          # None where the budget does not apply
    message: str = ""


def number_text(values):
    return "..".join(f"{value:.4g}" for value in values)


def judge(budget, run):
    applies = budget.applies(run.crossing)
    if run.fault:
        return Verdict("error", False if applies else None, run.fault)
    if budget.figure not in run.figures:
        where = " (the summary line was cut short)" if run.truncated else ""
        return Verdict("missing", False if applies else None, f"{budget.figure} was not printed{where}")
    values = run.figures[budget.figure]
    if values is None:
        return Verdict("none", False if applies else None, f"{budget.figure} was printed as no number")
    text = number_text(values)
    if not applies:
        return Verdict(text, None)
    high = budget.high
    if isinstance(high, str):
        limit = run.figures.get(high)
        if not limit or len(limit) != 1:
            return Verdict(text, False, f"{budget.figure} is judged against {high}, which has no single value")
        high = limit[0]
    low_ok = budget.low is None or min(values) >= budget.low
    high_ok = high is None or max(values) <= high
    if low_ok and high_ok:
        return Verdict(text, True)
    limit = budget.text() if not isinstance(budget.high, str) else f"≤ {budget.high} ({high:.4g})"
    return Verdict(text, False, f"{budget.figure} = {text}, budget {limit}")


# RUNNING
def run_folder(runs, bench, crossing):
    return Path(runs) / crossing.name / bench


def now():
    return datetime.now(timezone.utc).isoformat(timespec="seconds")


def run_one(bench, crossing, runs):
    """signoff sim of one bench at one crossing, then an own run where it refused or where one is checked."""
    folder = run_folder(runs, bench, crossing)
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("stdout.txt", "stderr.txt", "run.json", "run.sp", "run.log", "cells.spice"):
        (folder / name).unlink(missing_ok=True)
    shutil.rmtree(folder / OWN, ignore_errors=True)
    # an own --out folder a run, so that runs of one bench, ours or others', never share a folder
    command = ["signoff", "sim", CONFIG, bench, *crossing.options(), "--out", str(folder / "signoff")]
    record = {"command": " ".join(command), "started": now()}

    # wait4 gives this run's own CPU time, ngspice included, while other runs go on
    with open(folder / "stdout.txt", "w") as stdout, open(folder / "stderr.txt", "w") as stderr:
        try:
            process = subprocess.Popen(command, cwd=ROOT, stdout=stdout, stderr=stderr)
        except OSError as error:
            record["error"] = f"signoff sim did not start: {error}"
        else:
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
            record["exit"] = process.returncode
            record["cpu_s"] = round(usage.ru_utime + usage.ru_stime, 1)

    decks = sorted((folder / "signoff" / "spec" / bench).glob("*/run.sp"))
    if len(decks) == 1:
        for name in ("run.sp", "run.log", "cells.spice"):
            if (decks[0].parent / name).exists():
                shutil.copy(decks[0].parent / name, folder / name)
    (folder / "run.json").write_text(json.dumps(record, indent=1) + "\n")
    print(f"{bench} {crossing.name}: exit {record.get('exit')}, {record.get('cpu_s')} CPU s", flush=True)

    if crossing is LOCKED_SS or refusal(bench, (folder / "stdout.txt").read_text()):
        own_run(bench, crossing, folder / OWN)


def own_run(bench, crossing, folder):
    folder.mkdir(parents=True)
    # line-buffered, because ngspice's unbuffered notes on stderr can otherwise split a figure line
    command = (["stdbuf", "-oL"] if shutil.which("stdbuf") else []) + ["ngspice", "-b", "run.sp"]
    record = {"command": " ".join(command), "started": now()}
    try:
        source = bench_text(bench)
        deck = own_deck(bench, source, expected(crossing, corners()))
        cells = cells_text(bench, source, library())
    except CrossingError as error:
        record["error"] = str(error)
    else:
        (folder / "run.sp").write_text(deck)
        (folder / "cells.spice").write_text(cells)
        (folder / ".spiceinit").write_text(spiceinit())
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
        with open(folder / "run.log", "w") as log:
            try:
                process = subprocess.Popen(command, cwd=folder, stdout=log,
                                           stderr=subprocess.STDOUT, env=environment)
            except OSError as error:
                record["error"] = f"ngspice did not start: {error}"
            else:
                _, status, usage = os.wait4(process.pid, 0)
                record["exit"] = os.waitstatus_to_exitcode(status)
                record["cpu_s"] = round(usage.ru_utime + usage.ru_stime, 1)
    (folder / "run.json").write_text(json.dumps(record, indent=1) + "\n")
    print(f"{bench} {crossing.name}, own run: exit {record.get('exit')}, {record.get('cpu_s')} CPU s", flush=True)


def run_all(jobs, runs, workers=WORKERS):
    """Runs (bench, crossing) jobs on a few workers, longest benches first."""
    pending = sorted(jobs, key=lambda job: LONGEST.index(job[0]) if job[0] in LONGEST else len(LONGEST))
    lock = threading.Lock()

    def work():
        while True:
            with lock:
                if not pending:
                    return
                job = pending.pop(0)
            run_one(*job, runs)

    threads = [threading.Thread(target=work) for _ in range(workers)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()


def optional(path):
    return path.read_text() if path.exists() else None


def load_run(bench, crossing, runs, table, cells=None, source=None):
    """The run of a bench at a crossing: signoff's, or the own run that replaced a refusal."""
    folder = run_folder(runs, bench, crossing)
    try:
        record = json.loads((folder / "run.json").read_text())
        stdout = (folder / "stdout.txt").read_text()
    except FileNotFoundError:
        return Run(bench, crossing, fault="not run, as the run folder holds no record of it")
    except (OSError, json.JSONDecodeError) as error:
        return Run(bench, crossing, fault=f"unreadable record ({error})")
    try:
        source = source if source is not None else bench_text(bench)
    except CrossingError as error:
        return Run(bench, crossing, fault=str(error))
    if message := refusal(bench, stdout):
        run = load_own(bench, crossing, folder / OWN, table, source, cells, message)
        run.cpu_s = None if run.cpu_s is None else run.cpu_s + (record.get("cpu_s") or 0)
        return run
    run = read_run(bench, crossing, stdout, record, optional(folder / "run.sp"), table, source)
    saved = optional(folder / "cells.spice")
    if not run.fault and saved is not None:
        try:
            current = cells_text(bench, source, cells if cells is not None else library())
        except CrossingError as error:
            run.fault = str(error)
        else:
            # signoff names each .ends, so the cells are compared without those lines
            have = set(statements(saved))
            if any(line not in have for line in statements(current) if not line.startswith(".ends")):
                run.fault = "the cells have changed since the run"
    return run


def load_own(bench, crossing, folder, table, source, cells=None, message=""):
    try:
        record = json.loads((folder / "run.json").read_text())
    except FileNotFoundError:
        fault = f"signoff sim refused it ({message}), and there is no own run" if message else "no own run"
        return Run(bench, crossing, fault=fault, own=message or "own run")
    except (OSError, json.JSONDecodeError) as error:
        return Run(bench, crossing, fault=f"unreadable record of the own run ({error})", own=message or "own run")
    try:
        current = cells_text(bench, source, cells if cells is not None else library())
    except CrossingError as error:
        return Run(bench, crossing, fault=str(error), own=message or "own run")
    return read_own(bench, crossing, optional(folder / "run.log"), record, optional(folder / "run.sp"),
                    optional(folder / "cells.spice"), table, source, current, message)


# OWN RUNS AGAINST SIGNOFF
@dataclass
class Check:
    bench: str
    compared: int = 0
    worst: float = 0.0
    figure: str = ""
    fault: str = ""

    @property
    def ok(self):
        return not self.fault and self.worst <= TOLERANCE


def compare(bench, reference, own):
    """Largest relative difference between signoff's figures and an own run's, figure by figure."""
    check = Check(bench)
    if reference.fault or own.fault:
        check.fault = f"signoff sim: {reference.fault}" if reference.fault else f"own run: {own.fault}"
        return check
    names = sorted(reference.figures)
    if not names:
        check.fault = "signoff sim printed no figures"
        return check
    if lost := [name for name in names if name not in own.figures]:
        check.fault = f"the own run printed no {', '.join(lost)}"
        return check
    if not reference.truncated and (extra := sorted(set(own.figures) - set(names))):
        check.fault = f"signoff sim printed no {', '.join(extra)}"
        return check
    differences = []
    for name in names:
        first, second = reference.figures[name], own.figures[name]
        if first is None or len(first) != len(second):
            check.fault = f"{name} is {first} in signoff's run and {second} in the own run"
            return check
        for one, other in zip(first, second):
            scale = max(abs(one), abs(other))
            differences.append((abs(one - other) / scale if scale else 0.0, name))
    check.worst, check.figure = max(differences)
    check.compared = len(names)
    return check


# RECORD
def cell(verdict):
    if verdict.ok is False:
        return f"**{verdict.text} FAIL**"
    return verdict.text


def passives_note(runs):
    unused = [name for name in PASSIVES if any(name in run.unused for run in runs.values())]
    if len(unused) == len(PASSIVES):
        return ("- Neither rscale nor cscale is read by the deck or its cells, so the passives crossings are the "
                "locked corners ss and ff.")
    if unused:
        kept = [name for name in PASSIVES if name not in unused][0]
        return f"- {unused[0]} is read by neither the deck nor its cells, so the passives crossings vary {kept} alone."
    return None


def block_section(block, bench, runs):
    heading = f"## {block}" + (f" (bench `{bench}`)" if bench != block else "")
    names = " | ".join(crossing.name for crossing in CROSSINGS)
    lines = [heading, "", f"| Figure | Budget | {names} | Result |", "|---|---|" + "---|" * len(CROSSINGS) + "---|"]
    failures = []
    for budget in (one for one in BUDGETS if one.bench == bench):
        verdicts = [judge(budget, runs[crossing.name]) for crossing in CROSSINGS]
        failed = [verdict for verdict in verdicts if verdict.ok is False]
        result = "FAIL" if failed else "pass"
        lines.append(f"| {budget.figure} | {budget.text()} | " + " | ".join(cell(verdict) for verdict in verdicts)
                     + f" | {result} |")
        for crossing, verdict in zip(CROSSINGS, verdicts):
            if verdict.ok is False and not runs[crossing.name].fault:
                known = KNOWN.get((bench, budget.figure, crossing.name))
                failures.append(f"{block} at {crossing.name}: {verdict.message}." + (f" {known}" if known else ""))
    for name in (figure for one, figure in CONTEXT if one == bench):
        values = [runs[crossing.name].figures.get(name) for crossing in CROSSINGS]
        lines.append(f"| {name} | | " + " | ".join(number_text(value) if value else "" for value in values) + " | |")
    sources = ["own run" if runs[crossing.name].own else "signoff sim" for crossing in CROSSINGS]
    lines.append("| Run by | | " + " | ".join(sources) + " | |")
    cpu = [runs[crossing.name].cpu_s for crossing in CROSSINGS]
    lines.append("| CPU seconds | | " + " | ".join("" if value is None else f"{value:.0f}" for value in cpu) + " | |")
    for crossing in CROSSINGS:
        if runs[crossing.name].fault:
            failures.append(f"{block} at {crossing.name}: the run failed ({runs[crossing.name].fault}).")
    reasons = [f"- {budget.figure}: {budget.reason}." for budget in BUDGETS if budget.bench == bench]
    missing = [f"- {what}: no figure, because {why}." for one, what, why in NO_FIGURE if one == bench]
    lines += ["", "Where the budgets come from:", "", *reasons, *missing, ""]
    notes = [f"- {OWN_NOTE}." if any(run.own for run in runs.values()) else None, passives_note(runs)]
    if notes := [note for note in notes if note]:
        lines += ["Runs:", "", *notes, ""]
    return lines, failures


def check_section(checks):
    lines = ["| Bench | Figures compared | Largest difference | In figure | CPU s, both runs | Result |",
             "|---|---|---|---|---|---|"]
    failures = []
    for bench, (check, cpu) in checks.items():
        if check.fault:
            lines.append(f"| {bench} | | | | {cpu:.0f} | **FAIL** |")
            failures.append(f"own run of {bench} against signoff sim at ss: {check.fault}.")
            continue
        result = "pass" if check.ok else "**FAIL**"
        lines.append(f"| {bench} | {check.compared} | {100 * check.worst:.3g} % | {check.figure} | {cpu:.0f} | "
                     f"{result} |")
        if not check.ok:
            failures.append(f"own run of {bench} against signoff sim at ss: {check.figure} differs by "
                            f"{100 * check.worst:.3g} %, more than {100 * TOLERANCE:g} %.")
    return lines, failures


def record_text(results, checks, table):
    """The record, from one Run per bench and crossing and the own runs' checks at ss."""
    starts = sorted(run.started for per_bench in results.values() for run in per_bench.values() if run.started)
    span = f"between {starts[0][:16].replace('T', ' ')} and {starts[-1][:16].replace('T', ' ')} UTC" if starts else \
        "at no recorded time"
    cpu = {crossing.name: sum(results[bench][crossing.name].cpu_s or 0 for bench in BLOCKS.values())
           for crossing in CROSSINGS}
    checked, check_failures = check_section(checks)
    lines = [
        "Written by `python -m caylo.crossings`, which rebuilds it from its run folders with `--from-runs`.",
        "",
        "# Block benches at crossed corners",
        "",
        "Each block's own bench was run once at four crossings of the specification's ranges, outside CI, "
        "with `signoff sim signoff/caylo.toml BENCH` and the options in the table below. The runs started "
        f"{span}. All figures are schematic: kit transistors with ideal resistors and capacitors and "
        "0.15 fF on every local net. The budgets are the sign-off rows that read these figures and the "
        "block budgets of the architecture's table of blocks and ports. A budget marked \"at ss\" applies at "
        "the two crossings on the slow process and one marked \"at ff\" at the two on the fast process. "
        "Every other budget applies at all four. Values are rounded here to four digits.",
        "",
        "| Crossing | Process | vdd (V) | Temperature (°C) | rscale | cscale | Options | CPU s, all blocks |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for crossing in CROSSINGS:
        settings = expected(crossing, table)
        lines.append(f"| {crossing.name} | {settings['process']} | {settings['vdd']:g} | {settings['temp']:g} | "
                     f"{settings['rscale']:g} | {settings['cscale']:g} | `{' '.join(crossing.options())}` | "
                     f"{cpu[crossing.name]:.0f} |")
    lines += [
        "",
        "## Own runs",
        "",
        "signoff sim refuses `--at rscale` and `--at cscale` for a deck that does not name the parameter, "
        "even where the bench's cells read it. Such a run is replaced by an own run, marked in the tables below. "
        "The bench's deck is placed behind a header with the crossing's models, temperature and parameters, "
        "the cells come from the netlists in build/circuits, and ngspice runs it in batch. The figures are "
        "the \"name = number\" lines of its log. The parameters are stated again after the deck, because the "
        "deck's own `.param` defaults would otherwise win, and the run echoes the values it resolved. "
        "A run whose resolved values, analysis temperature, deck or cells differ from the crossing and the "
        "current sources is recorded as failed.",
        "",
        f"The method was checked at the locked corner ss, where an own run must give every figure of "
        f"`signoff sim` within {100 * TOLERANCE:g} %.",
        "",
        *checked,
        "",
    ]
    failures = list(check_failures)
    for block, bench in BLOCKS.items():
        section, failed = block_section(block, bench, results[bench])
        lines += section
        failures += failed
    lines += ["## Failures", ""]
    lines += [f"- {failure}" for failure in failures] or ["None."]
    return "\n".join(lines) + "\n", failures


def collect(runs, table):
    results = {bench: {crossing.name: load_run(bench, crossing, runs, table) for crossing in CROSSINGS}
               for bench in BLOCKS.values()}
    checks = {}
    for bench in CHECKED:
        reference = load_run(bench, LOCKED_SS, runs, table)
        folder = run_folder(runs, bench, LOCKED_SS) / OWN
        try:
            own = load_own(bench, LOCKED_SS, folder, table, bench_text(bench))
        except CrossingError as error:
            own = Run(bench, LOCKED_SS, fault=str(error))
        checks[bench] = (compare(bench, reference, own), (reference.cpu_s or 0) + (own.cpu_s or 0))
    return results, checks


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m caylo.crossings")
    parser.add_argument("--only", action="append", choices=list(BLOCKS.values()), help="run this bench alone")
    parser.add_argument("--crossing", action="append", choices=[*CROSSING_NAMES, LOCKED_SS.name],
                        help="run this crossing alone")
    parser.add_argument("--from-runs", action="store_true", help="write the record from the run folders, running nothing")
    parser.add_argument("--runs", default=str(RUNS), help="folder of the runs")
    parser.add_argument("--record", default=str(RECORD), help="record to write")
    parser.add_argument("--workers", type=int, default=WORKERS, choices=[1, 2, 3])
    args = parser.parse_args(argv)
    try:
        table = corners()
        if not args.from_runs:
            benches = args.only or list(BLOCKS.values())
            names = args.crossing or [*CROSSING_NAMES, LOCKED_SS.name]
            every = CROSSING_NAMES | {LOCKED_SS.name: LOCKED_SS}
            jobs = [(bench, every[name]) for bench in benches for name in names
                    if name in CROSSING_NAMES or bench in CHECKED]
            run_all(jobs, args.runs, args.workers)
        text, failures = record_text(*collect(args.runs, table), table)
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2
    Path(args.record).write_text(text)
    for failure in failures:
        print(f"FAIL {failure}")
    print(f"{len(failures)} failures; record in {args.record}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
