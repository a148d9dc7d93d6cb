"""The transistor lane: PRBS7 from parallel word to parallel word through the package."""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import measure, raw, spice
from .netlist import PORTS
from .prbs import WORD_BITS, prbs, words_from_bits

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"
LEAVES = list(PORTS)
HIERARCHY = ["channel.sp", "tx_lane.sp", "clk_rx.sp", "rx_lane.sp", "lane.sp"]

UI = 62.5e-12
WORD = WORD_BITS * UI
BITRATE = 1 / UI
FIRST_EDGE = 100e-12         # first rising edge of ph0 and clk1g
LOGIC_DELAY = 50e-12         # words change this long after clk1g rises
EDGE = 10e-12
SOURCE_OHMS = 50
RAMP = "pwl(0 0 100p {vdd})"
SETTLE = 4e-9                # start-up of bias, amplifier, DAC and divider
DAC_SETTLE = 5e-9
CALIBRATION_STOP = 6.5e-9
LANE_STOP = 12.8e-9
MAX_STEP = "2p"              # 1 ps gave the same eye within 0.5 mV and the same clock edges within 0.5 ps
ENERGY_START = FIRST_EDGE + 4e-9
ENERGY_WORDS = 8
IREF = 20e-6
VOH_SHARE = 0.17 / 0.70      # aggressor swing at the pad, as a share of vdd
SHARED_LANES = 16
MID_CODE = 28
DELAY_START_CODE = 32
CLEAR_SHARE = 0.125          # ones-count departure that counts as clearly off 50 %

AGGRESSORS = {"na0": (9, 0x1), "na2": (11, 0x5a5), "ia0": (15, 0x1234), "ia2": (23, 0x2f00d),
              "qa0": (9, 0x1aa), "qa2": (11, 0x3c3)}
FAR_ENDS = ["nb0", "nb2", "ib0", "ib2", "qb0", "qb2"]
SLICER_CLOCKS = ["cki", "ckq", "ckib", "ckqb"]


class LaneError(Exception):
    pass


@dataclass
class Codes:
    reference: list = field(default_factory=lambda: [MID_CODE] * 4)
    delay_i: int = DELAY_START_CODE
    delay_q: int = DELAY_START_CODE


# NETLISTS
def subcircuits(text):
    """Split a netlist into {name: lines} of its subcircuits, restoring xschem's '**.subckt'."""
    text = re.sub(r"^\*\*\.(subckt|ends)", r".\1", text, flags=re.MULTILINE | re.IGNORECASE)
    cells, current = {}, None
    for line in text.splitlines():
        low = line.strip().lower()
        if low.startswith(".subckt"):
            current = line.split()[1]
            cells[current] = [line]
        elif current:
            cells[current].append(line)
            if low.startswith(".ends"):
                current = None
    return cells


def cell_library(setting, behavioural):
    """Leaf cells for a deck: the corner's netlist, less the blocks swapped for models."""
    cells = subcircuits(setting.netlist.read_text()) if setting.netlist.exists() else {}
    lines = []
    for leaf in LEAVES:
        if leaf in behavioural:
            continue
        if leaf not in cells:
            raise LaneError(f"no netlist of {leaf}")
        lines += cells[leaf]
    includes = []
    if behavioural:
        includes = [CIRCUITS / "behavioural" / name for name in ("digital.sp", "analog.sp")]
        includes += [CIRCUITS / "behavioural" / f"{leaf}.sp" for leaf in behavioural
                     if (CIRCUITS / "behavioural" / f"{leaf}.sp").exists()]
        models = {"tx_serializer", "rx_deserializer"}
        analog = set(LEAVES) - models
        keep_analog = analog & set(behavioural)
        if keep_analog != analog:
            # analog.sp holds every analog model: drop the ones that run as transistors
            text = (CIRCUITS / "behavioural" / "analog.sp").read_text()
            parts = subcircuits(text)
            chosen = [l for name, body in parts.items() if name in keep_analog or name.startswith("bhv_") for l in body]
            path = setting.folder / "behavioural_analog.sp"
            path.write_text("\n".join(chosen) + "\n")
            includes = [p for p in includes if p.name != "analog.sp"] + [path]
    return "\n".join(lines) + "\n", includes


def standalone_netlist(folder):
    """All leaf netlists built from the schematics, for a run outside the sign-off command."""
    parts = []
    for leaf in LEAVES:
        path = ROOT / "build" / "circuits" / f"{leaf}.spice"
        if path.exists():
            parts.append(path.read_text())
    path = Path(folder) / "cells.spice"
    path.write_text("\n".join(parts))
    return path


# STIMULUS
def pwl(bits, start, period, high, edge=EDGE):
    """PWL points of a bit stream whose bit k starts at start + k * period."""
    points = [(0.0, high * bits[0])]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            at = start + k * period
            points.append((at - edge / 2, high * bits[k - 1]))
            points.append((at + edge / 2, high * bits[k]))
    return " ".join(f"{t:.4e} {v:.4g}" for t, v in points)


def sent_stream(stop):
    """PRBS7 words covering the run, and their serial bits."""
    words = int(np.ceil(stop / WORD)) + 2
    bits = prbs(7, words * WORD_BITS)
    return words_from_bits(bits), bits


def lane_deck(setting, cells, includes, codes, stop, raw_name, load):
    vdd = setting.vdd
    words, _ = sent_stream(stop)
    lines = [f"CAYLO lane at {setting.corner or 'the corner'}",
             f".include {setting.header}",
             f".include {cells}",
             f".param cdelayin={load:.4e}"]
    lines += [f".include {path}" for path in includes]
    lines += [f".include {CIRCUITS / name}" for name in HIERARCHY]

    # Every latch is bistable, so the operating point at full supply does not converge, and at
    # ff it failed even at zero supply. The supplies ramp from zero, the transient starts from
    # zero (uic), and the start-up settles before anything is read.
    lines += ["", "* SUPPLIES"]
    for name in ("vddtx", "vddrx", "vddclk", "vddsclk"):
        lines.append(f"v{name} {name} 0 {RAMP}")

    lines += ["", "* CLOCKS"]
    for phase in range(4):
        delay = FIRST_EDGE + phase * UI - EDGE / 2
        lines.append(f"vph{phase} ph{phase}s 0 pulse(0 {{vdd}} {delay:.4e} {EDGE:.1e} {EDGE:.1e} "
                     f"{2 * UI - EDGE:.4e} {4 * UI:.4e})")
        lines.append(f"rph{phase} ph{phase}s ph{phase} {SOURCE_OHMS}")
    lines.append(f"vclk1g clk1gs 0 pulse(0 {{vdd}} {FIRST_EDGE - EDGE / 2:.4e} {EDGE:.1e} {EDGE:.1e} "
                 f"{WORD / 2 - EDGE:.4e} {WORD:.4e})")
    lines.append(f"rclk1g clk1gs clk1g {SOURCE_OHMS}")

    lines += ["", "* WORDS"]
    for bit in range(WORD_BITS):
        stream = words[:, bit]
        lines.append(f"vd{bit} d{bit}s 0 pwl({pwl(stream, FIRST_EDGE + LOGIC_DELAY, WORD, vdd)})")
        lines.append(f"rd{bit} d{bit}s d{bit} {SOURCE_OHMS}")

    lines += ["", "* REFERENCE CURRENTS"]
    for name in ("ireftx", "irefclk"):
        lines.append(f"i{name} 0 {name} {IREF:.3e}")
        lines.append(f"r{name} {name} 0 1meg")

    lines += ["", "* CODES"]
    for slicer in range(4):
        for bit in range(6):
            level = "vddrx" if (codes.reference[slicer] >> bit) & 1 else "0"
            lines.append(f"rr{slicer}c{bit} r{slicer}c{bit} {level} 1k")
    for line, code in (("di", codes.delay_i), ("dq", codes.delay_q)):
        for bit in range(6):
            level = "vddclk" if (code >> bit) & 1 else "0"
            lines.append(f"r{line}{bit} {line}{bit} {level} 1k")

    lines += ["", "* AGGRESSORS"]
    count = int(np.ceil(stop / UI)) + 4
    for node, (order, seed) in AGGRESSORS.items():
        stream = prbs(order, count, seed)
        lines.append(f"v{node} {node}s 0 pwl({pwl(stream, FIRST_EDGE + 20e-12, UI, 2 * VOH_SHARE * vdd)})")
        lines.append(f"r{node} {node}s {node} {SOURCE_OHMS}")
    for node in FAR_ENDS:
        lines.append(f"r{node} {node} 0 {{50*rscale}}")

    rxd = " ".join(f"rxd{i}" for i in range(WORD_BITS))
    refs = " ".join(f"r{s}c{b}" for s in range(4) for b in range(6))
    delays = " ".join(f"di{b}" for b in range(6)) + " " + " ".join(f"dq{b}" for b in range(6))
    data = " ".join(f"d{i}" for i in range(WORD_BITS))
    lines += ["", "* LANE",
              f"xlane {data} clk1g ph0 ph1 ph2 ph3 ireftx irefclk",
              f"+ {refs}", f"+ {delays}",
              "+ na0 na2 nb0 nb2 ia0 ia2 ib0 ib2 qa0 qa2 qb0 qb2",
              f"+ {rxd} clk1g_rx vddtx vddrx vddclk vddsclk 0 lane"]
    lines += [f"crxd{i} rxd{i} 0 1f" for i in range(WORD_BITS)]
    lines.append("cclk1g_rx clk1g_rx 0 4f")

    saved = ["v(xlane.padrx)", "v(xlane.padir)", "v(clk1g_rx)"]
    saved += [f"v(rxd{i})" for i in range(WORD_BITS)]
    saved += [f"v(xlane.xrx.{clock})" for clock in SLICER_CLOCKS]
    saved += [f"v(xlane.xrx.ref{s})" for s in range(4)]
    saved += [f"i(v{name})" for name in ("vddtx", "vddrx", "vddclk", "vddsclk")]
    lines += ["", "* RUN",
              f".tran 1p {stop:.4e} 0 {MAX_STEP} uic",
              ".control",
              "set filetype=binary",
              "run",
              f"write {raw_name} " + " ".join(saved),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def run_lane(setting, cells, includes, codes, stop, name, load):
    deck = lane_deck(setting, cells, includes, codes, stop, f"{name}.raw", load)
    _, cpu = spice.run(deck, setting.folder, name)
    waves = raw.read(setting.folder / f"{name}.raw")
    if waves["time"][-1] < stop * 0.999:
        raise LaneError(f"{name}: the transient stopped at {waves['time'][-1]:.3e} s")
    return waves, cpu


# STAND-IN CODE SEARCH
def block_deck(setting, cells, includes, body, title):
    lines = [title, f".include {setting.header}", f".include {cells}"]
    lines += [f".include {path}" for path in includes]
    return "\n".join(lines + body) + "\n"


def dac_table(setting, cells, includes):
    """Output of the reference DAC at every code, at the operating point."""
    body = ["vdd vdd 0 {vdd}"]
    for code in range(64):
        bits = " ".join("vdd" if (code >> bit) & 1 else "0" for bit in range(6))
        body += [f"x{code} {bits} out{code} vdd 0 rx_dac"]
    body += [".control", "set filetype=binary", "op",
             "write dac.raw " + " ".join(f"v(out{code})" for code in range(64)), ".endc", ".end"]
    spice.run(block_deck(setting, cells, includes, body, "reference DAC table"), setting.folder, "dac")
    waves = raw.read(setting.folder / "dac.raw")
    return np.array([waves[f"v(out{code})"][0] for code in range(64)])


def slicer_deck(setting, cells, includes, input_wave, stop, name):
    """One slicer on its DAC at the mid code, clocked at 4 GHz; returns its output."""
    bits = " ".join("vdd" if (MID_CODE >> bit) & 1 else "0" for bit in range(6))
    period = 4 * UI
    body = [f"vdd vdd 0 {RAMP}",
            f"xdac {bits} ref vdd 0 rx_dac",
            f"vin ins 0 {input_wave}", f"rin ins in {SOURCE_OHMS / 2}",
            f"vclk clks 0 pulse(0 {{vdd}} {period - EDGE / 2:.4e} {EDGE:.1e} {EDGE:.1e} "
            f"{period / 2 - EDGE:.4e} {period:.4e})",
            f"rclk clks clk {SOURCE_OHMS}",
            "xslc in ref clk q qb vdd 0 rx_slicer",
            "cq q 0 1f", "cqb qb 0 1f",
            f".tran 1p {stop:.4e} 0 1p",
            ".control", "set filetype=binary", "run",
            f"write {name}.raw v(q) v(clk) v(ref) v(in)", ".endc", ".end"]
    spice.run(block_deck(setting, cells, includes, body, "slicer on its DAC"), setting.folder, name)
    return raw.read(setting.folder / f"{name}.raw")


def slicer_decisions(waves, vdd, period):
    """q just before each next clock edge: the decision of each rising clock edge."""
    edges = measure.crossings(waves["time"], waves["v(clk)"], vdd / 2)
    reads = edges + 0.8 * period
    reads = reads[reads < waves["time"][-1]]
    return edges[:reads.size], np.interp(reads, waves["time"], waves["v(q)"]) > vdd / 2


def slicer_offset(setting, cells, includes, reference):
    """Input threshold less the reference, from a slow ramp across it."""
    period = 4 * UI
    cycles = 64
    begin = DAC_SETTLE
    stop = begin + (cycles + 2) * period
    low, high = reference - 0.02, reference + 0.02
    wave = f"pwl(0 {low:.5f} {begin:.4e} {low:.5f} {stop:.4e} {high:.5f})"
    waves = slicer_deck(setting, cells, includes, wave, stop, "offset")
    edges, ones = slicer_decisions(waves, setting.vdd, period)
    ones = ones[edges > begin]
    edges = edges[edges > begin]
    if ones[0] or not ones[-1]:
        raise LaneError("slicer threshold is not inside the offset ramp")
    first = int(np.argmax(ones))
    sample = edges[first - 1:first + 1]
    level = np.interp(sample, waves["time"], waves["v(in)"]).mean()
    return float(level - np.interp(sample.mean(), waves["time"], waves["v(ref)"]))


def slicer_aperture(setting, cells, includes, reference):
    """Sampling instant after the clock's rising edge, by bisection on a step's time."""
    period = 4 * UI
    edge_time = np.ceil(DAC_SETTLE / period) * period
    low, high = -30e-12, 30e-12
    for step in range(8):
        middle = (low + high) / 2
        at = edge_time + middle
        wave = (f"pwl(0 {reference - 0.02:.5f} {at - EDGE / 2:.4e} {reference - 0.02:.5f} "
                f"{at + EDGE / 2:.4e} {reference + 0.02:.5f})")
        waves = slicer_deck(setting, cells, includes, wave, edge_time + 2 * period, f"aperture{step}")
        edges, ones = slicer_decisions(waves, setting.vdd, period)
        index = int(np.argmin(np.abs(edges - edge_time)))
        if ones[index]:
            low = middle
        else:
            high = middle
    # the crossing of the clock is measured in the lane at vdd/2, as here
    clock = measure.crossings(waves["time"], waves["v(clk)"], setting.vdd / 2)
    offset = clock[int(np.argmin(np.abs(clock - edge_time)))] - edge_time
    return (low + high) / 2 - offset


def delay_table(setting, cells, includes):
    """Delay of the deskew line at every code, loaded by two slicer clock inputs."""
    period = 4 * UI

    def part(first):
        body = [f"vdd vdd 0 {RAMP}",
                f"vclk clks 0 pulse(0 {{vdd}} {period - EDGE / 2:.4e} {EDGE:.1e} {EDGE:.1e} "
                f"{period / 2 - EDGE:.4e} {period:.4e})"]
        saved = []
        for code in range(first, first + 8):
            bits = " ".join("vdd" if (code >> bit) & 1 else "0" for bit in range(6))
            body += [f"rclk{code} clks in{code} {SOURCE_OHMS}",
                     f"xdl{code} in{code} {bits} out{code} outb{code} vdd 0 clk_delay",
                     f"xa{code} vref vref out{code} qa{code} qba{code} vdd 0 rx_slicer",
                     f"xb{code} vref vref outb{code} qb{code} qbb{code} vdd 0 rx_slicer",
                     f"cd{code} out{code} 0 2f"]
            saved += [f"v(in{code})", f"v(out{code})"]
        body += ["vref vref 0 0.085", f".tran 1p {4 * period:.4e} 0 1p",
                 ".control", "set filetype=binary", "run",
                 f"write delay{first}.raw " + " ".join(saved), ".endc", ".end"]
        spice.run(block_deck(setting, cells, includes, body, "deskew line table"), setting.folder,
                  f"delay{first}")
        waves = raw.read(setting.folder / f"delay{first}.raw")
        result = []
        for code in range(first, first + 8):
            t = waves["time"]
            start = measure.crossings(t, waves[f"v(in{code})"], setting.vdd / 2)
            end = measure.crossings(t, waves[f"v(out{code})"], setting.vdd / 2)
            reference = start[start > 2 * period][0]
            result.append(end[end > reference][0] - reference)
        return result

    with ThreadPoolExecutor(max_workers=4) as pool:
        parts = list(pool.map(part, range(0, 64, 8)))
    table = np.array([value for chunk in parts for value in chunk])
    return unwrap_delays(table, period)


def unwrap_delays(table, period):
    """A line longer than a clock period shows its delay modulo the period: add it back."""
    table = np.array(table, dtype=float)
    for code in range(1, table.size):
        while table[code] < table[code - 1] - period / 2:
            table[code] += period
    return table


def delay_input_capacitance(setting, cells, includes):
    """Charge a rising and a falling clock edge take into the deskew line's input, over vdd."""
    period = 4 * UI
    start = np.ceil(1e-9 / period) * period
    bits = " ".join("vdd" if (DELAY_START_CODE >> bit) & 1 else "0" for bit in range(6))
    body = [f"vdd vdd 0 {RAMP}",
            f"vin in 0 pulse(0 {{vdd}} {start - EDGE / 2:.4e} {EDGE:.1e} {EDGE:.1e} "
            f"{period / 2 - EDGE:.4e} {period:.4e})",
            f"xdl in {bits} out outb vdd 0 clk_delay",
            "xa vref vref out qa qba vdd 0 rx_slicer",
            "xb vref vref outb qb qbb vdd 0 rx_slicer",
            "vref vref 0 0.085",
            f".tran 0.5p {start + period:.4e} 0 0.5p",
            ".control", "set filetype=binary", "run", "write load.raw i(vin)", ".endc", ".end"]
    spice.run(block_deck(setting, cells, includes, body, "deskew line input load"), setting.folder, "load")
    waves = raw.read(setting.folder / "load.raw")
    t, current = waves["time"], -waves["i(vin)"]
    rise = (t >= start - EDGE) & (t < start + period / 2 - EDGE)
    fall = (t >= start + period / 2 - EDGE) & (t < start + period - EDGE)
    charge = np.trapezoid(current[rise], t[rise]) - np.trapezoid(current[fall], t[fall])
    capacitance = charge / 2 / setting.vdd
    if not 0 < capacitance < 100e-15:
        raise LaneError(f"deskew line input load of {capacitance * 1e15:.2f} fF is not plausible")
    return float(capacitance)


def wrap(value, period=UI):
    return (value + period / 2) % period - period / 2


def sampling_times(waves, clock, start, stop, vdd, aperture):
    edges = measure.crossings(waves["time"], waves[f"v(xlane.xrx.{clock})"], vdd / 2)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 4:
        raise LaneError(f"{clock}: fewer than four clock edges in the window")
    return edges + aperture


def reference_code(values, thresholds):
    """Midpoint of the codes where the ones count leaves 50 % clearly, each way."""
    share = np.array([np.mean(values > level) for level in thresholds])
    above = np.nonzero(share > 0.5 + CLEAR_SHARE)[0]
    below = np.nonzero(share < 0.5 - CLEAR_SHARE)[0]
    if above.size == 0 or below.size == 0:
        raise LaneError("the 50 % ones point is not bracketed by the DAC range")
    return int(round((above.max() + below.min()) / 2)), share


def choose_codes(setting, waves, pad_eye, aperture, delays, thresholds):
    """Delay codes that put I, Q, Ib and Qb on their eye centres, then the references."""
    vdd = setting.vdd
    start, stop = SETTLE, waves["time"][-1] - UI
    times = {clock: sampling_times(waves, clock, start, stop, vdd, aperture) for clock in SLICER_CLOCKS}
    error = {clock: np.mean(wrap(times[clock] - pad_eye.centre)) for clock in SLICER_CLOCKS}

    # I: the centre reachable nearest the line's present code
    shift = delays - delays[DELAY_START_CODE]
    error_i = (error["cki"] + error["ckib"]) / 2
    cost = np.abs(wrap(error_i + shift)) + 1e-3 * UI * np.abs(np.arange(64) - DELAY_START_CODE) / 64
    code_i = int(np.argmin(cost))
    first_i = times["cki"][0] + shift[code_i]

    # Q: the opening one UI after I's, never the next one over
    first_q = times["ckq"][0] + shift
    gap = (first_q - first_i - UI + 2 * UI) % (4 * UI) - 2 * UI
    code_q = int(np.argmin(np.abs(gap)))

    moved = {"cki": shift[code_i], "ckib": shift[code_i], "ckq": shift[code_q], "ckqb": shift[code_q]}
    codes = Codes(delay_i=code_i, delay_q=code_q)
    shares = []
    for slicer, clock in enumerate(SLICER_CLOCKS):
        # every UI at this slicer's phase, since a few of its own bits are not balanced
        first = times[clock][0] + moved[clock]
        sample = first + UI * np.arange(-8, int((stop - first) / UI))
        sample = sample[(sample >= start) & (sample <= stop)]
        values = np.interp(sample, waves["time"], waves["v(xlane.padrx)"])
        codes.reference[slicer], share = reference_code(values, thresholds)
        shares.append(share)
    return codes, error, moved


# REPORT
def figure(name, value):
    print(f"{name} = {value:.6g}")


def note(text):
    print(f"# {text}")


def received(setting, waves, sent_bits):
    t = waves["time"]
    reads, words = measure.sample_words(t, [waves[f"v(rxd{i})"] for i in range(WORD_BITS)],
                                        waves["v(clk1g_rx)"], setting.vdd)
    keep = reads >= SETTLE
    reads, words = reads[keep], words[keep]
    if len(words) < 8:
        raise LaneError(f"only {len(words)} words after start-up")
    # the latency is under one PRBS7 period, which makes the offset unique
    newest = int(np.floor((reads[0] - FIRST_EDGE) / UI)) - WORD_BITS
    offsets = range(max(0, newest - 126), newest + 1)
    return measure.align(sent_bits, words, offsets), reads


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", help="corner when run outside the sign-off command")
    parser.add_argument("--folder", default=None, help="run folder outside the sign-off command")
    parser.add_argument("--behavioural", default="", help="comma list of leaves run as models, or 'all'")
    args = parser.parse_args(argv)

    behavioural = LEAVES if args.behavioural == "all" else [b for b in args.behavioural.split(",") if b]
    unknown = set(behavioural) - set(LEAVES)
    if unknown:
        print(f"lane: no leaf {', '.join(sorted(unknown))}", file=sys.stderr)
        return 2

    try:
        setting = spice.from_signoff()
        if setting is None:
            folder = Path(args.folder or ROOT / "build" / "lane" / args.corner)
            folder.mkdir(parents=True, exist_ok=True)
            setting = spice.standalone(args.corner, folder, standalone_netlist(folder))
        library, includes = cell_library(setting, set(behavioural))
        cells = setting.folder / "lane_cells.spice"
        cells.write_text(library)
        if behavioural:
            note(f"behavioural leaves: {', '.join(behavioural)}")

        # stand-in search on the blocks
        dac = dac_table(setting, cells, includes)
        offset = slicer_offset(setting, cells, includes, dac[MID_CODE])
        aperture = slicer_aperture(setting, cells, includes, dac[MID_CODE])
        delays = delay_table(setting, cells, includes)
        load = delay_input_capacitance(setting, cells, includes)
        note(f"DAC {dac[0] * 1e3:.1f} to {dac[63] * 1e3:.1f} mV, code {MID_CODE} at {dac[MID_CODE] * 1e3:.1f} mV")
        note(f"slicer offset {offset * 1e3:.2f} mV, aperture {aperture * 1e12:.1f} ps after the clock")
        note(f"deskew {delays[0] * 1e12:.1f} to {delays[63] * 1e12:.1f} ps")
        note(f"deskew line input {load * 1e15:.2f} fF, as each of the other 15 lanes on the trunk")
        figure("standin_offset_mv", offset * 1e3)
        figure("standin_aperture_ps", aperture * 1e12)

        _, sent_bits = sent_stream(LANE_STOP)
        waves, cpu_calibration = run_lane(setting, cells, includes, Codes(), CALIBRATION_STOP, "calibration", load)
        t = waves["time"]
        pad = measure.eye(t, waves["v(xlane.padrx)"], sent_bits, UI, np.arange(0, 4e-9, 0.5e-12),
                          SETTLE, t[-1] - UI)
        codes, error, moved = choose_codes(setting, waves, pad, aperture, delays, dac + offset)
        note("calibration sampling error " + ", ".join(f"{k} {v * 1e12:.1f} ps" for k, v in error.items()))
        note(f"codes: references {codes.reference}, delay I {codes.delay_i}, Q {codes.delay_q}")
        for slicer in range(4):
            figure(f"reference_code{slicer}", codes.reference[slicer])
        figure("delay_code_i", codes.delay_i)
        figure("delay_code_q", codes.delay_q)

        # the lane with the chosen codes
        waves, cpu = run_lane(setting, cells, includes, codes, LANE_STOP, "lane", load)
        t = waves["time"]
        alignment, reads = received(setting, waves, sent_bits)
        figure("errors", alignment.errors)
        figure("bits", alignment.bits)
        figure("word_slip", alignment.word_slip)
        figure("align_runner_up_errors", alignment.second_best_errors)

        pad = measure.eye(t, waves["v(xlane.padrx)"], sent_bits, UI, np.arange(0, 4e-9, 0.5e-12),
                          SETTLE, t[-1] - UI)
        figure("eye_height_mv", pad.height * 1e3)
        figure("eye_width_ui", pad.width)
        for slicer, clock in enumerate(SLICER_CLOCKS):
            sample = sampling_times(waves, clock, SETTLE, t[-1] - UI, setting.vdd, aperture)
            figure(f"sample_from_centre{slicer}_ps", np.mean(wrap(sample - pad.centre)) * 1e12)

        stop = ENERGY_START + ENERGY_WORDS * WORD
        parts = {}
        for name in ("vddtx", "vddrx", "vddclk", "vddsclk"):
            parts[name] = measure.energy_per_bit(t, waves[f"i(v{name})"], setting.vdd,
                                                 ENERGY_START, stop, BITRATE)
        total = parts["vddtx"] + parts["vddrx"] + parts["vddclk"] + parts["vddsclk"] / SHARED_LANES
        figure("energy_pj_bit", total * 1e12)
        figure("energy_tx_fj_bit", parts["vddtx"] * 1e15)
        figure("energy_rx_fj_bit", parts["vddrx"] * 1e15)
        figure("energy_lane_clock_fj_bit", parts["vddclk"] * 1e15)
        figure("energy_shared_clock_fj_bit", parts["vddsclk"] / SHARED_LANES * 1e15)
        figure("cpu_s", cpu)
        figure("calibration_cpu_s", cpu_calibration)
        np.savez_compressed(setting.folder / "lane_eye.npz", t=t, pad=waves["v(xlane.padrx)"],
                            centre=pad.centre, bits=sent_bits)
    except (LaneError, spice.SpiceError, raw.RawError, measure.MeasureError) as error:
        print(f"lane: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
