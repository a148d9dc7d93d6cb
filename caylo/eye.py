import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import lane, measure, raw, spice
from .bench import command_setting, cpu_seconds, figure, note
from .characterise import charge
from .prbs import words_from_bits

CELLS = ["tx_serializer", "tx_driver", "tx_bias", "rx_slicer", "rx_dac", "rx_deserializer"]
HIERARCHY = ["channel.sp", "tx_lane.sp"]

UI = lane.UI
PERIOD = 4 * UI
SETTLE = 2e-9                # from the bias point; 3 ns from a ramp gave the same eyes within 0.01 mV at tt, ss and ff
LEAD_WORDS = 1               # streams start one word in, so the windows carry the bits of a 3 ns start-up
PRBS7_BITS = 127
WINDOW_BITS = 128
GUARD_BITS = 16
HISTORY_BITS = 4             # bits ahead of each window that must match too
MID_CODE = 28
AGGRESSOR_SKEW = 20e-12      # after each phase edge, as in the lane deck
PAD_LATENCY = 0.74e-9        # bit 0 reaches its eye centre at the pad, 0.733 to 0.747 ns over the corners
CLOCK_LEAD = 10e-12          # slicer clocks rise this long before the eye centre, about the slicer's aperture
SWITCHING_AGGRESSORS = ("na0", "na2")
FAR_ENDS = ("nb0", "nb2")
FILE = "eye.npz"
MAX_STEP = "2.5p"            # the lane's 2 ps gave the same eye within 0.49 mV and 0.004 UI at tt, ss and ff
SOLVER = ""                  # KLU saved 5 to 17 % at tt and ff but gained nothing clear at ss (+3 to -5 %)


class EyeError(Exception):
    pass


# WINDOWS
@dataclass
class Windows:
    switching: tuple         # pad time, neighbours switching
    quiet: tuple             # pad time, neighbours held low
    stop: float              # end of the transient

    @property
    def aggressor_stop(self):
        return self.switching[1]

    @property
    def repeat(self):
        """Bits from the start of the switching window to the start of the quiet one."""
        return int(round((self.quiet[0] - self.switching[0]) / UI))


def windows(settle=SETTLE, switching_bits=WINDOW_BITS, guard_bits=GUARD_BITS, quiet_bits=WINDOW_BITS):
    """Switching window after start-up, a guard, then the quiet window, all in pad time.

    The neighbours stop switching at the source when the switching window closes. Their
    crosstalk reaches the pad a channel delay later, so every bit of the switching window
    still sees them switch.
    """
    switching = (settle, settle + switching_bits * UI)
    start = switching[1] + guard_bits * UI
    quiet = (start, start + quiet_bits * UI)
    return Windows(switching, quiet, quiet[1] + UI)


# VICTIM BITS
def seam(spans):
    """First bit that repeats an earlier one, in the middle of the guard."""
    return int(round(((spans.switching[1] + spans.quiet[0]) / 2 - PAD_LATENCY) / UI))


def victim_bits(spans):
    """PRBS7 that repeats itself, from the middle of the guard on, one window and guard later.

    The quiet window then carries the switching window's bits on the same driver legs and word
    slots. A PRBS7 period is 127 bits, so two windows of plain PRBS7 would put the same patterns
    on different legs, and leg-to-leg differences of about 2 mV would pass for crosstalk.
    """
    _, bits = lane.sent_stream(spans.stop, LEAD_WORDS)
    shift = spans.repeat
    if shift % lane.WORD_BITS:
        raise EyeError(f"the quiet window starts {shift} bits after the switching one, not whole words")
    for index in range(seam(spans), bits.size):
        bits[index] = bits[index - shift]
    return bits


def check_repeat(bits, centre, spans):
    """Plain PRBS7 in the switching window, repeated in the quiet window and the bits ahead of it."""
    first = int(np.ceil((spans.switching[0] - centre) / UI))
    last = int(np.floor((spans.switching[1] - centre) / UI))
    start, stop = first - HISTORY_BITS, last + 1
    later = start + spans.repeat
    placed = 0 <= start and last < seam(spans) <= later and stop + spans.repeat <= len(bits)
    if not placed or not np.array_equal(bits[start:stop], bits[later:stop + spans.repeat]):
        raise EyeError("the quiet window does not carry the switching window's bits")


def bits_inside(centre, count, window):
    times = centre + np.arange(count) * UI
    return int(np.count_nonzero((times >= window[0]) & (times <= window[1])))


@dataclass
class Result:
    switching: measure.Eye
    quiet: measure.Eye
    bits: int
    quiet_bits: int

    @property
    def xtalk_loss(self):
        return self.quiet.height - self.switching.height


def eyes(t, pad, bits, spans):
    """Eye in each window, both around one bit timing found over the two windows together."""
    if t[0] > spans.switching[0] or t[-1] < spans.quiet[1]:
        raise EyeError(f"the waveform covers {t[0]:.4e} to {t[-1]:.4e} s, not both windows")
    whole = measure.eye(t, pad, bits, UI, np.arange(0, 4e-9, 0.5e-12), spans.switching[0], spans.quiet[1])
    near = whole.centre + np.arange(-8, 8.5, 0.5) * 1e-12
    switching = measure.eye(t, pad, bits, UI, near, *spans.switching)
    quiet = measure.eye(t, pad, bits, UI, near, *spans.quiet)
    result = Result(switching, quiet, bits_inside(switching.centre, len(bits), spans.switching),
                    bits_inside(quiet.centre, len(bits), spans.quiet))
    for name, count in (("switching", result.bits), ("quiet", result.quiet_bits)):
        if count < PRBS7_BITS:
            raise EyeError(f"{count} bits in the {name} window, fewer than one PRBS7 period")
    return result


# START
PLACES = {"iref": ["ireftx"], "vgu": ["xtx.vgu"], "xbias": ["xtx.xbias"],
          "ref": [f"ref{slicer}" for slicer in range(4)], "xdac": [f"xdac{slicer}" for slicer in range(4)]}


def bias_point(setting, cells):
    """Operating point of tx_bias and a DAC at full supply, as .ic lines for their places in the deck.

    The latches keep the whole deck from converging, but these blocks converge on their own.
    """
    code = " ".join("vdd" if (MID_CODE >> bit) & 1 else "0" for bit in range(6))
    lines = ["CAYLO bias point",
             f".include {setting.header}",
             f".include {cells}",
             "vdd vdd 0 {vdd}",
             f"iiref 0 iref {lane.IREF:.3e}", "riref iref 0 1meg",
             "xbias iref vgu vdd 0 tx_bias",
             f"xdac {code} ref vdd 0 rx_dac",
             ".control", "set filetype=binary", "op", "write bias.raw all", ".endc", ".end"]
    _, cpu = spice.run("\n".join(lines) + "\n", setting.folder, "bias")
    point = raw.read(Path(setting.folder) / "bias.raw")
    for name in ("v(vgu)", "v(ref)", "v(xbias.pbias)", "v(xdac.node0)"):
        if name not in point:
            raise EyeError(f"the bias point has no {name}")
    start = []
    for name, values in point.items():
        node = re.fullmatch(r"v\((\w+)(\.\w+)?\)", name)
        if node:
            start += [f".ic v({place}{node.group(2) or ''})={values[0]:.6g}"
                      for place in PLACES.get(node.group(1), [])]
    return start, cpu


# DECK
def aggressor_bits(order, seed, spans):
    """The neighbour's PRBS, held low from the end of the switching window."""
    count = int(np.ceil(spans.stop / UI)) + 4
    stream = lane.sequence(order, count, seed, LEAD_WORDS)
    starts = lane.FIRST_EDGE + AGGRESSOR_SKEW + np.arange(count) * UI
    stream[starts >= spans.aggressor_stop] = 0
    return stream


def clock_source(name, first):
    delay = first - lane.EDGE / 2
    return (f"v{name} {name}s 0 pulse(0 {{vdd}} {delay:.4e} {lane.EDGE:.1e} {lane.EDGE:.1e} "
            f"{2 * UI - lane.EDGE:.4e} {PERIOD:.4e})")


def first_sample():
    """First rising edge of the I slicer clock, about CLOCK_LEAD ahead of a bit centre.

    The edge is rounded onto the transmit phases' grid, 15 ps ahead of the centre, because slicer
    clock edges of their own cost 9 % more time steps.
    """
    edge = lane.FIRST_EDGE + UI * round((PAD_LATENCY - CLOCK_LEAD - lane.FIRST_EDGE) / UI)
    return edge - PERIOD * np.floor((edge - lane.FIRST_EDGE) / PERIOD)


def eye_deck(setting, cells, spans, raw_name, output_load, start):
    vdd = setting.vdd
    words = words_from_bits(victim_bits(spans))
    lines = [f"CAYLO eye at the receiver pad at {setting.corner or 'the corner'}",
             f".include {setting.header}",
             f".include {cells}"]
    lines += [f".include {lane.CIRCUITS / name}" for name in HIERARCHY]

    # The latches do not converge at full supply, so the transient starts from rest (uic) with the
    # bias and DAC nodes at their own operating point. The supplies need an .ic as well, or they
    # start at zero and their step couples through the bias decap onto vgu.
    lines += ["", "* SUPPLIES"]
    for name in ("vddtx", "vddrx"):
        lines.append(f"v{name} {name} 0 {{vdd}}")
    lines += [f".ic v({name})={vdd:.6g}" for name in ("vddtx", "vddrx")] + start

    lines += ["", "* TRANSMIT CLOCKS"]
    for phase in range(4):
        lines.append(clock_source(f"ph{phase}", lane.FIRST_EDGE + phase * UI))
        lines.append(f"rph{phase} ph{phase}s ph{phase} {lane.SOURCE_OHMS}")
    lines.append(f"vclk1g clk1gs 0 pulse(0 {{vdd}} {lane.FIRST_EDGE - lane.EDGE / 2:.4e} {lane.EDGE:.1e} "
                 f"{lane.EDGE:.1e} {lane.WORD / 2 - lane.EDGE:.4e} {lane.WORD:.4e})")
    lines.append(f"rclk1g clk1gs clk1g {lane.SOURCE_OHMS}")

    lines += ["", "* WORDS"]
    launch = lane.FIRST_EDGE + lane.LOGIC_DELAY
    for bit in range(lane.WORD_BITS):
        lines.append(f"vd{bit} d{bit}s 0 pwl({lane.pwl(words[:, bit], launch, lane.WORD, vdd)})")
        lines.append(f"rd{bit} d{bit}s d{bit} {lane.SOURCE_OHMS}")
    lines.append(f"iireftx 0 ireftx {lane.IREF:.3e}")
    lines.append("rireftx ireftx 0 1meg")

    lines += ["", "* NEIGHBOURS"]
    for node in SWITCHING_AGGRESSORS:
        order, seed = lane.AGGRESSORS[node]
        stream = aggressor_bits(order, seed, spans)
        high = 2 * lane.VOH_SHARE * vdd
        lines.append(f"v{node} {node}s 0 pwl({lane.pwl(stream, lane.FIRST_EDGE + AGGRESSOR_SKEW, UI, high)})")
        lines.append(f"r{node} {node}s {node} {lane.SOURCE_OHMS}")
    for node in FAR_ENDS:
        lines.append(f"r{node} {node} 0 {{50*rscale}}")

    lines += ["", "* SLICER CLOCKS"]
    first = first_sample()
    for slicer, clock in enumerate(lane.SLICER_CLOCKS):
        lines.append(clock_source(clock, first + slicer * UI))
        lines.append(f"r{clock} {clock}s {clock} {lane.SOURCE_OHMS}")

    lines += ["", "* CODES"]
    for slicer in range(4):
        for bit in range(6):
            level = "vddrx" if (MID_CODE >> bit) & 1 else "0"
            lines.append(f"rr{slicer}c{bit} r{slicer}c{bit} {level} 1k")

    data = " ".join(f"d{i}" for i in range(lane.WORD_BITS))
    lines += ["", "* LANE",
              f"xtx {data} clk1g ph0 ph1 ph2 ph3 ireftx padtx vddtx 0 tx_lane",
              "xch na0 padtx na2 nb0 padrx nb2 channel",
              "rterm padrx 0 {50*rscale}"]
    for slicer, clock in enumerate(lane.SLICER_CLOCKS):
        code = " ".join(f"r{slicer}c{bit}" for bit in range(6))
        lines.append(f"xdac{slicer} {code} ref{slicer} vddrx 0 rx_dac")
        lines.append(f"xslc{slicer} padrx ref{slicer} {clock} s{slicer} sb{slicer} vddrx 0 rx_slicer")
    # The deserializer doubled the deck's CPU time and cannot reach the pad through the
    # slicers' output latches, so its measured input capacitance stands in for it.
    lines += [f"cdes{slicer} s{slicer} 0 {output_load[slicer]:.4e}" for slicer in range(4)]

    lines += ["", "* WIRE LOAD"]
    nets = ["padtx", "padrx"] + list(lane.SLICER_CLOCKS)
    nets += [f"{name}{slicer}" for name in ("ref", "s", "sb") for slicer in range(4)]
    lines += [f"cw_{net} {net} 0 {{cwire}}" for net in nets]

    saved = ["v(padrx)", "v(xtx.vgu)"] + [f"v({clock})" for clock in lane.SLICER_CLOCKS]
    lines += lane.run_control(spans.stop, raw_name, saved, MAX_STEP, SOLVER)
    return "\n".join(lines) + "\n"


def cell_file(setting):
    """The bench's leaf cells from the corner's netlist, in one file of the run folder."""
    path = Path(setting.netlist)
    if not path.is_file():
        raise EyeError(f"{path}: no netlist")
    cells = lane.subcircuits(path.read_text())
    missing = [cell for cell in CELLS if cell not in cells]
    if missing:
        raise EyeError(f"no netlist of {', '.join(missing)}")
    target = Path(setting.folder) / "eye_cells.spice"
    target.write_text("\n".join(line for cell in CELLS for line in cells[cell]) + "\n")
    return target


# DESERIALIZER LOAD
def deserializer_load(setting, cells):
    """Input capacitance of the deserializer's s0..s3, with its ck4 running as in the lane.

    Each input rises and falls once in a window of one ck4 period each, so the clock's own
    coupled charge cancels.
    """
    rise = 0.5e-9
    stop = rise + PERIOD * 2 + lane.EDGE
    lines = ["CAYLO deserializer input load",
             f".include {setting.header}",
             f".include {cells}",
             f"vdd vdd 0 {lane.RAMP}",
             clock_source("ck4", lane.FIRST_EDGE),
             f"rck4 ck4s ck4 {lane.SOURCE_OHMS}"]
    for slicer in range(4):
        lines.append(f"vs{slicer} s{slicer} 0 pulse(0 {{vdd}} {rise - lane.EDGE / 2:.4e} {lane.EDGE:.1e} "
                     f"{lane.EDGE:.1e} {PERIOD - lane.EDGE:.4e} {2 * PERIOD:.4e})")
    lines.append("xdes s0 s1 s2 s3 ck4 " + " ".join(f"rxd{i}" for i in range(lane.WORD_BITS))
                 + " clk1g_rx vdd 0 rx_deserializer")
    lines += [f"crxd{i} rxd{i} 0 1f" for i in range(lane.WORD_BITS)]
    lines += ["cclk1g_rx clk1g_rx 0 4f",
              f".tran 1p {stop:.4e} 0 {MAX_STEP} uic",
              ".control", "set filetype=binary", "run",
              "write load.raw " + " ".join(f"i(vs{slicer})" for slicer in range(4)),
              ".endc", ".end"]
    _, cpu = spice.run("\n".join(lines) + "\n", setting.folder, "load")
    waves = finished(Path(setting.folder) / "load.raw", stop)
    loads = [pin_load(waves["time"], waves[f"i(vs{slicer})"], rise, setting.vdd) for slicer in range(4)]
    return loads, cpu


def pin_load(t, current, rise, vdd):
    """Capacitance seen by a source that raises its pin at rise and lowers it one period later.

    current is the source's branch current, negative while it charges the pin.
    """
    into = -charge(t, current, rise - lane.EDGE, rise + PERIOD - lane.EDGE)
    out = -charge(t, current, rise + PERIOD - lane.EDGE, rise + 2 * PERIOD - lane.EDGE)
    farads = (into - out) / 2 / vdd
    if not 0 < farads < 5e-15:
        raise EyeError(f"a deserializer input of {farads * 1e15:.3f} fF is not plausible")
    return farads


# RUN
def finished(path, stop):
    waves = raw.read(path)
    if waves["time"][-1] < stop * (1 - 1e-6):
        raise EyeError(f"{Path(path).name}: the transient stopped at {waves['time'][-1]:.4e} s, "
                       f"not {stop:.4e} s")
    return waves


def eye_bench(setting):
    cells = cell_file(setting)
    loads, load_cpu = deserializer_load(setting, cells)
    note("slicer outputs loaded by the deserializer's measured input, "
         + ", ".join(f"{farads * 1e15:.3f}" for farads in loads) + " fF")

    spans = windows()
    bits = victim_bits(spans)
    start, bias_cpu = bias_point(setting, cells)
    deck = eye_deck(setting, cells, spans, "eye.raw", loads, start)
    _, deck_cpu = spice.run(deck, setting.folder, "eye")
    deck_cpu += bias_cpu
    waves = finished(Path(setting.folder) / "eye.raw", spans.stop)
    t, pad = waves["time"], waves["v(padrx)"]
    result = eyes(t, pad, bits, spans)
    check_repeat(bits, result.switching.centre, spans)

    # sampling phase and start-up, for the record
    offsets = []
    for clock in lane.SLICER_CLOCKS:
        edges = measure.crossings(t, waves[f"v({clock})"], setting.vdd / 2)
        edges = edges[(edges >= spans.switching[0]) & (edges <= spans.quiet[1])]
        if edges.size < 4:
            raise EyeError(f"{clock}: fewer than four clock edges in the windows")
        offsets.append(np.mean(lane.wrap(edges - result.switching.centre)))
    note(f"slicer clocks rise {np.mean(offsets) * 1e12:.1f} ps from the eye centre")
    vgu = waves["v(xtx.vgu)"]
    settled = np.mean(vgu[(t >= spans.quiet[0]) & (t <= spans.quiet[1])])
    early = np.mean(vgu[(t >= spans.switching[0]) & (t <= spans.switching[0] + 8 * UI)])
    note(f"vgu {(early - settled) * 1e3:+.2f} mV from its settled value over the first 8 bits")

    figure("height_mv", result.switching.height * 1e3)
    figure("width_ui", result.switching.width)
    figure("quiet_height_mv", result.quiet.height * 1e3)
    figure("quiet_width_ui", result.quiet.width)
    figure("xtalk_loss_mv", result.xtalk_loss * 1e3)
    figure("bits", result.bits)
    figure("quiet_bits", result.quiet_bits)
    figure("load_cpu_s", load_cpu)
    figure("deck_cpu_s", deck_cpu)
    np.savez_compressed(Path(setting.folder) / FILE, t=t, pad=pad, centre=result.switching.centre,
                        switching=spans.switching, quiet=spans.quiet)


# PLOT
def plot(npz, png):
    """Eye diagram of both windows, two UI wide around the bit centre."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    data = np.load(npz)
    t, pad, centre = data["t"], data["pad"], float(data["centre"])
    figure_, axes = plt.subplots(1, 2, figsize=(6.4, 2.8), dpi=80, sharey=True)
    panels = ((axes[0], "switching", "neighbours switching"), (axes[1], "quiet", "neighbours quiet"))
    for axis, key, title in panels:
        start, stop = data[key]
        keep = (t >= start - UI / 2) & (t <= stop + UI / 2)
        times, values = t[keep], pad[keep]
        phase = (times - centre + UI) % (2 * UI) - UI
        breaks = np.nonzero(np.diff(phase) < 0)[0] + 1
        for segment_times, segment in zip(np.split(phase, breaks), np.split(values, breaks)):
            axis.plot(segment_times * 1e12, segment * 1e3, color="tab:blue", lw=0.5, alpha=0.4)
        axis.set_xlim(-UI * 1e12, UI * 1e12)
        axis.set_xlabel("time from bit centre (ps)")
        axis.set_title(title, fontsize=9)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("receiver pad (mV)")
    figure_.tight_layout()
    figure_.savefig(png)
    plt.close(figure_)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m caylo.eye")
    parser.add_argument("--corner", default="tt", help="corner when run outside the sign-off command")
    parser.add_argument("--folder", default=None, help="run folder outside the sign-off command")
    parser.add_argument("--plot", nargs=2, metavar=("RUN", "PNG"), help="plot a run's saved eye instead")
    args = parser.parse_args(argv)
    if args.plot:
        run, png = (Path(x) for x in args.plot)
        saved = run / FILE if run.is_dir() else run
        if not saved.is_file():
            print(f"eye: {saved}: no saved eye", file=sys.stderr)
            return 1
        plot(saved, png)
        return 0
    try:
        setting = command_setting("eye", args.corner, args.folder)
        eye_bench(setting)
    except (EyeError, lane.LaneError, spice.SpiceError, raw.RawError, measure.MeasureError) as error:
        print(f"eye: {error}", file=sys.stderr)
        figure("cpu_s", cpu_seconds())
        return 1
    figure("cpu_s", cpu_seconds())
    return 0


if __name__ == "__main__":
    sys.exit(main())
