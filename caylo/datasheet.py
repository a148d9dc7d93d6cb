import argparse
import ast
import math
import os
import re
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from .records import WIRE_DOUBLED, RecordError, signoff_config

ROOT = Path(__file__).resolve().parent.parent
SIGNOFF_RECORD = "doc/records/signoff_run.md"
LANE_ALL_RECORD = "doc/lane_all.md"
WIRELOAD_RECORD = "doc/wireload.md"
CROSSINGS_RECORD = "doc/crossings.md"
BIST_RECORD = "doc/records/bist_tt.md"
SLICE_RTL = "rtl/caylo_slice.sv"
LANE_NETLIST = "circuits/lane.sp"
README = "README.md"

# how each bench or record made its figures
SOURCES = {
    "model": "model", "logic": "model", "bist": "model",
    "eye": "schematic", "slicer": "schematic", "lane": "schematic", "delay": "schematic",
    "delay_walk": "schematic", "tx_driver": "schematic", "tx_bias": "schematic", "word_window": "schematic",
    "lane-all": "schematic", "wireload": "schematic", "crossings": "schematic",
    "flow": "layout",
}

# PORT DESCRIPTIONS
SLICE_PORTS = {
    "clk_1g": "1 GHz clock, always present (transmit words, registers, time-outs and status)",
    "tx_clk": "each lane's serializer clock, 1 GHz at any phase to clk_1g, the clk1g of the lane's serializer",
    "rst_n": "reset, asserted low, released synchronously in each domain",
    "reg_write": "register write strobe (clk_1g)",
    "reg_read": "register read strobe, one read a cycle at most (clk_1g)",
    "reg_addr": "register address (clk_1g)",
    "reg_wdata": "register write data (clk_1g)",
    "reg_rdata": "register read data, three cycles after the read (clk_1g)",
    "reg_rvalid": "read data valid, one cycle with each read's data (clk_1g)",
    "tx_data": "transmit word of each lane to its serializer, 16 bits a lane (tx_clk of the lane)",
    "rx_clk": "receive word clock of each lane, from its deserializer",
    "rx_data": "received word of each lane, 16 bits a lane (rx_clk of the lane)",
    "ref_code": "reference DAC codes, four slicers of 6 bits a lane",
    "delay_code": "deskew codes I and Q, 6 bits each a lane",
    "tx_word": "user word of each lane, 32 bits a lane, bit 0 sent first, taken at the end of a cycle with tx_ready high (clk_1g)",
    "tx_ready": "high one cycle in two on the slice's word phase, low for the three words of an alignment send (clk_1g)",
    "rx_word": "received user words, the words of one transmit cycle on every lane together, zero in every cycle without rx_valid (clk_1g)",
    "rx_valid": "high one cycle in two, with each word, once every enabled lane is aligned and DATA or FAR is set (clk_1g)",
}
LANE_PINS = {
    "d": ("input", "transmit word, 16 bits at 1 GHz, wired to the lane's tx_data and settled within the serializer's "
                   "word window (see Timing at the logic's pins)"),
    "clk1g": ("input", "1 GHz word clock of the serializer, wired to the lane's tx_clk; it rises with ph0, and may "
                       "lead ph0 by at most the serializer's setup margin on q and lag it by at most its hold margin, "
                       "as the block table of the design notes gives them (CAYLO, Blocks)"),
    "ph": ("input", "4 GHz transmit phases, 90° apart"),
    "ireftx": ("input", "20 µA reference current of the data driver's bias"),
    "irefclk": ("input", "20 µA reference current of the forwarded clock drivers' bias"),
    **{f"r{slicer}c": ("input", f"reference DAC code of slicer {slicer}") for slicer in range(4)},
    "di": ("input", "deskew code of the I clock"),
    "dq": ("input", "deskew code of the Q clock"),
    "na": ("bench", "neighbour traces of the data channel, transmit end"),
    "nb": ("bench", "neighbour traces of the data channel, receive end"),
    "ia": ("bench", "neighbour traces of the I clock channel, transmit end"),
    "ib": ("bench", "neighbour traces of the I clock channel, receive end"),
    "qa": ("bench", "neighbour traces of the Q clock channel, transmit end"),
    "qb": ("bench", "neighbour traces of the Q clock channel, receive end"),
    "rxd": ("output", "received word, 16 bits, launched on the rising edge of clk1g_rx and wired to the lane's "
                      "rx_data"),
    "clk1g_rx": ("output", "receive word clock, the delayed I clock divided by 4, wired to the lane's rx_clk; the "
                           "logic takes rxd on its falling edge"),
    "vddtx": ("supply", "transmitter"),
    "vddrx": ("supply", "slicers, DACs and deserializer"),
    "vddclk": ("supply", "the lane's deskew lines"),
    "vddsclk": ("supply", "shared clock path (clock drivers, amplifiers and trunk)"),
    "vss": ("ground", "common ground"),
}

# TIMING AT THE LOGIC'S PINS
# rows that hold the circuits to the budgets of flow/analog_pins.tcl, then the flow's slack on those pins
PIN_TIMING_ROWS = {
    "rx_data_launch_earliest": "Earliest rxd change after clk1g_rx rises",
    "rx_data_launch_latest": "Latest rxd change after clk1g_rx rises",
    "tx_data_settle": "Latest settling of d0..d15 after clk1g rises that the serializer takes",
    "tx_data_hold": "Earliest change of the next word on d0..d15 after clk1g rises that the serializer takes",
    "flow_rx_data_setup_slack": "Worst setup slack of the logic from rx_data",
    "flow_rx_data_hold_slack": "Worst hold slack of the logic from rx_data",
    "flow_tx_data_setup_slack": "Worst setup slack of the logic to tx_data",
    "flow_tx_data_hold_slack": "Worst hold slack of the logic to tx_data",
}

# RECORD FORMATS
LANE_ALL_HEADER = ["Corner", "Temp (C)", "Bits", "Errors", "Eye height (mV)", "Eye width (UI)", "Reference codes",
                   "Delay I, Q", "Model error, height / width (%)", "Energy (pJ/bit)", "CPU (s)", "Result"]
EYE_HEADER = ["Corner", "Height (mV)", "Width (UI)", "Quiet height (mV)", "Crosstalk loss (mV)", "Bits", "CPU (s)",
              "Run"]
SLICER_HEADER = ["Corner", "Raw offset, worst (mV)", "Residual after trim, worst (mV)", "Sigma (mV)", "Seeds",
                 "CPU (s)", "Run"]
CROSSING_HEADER = ["Crossing", "Process", "vdd (V)", "Temperature (°C)", "rscale", "cscale", "Options",
                   "CPU s, all blocks"]
OWN_HEADER = ["Bench", "Figures compared", "Largest difference", "In figure", "CPU s, both runs", "Result"]
BIST_FIGURES = ["trained", "train_us", "reference_code0", "reference_code1", "reference_code2", "reference_code3",
                "delay_code_i", "delay_code_q", "bit_slip", "gearbox_phase", "prbs31_errors", "prbs31_bits",
                "map_slicer", "map_delay_codes_scanned", "map_delay_codes_passing", "map_reference_opening_at_trained",
                "map_delay_opening_at_trained", "delay_step_breaches", "cpu_s"]
FAILED_TOKENS = ("missing", "error", "none")     # a generator's word for a figure that a failed run lacks


class DatasheetError(Exception):
    pass


# MARKDOWN
PIPE = re.compile(r"(?<!\\)\|")
SEPARATOR = re.compile(r":?-+:?")


def read_lines(root, name):
    path = Path(root) / name
    try:
        return path.read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"{name}: cannot be read ({error.strerror or error})") from None


def split_cells(line):
    line = line.strip()
    if len(line) < 2 or not line.startswith("|") or not line.endswith("|"):
        return None
    return [cell.strip().replace("\\|", "|") for cell in PIPE.split(line[1:-1])]


def section(lines, heading, name):
    """Lines under a heading, up to the next heading of the same or a higher level."""
    level = len(heading) - len(heading.lstrip("#"))
    for start, line in enumerate(lines):
        if line.strip() == heading:
            break
    else:
        raise DatasheetError(f"{name}: no section {heading!r}")
    body = []
    for line in lines[start + 1:]:
        found = re.match(r"^(#+) ", line)
        if found and len(found.group(1)) <= level:
            break
        body.append(line)
    return body


def first_table(lines, header, name, where):
    """Rows of the first table in lines as dictionaries; its header must be the one given."""
    for start, line in enumerate(lines):
        if line.strip().startswith("|"):
            break
    else:
        raise DatasheetError(f"{name}: no table in {where}")
    found = split_cells(lines[start])
    if found != header:
        raise DatasheetError(f"{name}: the table in {where} has the header {found}, not {header}")
    rule = split_cells(lines[start + 1]) if start + 1 < len(lines) else None
    if not rule or len(rule) != len(header) or not all(SEPARATOR.fullmatch(cell) for cell in rule):
        raise DatasheetError(f"{name}: the table in {where} has no rule under its header")
    rows = []
    for line in lines[start + 2:]:
        if not line.strip():
            break
        cells = split_cells(line)
        if cells is None or len(cells) != len(header):
            raise DatasheetError(f"{name}: unparsed table line in {where}: {line.strip()!r}")
        rows.append(dict(zip(header, cells)))
    if not rows:
        raise DatasheetError(f"{name}: the table in {where} is empty")
    return rows


def bullets(lines, name, where):
    """Items of a bullet list, or none where the section says 'None.'."""
    items, none = [], False
    for line in lines:
        text = line.strip()
        if text == "None.":
            none = True
        elif text.startswith("- "):
            items.append(text[2:])
        elif text:
            raise DatasheetError(f"{name}: unparsed line in {where}: {text!r}")
    if none and items:
        raise DatasheetError(f"{name}: {where} says None. and lists items")
    return items


def number(text, name, what):
    try:
        value = float(text.replace("−", "-"))
    except ValueError:
        raise DatasheetError(f"{name}: {what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{name}: {what}: {text!r} is not a finite number")
    return value


def numbers(text, separator, count, name, what):
    parts = [part.strip() for part in text.split(separator)]
    if len(parts) != count:
        raise DatasheetError(f"{name}: {what}: {text!r} does not hold {count} numbers")
    return [number(part, name, what) for part in parts]


def key_values(rows, keys, name, where):
    found = {row["Item"]: row["Value"] for row in rows}
    missing = [key for key in keys if key not in found]
    if missing:
        raise DatasheetError(f"{name}: {where} has no {', '.join(missing)}")
    return found


def plain(text):
    return text.strip("`")


def format_number(value):
    if value == 0:
        return "0"
    if abs(value) >= 1e4:
        return f"{value:.0f}"
    return f"{value:.4g}"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell).replace("|", "\\|") for cell in row) + " |" for row in rows]
    return lines


# TAGS
def source_of(figure):
    if "." not in figure:
        raise DatasheetError(f"figure {figure!r} names no bench")
    return figure.split(".")[0]


def tag(source):
    if source not in SOURCES:
        raise DatasheetError(f"no tag is known for bench or record {source!r}")
    return SOURCES[source]


# LIMITS
@dataclass
class Row:
    name: str
    about: str
    figure: str
    low: float | None
    high: float | None
    unit: str
    corners: list
    at: dict = field(default_factory=dict)
    stretch: bool = False

    @property
    def tag(self):
        return tag(source_of(self.figure))

    def limit(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}{unit}"
        if self.low is not None:
            return f"≥ {self.low:g}{unit}"
        if self.high is not None:
            return f"≤ {self.high:g}{unit}"
        return "no limit"

    def run_limit(self):
        """The limit as the sign-off run's table words it."""
        words = []
        if self.low is not None:
            words.append(f"at least {self.low:g}")
        if self.high is not None:
            words.append(f"at most {self.high:g}")
        return ", ".join(words) or "no limit"


def limit_rows(root):
    try:
        config = signoff_config(root)
    except RecordError as error:
        raise DatasheetError(str(error)) from None
    corners = [corner["name"] for corner in config["corner"]]
    rows = []
    for spec in config["spec"]:
        try:
            name, figure = spec["name"], spec["figure"]
            low = None if spec.get("min") is None else float(spec["min"])
            high = None if spec.get("max") is None else float(spec["max"])
            at = {key: float(value) for key, value in spec.get("at", {}).items()}
        except (KeyError, TypeError, ValueError) as error:
            raise DatasheetError(f"[[spec]] row {spec.get('name', '?')}: {error}") from None
        row = Row(name, spec.get("about", name), figure, low, high, spec.get("unit", ""),
                  list(spec.get("corners", corners)), at, bool(spec.get("stretch", False)))
        unknown = [corner for corner in row.corners if corner not in corners]
        if unknown:
            raise DatasheetError(f"[[spec]] row {name}: unknown corners {unknown}")
        tag(source_of(figure))
        rows.append(row)
    return corners, rows


# STATUS
@dataclass
class Verdict:
    status: str
    unmet: bool               # failed in the sign-off run; a stretch row never is
    worst: tuple | None       # (corner, value)
    best: tuple | None


def margin(row, value):
    """Distance inside the nearer limit, negative outside it."""
    margins = []
    if row.low is not None:
        margins.append(value - row.low)
    if row.high is not None:
        margins.append(row.high - value)
    return min(margins)


def verdict_of(row, figures, table_status, item):
    """The sign-off run's outcome for a row, with its worst and best corner for the tables.

    The datasheet judges nothing itself: met or unmet is the run's own item, and the limits only
    order the corners."""
    if row.stretch:
        if item:
            raise DatasheetError(f"{SIGNOFF_RECORD}: the stretch row {row.name} has a sign-off item {item!r}")
        outcome = table_status.split(" on the ")[0].split(" (")[0]
        status = f"stretch, {outcome}"
        unmet = False
    else:
        if item not in ("pass", "fail"):
            raise DatasheetError(f"{SIGNOFF_RECORD}: {row.name} has no pass or fail of the sign-off run")
        unmet = item == "fail"
        status = ("unmet, not measured" if not figures else "unmet") if unmet else "met"
    if not figures or (row.low is None and row.high is None):
        if not row.stretch and not unmet and not figures:
            raise DatasheetError(f"{SIGNOFF_RECORD}: {row.name} passed with no figure")
        return Verdict(status, unmet, None, None)
    ranked = sorted(figures.items(), key=lambda entry: margin(row, entry[1]))
    return Verdict(status, unmet, ranked[0], ranked[-1])


# SIGN-OFF RECORD
@dataclass
class SignoffRun:
    command: str
    commit: str
    tree: str
    verdict: str
    statuses: dict            # row: (status in the run's table, sign-off item)
    limits: dict              # row: limit in the run's table
    values: dict              # row: [(corner, setting, value, unit)]
    open_items: list


def where_setting(text, name):
    words = text.split()
    if not words:
        raise DatasheetError(f"{name}: a value has no corner")
    setting = {}
    for word in words[1:]:
        key, _, value = word.partition("=")
        setting[key] = number(value, name, f"setting {word!r}")
    return words[0], setting


def read_signoff(root):
    name = SIGNOFF_RECORD
    lines = read_lines(root, name)
    run = key_values(first_table(section(lines, "## Run", name), ["Item", "Value"], name, "Run"),
                     ["Command", "Commit", "Tree", "Verdict"], name, "Run")
    statuses, limits = {}, {}
    for row in first_table(section(lines, "## Rows", name), ["Row", "Limit", "Status", "Item"], name, "Rows"):
        statuses[plain(row["Row"])] = (row["Status"], row["Item"])
        limits[plain(row["Row"])] = row["Limit"]
    values = {}
    for row in first_table(section(lines, "## Values", name), ["Row", "Where", "Value", "Unit", "Netlist"], name,
                           "Values"):
        corner, setting = where_setting(row["Where"], name)
        value = number(row["Value"], name, f"{plain(row['Row'])} at {row['Where']}")
        values.setdefault(plain(row["Row"]), []).append((corner, setting, value, row["Unit"]))
    body = section(lines, "## Open items", name)
    if any(line.strip() == "None." for line in body):
        open_items = []
    else:
        open_items = first_table(body, ["Check", "Item", "Status", "Text", "Pending"], name, "Open items")
    return SignoffRun(plain(run["Command"]), run["Commit"], run["Tree"], run["Verdict"], statuses, limits, values,
                      open_items)


def same_setting(have, want):
    return have.keys() == want.keys() and all(math.isclose(have[key], want[key], rel_tol=1e-9) for key in want)


def row_figures(row, run):
    """The row's figure at each corner it names, checked against the limits."""
    name = SIGNOFF_RECORD
    if row.name not in run.statuses:
        raise DatasheetError(f"{name}: the limits' row {row.name} is not in the record")
    entries = run.values.get(row.name, [])
    if not entries:
        if run.statuses[row.name][0] != "not measured":
            raise DatasheetError(f"{name}: the limits' row {row.name} has no figure in the record")
        return {}
    figures = {}
    for corner, setting, value, unit in entries:
        if corner not in row.corners:
            raise DatasheetError(f"{name}: {row.name} has a figure at {corner}, which the row does not name")
        if not same_setting(setting, row.at):
            raise DatasheetError(f"{name}: {row.name} at {corner} was run with {setting}, the row names {row.at}")
        if unit != row.unit:
            raise DatasheetError(f"{name}: {row.name} is in {unit!r}, the limits say {row.unit!r}")
        if corner in figures:
            raise DatasheetError(f"{name}: {row.name} has two figures at {corner}")
        figures[corner] = value
    missing = [corner for corner in row.corners if corner not in figures]
    if missing:
        raise DatasheetError(f"{name}: {row.name} has no figure at {', '.join(missing)}")
    return figures


def row_results(root, run):
    corners, rows = limit_rows(root)
    stale = sorted(set(run.statuses) - {row.name for row in rows})
    if stale:
        raise DatasheetError(f"{SIGNOFF_RECORD}: rows {', '.join(stale)} are not in the limits")
    results = []
    for row in rows:
        figures = row_figures(row, run)
        table_status, item = run.statuses[row.name]
        # the run must have held the row to the limits that the datasheet prints
        if run.limits[row.name] != row.run_limit():
            raise DatasheetError(f"{SIGNOFF_RECORD}: {row.name} was held to {run.limits[row.name]!r} in the run, "
                                 f"the limits say {row.run_limit()!r}")
        verdict = verdict_of(row, figures, table_status, item)
        results.append((row, figures, verdict))
    return corners, results


# OTHER RECORDS
def title_of(lines, name):
    for line in lines:
        if line.startswith("# "):
            return line[2:].strip()
    raise DatasheetError(f"{name}: no title")


def command_of(lines, name):
    for line in lines:
        found = re.match(r"^Command: `([^`]+)`", line)
        if found:
            return found.group(1)
    raise DatasheetError(f"{name}: no command line")


def checked_cell(text, failed, name, what):
    """A number, or the generator's word for a figure that a failed run did not print."""
    if failed and text in FAILED_TOKENS:
        return text
    number(text, name, what)
    return text


def read_lane_all(root):
    name = LANE_ALL_RECORD
    lines = read_lines(root, name)
    title = title_of(lines, name)
    rows = first_table(section(lines, f"# {title}", name), LANE_ALL_HEADER, name, "the runs")
    out = []
    for row in rows:
        where = f"{row['Corner']} at {row['Temp (C)']} C"
        failed = not row["Result"] == "pass"
        if failed and not row["Result"].startswith("FAIL"):
            raise DatasheetError(f"{name}: {where}: result {row['Result']!r} is neither pass nor FAIL")
        for key in ("Temp (C)", "Bits", "Errors", "Eye height (mV)", "Eye width (UI)", "Energy (pJ/bit)", "CPU (s)"):
            checked_cell(row[key], failed, name, f"{where}, {key}")
        for key, separator, count in (("Reference codes", ",", 4), ("Delay I, Q", ",", 2),
                                      ("Model error, height / width (%)", "/", 2)):
            parts = [part.strip() for part in row[key].split(separator)]
            if not (failed and any(part in FAILED_TOKENS for part in parts)):
                numbers(row[key], separator, count, name, f"{where}, {key}")
        out.append(row)
    failures = bullets(section(lines, "## Failures", name), name, "Failures")
    return title, command_of(lines, name), out, failures


def read_wireload(root):
    name = WIRELOAD_RECORD
    lines = read_lines(root, name)
    title = title_of(lines, name)
    commands = [re.match(r"^- `([^`]+)` \((\S+)\)$", text) for text in lines if text.startswith("- `")]
    if not commands or not all(commands):
        raise DatasheetError(f"{name}: no command lines")
    eye = first_table(section(lines, "## Eye at the receive pad", name), EYE_HEADER, name, "the eye table")
    slicer = first_table(section(lines, "## Slicer offset", name), SLICER_HEADER, name, "the slicer table")
    by_corner = {}
    for rows, keys in ((eye, EYE_HEADER[1:-1]), (slicer, SLICER_HEADER[1:-1])):
        for row in rows:
            failed = row["Run"] != "ran"
            for key in keys:
                checked_cell(row[key], failed, name, f"{row['Corner']}, {key}")
            by_corner.setdefault(row["Corner"], {}).update(row)
    if {row["Corner"] for row in eye} != {row["Corner"] for row in slicer}:
        raise DatasheetError(f"{name}: the eye and slicer tables cover different corners")
    checks = []
    for text in bullets(section(lines, "## Against the limits", name), name, "Against the limits"):
        found = re.match(r"^(.*): (met|NOT MET)$", text)
        if not found:
            raise DatasheetError(f"{name}: unparsed check {text!r}")
        checks.append((found.group(1), found.group(2) == "met"))
    if not checks:
        raise DatasheetError(f"{name}: no check against the limits")
    return title, [match.group(1) for match in commands], by_corner, checks


def crossing_cell(text, budgeted, name, what):
    """(text, failed) of one figure at one crossing."""
    found = re.fullmatch(r"\*\*(.+) FAIL\*\*", text)
    value = found.group(1) if found else text
    if not value and not budgeted:
        return "", False
    if found and value in FAILED_TOKENS:
        return value, True
    for part in value.split(".."):
        number(part, name, what)
    return value, bool(found)


def read_crossings(root):
    name = CROSSINGS_RECORD
    lines = read_lines(root, name)
    title = title_of(lines, name)
    crossings = first_table(section(lines, f"# {title}", name), CROSSING_HEADER, name, "the crossings")
    names = [row["Crossing"] for row in crossings]
    own = first_table(section(lines, "## Own runs", name), OWN_HEADER, name, "Own runs")
    headings = [line[3:].strip() for line in lines if line.startswith("## ")]
    blocks = [heading for heading in headings if heading not in ("Own runs", "Failures")]
    if not blocks:
        raise DatasheetError(f"{name}: no block sections")
    budgets = []
    for block in blocks:
        rows = first_table(section(lines, f"## {block}", name), ["Figure", "Budget", *names, "Result"], name, block)
        for row in rows:
            if row["Figure"] == "Run by":
                continue
            if row["Figure"] == "CPU seconds":
                for crossing in names:
                    if row[crossing]:
                        number(row[crossing], name, f"{block}, CPU seconds at {crossing}")
                continue
            budgeted = bool(row["Budget"])
            cells = {crossing: crossing_cell(row[crossing], budgeted, name, f"{block}, {row['Figure']} at {crossing}")
                     for crossing in names}
            if not budgeted:
                continue
            if row["Result"] not in ("pass", "FAIL"):
                raise DatasheetError(f"{name}: {block}, {row['Figure']}: result {row['Result']!r}")
            failed = [crossing for crossing, (_, bad) in cells.items() if bad]
            if (row["Result"] == "FAIL") != bool(failed):
                raise DatasheetError(f"{name}: {block}, {row['Figure']}: result {row['Result']} does not match "
                                     "its cells")
            values = [float(part) for text, _ in cells.values() if text not in FAILED_TOKENS
                      for part in text.split("..")]
            budgets.append((block.split(" (")[0], row["Figure"], row["Budget"], values, failed, row["Result"]))
    failures = bullets(section(lines, "## Failures", name), name, "Failures")
    if any(result == "FAIL" for *_, result in budgets) and not failures:
        raise DatasheetError(f"{name}: a budget failed, but the Failures section lists nothing")
    return title, crossings, own, budgets, failures


def read_bist(root):
    name = BIST_RECORD
    lines = read_lines(root, name)
    title = title_of(lines, name)
    run = key_values(first_table(section(lines, "## Run", name), ["Item", "Value"], name, "Run"),
                     ["Command", "Commit", "Tree", "Training", "Scan"], name, "Run")
    figures = {}
    for row in first_table(section(lines, "## Figures", name), ["Figure", "Value", "Unit"], name, "Figures"):
        tag(source_of(row["Figure"]))
        figures[row["Figure"].split(".", 1)[1]] = number(row["Value"], name, row["Figure"])
    missing = [figure for figure in BIST_FIGURES if figure not in figures]
    if missing:
        raise DatasheetError(f"{name}: no figure {', '.join(missing)}")
    return title, run, figures


# PORTS AND REGISTERS
OPERATORS = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b, ast.Mult: lambda a, b: a * b,
             ast.Div: lambda a, b: a // b}


def evaluate(text, parameters, name):
    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, int):
            return node.value
        if isinstance(node, ast.Name) and node.id in parameters:
            return parameters[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
            return -walk(node.operand)
        raise DatasheetError(f"{name}: cannot evaluate {text!r}")

    try:
        return walk(ast.parse(text.strip(), mode="eval"))
    except SyntaxError:
        raise DatasheetError(f"{name}: cannot evaluate {text!r}") from None


def slice_ports(root):
    name = SLICE_RTL
    text = "\n".join(read_lines(root, name))
    found = re.search(r"module\s+caylo_slice\s*(?:#\s*\((.*?)\)\s*)?\((.*?)\);", text, re.S)
    if not found:
        raise DatasheetError(f"{name}: no port list of module caylo_slice")
    parameters = {key: int(value) for key, value in
                  re.findall(r"parameter\s+(?:int\s+)?(\w+)\s*=\s*(\d+)", found.group(1) or "")}
    ports = []
    for line in found.group(2).splitlines():
        line = line.split("//")[0].strip().rstrip(",").strip()
        if not line:
            continue
        port = re.fullmatch(r"(input|output|inout)\s+(?:logic|wire|reg)?\s*(\[([^:\]]+):([^\]]+)\])?\s*(\w+)", line)
        if not port:
            raise DatasheetError(f"{name}: unparsed port line {line!r}")
        direction, bits, high, low, port_name = port.groups()
        width = 1 if not bits else abs(evaluate(high, parameters, name) - evaluate(low, parameters, name)) + 1
        if port_name not in SLICE_PORTS:
            raise DatasheetError(f"{name}: port {port_name} has no description in the datasheet generator")
        ports.append((port_name, direction, bits or "", width, SLICE_PORTS[port_name]))
    if not ports:
        raise DatasheetError(f"{name}: caylo_slice has no ports")
    return parameters, ports


def lane_pins(root):
    name = LANE_NETLIST
    lines = read_lines(root, name)
    for start, line in enumerate(lines):
        if re.match(r"^\.subckt\s+lane\s", line, re.I):
            break
    else:
        raise DatasheetError(f"{name}: no .subckt lane line")
    words = lines[start].split()[2:]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        words += line[1:].split()
    groups = {}
    for pin in words:
        found = re.fullmatch(r"(.*\D)(\d+)", pin)
        stem, index = (found.group(1), int(found.group(2))) if found else (pin, None)
        groups.setdefault(stem, []).append((pin, index))
    pins = []
    for stem, members in groups.items():
        if stem not in LANE_PINS:
            raise DatasheetError(f"{name}: pins {stem} of .subckt lane have no description in the datasheet generator")
        indices = [index for _, index in members]
        if len(members) > 2 and indices == list(range(len(members))):
            shown = f"{members[0][0]} to {members[-1][0]}"
        else:
            shown = ", ".join(pin for pin, _ in members)
        pins.append((shown, len(members), *LANE_PINS[stem]))
    return pins


def registers(root):
    name = README
    body = section(read_lines(root, name), "## Registers", name)
    rows = first_table(body, ["Address", "Name", "Access", "Fields"], name, "Registers")
    lead = []
    for line in body:
        if line.strip().startswith("|"):
            break
        lead.append(line.strip())
    return " ".join(text for text in lead if text), rows


def trimmed(lines):
    """Lines without the blank ones at either end; images point from doc/ as the datasheet does."""
    lines = [line.replace("](doc/", "](") for line in lines]
    while lines and not lines[0].strip():
        lines.pop(0)
    while lines and not lines[-1].strip():
        lines.pop()
    return lines


def recentre(root):
    """The README's runtime re-centre, with its service sequence, and the figures of its proof."""
    name = README
    lines = read_lines(root, name)
    notes = section(lines, "### Runtime re-centre", name)
    first_table(notes, ["Step", "Host writes or waits for", "Why"], name, "Runtime re-centre")
    figures = section(lines, "### Re-centre after drift", name)
    header = next((split_cells(line) for line in figures if line.strip().startswith("|")), None)
    if not header or header[0] != "Figure" or len(header) != 4:
        raise DatasheetError(f"{name}: Re-centre after drift has no table of a figure at three corners")
    return trimmed(notes), trimmed(figures)


# WRITING
def pin_timing_section(corners, results, run_name):
    """The budgets that the flow times the logic's analog pins with, the circuits' figures against them
    and the logic's slack on those pins, from the sign-off run."""
    found = {row.name: (row, figures, verdict) for row, figures, verdict in results}
    missing = [name for name in PIN_TIMING_ROWS if name not in found]
    if missing:
        raise DatasheetError(f"the limits have no rows {', '.join(missing)} for the timing at the logic's pins")
    lines = ["### Timing at the logic's pins",
             "",
             "The slice logic is timed at its tx_data and rx_data pins with the budgets below, counted from the "
             "rising edge of tx_clk or rx_clk at the pin (`flow/analog_pins.tcl`). The deserializer launches rxd on "
             "the rising edge of clk1g_rx, and the logic takes it on the falling edge, half a period from either "
             "change. The serializer sends the first half of a word while clk1g is low and latches the second half "
             "as clk1g rises again. The circuit rows hold the transistors inside the budgets at every corner, and "
             "the flow rows give the logic's slack against them.",
             ""]
    body = []
    for name, label in PIN_TIMING_ROWS.items():
        row, figures, verdict = found[name]
        unit = f" ({row.unit})" if row.unit else ""
        cells = [format_number(figures[corner]) if corner in figures else "" for corner in corners]
        status = f"**{verdict.status}**" if verdict.unmet else verdict.status
        body.append([f"`{name}`", label + unit, row.limit(), *cells, row.tag, run_name, status])
    return lines + table(["Row", "Figure", "Budget", *corners, "Tag", "Run", "Status"], body)


def results_section(corners, results, run, run_name):
    lines = ["## Results",
             "",
             "### Specification rows",
             "",
             "Each row of the sign-off configuration is shown with its limit, its figures and its outcome in the "
             f"sign-off run {run.commit}, which ended in {run.verdict}. Met and unmet are that run's own outcome; "
             "a row is met when its figure is inside the limit at every corner the row names. A stretch row is "
             "printed with its result but binds nothing.",
             ""]
    body = []
    for row, figures, verdict in results:
        label = row.about.removesuffix(" (schematic)").removesuffix(" (model)")
        if row.at:
            label += " (" + ", ".join(f"{key} = {value:g}" for key, value in row.at.items()) + ")"
        cells = [format_number(figures[corner]) if corner in figures else "" for corner in corners]
        status = f"**{verdict.status}**" if verdict.unmet else verdict.status
        body.append([f"`{row.name}`", label, row.limit(), *cells, row.tag, run_name, status])
    lines += table(["Row", "Figure", "Limit", *corners, "Tag", "Run", "Status"], body)

    # unmet rows
    pending = {plain(item["Item"]): item for item in run.open_items}
    unmet = [(row, verdict) for row, _, verdict in results if verdict.unmet]
    lines += ["", "### Unmet rows", ""]
    if not unmet:
        lines.append("Every row that binds was met.")
    names = {row.name for row, _, _ in results}
    others = [item for item in run.open_items if plain(item["Item"]) not in names]
    for row, verdict in unmet:
        if verdict.best is None:
            item = pending.get(row.name)
            reason = f" The run reports that {item['Text']}, and the open item reads: {item['Pending']}." \
                if item and item["Pending"] else (f" The run reports that {item['Text']}." if item else "")
            lines.append(f"- `{row.name}` ({row.limit()}) is unmet with no figure, because the run did not "
                         f"measure it.{reason}")
        else:
            corner, value = verdict.best
            unit = f" {row.unit}" if row.unit else ""
            lines.append(f"- `{row.name}` ({row.limit()}) is unmet. Its best figure is {format_number(value)}{unit} "
                         f"at {corner} and its worst {format_number(verdict.worst[1])}{unit} at {verdict.worst[0]} "
                         f"({row.tag}, {run_name}).")
    if others:
        lines += ["", "Other open items of the sign-off run:", ""]
        lines += [f"- {item['Check']} `{plain(item['Item'])}` ({item['Status']}): {item['Text']}"
                  + (f" (open item: {item['Pending']})" if item["Pending"] else "") for item in others]
    return lines


def lane_all_section(record):
    title, command, rows, failures = record
    temperatures = sorted({number(row["Temp (C)"], LANE_ALL_RECORD, "temperature") for row in rows})
    ends = " and ".join(f"{value:g} °C" for value in temperatures)
    lines = ["### Lane at both temperature ends",
             "",
             f"The lane bench ran at every corner at {ends} with the corner's supply and passives (`make lane-all`, "
             f"record \"{title}\"). A run passes when it compared at least 127 bits with no error.",
             ""]
    body = [[row["Corner"], row["Temp (C)"], row["Bits"], row["Errors"], row["Eye height (mV)"],
             row["Eye width (UI)"], row["Model error, height / width (%)"], row["Energy (pJ/bit)"], tag("lane-all"),
             row["Result"]] for row in rows]
    lines += table(["Corner", "Temperature (°C)", "Bits", "Errors", "Eye height (mV)", "Eye width (UI)",
                    "Model error, height / width (%)", "Energy (pJ/bit)", "Tag", "Result"], body)
    lines += [""] + ([f"- {failure}" for failure in failures] if failures else ["Every run passed."])
    return lines


def wireload_section(record):
    title, commands, by_corner, checks = record
    lines = ["### Doubled wire loads",
             "",
             f"The eye and slicer benches ran with cwire at {WIRE_DOUBLED * 1e15:.2g} fF on every local net, and the "
             f"clock trunk's wire capacitance doubled with it (`make wireload`, record \"{title}\"). Nothing analog "
             "is drawn on ASAP7, so this stands for the layout of the lane.",
             ""]
    body = [[corner, row["Height (mV)"], row["Width (UI)"], row["Crosstalk loss (mV)"],
             row["Residual after trim, worst (mV)"], row["Raw offset, worst (mV)"], tag("wireload"),
             "ran" if row["Run"] == "ran" else row["Run"]] for corner, row in by_corner.items()]
    lines += table(["Corner", "Eye height (mV)", "Eye width (UI)", "Crosstalk loss (mV)",
                    "Residual offset, worst (mV)", "Raw offset, worst (mV)", "Tag", "Run"], body)
    missed = [text for text, met in checks if not met]
    lines.append("")
    if missed:
        lines += ["The record's checks against the limits that were not met:", ""]
        lines += [f"- {text}" for text in missed]
    else:
        lines.append(f"All {len(checks)} checks of the record against the limits were met.")
    return lines


def crossings_section(record):
    title, crossings, own, budgets, failures = record
    lines = ["### Crossed corners",
             "",
             f"Each block's own bench ran once at four crossings of the specification's ranges (`make crossings`, "
             f"record \"{title}\").",
             ""]
    lines += table(["Crossing", "Process", "vdd (V)", "Temperature (°C)", "rscale", "cscale"],
                   [[row["Crossing"], row["Process"], row["vdd (V)"], row["Temperature (°C)"], row["rscale"],
                     row["cscale"]] for row in crossings])
    checked = ", ".join(f"{row['Bench']} {row['Result'].strip('*')} ({row['Largest difference']})" for row in own)
    lines += ["",
              "Where the sign-off command refuses a passives crossing, the generator runs the deck itself behind "
              f"its own corner header. Those runs were checked against signoff sim at ss: {checked}.",
              ""]
    body = []
    for block, figure, budget, values, failed, result in budgets:
        spread = f"{format_number(min(values))} to {format_number(max(values))}" if values else ""
        outcome = f"**FAIL at {', '.join(failed)}**" if failed else result
        body.append([block, figure, budget, spread, tag("crossings"), outcome])
    lines += table(["Block", "Figure", "Budget", "Over the crossings", "Tag", "Result"], body)
    lines += [""] + ([f"- {failure}" for failure in failures] if failures else ["Every budget held."])
    return lines


def bist_section(record):
    title, run, figures = record
    number_of = {key: format_number(value) for key, value in figures.items()}
    references = ", ".join(number_of[f"reference_code{slicer}"] for slicer in range(4))
    lines = ["### Built-in self-test",
             "",
             "`make bist` trains one lane of the slice on the model at tt, checks PRBS31 and scans one slicer's "
             f"margin map (record \"{title}\"). The lane's status after training reads \"{run['Training']}\", and "
             f"the scan {'finished' if run['Scan'] == 'finished' else 'did not finish'}.",
             ""]
    body = [["Lane trained without a flag", "yes" if figures["trained"] == 1 else "no"],
            ["Training time (µs)", number_of["train_us"]],
            ["Reference codes, slicers 0 to 3", references],
            ["Delay codes I, Q", f"{number_of['delay_code_i']}, {number_of['delay_code_q']}"],
            ["Bit slip, gearbox phase", f"{number_of['bit_slip']}, {number_of['gearbox_phase']}"],
            ["PRBS31 errors / bits checked", f"{number_of['prbs31_errors']} / {number_of['prbs31_bits']}"],
            [f"Margin map of slicer {number_of['map_slicer']}, delay codes passing / scanned",
             f"{number_of['map_delay_codes_passing']} / {number_of['map_delay_codes_scanned']}"],
            ["Reference opening at the trained delay code (codes)", number_of["map_reference_opening_at_trained"]],
            ["Delay opening at the trained reference code (codes)", number_of["map_delay_opening_at_trained"]],
            ["Breaches of the one-step delay rule", number_of["delay_step_breaches"]],
            ["CPU seconds", number_of["cpu_s"]]]
    lines += table(["Figure", "Value", "Tag"], [[label, value, tag("bist")] for label, value in body])
    return lines


FLOW_RECORD = "doc/flow.md"


def read_flow(root):
    """Figures of the routed slice logic from the record of make flow."""
    name = FLOW_RECORD
    lines = read_lines(root, name)
    title = title_of(lines, name)
    rows = {}
    for row in first_table(section(lines, "## Rows", name), ["Row", "Figure", "Value", "Limit", "Result"], name,
                           "Rows"):
        rows[plain(row["Row"])] = (number(row["Value"], name, plain(row["Row"])), row["Limit"],
                                   row["Result"].strip("*"))
    for row in ("flow_setup_slack", "flow_hold_slack", "flow_violations"):
        if row not in rows:
            raise DatasheetError(f"{name}: no row {row}")
    size = {}
    for row in first_table(section(lines, "## Size", name), ["Figure", "Value"], name, "Size"):
        size[row["Figure"]] = row["Value"]
    slice_figures = ("Standard cells in the slice, sixteen lanes included", "Cell area (µm²)",
                     "Core area of the slice (µm²)")
    lane_figures = ("Standard cells of one lane", "Cell area of one lane (µm²)", "Core area of one lane (µm²)")
    wanted = slice_figures if slice_figures[0] in size else lane_figures
    for figure in wanted:
        if figure not in size:
            raise DatasheetError(f"{name}: no size figure {figure!r}")
        number(size[figure], name, figure)
    size = {figure: size[figure] for figure in wanted}
    runs = first_table(section(lines, "## Runs", name), ["Run", "Commit", "Planted fault", "Threads",
                                                          "CPU of the steps (s)", "Result"], name, "Runs")
    clean = [run for run in runs if run["Run"] == "clean"]
    if not clean:
        raise DatasheetError(f"{name}: no clean run")
    return title, rows, size, clean[0]["Commit"]


def flow_section(flow):
    title, rows, size, commit = flow
    run = f"make flow {commit}"
    lines = ["### Slice logic after place and route", "",
             f"`make flow` hardens one lane as a macro with the stock OpenROAD flow, then places sixteen copies "
             f"around the register block and routes the slice (record \"{title}\"). Slack is the worst of the "
             "levels that the record's clean run routed, each timed at the kit's slow and fast libraries with a "
             "5 % derate, and the Result column says which levels those were. The flow runs outside CI, so these "
             "rows are unmet in the sign-off run and stand in `signoff/pending`.", ""]
    body = [[f"`{row}`", f"{value:.4g}", limit, "layout", run, result] for row, (value, limit, result) in rows.items()]
    body += [[figure, value, "", "layout", run, ""] for figure, value in size.items()]
    return lines + table(["Row or figure", "Value", "Limit", "Tag", "Run", "Result"], body)


def datasheet(root):
    root = Path(root)
    run = read_signoff(root)
    run_name = f"sign-off {run.commit}"
    corners, results = row_results(root, run)
    lane_all = read_lane_all(root)
    wireload = read_wireload(root)
    crossings = read_crossings(root)
    bist = read_bist(root)
    flow = read_flow(root)
    parameters, ports = slice_ports(root)
    pins = lane_pins(root)
    register_lead, register_rows = registers(root)
    recentre_notes, recentre_figures = recentre(root)

    lines = ["# CAYLO datasheet",
             "",
             "Written by `make datasheet` (`python -m caylo.datasheet`) from the committed records of its runs. "
             "Do not edit by hand.",
             "",
             "CAYLO is one 16 Gb/s data lane of a die-to-die PHY slice on the ASAP7 predictive FinFET kit at 0.7 V. "
             "A slice holds 16 lanes and a forwarded I/Q clock pair. The transmitter is quarter-rate, with a 16:4 "
             "serializer into a 4:1 N-over-N driver, and sends single-ended, ground-referenced symbols of 170 mV "
             "into 50 Ω across 12 mm of package trace. The receiver samples the pad with four StrongARM slicers, "
             "each on its own 6-bit reference DAC, clocked from the forwarded clocks through a per-lane deskew "
             "line, and a 4:16 deserializer hands 16-bit words to the slice logic. There is no equaliser. The "
             "slice logic trains every lane by setting each slicer's reference, which also cancels its offset, and "
             "the two deskew codes, and it checks PRBS7 and PRBS31 and scans a margin map. It carries a core's raw "
             "32-bit words on every lane to a slice on the facing die, which hands the words of one transmit cycle "
             "out on every lane together at a fixed latency, after both slices have trained and aligned on what "
             "the other sends.",
             "",
             "Every figure is tagged by what produced it. A `model` figure comes from the link model on block "
             "figures measured at the corner, or from the slice logic in Icarus around that model. A `schematic` "
             "figure comes from kit transistors with ideal resistors and capacitors and 0.15 fF on every local net. "
             "A `layout` figure comes from the logic after the place-and-route flow. Each table names the run that "
             "made its figures, and the runs are listed at the end.",
             "",
             "## Ports",
             "",
             "### Slice logic",
             ""]
    setting = ", ".join(f"{key} = {value}" for key, value in parameters.items())
    lines += table(["Port", "Direction", "Range", f"Width ({setting})" if setting else "Width", "Description"],
                   [[f"`{port}`", direction, f"`{bits}`" if bits else "", width, text]
                    for port, direction, bits, width, text in ports])
    lines += ["", "### Lane", "",
              "The analog pins of one lane as the lane's netlist orders them. Pins marked bench end the neighbour "
              "traces of the package model, where a testbench drives its aggressors.",
              ""]
    lines += table(["Pins", "Count", "Kind", "Description"], [list(pin) for pin in pins])
    lines += [""] + pin_timing_section(corners, results, run_name)
    lines += ["", "## Registers", "", register_lead, ""]
    lines += table(["Address", "Name", "Access", "Fields"],
                   [[row["Address"], row["Name"], row["Access"], row["Fields"]] for row in register_rows])
    lines += ["", "## Runtime re-centre", "", *recentre_notes, "", "### Re-centre after drift", "", *recentre_figures]
    lines += [""] + results_section(corners, results, run, run_name)
    lines += [""] + flow_section(flow)
    lines += ["", "## Recorded sweeps", "",
              "These sweeps run outside CI. Each figure below is taken from the record that its generator wrote.",
              ""]
    lines += lane_all_section(lane_all) + [""]
    lines += wireload_section(wireload) + [""]
    lines += crossings_section(crossings) + [""]
    lines += bist_section(bist)
    lines += ["", "## Runs", ""]
    lines += table(["Run", "Command", "Commit", "Record"],
                   [[run_name, f"`{run.command}`", f"{run.commit} ({run.tree} tree)", "Sign-off run"],
                    ["make lane-all", f"`{lane_all[1]}`", "not recorded", lane_all[0]],
                    ["make wireload", "<br>".join(f"`{command}`" for command in wireload[1]), "not recorded",
                     wireload[0]],
                    ["make crossings", "`python -m caylo.crossings`", "not recorded", crossings[0]],
                    ["make bist", bist[1]["Command"], f"{bist[1]['Commit']} ({bist[1]['Tree']} tree)", bist[0]],
                    [f"make flow {flow[3]}", "`make flow`", flow[3], flow[0]]])
    return "\n".join(lines) + "\n"


def write(target, text):
    target.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=target.parent, prefix=".datasheet.")
    with os.fdopen(handle, "w") as stream:
        stream.write(text)
    os.replace(temporary, target)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m caylo.datasheet",
                                     description="Writes the datasheet from the committed records.")
    parser.add_argument("--root", default=str(ROOT), help="checkout whose records are read")
    parser.add_argument("--write", help="datasheet to write (default doc/datasheet.md of the root)")
    args = parser.parse_args(argv)
    root = Path(args.root)
    target = Path(args.write) if args.write else root / "doc" / "datasheet.md"
    try:
        text = datasheet(root)
    except DatasheetError as error:
        print(f"datasheet: {error}; nothing written", file=sys.stderr)
        return 1
    write(target, text)
    print(f"written to {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
