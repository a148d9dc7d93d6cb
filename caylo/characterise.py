"""Block characterisation at one corner: the figures that the link model reads."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from . import lane, measure, raw, spice
from .figures import CODES, DIGEST_RULE, SLICERS, UI, BlockFigures, FiguresError, netlist_digests
from .netlist import PORTS

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"
LEVELS = ("channel.sp", "clk_rx.sp", "tx_lane.sp", "rx_lane.sp", "lane.sp")    # read by the path deck

# TIME BASE OF THE LANE DECK
PERIOD = 4 * UI
FIRST_EDGE = lane.FIRST_EDGE
EDGE = lane.EDGE
SOURCE_OHMS = lane.SOURCE_OHMS
IREF = lane.IREF
RAMP = lane.RAMP

# RUN SETTINGS
# KLU left the waveforms at tt as they were (crossings within 1 fs, levels within 0.1 uV) and took
# less CPU on every deck but tx, for example path 83 to 76 s, search 22 to 18 s, DAC 3.8 to 0.8 s.
SOLVER = ".options klu"
STEP = "2p"                  # as the lane deck, so that absolute times agree with it
TABLE_STEP = "3p"            # the table enters only through differences between codes
TABLE_OPTIONS = ".options reltol=3e-3 vntol=1e-4"
TABLE_GROUP = 8              # line copies in one table deck
# At ss the low codes are still settling from the ramp at 250 ps, code 0 by 2.6 ps against an
# operating point start, and the table is kept as it was measured.
TABLE_START = 250e-12        # first edge into the lines, after the supply ramp
TABLE_MARGIN = 30e-12
LOAD_OHMS = 50.0
GRID = 0.25e-12
RESPONSE = 300e-12
MID_CODE = 28
PATH_CODE = 32
LAUNCH_INDEX = 4 * 7         # serial bit whose rising edge is t = 0, on leg 0
PATH_SETTLED = 310e-12       # from the launch to the settled high level at the pad
SETTLED_DRIFT = 0.25e-12
SLICER_CLOCKS = ("cki", "ckq", "ckib", "ckqb")
LINE_OUTPUTS = ("out", "out", "outb", "outb")    # the line output that clocks each slicer

# SLICER
SEEDS = tuple(range(1, 9))
MISMATCH = 25e-3             # delvtrand sigma times sqrt(nfin), V
NOISE = 1.0e-3
SEARCH_START = 1             # clock edge at which the threshold search begins
SEARCH_STEPS = 13
SEARCH_FIRST = 32e-3
SEARCH_RATIO = 0.6           # above 1/2, so that a decision taken while the DAC settles can be undone
RAMP_SPAN = 3e-3
RAMP_CYCLES = 24
APERTURE_RANGE = 30e-12
APERTURE_STEPS = 8
SWING = 85e-3                # half the data swing at the pad
INPUT_STEP = 10e-3

NOISE_SOURCE = (
    "assumed, 1.0 mV rms input-referred. A .noise run was not used: with the clock held high the "
    "only DC point of the slicer is its balanced latch, where the input pair sits in triode, so it "
    "does not represent the integrating phase. The value is the thermal noise of the two 28-fin "
    "input devices integrated over a window of about 20 ps, sqrt(8 k T gamma / (gm T)) with gm near "
    "2.3 mS (one device at 0.6 V source, 85 mV gate, tt) and gamma 1, rounded up")


class CharacteriseError(Exception):
    pass


# MEASUREMENTS
def crossings_inside(t, v, level, rising=True, after=None, before=None):
    """Crossings of level in one direction inside (after, before); none is an error."""
    try:
        times = measure.crossings(t, v, level, rising)
    except measure.MeasureError as error:
        raise CharacteriseError(str(error)) from error
    if after is not None:
        times = times[times > after]
    if before is not None:
        times = times[times < before]
    if times.size == 0:
        direction = "rising" if rising else "falling"
        raise CharacteriseError(f"no {direction} crossing of {level:.4g} V in the window")
    return times


def crossing(t, v, level, rising=True, after=None, before=None):
    return float(crossings_inside(t, v, level, rising, after, before)[0])


def last_crossing(t, v, level, rising=True, after=None, before=None):
    return float(crossings_inside(t, v, level, rising, after, before)[-1])


def _window(t, start, stop):
    t = np.asarray(t, dtype=float)
    slack = 1e-16           # the last time point can fall a rounding error short of the stop time
    if not (t[0] - slack <= start < stop <= t[-1] + slack):
        raise CharacteriseError(f"window {start:.4e} to {stop:.4e} s lies outside the run")
    start, stop = max(start, t[0]), min(stop, t[-1])
    inside = (t > start) & (t < stop)
    return np.concatenate(([start], t[inside], [stop]))


def average(t, v, start, stop):
    grid = _window(t, start, stop)
    return float(np.trapezoid(np.interp(grid, t, v), grid) / (stop - start))


def charge(t, current, start, stop):
    grid = _window(t, start, stop)
    return float(np.trapezoid(np.interp(grid, t, current), grid))


def slope(t, v, when, half_width=2e-12):
    """dv/dt at one instant, from a straight line fitted over +-half_width."""
    grid = when + np.linspace(-half_width, half_width, 17)
    if grid[0] < t[0] or grid[-1] > t[-1]:
        raise CharacteriseError("slope window lies outside the run")
    return float(np.polyfit(grid - when, np.interp(grid, t, v), 1)[0])


def wrap(value, period=PERIOD):
    """Into [0, period)."""
    result = np.mod(value, period)
    return np.where(result >= period, 0.0, result)


def output_resistance(volts_a, amps_a, volts_b, amps_b, load):
    """Driver resistance from two load points, the probe sinking amps_* from the pad.

    The pad sees the driver in parallel with the load resistor, so the parallel
    resistance comes from the two points and the load is taken out of it.
    """
    if amps_a == amps_b:
        raise CharacteriseError("the two load points draw the same current")
    parallel = (volts_a - volts_b) / (amps_b - amps_a)
    if not 0 < parallel < load:
        raise CharacteriseError(f"parallel resistance {parallel:.4g} ohm is not between 0 and the load")
    return 1 / (1 / parallel - 1 / load)


def mismatch_sigma(offsets):
    offsets = np.asarray(offsets, dtype=float)
    if offsets.size < 3 or not np.all(np.isfinite(offsets)):
        raise CharacteriseError("the mismatch sigma needs at least three finite offsets")
    return float(np.std(offsets, ddof=1))


def sampling_table(clocks, aperture, t0, tables, code=PATH_CODE):
    """Sampling time of each slicer at every delay code against the data edge at the pad.

    clocks holds each slicer's clock crossing in the whole-path run at `code`, and
    tables the delay of the line output that clocks it, at every code.
    """
    clocks = np.asarray(clocks, dtype=float)
    tables = np.asarray(tables, dtype=float)
    if clocks.shape != (SLICERS,) or tables.shape != (SLICERS, CODES):
        raise CharacteriseError("sampling needs four clock times and four tables of 64 codes")
    if not (np.all(np.isfinite(clocks)) and np.all(np.isfinite(tables)) and np.isfinite(aperture + t0)):
        raise CharacteriseError("a clock time, delay, aperture or t0 is not finite")
    shift = tables - tables[:, [code]]
    return wrap(clocks[:, None] + aperture - t0 + shift)


def settled_drift(times):
    """Change of a periodic crossing over its last period."""
    times = np.asarray(times, dtype=float)
    if times.size < 2:
        raise CharacteriseError("fewer than two edges to judge settling")
    folded = times[-2] - PERIOD * np.round((times[-2] - times[-1]) / PERIOD)
    return float(abs(times[-1] - folded))


def transition_time(t, v, low, high, rising=True, after=None):
    """10 to 90 % transition time of the first edge after `after`."""
    span = high - low
    start = crossing(t, v, low + (0.1 if rising else 0.9) * span, rising, after)
    end = crossing(t, v, low + (0.9 if rising else 0.1) * span, rising, start)
    return end - start


def worst_drift(drifts, limit=SETTLED_DRIFT):
    """The largest drift of several clocks, which must lie within the limit."""
    worst = float(np.max(drifts))
    if worst > limit:
        raise CharacteriseError(f"a clock still moves {worst * 1e12:.2f} ps a period")
    return worst


def unwrap_delay(folded, estimate):
    """A delay seen modulo one period, put back in the period nearest an estimate."""
    return folded + PERIOD * np.round((estimate - folded) / PERIOD)


def pin_capacitance(t, current, wave, level, swing, after):
    """Charge into a pin over one rising and one falling edge of its clock, over twice the swing."""
    rise = crossing(t, wave, level, True, after)
    fall = crossing(t, wave, level, False, rise)
    again = crossing(t, wave, level, True, fall)
    into = charge(t, current, rise - 20e-12, fall - 20e-12)
    out = charge(t, current, fall - 20e-12, again - 20e-12)
    return (into - out) / 2 / swing


# NETLIST TEXT
def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def subcircuit(text, name):
    """Logical lines of one subcircuit, from its .subckt line to its .ends line."""
    lines = logical_lines(text)
    starts = [k for k, l in enumerate(lines) if l.lower().split()[:2] == [".subckt", name]]
    if len(starts) != 1:
        raise CharacteriseError(f"{name}: {len(starts)} definitions, one expected")
    for end in range(starts[0] + 1, len(lines)):
        if lines[end].lower().startswith(".ends"):
            return lines[starts[0]:end + 1]
    raise CharacteriseError(f"{name}: no .ends")


def renamed(lines, name, ports=None):
    ports = lines[0].split()[2:] if ports is None else ports
    return [" ".join([".subckt", name] + ports)] + lines[1:-1] + [f".ends {name}"]


def instance(lines, prefix, cell):
    """Index and tokens of the one instance of `cell` whose name starts with prefix."""
    found = [(k, l.split()) for k, l in enumerate(lines)
             if l.split() and l.split()[0].lower().startswith(prefix) and l.split()[-1] == cell]
    if len(found) != 1:
        raise CharacteriseError(f"{len(found)} instances {prefix}* of {cell}, one expected")
    return found[0]


SERIAL_PORTS = [f"d{i}" for i in range(16)] + ["clk1g"]
LEG_PORTS = ["q0", "q1", "q2", "q3"]


def transmitter_without_serializer(text):
    """tx_lane with its serializer taken out, so that q0..q3 become ports."""
    lines = subcircuit(text, "tx_lane")
    ports = lines[0].split()[2:]
    if ports[:17] != SERIAL_PORTS:
        raise CharacteriseError("tx_lane ports do not start with d0..d15 clk1g")
    index, tokens = instance(lines, "x", "tx_serializer")
    if tokens[-7:-3] != LEG_PORTS:
        raise CharacteriseError("the serializer does not drive q0..q3")
    return renamed(lines[:index] + lines[index + 1:], "tx_lane_q", LEG_PORTS + ports[17:])


def probed_receiver(text):
    """rx_lane with 0 V probes in front of the deserializer's ck4, each slicer clock and each line."""
    lines = subcircuit(text, "rx_lane")
    probes = []
    index, tokens = instance(lines, "xdes", "rx_deserializer")
    probes.append(f"vprobe_ck4 {tokens[5]} ck4_probed 0")
    tokens[5] = "ck4_probed"
    lines[index] = " ".join(tokens)
    for slicer in range(SLICERS):
        index, tokens = instance(lines, f"xslc{slicer}", "rx_slicer")
        probes.append(f"vprobe_clk{slicer} {tokens[3]} clk{slicer}_probed 0")
        tokens[3] = f"clk{slicer}_probed"
        lines[index] = " ".join(tokens)
    for line_name in ("xdli", "xdlq"):
        index, tokens = instance(lines, line_name, "clk_delay")
        probes.append(f"vprobe_{line_name[2:]} {tokens[1]} {line_name[2:]}_probed 0")
        tokens[1] = f"{line_name[2:]}_probed"
        lines[index] = " ".join(tokens)
    lines = renamed(lines, "rx_lane_probed")
    return lines[:-1] + probes + lines[-1:]


def lane_without_serializer(text):
    """The lane on tx_lane_q and rx_lane_probed, its transmitter driven at q0..q3."""
    lines = subcircuit(text, "lane")
    ports = lines[0].split()[2:]
    if ports[:17] != SERIAL_PORTS:
        raise CharacteriseError("lane ports do not start with d0..d15 clk1g")
    index, tokens = instance(lines, "xtx", "tx_lane")
    if tokens[1:18] != SERIAL_PORTS:
        raise CharacteriseError("the lane's transmitter is not wired to d0..d15 clk1g")
    lines[index] = " ".join([tokens[0]] + LEG_PORTS + tokens[18:-1] + ["tx_lane_q"])
    index, tokens = instance(lines, "xrx", "rx_lane")
    lines[index] = " ".join(tokens[:-1] + ["rx_lane_probed"])
    return renamed(lines, "lane_path", LEG_PORTS + ports[17:])


def seed_cell(lines, seed, generator=None):
    """A cell with a threshold shift of its own on every device, drawn from a fixed seed.

    A generator passed in carries on from earlier draws, so that two cells of one seed
    (a slicer and its DAC) get independent shifts.
    """
    generator = np.random.default_rng(seed) if generator is None else generator
    head = lines[0].split() if lines else []
    if len(head) < 2 or head[0].lower() != ".subckt":
        raise CharacteriseError("the netlist does not start with its .subckt line")
    name = f"{head[1]}_seed{seed}"
    out = [" ".join([".subckt", name] + head[2:])]
    devices = 0
    for line in lines[1:-1]:
        if line.strip()[:1].lower() == "n":
            fins = re.search(r"\bnfin=(\d+)", line)
            if not fins:
                raise CharacteriseError(f"no nfin on device line: {line}")
            sigma = MISMATCH / np.sqrt(int(fins.group(1)))
            line = f"{line} delvtrand={generator.normal(0.0, sigma):.6e}"
            devices += 1
        out.append(line)
    if devices == 0:
        raise CharacteriseError(f"{head[1]} has no device lines")
    return out + [f".ends {name}"]


def seed_slicer(lines, seed):
    if not lines or lines[0].split()[:2] != [".subckt", "rx_slicer"]:
        raise CharacteriseError("the slicer netlist does not start with its .subckt line")
    return seed_cell(lines, seed)


def run_commands(pauses=()):
    """ngspice commands that run a transient, pausing in turn on each group of conditions.

    The run ends at the last pause, or at its stop time if a pause never comes.
    """
    if not pauses:
        return ["run"]
    commands = []
    for order, conditions in enumerate(pauses):
        if not conditions:
            raise CharacteriseError("a pause needs at least one condition")
        commands += ["delete all"] if order else []
        commands += ["stop " + " ".join(f"when {c}" for c in conditions), "resume" if order else "run"]
    return commands


# STIMULUS
def boundary(index):
    """Opening of the UI of serial bit `index`, which rides leg index % 4."""
    return FIRST_EDGE + index * UI


def points(pairs):
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in pairs)


def leg_sources(bits, vdd):
    """q0..q3 for a serial stream, each change in the middle of its leg's idle time.

    Leg i drives bit k (k % 4 == i) during its UI; q_i must hold from 40 ps before
    that UI to 20 ps after it, which leaves 3 UI - 60 ps between its UIs.
    """
    lines = []
    for leg in range(4):
        level = int(bits[leg])
        pairs = [(0.0, level * vdd)]
        for index in range(leg + 4, len(bits), 4):
            if bits[index] != level:
                at = boundary(index) - 1.5 * UI - 10e-12
                pairs += [(at - EDGE / 2, level * vdd), (at + EDGE / 2, bits[index] * vdd)]
                level = int(bits[index])
        lines.append(f"vq{leg} q{leg}s 0 pwl({points(pairs)})")
        lines.append(f"rq{leg} q{leg}s q{leg} {SOURCE_OHMS}")
    return lines


def phase_sources():
    """ph0..ph3 exactly as the lane deck makes them."""
    lines = []
    for phase in range(4):
        delay = FIRST_EDGE + phase * UI - EDGE / 2
        lines.append(f"vph{phase} ph{phase}s 0 pulse(0 {{vdd}} {delay:.4e} {EDGE:.1e} {EDGE:.1e} "
                     f"{2 * UI - EDGE:.4e} {PERIOD:.4e})")
        lines.append(f"rph{phase} ph{phase}s ph{phase} {SOURCE_OHMS}")
    return lines


def code_levels(code, high):
    return [high if (code >> bit) & 1 else "0" for bit in range(6)]


class Waves:
    """Vectors of one raw file; a missing vector is an error."""

    def __init__(self, name, vectors):
        self.name = name
        self.vectors = vectors

    def __getitem__(self, key):
        try:
            return self.vectors[key.lower()]
        except KeyError:
            raise CharacteriseError(f"{self.name}: no vector {key}") from None


class Clock:
    """A slicer's clock pin in the whole-path run, as a source with the same edges and duty.

    The edges are straight lines with the pin's own 10 to 90 % times, because a copy
    of the waveform itself brings a breakpoint every picosecond or two.
    """

    def __init__(self, t, v, rise, vdd):
        self.vdd = vdd
        fall = crossing(t, v, vdd / 2, False, rise)
        again = crossing(t, v, vdd / 2, True, fall)
        if abs(again - rise - PERIOD) > 1e-12:
            raise CharacteriseError("the slicer clock is not periodic at 4 GHz")
        low = float(np.min(v[(t >= rise) & (t <= again)]))
        high = float(np.max(v[(t >= rise) & (t <= again)]))
        if high - low < 0.9 * vdd:
            raise CharacteriseError("the slicer clock does not swing rail to rail")
        before = rise - PERIOD / 4
        self.rise_time = transition_time(t, v, low, high, True, before) / 0.8
        self.fall_time = transition_time(t, v, low, high, False, fall - PERIOD / 4) / 0.8
        self.high_time = fall - rise

    def source(self, first):
        """Pulse source line whose vdd/2 rising crossings fall at first + k * PERIOD."""
        width = self.high_time - self.rise_time / 2 - self.fall_time / 2
        return (f"vclk clk 0 pulse(0 {{vdd}} {first - self.rise_time / 2:.6e} {self.rise_time:.6e} "
                f"{self.fall_time:.6e} {width:.6e} {PERIOD:.6e})")


# DECKS
class Characterisation:
    """The block decks of one corner, run one at a time in one folder."""

    def __init__(self, setting):
        self.setting = setting
        self.folder = Path(setting.folder)
        self.vdd = setting.vdd
        self.cpu = {}
        self.notes = {}
        if not Path(setting.netlist).is_file():
            raise CharacteriseError(f"{setting.netlist}: missing")
        self.cells = lane.subcircuits(Path(setting.netlist).read_text())
        missing = [leaf for leaf in PORTS if leaf not in self.cells]
        if missing:
            raise CharacteriseError(f"no netlist of {', '.join(missing)}")
        self.library = self.folder / "characterise_cells.spice"
        self.library.write_text("\n".join(l for leaf in PORTS for l in self.cells[leaf]) + "\n")

    def run(self, name, title, body, solver=SOLVER):
        text = "\n".join([title, f".include {self.setting.header}", f".include {self.library}", solver, *body,
                          ".end"]) + "\n"
        log, cpu = spice.run(text, self.folder, name)
        self.cpu[name] = self.cpu.get(name, 0.0) + cpu
        return log

    def transient(self, name, title, body, stop, saved, step=STEP, uic=False, options="", deck=None,
                  pauses=(), solver=SOLVER):
        """A transient to `stop`, or one that ends early once each of `pauses` has held in turn.

        A pause is a list of ngspice conditions such as "v(out) > 0.6", all of which must
        hold at once. A run that misses a pause goes on to `stop`.
        """
        stop = float(f"{stop:.6e}")
        control = [options, f".tran 1p {stop:.6e} 0 {step}{' uic' if uic else ''}",
                   ".control", "set filetype=binary", *run_commands(pauses),
                   f"write {name}.raw " + " ".join(saved), ".endc"]
        self.run(deck or name, title, body + control, solver)
        waves = Waves(name, raw.read(self.folder / f"{name}.raw"))
        if not pauses and waves["time"][-1] < stop * (1 - 1e-9):
            raise CharacteriseError(f"{name}: the transient stopped at {waves['time'][-1]:.4e} s")
        return waves

    # DAC
    def dac_table(self):
        body = ["vdd vdd 0 {vdd}"]
        for code in range(CODES):
            body.append(f"x{code} {' '.join(code_levels(code, 'vdd'))} out{code} vdd 0 rx_dac")
        body += [".control", "set filetype=binary", "op", "write dac.raw all", ".endc"]
        self.run("dac", "reference DAC at every code", body)
        waves = Waves("dac", raw.read(self.folder / "dac.raw"))
        table = np.array([waves[f"v(out{code})"][0] for code in range(CODES)])
        if not np.all(np.diff(table) > 0):
            raise CharacteriseError("the DAC table is not monotonic")
        prefix = f"v(x{MID_CODE}."
        self.dac_nodes = {name[len(prefix):-1]: float(value[0]) for name, value in waves.vectors.items()
                          if name.startswith(prefix) and "#" not in name}
        if "node0" not in self.dac_nodes:
            raise CharacteriseError("the DAC deck gave no internal node voltages")
        return table

    def settled_dacs(self, copies, table):
        """Initial conditions that start each DAC copy at its operating point.

        The supplies of the slicer decks start at full value and the transient starts
        from these, because a DAC charging from zero takes several nanoseconds.
        """
        lines = []
        for copy, output in copies:
            lines += [f".ic v({copy}.{node})={value:.6g}" for node, value in self.dac_nodes.items()]
            lines.append(f".ic v({output})={table[MID_CODE]:.6g}")
        return lines

    # TRANSMITTER
    def driver_resistance(self):
        """Pull-up and pull-down resistance of leg 0 with the phases held, as the tx_driver bench,
        with vgu from the bias block."""
        body = ["vdd vdd 0 {vdd}", f"iref 0 iref {IREF:.3e}", "riref iref 0 1meg",
                "xbias iref vgu vdd 0 tx_bias", "cwvgu vgu 0 {cwire}",
                "vph0 ph0 0 {vdd}", "vph1 ph1 0 0", "vph2 ph2 0 0", "vph3 ph3 0 {vdd}",
                "vq0 q0 0 {vdd}", "vq1 q1 0 0", "vq2 q2 0 0", "vq3 q3 0 0",
                "xdrv q0 q1 q2 q3 ph0 ph1 ph2 ph3 vgu pad vdd 0 tx_driver",
                f"rload pad 0 {LOAD_OHMS:g}", "iprobe pad 0 0",
                # the legs that are off leave floating nodes at the operating point
                ".options rshunt=1e9",
                ".control", "set filetype=binary",
                "dc iprobe -0.5m 0.5m 1m", "write up.raw v(pad)",
                "alter vq0 dc = 0",
                "dc iprobe -1m 0 1m", "write down.raw v(pad)", ".endc"]
        self.run("driver", "transmitter resistance", body)
        up = Waves("up", raw.read(self.folder / "up.raw"))["v(pad)"]
        down = Waves("down", raw.read(self.folder / "down.raw"))["v(pad)"]
        if up.size != 2 or down.size != 2:
            raise CharacteriseError("the resistance sweeps did not give two points each")
        pull_up = output_resistance(up[0], -0.5e-3, up[1], 0.5e-3, LOAD_OHMS)
        pull_down = output_resistance(down[0], -1e-3, down[1], 0.0, LOAD_OHMS)
        return pull_up, pull_down

    def transmitter(self):
        """Pad voltage into the load for one rising and one falling edge after long runs, both on leg 0."""
        rise_index = 4 * 9
        fall_index = rise_index + 4 * 3
        bits = np.zeros(fall_index + 8, dtype=int)
        bits[rise_index:fall_index] = 1
        rise, fall = boundary(rise_index), boundary(fall_index)
        stop = fall + RESPONSE + 10e-12
        body = [f"vdd vdd 0 {RAMP}", f"iref 0 iref {IREF:.3e}", "riref iref 0 1meg"]
        body += phase_sources() + leg_sources(bits, self.vdd)
        body += ["xdrv q0 q1 q2 q3 ph0 ph1 ph2 ph3 vgu pad vdd 0 tx_driver",
                 "xbias iref vgu vdd 0 tx_bias", "cwvgu vgu 0 {cwire}"]
        body += [f"cwq{leg} q{leg} 0 {{cwire}}" for leg in range(4)]
        body.append(f"rload pad 0 {LOAD_OHMS:g}")
        waves = self.transient("tx", "transmitter edges into a resistor", body, stop, ["v(pad)", "v(vgu)"],
                               uic=True, solver="")
        t, pad = waves["time"], waves["v(pad)"]
        # vgu at the end of the run of zeros, where the bias has settled, starts the path deck
        self.vgu = average(t, waves["v(vgu)"], rise - 2 * UI - 200e-12, rise - 2 * UI)
        grid = np.arange(0, RESPONSE + GRID / 2, GRID)
        rising = np.interp(rise + grid, t, pad)
        falling = np.interp(fall + grid, t, pad)
        # The levels ripple at every leg hand-off, so settling is judged on the mean of each UI.
        for name, wave in (("rising", rising), ("falling", falling)):
            last = np.mean(wave[grid >= RESPONSE - UI])
            before = np.mean(wave[(grid >= RESPONSE - 2 * UI) & (grid < RESPONSE - UI)])
            if abs(last - before) > 3e-3:
                raise CharacteriseError(f"the {name} edge still moves {abs(last - before) * 1e3:.2f} mV "
                                        "a UI at its end")
        if not (rising[-1] - rising[0] > 0.1 and falling[0] - falling[-1] > 0.1):
            raise CharacteriseError("the pad does not swing 100 mV on its edges")
        return grid, rising, falling

    def amplifier_bias(self):
        """Self-bias of the clock amplifier with its pad at ground, to start the path deck near it."""
        body = ["vdd vdd 0 {vdd}", f"rpad pad 0 {SOURCE_OHMS / 2:g}", "xamp pad out vdd 0 clk_amp",
                ".control", "set filetype=binary", "op", "write amp.raw v(xamp.bias) v(xamp.amp)", ".endc"]
        self.run("amp", "clock amplifier self-bias", body)
        waves = Waves("amp", raw.read(self.folder / "amp.raw"))
        return {node: float(waves[f"v(xamp.{node})"][0]) for node in ("bias", "amp")}

    # DESKEW LINE INPUT
    def line_input(self):
        """Input capacitance of a deskew line at the start code, its outputs loaded by slicers."""
        start = 250e-12
        body = [f"vdd vdd 0 {RAMP}",
                f"vin in 0 pwl(0 0 {start - EDGE / 2:.4e} 0 {start + EDGE / 2:.4e} {{vdd}} "
                f"{start + PERIOD / 2 - EDGE / 2:.4e} {{vdd}} {start + PERIOD / 2 + EDGE / 2:.4e} 0)",
                f"xdl in {' '.join(code_levels(PATH_CODE, 'vdd'))} out outb vdd 0 clk_delay",
                "xa vref vref out qa qba vdd 0 rx_slicer", "xb vref vref outb qb qbb vdd 0 rx_slicer",
                "cwout out 0 {cwire}", "cwoutb outb 0 {cwire}", "vref vref 0 0.085"]
        stop = start + 750e-12
        waves = self.transient("line_input", "deskew line input load", body, stop, ["i(vin)", "v(out)"])
        t, current = waves["time"], -waves["i(vin)"]
        into = charge(t, current, start - EDGE, start + PERIOD / 2 - EDGE)
        out = charge(t, current, start + PERIOD / 2 - EDGE, start + PERIOD - EDGE)
        capacitance = (into - out) / 2 / self.vdd
        if not 0 < capacitance < 20e-15:
            raise CharacteriseError(f"deskew line input of {capacitance * 1e15:.3f} fF is not plausible")
        # a rough delay at this code bounds the table decks
        delay = crossing(t, waves["v(out)"], self.vdd / 2, True, start) - start
        return capacitance, delay

    # WHOLE RECEIVE CLOCK PATH
    def path(self, cdelayin, vgu, amplifier):
        """From the clock drivers to the slicer clocks, and a data edge to the pad, at one delay code.

        The supplies start at full value and the slow bias nodes start near their settled
        levels: vgu of both driver biases from the transmitter deck, the clock amplifiers at
        their self-bias. From zero, the bias settles in about 2.5 ns at ss.
        """
        launch = boundary(LAUNCH_INDEX)
        stop = launch + PATH_SETTLED + 150e-12
        bits = np.zeros(int(np.ceil(stop / UI)) + 8, dtype=int)
        bits[LAUNCH_INDEX:] = 1

        top = lane_without_serializer((CIRCUITS / "lane.sp").read_text())
        variants = (transmitter_without_serializer((CIRCUITS / "tx_lane.sp").read_text())
                    + probed_receiver((CIRCUITS / "rx_lane.sp").read_text()) + top)
        hierarchy = self.folder / "path_hierarchy.spice"
        hierarchy.write_text("\n".join(variants) + "\n")

        body = [f".param cdelayin={cdelayin:.5e}"]
        body += [f".include {CIRCUITS / name}" for name in ("channel.sp", "clk_rx.sp")]
        body += [f".include {hierarchy}"]
        supplies = ("vddtx", "vddrx", "vddclk", "vddsclk")
        body += [f"v{name} {name} 0 {{vdd}}" for name in supplies]
        start = [f"v({name})={self.vdd:.6g}" for name in supplies]
        start += [f"v(xlane.xtx.vgu)={vgu:.6g}", f"v(xlane.vguclk)={vgu:.6g}"]
        start += [f"v(xlane.xclk.xamp{clock}.{node})={value:.6g}" for clock in "iq"
                  for node, value in amplifier.items()]
        body.append(".ic " + " ".join(start))
        body += phase_sources() + leg_sources(bits, self.vdd)
        for name in ("ireftx", "irefclk"):
            body += [f"i{name} 0 {name} {IREF:.3e}", f"r{name} {name} 0 1meg"]
        driven = set(LEG_PORTS) | {"ph0", "ph1", "ph2", "ph3", "ireftx", "irefclk",
                                   "vddtx", "vddrx", "vddclk", "vddsclk", "vss"}
        nets = []
        for port in top[0].split()[2:]:
            nets.append("0" if port == "vss" else port)
            if re.fullmatch(r"r\dc\d", port):
                body.append(f"r{port} {port} {code_levels(MID_CODE, 'vddrx')[int(port[3])]} 1k")
            elif re.fullmatch(r"d[iq]\d", port):
                body.append(f"r{port} {port} {code_levels(PATH_CODE, 'vddclk')[int(port[2])]} 1k")
            elif re.fullmatch(r"[niq]a[02]", port):
                body.append(f"r{port} {port} 0 {SOURCE_OHMS}")
            elif re.fullmatch(r"[niq]b[02]", port):
                body.append(f"r{port} {port} 0 {{50*rscale}}")
            elif re.fullmatch(r"rxd\d+", port):
                body.append(f"c{port} {port} 0 1f")
            elif port == "clk1g_rx":
                body.append("cclk1g_rx clk1g_rx 0 4f")
            elif port not in driven:
                raise CharacteriseError(f"lane port {port} is not driven by the path deck")
        body.append("xlane " + " ".join(nets) + " lane_path")

        saved = ["v(xlane.padrx)", "v(xlane.padir)", "v(xlane.padqr)", "v(xlane.tapi)", "v(xlane.tapq)"]
        saved += [f"v(xlane.xrx.{clock})" for clock in SLICER_CLOCKS]
        saved += [f"i(v.xlane.xrx.vprobe_{name})" for name in ("ck4", "li", "lq")]
        saved += [f"i(v.xlane.xrx.vprobe_clk{s})" for s in range(SLICERS)]
        waves = self.transient("path", "receive clock path at one delay code", body, stop, saved, uic=True)
        return PathRun(waves, self.vdd, launch, stop)

    # DELAY TABLE
    def delay_table(self, path, estimate):
        """Delay of the deskew line at every code, a copy of the line for each code.

        The input has the trunk tap's edge times and duty with straight edges, since every
        corner of a copied waveform is a breakpoint. Each output carries what it drives in
        the lane, as measured there: out a slicer clock and the deserializer's ck4, outb a
        slicer clock, both with cwire.
        """
        t = path.waves["time"]
        edges = Clock(t, path.waves["v(xlane.tapi)"], path.tap_rise, self.vdd)
        rise, fall = TABLE_START, TABLE_START + edges.high_time
        source = (f"vin in 0 pwl(0 0 {rise - edges.rise_time / 2:.6e} 0 {rise + edges.rise_time / 2:.6e} "
                  f"{{vdd}} {fall - edges.fall_time / 2:.6e} {{vdd}} {fall + edges.fall_time / 2:.6e} 0)")
        out_load = path.slicer_clock_farads + path.ck4_farads
        half = self.vdd / 2

        out_table = np.empty(CODES)
        outb_table = np.empty(CODES)
        for first in range(0, CODES, TABLE_GROUP):
            group = range(first, first + TABLE_GROUP)
            slowest = estimate + max(0, group[-1] - PATH_CODE) * 4e-12
            stop = fall + slowest + TABLE_MARGIN
            body = [f"vdd vdd 0 {RAMP}", source]
            saved = ["v(in)"]
            for code in group:
                body += [f"xdl{code} in {' '.join(code_levels(code, 'vdd'))} out{code} outb{code} vdd 0 "
                         "clk_delay",
                         f"cout{code} out{code} 0 {out_load:.4e}",
                         f"coutb{code} outb{code} 0 {path.slicer_clock_b_farads:.4e}",
                         f"cwa{code} out{code} 0 {{cwire}}", f"cwb{code} outb{code} 0 {{cwire}}"]
                saved += [f"v(out{code})", f"v(outb{code})"]
            # The run ends once every outb has fallen after the rising input and risen again after the
            # falling one. A pause on time would add a breakpoint and move the table.
            low, high = f"< {0.1 * self.vdd:.4g}", f"> {0.9 * self.vdd:.4g}"
            pauses = ([f"v(in) {high}"],
                      [f"v(in) {low}"] + [f"v(outb{code}) {low}" for code in group],
                      [f"v(outb{code}) {high}" for code in group])
            waves = self.transient(f"table{first}", "deskew line table", body, stop, saved, step=TABLE_STEP,
                                   options=TABLE_OPTIONS, deck="table", pauses=pauses)
            wt = waves["time"]
            at_rise = crossing(wt, waves["v(in)"], half, True, rise - 30e-12)
            at_fall = crossing(wt, waves["v(in)"], half, False, at_rise)
            for code in group:
                out_table[code] = crossing(wt, waves[f"v(out{code})"], half, True, at_rise) - at_rise
                outb_table[code] = crossing(wt, waves[f"v(outb{code})"], half, True, at_fall) - at_fall
        if np.any(np.diff(out_table) <= 0) or np.any(np.diff(outb_table) <= 0):
            raise CharacteriseError("the deskew line table is not monotonic")
        return out_table, outb_table

    # SLICER
    def thresholds(self, clock, table):
        """Input threshold of the nominal slicer and of each seed, each on its own DAC.

        The input is held through each decision and moved while the clock is low, by a
        shrinking step against the decision, so each copy converges on its threshold.
        """
        first = PERIOD
        start = first + SEARCH_START * PERIOD
        stop = start + SEARCH_STEPS * PERIOD + 0.8 * PERIOD
        count = SEARCH_START + SEARCH_STEPS + 2
        names = ["rx_slicer"] + [f"rx_slicer_seed{seed}" for seed in SEEDS]
        reference = table[MID_CODE]
        body = ["vdd vdd 0 {vdd}", clock.source(first),
                f"vwin win 0 pulse(0 1 {start + 0.52 * PERIOD:.4e} 5p 5p 45p {PERIOD:.4e})"]
        for seed in SEEDS:
            body += seed_slicer(self.cells["rx_slicer"], seed)
        rate = SEARCH_FIRST / 50e-12
        bits = " ".join(code_levels(MID_CODE, "vdd"))
        for copy, name in enumerate(names):
            body += [f"xdac{copy} {bits} ref{copy} vdd 0 rx_dac",
                     f"xslc{copy} in{copy} ref{copy} clk q{copy} qb{copy} vdd 0 {name}",
                     f"cq{copy} q{copy} 0 1f", f"cqb{copy} qb{copy} 0 1f",
                     f"cacc{copy} acc{copy} 0 1", f"racc{copy} acc{copy} 0 1e15",
                     f"bacc{copy} 0 acc{copy} i = v(win) * {rate:.6e} * "
                     f"pow({SEARCH_RATIO}, floor((time - {start:.6e}) / {PERIOD:.6e})) * "
                     f"tanh(({self.vdd / 2:.4f} - v(q{copy})) * 50)",
                     f"bin{copy} ins{copy} 0 v = {reference:.6f} + v(acc{copy})",
                     f"rin{copy} ins{copy} in{copy} {SOURCE_OHMS / 2:g}"]
        body += self.settled_dacs([(f"xdac{copy}", f"ref{copy}") for copy in range(len(names))], table)
        saved = [f"v(in{copy})" for copy in range(len(names))]
        waves = self.transient("search", "slicer thresholds by successive approximation", body, stop, saved,
                               uic=True)
        reach = SEARCH_FIRST / (1 - SEARCH_RATIO)
        levels = []
        for copy, name in enumerate(names):
            level = float(waves[f"v(in{copy})"][-1])
            if abs(level - reference) > 0.95 * reach:
                raise CharacteriseError(f"{name}: threshold beyond the {reach * 1e3:.0f} mV search")
            levels.append(level)
        return np.array(levels)

    def ramp_threshold(self, clock, centre, table):
        """Threshold of the nominal slicer on its DAC from a slow ramp across it."""
        first = PERIOD
        ramp_start = first + (SEARCH_START - 0.5) * PERIOD
        ramp_stop = ramp_start + RAMP_CYCLES * PERIOD
        stop = ramp_stop + 1.5 * PERIOD
        low, high = centre - RAMP_SPAN, centre + RAMP_SPAN
        body = ["vdd vdd 0 {vdd}",
                clock.source(first),
                f"xdac {' '.join(code_levels(MID_CODE, 'vdd'))} ref vdd 0 rx_dac",
                f"vin ins 0 pwl(0 {low:.6f} {ramp_start:.5e} {low:.6f} {ramp_stop:.5e} {high:.6f})",
                f"rin ins in {SOURCE_OHMS / 2:g}",
                "xslc in ref clk q qb vdd 0 rx_slicer", "cq q 0 1f", "cqb qb 0 1f"]
        body += self.settled_dacs([("xdac", "ref")], table)
        waves = self.transient("ramp", "slicer on its DAC, slow ramp", body, stop,
                               ["v(q)", "v(clk)", "v(in)", "v(ref)"], uic=True)
        t = waves["time"]
        edges = measure.crossings(t, waves["v(clk)"], self.vdd / 2)
        edges = edges[(edges > ramp_start) & (edges < ramp_stop) & (edges + 0.8 * PERIOD < t[-1])]
        ones = np.interp(edges + 0.8 * PERIOD, t, waves["v(q)"]) > self.vdd / 2
        if edges.size < 4 or ones[0] or not ones[-1]:
            raise CharacteriseError("the slicer threshold is not inside the ramp")
        flip = int(np.argmax(ones))
        if not np.all(ones[flip:]):
            raise CharacteriseError("the ramp's decisions fall back to zero after the first one")
        levels = np.interp(edges[flip - 1:flip + 1], t, waves["v(in)"])
        self.notes["ramp_reference"] = average(t, waves["v(ref)"], edges[flip] - PERIOD, edges[flip])
        return float(levels.mean())

    def aperture(self, clock, reference):
        """Sampling instant after the clock pin's vdd/2 crossing, by bisection on the time of a
        full-swing step at the input, rising and falling.

        The reference is an ideal source at the DAC's mid-code level: this is a timing figure,
        and a threshold error cancels between the two step directions.
        """
        first = PERIOD
        target = first + PERIOD
        stop = target + 0.8 * PERIOD
        levels = {"rise": (reference - SWING, reference + SWING),
                  "fall": (reference + SWING, reference - SWING)}

        def decide(delays):
            body = [f"vdd vdd 0 {RAMP}", clock.source(first), f"vref ref 0 {reference:.6f}"]
            for name, delay in delays.items():
                old, new = levels[name]
                at = target + delay
                body += [f"vin_{name} ins_{name} 0 pwl(0 {old:.6f} {at - EDGE / 2:.6e} {old:.6f} "
                         f"{at + EDGE / 2:.6e} {new:.6f})",
                         f"rin_{name} ins_{name} in_{name} {SOURCE_OHMS / 2:g}",
                         f"xslc_{name} in_{name} ref clk q_{name} qb_{name} vdd 0 rx_slicer",
                         f"cq_{name} q_{name} 0 1f", f"cqb_{name} qb_{name} 0 1f"]
            waves = self.transient("aperture", "slicer aperture", body, stop,
                                   ["v(clk)"] + [f"v(q_{name})" for name in delays])
            t = waves["time"]
            measured = crossing(t, waves["v(clk)"], self.vdd / 2, True, target - 60e-12)
            if abs(measured - target) > 0.2e-12:
                raise CharacteriseError("the copied clock does not cross where it should")
            return {name: bool(np.interp(stop - 1e-12, t, waves[f"v(q_{name})"]) > self.vdd / 2)
                    == (name == "rise") for name in delays}

        early = decide({"rise": -APERTURE_RANGE, "fall": -APERTURE_RANGE})
        late = decide({"rise": APERTURE_RANGE, "fall": APERTURE_RANGE})
        bounds = {}
        for name in levels:
            if not early[name] or late[name]:
                raise CharacteriseError(f"the {name} aperture lies outside +-{APERTURE_RANGE * 1e12:.0f} ps")
            bounds[name] = [-APERTURE_RANGE, APERTURE_RANGE]
        for step in range(APERTURE_STEPS):
            middles = {name: sum(bounds[name]) / 2 for name in bounds}
            taken = decide(middles)
            for name in bounds:
                bounds[name][0 if taken[name] else 1] = middles[name]
        rise, fall = sum(bounds["rise"]) / 2, sum(bounds["fall"]) / 2
        self.notes["slicer_aperture"] = f"rising step {rise * 1e12:.2f} ps, falling step {fall * 1e12:.2f} ps"
        return (rise + fall) / 2

    def input_capacitance(self, clock, reference):
        """Charge of a small input step with the clock low and with it high, less that of a copy
        without the steps."""
        first = PERIOD
        low_step = first + PERIOD + 150e-12
        high_step = first + 2 * PERIOD + 60e-12
        stop = first + 3 * PERIOD - 20e-12
        body = [f"vdd vdd 0 {RAMP}", clock.source(first),
                f"vref ref 0 {reference:.6f}"]
        for name, steps in (("step", True), ("flat", False)):
            wave = [(0.0, reference)]
            if steps:
                wave += [(low_step, reference), (low_step + 5e-12, reference + INPUT_STEP),
                         (high_step, reference + INPUT_STEP), (high_step + 5e-12, reference + 2 * INPUT_STEP)]
            body += [f"vin_{name} ins_{name} 0 pwl({points(wave)})",
                     f"rin_{name} ins_{name} probe_{name} {SOURCE_OHMS / 2:g}",
                     f"vprobe_{name} probe_{name} in_{name} 0",
                     f"xslc_{name} in_{name} ref clk q_{name} qb_{name} vdd 0 rx_slicer",
                     f"cq_{name} q_{name} 0 1f", f"cqb_{name} qb_{name} 0 1f"]
        waves = self.transient("input", "slicer input capacitance", body, stop,
                               ["i(vprobe_step)", "i(vprobe_flat)", "v(in_step)"], step="1p")
        t = waves["time"]
        result = []
        for at in (low_step, high_step):
            window = (at - 5e-12, at + 55e-12)
            moved = charge(t, waves["i(vprobe_step)"], *window) - charge(t, waves["i(vprobe_flat)"], *window)
            swing = np.interp(window[1], t, waves["v(in_step)"]) - np.interp(window[0], t, waves["v(in_step)"])
            result.append(moved / swing)
        low, high = result
        if not (0 < low < 20e-15 and 0 < high < 20e-15):
            raise CharacteriseError(f"slicer input of {low * 1e15:.3f} / {high * 1e15:.3f} fF is not plausible")
        self.notes["slicer_input_farads"] = f"clock low {low * 1e15:.3f} fF, clock high {high * 1e15:.3f} fF"
        return (low + high) / 2


class PathRun:
    """Measurements on the whole-path run."""

    def __init__(self, waves, vdd, launch, stop):
        self.waves = waves
        t = waves["time"]
        half = vdd / 2
        window = (launch - PERIOD, stop)

        # data edge at the pad
        pad = waves["v(xlane.padrx)"]
        self.low = average(t, pad, launch - 200e-12, launch)
        self.high = average(t, pad, launch + PATH_SETTLED, stop)
        if not 0.1 < self.high - self.low < 0.3:
            raise CharacteriseError(f"data swing at the pad of {(self.high - self.low) * 1e3:.1f} mV")
        self.t0 = crossing(t, pad, (self.low + self.high) / 2, True, launch)

        # slicer clocks
        self.clocks = []
        self.drift = []
        for clock in SLICER_CLOCKS:
            edges = measure.crossings(t, waves[f"v(xlane.xrx.{clock})"], half)
            edges = edges[(edges >= window[0]) & (edges <= window[1])]
            if edges.size < 2:
                raise CharacteriseError(f"{clock}: fewer than two edges in the settled window")
            self.clocks.append(float(edges[-1]))
            self.drift.append(settled_drift(edges))
        worst_drift(self.drift)

        # clock slope at the receive clock pads
        slopes = []
        for node in ("v(xlane.padir)", "v(xlane.padqr)"):
            wave = waves[node]
            last = t >= stop - PERIOD
            middle = (wave[last].max() + wave[last].min()) / 2
            for rising in (True, False):
                when = last_crossing(t, wave, middle, rising, window[0], stop - 5e-12)
                slopes.append(abs(slope(t, wave, when)))
        self.clock_slope = float(np.mean(slopes))

        # the tap and the I line in place
        tap = waves["v(xlane.tapi)"]
        self.tap_rise = last_crossing(t, tap, half, True, window[0], stop - PERIOD)
        cki = waves["v(xlane.xrx.cki)"]
        self.line_folded = wrap(crossing(t, cki, half, True, self.tap_rise) - self.tap_rise)

        # pin loads, over the last full clock period
        after = stop - 2 * PERIOD
        swing = vdd
        self.ck4_farads = pin_capacitance(t, waves["i(v.xlane.xrx.vprobe_ck4)"], cki, half, swing, after)
        self.slicer_clock_farads = pin_capacitance(t, waves["i(v.xlane.xrx.vprobe_clk0)"], cki, half, swing,
                                                   after)
        ckib = waves["v(xlane.xrx.ckib)"]
        self.slicer_clock_b_farads = pin_capacitance(t, waves["i(v.xlane.xrx.vprobe_clk2)"], ckib, half, swing,
                                                     after)
        self.line_input_farads = pin_capacitance(t, waves["i(v.xlane.xrx.vprobe_li)"], tap, half, swing, after)
        self.cki_rise = last_crossing(t, cki, half, True, window[0], stop - PERIOD)


# FIGURES
def corner_temperature(header):
    found = re.search(r"^\.temp\s+(\S+)", Path(header).read_text(), re.MULTILINE | re.IGNORECASE)
    if not found:
        raise CharacteriseError(f"{header}: no .temp")
    return float(found.group(1))


def netlists_read(setting=None):
    """Netlists a characterisation reads, named from the repository's top: the leaves as built,
    or the sign-off command's cells, and the levels above them."""
    cells = [f"build/circuits/{leaf}.spice" for leaf in PORTS] if setting is None else [str(setting.netlist)]
    return cells + [f"circuits/{name}" for name in LEVELS]


def characterise(setting, generator="", netlists=None):
    """Every block figure at the setting's corner; netlists holds the digests of the netlists read."""
    for name in ("rscale", "cscale"):
        if name not in setting.params:
            raise CharacteriseError(f"the corner header has no .param {name}")
    decks = Characterisation(setting)
    notes = {}

    dac = decks.dac_table()
    pull_up, pull_down = decks.driver_resistance()
    tx_time, tx_rise, tx_fall = decks.transmitter()
    cdelayin, estimate = decks.line_input()
    path = decks.path(cdelayin, decks.vgu, decks.amplifier_bias())
    out_table, outb_table = decks.delay_table(path, estimate)
    in_place = unwrap_delay(path.line_folded, out_table[PATH_CODE])

    clock = Clock(path.waves["time"], path.waves["v(xlane.xrx.cki)"], path.cki_rise, setting.vdd)
    reference = dac[MID_CODE]
    levels = decks.thresholds(clock, dac)
    ramp = decks.ramp_threshold(clock, levels[0], dac)
    aperture = decks.aperture(clock, reference)
    input_farads = decks.input_capacitance(clock, reference)

    offsets = levels[1:] - reference
    tables = np.array([out_table if output == "out" else outb_table for output in LINE_OUTPUTS])
    sampling = sampling_table(path.clocks, aperture, path.t0, tables)

    notes.update(decks.notes)
    sources = {
        "netlists": DIGEST_RULE,
        "tx": ("transient of tx_driver with tx_bias (20 uA behind 1 Mohm), phases as the lane deck, q0..q3 "
               f"from PWL sources into {LOAD_OHMS:g} ohm; rising and falling edge on leg 0 after long runs; "
               "t = 0 at the 50 % point of the ph0 source edge that opens the UI"),
        "tx_ohms": (f"operating points of leg 0 with vgu from tx_bias, two load points each as the tx_driver "
                    f"bench: pull-up {pull_up:.2f} ohm, pull-down {pull_down:.2f} ohm, mean given"),
        "dac": "operating point of 64 DACs",
        "slicer_offset": (f"slow ramp of {2 * RAMP_SPAN * 1e3:.0f} mV over {RAMP_CYCLES} cycles on the nominal "
                          f"slicer on its own DAC at code {MID_CODE}, against the DAC's operating point "
                          f"({reference * 1e3:.2f} mV); the DAC sat at {notes['ramp_reference'] * 1e3:.2f} mV "
                          "while clocked, and that kickback is part of the offset"),
        "slicer_offsets_searched": [float(x) for x in levels - reference],
        "slicer_sigma": (f"{len(SEEDS)} fixed seeds (numpy default_rng {SEEDS[0]}..{SEEDS[-1]}) of delvtrand "
                         f"on every slicer device, sigma {MISMATCH * 1e3:.0f} mV/sqrt(nfin), each slicer on its "
                         "own DAC, thresholds by successive approximation on a held input; sample deviation"),
        "slicer_noise": NOISE_SOURCE,
        "slicer_aperture": (f"bisection on the time of a {2 * SWING * 1e3:.0f} mV step with {EDGE * 1e12:.0f} ps "
                            "edges behind 25 ohm, reference ideal at the DAC's mid code, clock with the edge "
                            "times and duty of cki in the whole-path run; "
                            + notes["slicer_aperture"] + "; the mean is given"),
        "slicer_input_farads": ("charge of a 10 mV step behind 25 ohm less a copy without it; "
                                + notes["slicer_input_farads"] + "; the mean is given"),
        "sampling": (f"whole-path run at delay code {PATH_CODE} (lane.sp without the serializer, quiet "
                     "neighbours, rx_lane as built with its deserializer, supplies at full value from the "
                     "start and the bias nodes started near their settled levels) for each slicer's clock "
                     "crossing, plus the aperture, less t0, plus the change in the table of its line output "
                     "(out for I and Q, outb for Ib and Qb) from that code; modulo 4 UI"),
        "t0": ("rising data edge launched at the opening of leg 0's UI (the ph0 source's 50 % point, "
               f"{FIRST_EDGE * 1e12:.0f} ps + n * 4 UI in the lane deck's time base) after a long run of "
               "zeros, crossing half-way between its settled levels at padrx"),
        "t0_after_launch": float(path.t0 - boundary(LAUNCH_INDEX)),
        "delay": ("deskew line alone at every code, input edges with the 10 to 90 % times and duty of the "
                  "trunk tap in the whole-path run, out loaded by the slicer clock and ck4 capacitances "
                  "measured there and cwire, outb by a slicer clock and cwire; out rising after the input "
                  f"rising; code {PATH_CODE} in place "
                  f"{in_place * 1e12:.2f} ps, in the table {out_table[PATH_CODE] * 1e12:.2f} ps"),
        "delay_outb": [float(x) for x in outb_table],
        "clock_slope": "mean |dv/dt| of the rising and falling mid-level crossings at padir and padqr",
        "cdelayin": float(cdelayin),
        "ck4_farads": float(path.ck4_farads),
        "line_input_in_place_farads": float(path.line_input_farads),
        "slicer_clock_farads": float(path.slicer_clock_farads),
        "clock_drift": [float(x) for x in path.drift],
        "deck_cpu_seconds": {name: round(value, 2) for name, value in decks.cpu.items()},
    }
    figures = BlockFigures(
        corner=setting.corner, vdd=setting.vdd, temp=corner_temperature(setting.header),
        rscale=setting.params["rscale"], cscale=setting.params["cscale"],
        tx_time=tx_time, tx_rise=tx_rise, tx_fall=tx_fall, tx_load_ohms=LOAD_OHMS,
        tx_ohms=(pull_up + pull_down) / 2,
        dac=dac, slicer_offset=ramp - reference, slicer_sigma=mismatch_sigma(offsets),
        slicer_noise=NOISE, slicer_aperture=aperture, slicer_input_farads=input_farads,
        sampling=sampling, delay=out_table, clock_slope=path.clock_slope,
        sources=sources, cpu_seconds=float(sum(decks.cpu.values())), generator=generator,
        netlists=dict(netlists or {}))
    return figures.check()


# REPORT
def report(figures):
    sources = figures.sources
    rows = [
        ("char.tx_ohms", figures.tx_ohms),
        ("char.tx_high_v", figures.tx_rise[-1]),
        ("char.tx_low_v", figures.tx_fall[-1]),
        ("char.dac_code28_v", figures.dac[MID_CODE]),
        ("char.dac_full_scale_v", figures.dac[-1]),
        ("char.slicer_offset_mv", figures.slicer_offset * 1e3),
        ("char.slicer_offset_searched_mv", sources["slicer_offsets_searched"][0] * 1e3),
        ("char.slicer_sigma_mv", figures.slicer_sigma * 1e3),
        ("char.slicer_seeds", len(SEEDS)),
        ("char.slicer_noise_mv", figures.slicer_noise * 1e3),
        ("char.slicer_aperture_ps", figures.slicer_aperture * 1e12),
        ("char.slicer_input_ff", figures.slicer_input_farads * 1e15),
        ("char.cdelayin_ff", sources["cdelayin"] * 1e15),
        ("char.ck4_input_ff", sources["ck4_farads"] * 1e15),
        ("char.delay_code0_ps", figures.delay[0] * 1e12),
        ("char.delay_range_ps", (figures.delay[-1] - figures.delay[0]) * 1e12),
        ("char.delay_step_max_ps", np.max(np.diff(figures.delay)) * 1e12),
        ("char.t0_after_launch_ps", sources["t0_after_launch"] * 1e12),
        ("char.clock_slope_v_per_ns", figures.clock_slope * 1e-9),
        ("char.clock_drift_max_ps", max(sources["clock_drift"]) * 1e12),
    ]
    rows += [(f"char.sampling{s}_code{PATH_CODE}_ps", figures.sampling[s, PATH_CODE] * 1e12)
             for s in range(SLICERS)]
    rows += [(f"char.cpu_{name}_s", value) for name, value in sources["deck_cpu_seconds"].items()]
    rows.append(("char.cpu_s", figures.cpu_seconds))
    for name, value in rows:
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", help="corner when run outside the sign-off command")
    parser.add_argument("--folder", default=None, help="run folder outside the sign-off command")
    parser.add_argument("--write", default=None, help="write the figures as JSON to this path")
    parser.add_argument("--temp", type=float, default=None,
                        help="temperature in degrees C instead of the corner's own")
    args = parser.parse_args(argv)
    words = sys.argv[1:] if argv is None else list(argv)
    try:
        setting = spice.from_signoff()
        if setting is None:
            netlists = netlist_digests(netlists_read(), ROOT)
            # absolute, because every deck runs inside the folder and includes the header by its path
            folder = Path(args.folder or ROOT / "build" / "characterise" / args.corner).resolve()
            folder.mkdir(parents=True, exist_ok=True)
            setting = spice.standalone(args.corner, folder, lane.standalone_netlist(folder))
        else:
            netlists = netlist_digests(netlists_read(setting), ROOT)
            setting.corner = setting.corner or args.corner
        if args.temp is not None:
            setting = spice.at_temperature(setting, args.temp, setting.folder)
        figures = characterise(setting, " ".join(["python -m caylo.characterise"] + words), netlists)
        report(figures)
        if args.write:
            figures.save(args.write)
    except (CharacteriseError, spice.SpiceError, raw.RawError, measure.MeasureError, FiguresError,
            OSError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
