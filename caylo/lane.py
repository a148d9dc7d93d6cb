"""The transistor lane deck: PRBS7 from parallel word to parallel word through the package."""

import re
from dataclasses import dataclass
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
SETTLE = 3e-9                # 4 ns gave the same figures within 0.05 mV, 0.02 ps and 0.01 % at tt, ss and ff
LEAD_WORDS = 1               # streams start one word in, so the bits after start-up are those of a 4 ns start-up
LANE_STOP = SETTLE + 8.8e-9  # nine words read and 140 bits of pad eye after start-up
MAX_STEP = "2p"              # 1 ps gave the same eye within 0.5 mV and the same clock edges within 0.5 ps
ENERGY_START = FIRST_EDGE + SETTLE
ENERGY_WORDS = 8
IREF = 20e-6
VOH_SHARE = 0.17 / 0.70      # aggressor swing at the pad, as a share of vdd
SHARED_LANES = 16

AGGRESSORS = {"na0": (9, 0x1), "na2": (11, 0x5a5), "ia0": (15, 0x1234), "ia2": (23, 0x2f00d),
              "qa0": (9, 0x1aa), "qa2": (11, 0x3c3)}
FAR_ENDS = ["nb0", "nb2", "ib0", "ib2", "qb0", "qb2"]
SLICER_CLOCKS = ["cki", "ckq", "ckib", "ckqb"]


class LaneError(Exception):
    pass


@dataclass
class Codes:
    reference: list
    delay_i: int
    delay_q: int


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


def cell_file(setting):
    """The corner's leaf cells in one file of the run folder, for the lane deck to include."""
    library, includes = cell_library(setting, set())
    path = setting.folder / "lane_cells.spice"
    path.write_text(library)
    return path, includes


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


def sequence(order, count, seed=None, lead=LEAD_WORDS):
    """count bits of a PRBS, starting lead words into it."""
    skip = lead * WORD_BITS
    return prbs(order, count + skip, seed)[skip:]


def sent_stream(stop, lead=LEAD_WORDS):
    """PRBS7 words covering the run, and their serial bits."""
    words = int(np.ceil(stop / WORD)) + 2
    bits = sequence(7, words * WORD_BITS, lead=lead)
    return words_from_bits(bits), bits


def neighbour_bits(node, count, lead=LEAD_WORDS):
    """Bits of one neighbour, bit k centred on FIRST_EDGE + 20 ps + k UI."""
    order, seed = AGGRESSORS[node]
    return sequence(order, count, seed, lead)


def clock_sources(prefix=""):
    """The four 4 GHz phases and clk1g through the source resistance, each rising first at FIRST_EDGE
    plus its phase; prefix names the nets of one serializer among several."""
    lines = []
    for phase in range(4):
        delay = FIRST_EDGE + phase * UI - EDGE / 2
        lines.append(f"v{prefix}ph{phase} {prefix}ph{phase}s 0 pulse(0 {{vdd}} {delay:.4e} {EDGE:.1e} {EDGE:.1e} "
                     f"{2 * UI - EDGE:.4e} {4 * UI:.4e})")
        lines.append(f"r{prefix}ph{phase} {prefix}ph{phase}s {prefix}ph{phase} {SOURCE_OHMS}")
    lines.append(f"v{prefix}clk1g {prefix}clk1gs 0 pulse(0 {{vdd}} {FIRST_EDGE - EDGE / 2:.4e} {EDGE:.1e} "
                 f"{EDGE:.1e} {WORD / 2 - EDGE:.4e} {WORD:.4e})")
    lines.append(f"r{prefix}clk1g {prefix}clk1gs {prefix}clk1g {SOURCE_OHMS}")
    return lines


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

    lines += ["", "* CLOCKS", *clock_sources()]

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
    for node in AGGRESSORS:
        stream = neighbour_bits(node, count)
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

    saved = ["v(xlane.padrx)", "v(xlane.padir)", "v(clk1g)", "v(clk1g_rx)"]
    saved += [f"v(rxd{i})" for i in range(WORD_BITS)]
    saved += [f"v(xlane.xrx.{clock})" for clock in SLICER_CLOCKS]
    saved += [f"v(xlane.xrx.ref{s})" for s in range(4)]
    saved += [f"i(v{name})" for name in ("vddtx", "vddrx", "vddclk", "vddsclk")]
    lines += run_control(stop, raw_name, saved)
    return "\n".join(lines) + "\n"


SOLVER = ".options klu"      # side by side, 9 to 14 % less CPU than the default solver at tt, ss and ff


def run_control(stop, raw_name, saved, step=MAX_STEP, solver=SOLVER):
    """The transient from rest and the write of the saved vectors."""
    return ["", "* RUN", solver,
            f".tran 1p {stop:.4e} 0 {step} uic",
            ".control",
            "set filetype=binary",
            "run",
            f"write {raw_name} " + " ".join(saved),
            ".endc",
            ".end"]


def run_lane(setting, cells, includes, codes, stop, name, load):
    deck = lane_deck(setting, cells, includes, codes, stop, f"{name}.raw", load)
    _, cpu = spice.run(deck, setting.folder, name)
    waves = raw.read(setting.folder / f"{name}.raw")
    if waves["time"][-1] < stop * 0.999:
        raise LaneError(f"{name}: the transient stopped at {waves['time'][-1]:.3e} s")
    return waves, cpu


def wrap(value, period=UI):
    return (value + period / 2) % period - period / 2


def sampling_times(waves, clock, start, stop, vdd, aperture):
    edges = measure.crossings(waves["time"], waves[f"v(xlane.xrx.{clock})"], vdd / 2)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 4:
        raise LaneError(f"{clock}: fewer than four clock edges in the window")
    return edges + aperture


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


def rxd_launch_delays(setting, waves):
    """Delay of every rxd change after start-up from the clk1g_rx rising edge that launched it."""
    return measure.launch_delays(waves["time"], [waves[f"v(rxd{i})"] for i in range(WORD_BITS)],
                                 waves["v(clk1g_rx)"], setting.vdd, SETTLE)


def energy(setting, waves):
    """Lane energy a bit, by supply, in the specification's split (figures in pJ and fJ a bit)."""
    t = waves["time"]
    stop = ENERGY_START + ENERGY_WORDS * WORD
    parts = {}
    for name in ("vddtx", "vddrx", "vddclk", "vddsclk"):
        parts[name] = measure.energy_per_bit(t, waves[f"i(v{name})"], setting.vdd, ENERGY_START, stop, BITRATE)
    total = parts["vddtx"] + parts["vddrx"] + parts["vddclk"] + parts["vddsclk"] / SHARED_LANES
    return {"energy_pj_bit": total * 1e12,
            "energy_tx_fj_bit": parts["vddtx"] * 1e15,
            "energy_rx_fj_bit": parts["vddrx"] * 1e15,
            "energy_lane_clock_fj_bit": parts["vddclk"] * 1e15,
            "energy_shared_clock_fj_bit": parts["vddsclk"] / SHARED_LANES * 1e15}
