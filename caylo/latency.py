"""Analog path delay of a word, from the serializer's word clock to the deserializer's."""

from dataclasses import dataclass, field

import numpy as np

from . import lane, measure, raw, spice
from .characterise import PERIOD, Clock, CharacteriseError, Waves, last_crossing
from .figures import SLICERS, UI
from .prbs import WORD_BITS, words_from_bits

WORD = lane.WORD
SPREAD_LIMIT = UI / 4        # words of one lane are clock-timed and agree far closer than this

# SHORT DECK
STOP = 3.5e-9                # two settled words on the legs and two out of the deserializer
FIRST_CLOCK = 250e-12        # first ck4 rising edge, after the supply ramp
LEGS_SETTLED = 1e-9          # the legs are read from here
WORDS_SETTLED = 1.5e-9       # the deserializer's words are read from here, once its pipeline holds the stream
DECISION = 40e-12            # slicer output after its clock, inside the 20 to 60 ps the deserializer bench checks
HOLD_READ = -10e-12          # a leg is read here against its UI's opening, inside its -40 to +20 ps hold
STREAM_SEED = 0x55           # PRBS7 register of the deserializer's input stream
STEP = "4p"                  # against 2 ps, 0.4 ps on the deserializer delay at tt for 32 instead of 47 CPU s


class LatencyError(Exception):
    pass


# MEASUREMENT
@dataclass
class LaneDelay:
    delay: float             # aligned words, mean over the words read
    spread: float            # largest less smallest
    words: int
    slip: int                # received word k starts at bit slip of a sent word
    as_run: float            # to the edge presenting a sent word's last bit, slip included
    delays: np.ndarray = field(repr=False)

    def describe(self):
        return (f"analog path delay over {self.words} words, slip {self.slip} bits taken off, spread "
                f"{self.spread * 1e12:.2f} ps; as run a sent word is whole {self.as_run * 1e9:.4f} ns "
                "after its take edge")


def rising(t, v, vdd, name):
    try:
        edges = measure.crossings(t, v, vdd / 2, rising=True)
    except measure.MeasureError as error:
        raise LatencyError(f"{name}: {error}") from error
    if edges.size == 0:
        raise LatencyError(f"{name} never rises")
    return edges


def take_edges(t, clk1g, vdd, presented):
    """The rising clk1g edge that takes each word, the first after the word is presented."""
    edges = rising(t, clk1g, vdd, "clk1g")
    presented = np.asarray(presented, dtype=float)
    index = np.searchsorted(edges, presented, side="right")
    if np.any(index >= edges.size):
        raise LatencyError("a word is presented after the last clk1g edge")
    taken = edges[index]
    if np.any(taken - presented > WORD):
        raise LatencyError("clk1g does not rise within a word of a word being presented")
    return taken


def output_edges(t, clk1g_rx, vdd, reads):
    """The rising clk1g_rx edge before each read, at which the output flops launched the word."""
    edges = rising(t, clk1g_rx, vdd, "clk1g_rx")
    reads = np.asarray(reads, dtype=float)
    index = np.searchsorted(edges, reads) - 1
    if np.any(index < 0):
        raise LatencyError("a word is read before clk1g_rx first rises")
    launched = edges[index]
    if np.any(reads - launched > WORD):
        raise LatencyError("a word is read more than a word after clk1g_rx rose")
    return launched


def lane_delay(t, clk1g, clk1g_rx, presented, reads, offset, vdd):
    """Analog path delay from a lane's waveforms.

    A word's delay runs from the rising clk1g edge that closes the serializer's hold latches on it,
    the first after the word is presented on d0..d15, to the rising clk1g_rx edge at which the
    deserializer's output flops present it, both at vdd/2 on the pins. A lane whose words start
    s bits into the sent ones (its word slip) presents each s UI later than an aligned one would,
    and those s UI are taken off; `as_run` keeps them, to the word holding the sent word's last bit.

    presented[W] is the time at which sent word W (bits 16W to 16W + 15 of the sent stream)
    appears on d0..d15; reads[k] is the read of received word k, whose bit n is sent bit
    16k + n + offset.
    """
    reads = np.asarray(reads, dtype=float)
    if reads.size == 0:
        raise LatencyError("no received words")
    if not isinstance(offset, (int, np.integer)) or offset < 0:
        raise LatencyError(f"bit offset {offset!r} is not a whole number of bits")
    launched = output_edges(t, clk1g_rx, vdd, reads)
    first_bits = WORD_BITS * np.arange(reads.size) + int(offset)
    sent_words, slip = first_bits // WORD_BITS, int(offset) % WORD_BITS
    if sent_words[-1] >= len(presented):
        raise LatencyError("a received word starts beyond the words presented")
    taken = take_edges(t, clk1g, vdd, np.asarray(presented, dtype=float)[sent_words])

    # received word k ends sent word W, which is whole once k is out
    whole = launched - taken
    delays = whole - slip * UI
    spread = float(np.max(delays) - np.min(delays))
    if spread > SPREAD_LIMIT:
        raise LatencyError(f"word delays spread over {spread * 1e12:.1f} ps")
    return LaneDelay(float(np.mean(delays)), spread, int(reads.size), slip, float(np.mean(whole)), delays)


def on_lane(setting, waves, alignment, reads):
    """The lane deck's analog path delay, on the bench's own word alignment."""
    count = int(np.ceil(waves["time"][-1] / WORD)) + 2
    presented = lane.FIRST_EDGE + lane.LOGIC_DELAY + WORD * np.arange(count)
    return lane_delay(waves["time"], waves["v(clk1g)"], waves["v(clk1g_rx)"], presented, reads,
                      alignment.offset, setting.vdd)


# BLOCK SUM
@dataclass
class BlockDelay:
    serializer_ui: int       # opening of a word's first UI after its take edge, whole UI
    take_lag: float          # clk1g's crossing at the pin after its source's
    pad: float               # mid-level crossing at the receive pad after the UI opens
    aperture: float          # sampling instant after the slicer clock's crossing
    deserializer: float      # clk1g_rx edge presenting a word after the ck4 edge that sampled its bit 0
    phases: np.ndarray       # each lane's I sample after its bit's crossing, in [0, UI)
    cpu: float

    @property
    def delays(self):
        return (self.serializer_ui * UI - self.take_lag + self.pad + self.phases - self.aperture
                + self.deserializer)

    @property
    def delay(self):
        """The slowest lane's."""
        return float(np.max(self.delays))

    def describe(self):
        return (f"analog path delay from blocks: first UI {self.serializer_ui} UI after the take edge, "
                f"clk1g pin {self.take_lag * 1e12:.2f} ps behind its source, pad crossing "
                f"{self.pad * 1e12:.2f} ps after the UI opens, I sample {np.min(self.phases) * 1e12:.2f} to "
                f"{np.max(self.phases) * 1e12:.2f} ps after it, aperture {self.aperture * 1e12:.2f} ps, "
                f"deserializer {self.deserializer * 1e12:.2f} ps; {self.phases.size} lanes "
                f"{np.min(self.delays) * 1e9:.4f} to {np.max(self.delays) * 1e9:.4f} ns; "
                f"{self.cpu:.1f} CPU s")


def sample_phases(figures, delay_i, skews):
    """Slicer 0's sampling instant after the crossing of the bit it decides, for each lane."""
    codes = np.asarray(delay_i, dtype=int)
    skews = np.asarray(skews, dtype=float)
    if codes.size == 0 or codes.shape != skews.shape:
        raise LatencyError("one I code and one skew a lane are needed")
    if np.any((codes < 0) | (codes >= figures.sampling.shape[1])):
        raise LatencyError("an I code lies outside the table")
    return np.mod(figures.sampling[0, codes] + skews, UI)


def leg_bits(t, legs, vdd, boundaries):
    """Bit on its leg at each UI boundary index, read inside the leg's hold."""
    bits = np.empty(len(boundaries), dtype=np.uint8)
    for k, index in enumerate(boundaries):
        at = lane.FIRST_EDGE + index * UI + HOLD_READ
        bits[k] = np.interp(at, t, legs[index % 4]) > vdd / 2
    return bits


def serializer_latency(t, legs, vdd, sent_bits, last=None):
    """UI from the take edge of a word to the opening of its first bit's UI, read from the settled
    UIs up to index last (by default the end of the run).

    Sent bit m leaves in the UI that opens at FIRST_EDGE + (m + L) UI; word W is taken at
    FIRST_EDGE + (W + 1) word, so its first bit's UI opens L - 16 UI after the take edge.
    """
    first = int(np.ceil((LEGS_SETTLED - lane.FIRST_EDGE) / WORD)) * WORD_BITS
    if last is None:
        last = int((t[-1] - lane.FIRST_EDGE - UI) / UI) // WORD_BITS * WORD_BITS
    if last - first < 2 * WORD_BITS:
        raise LatencyError("fewer than two settled words on the legs")
    received = leg_bits(t, legs, vdd, range(first, last))
    try:
        found = measure.align(sent_bits, words_from_bits(received), range(0, first + 1))
    except measure.MeasureError as error:
        raise LatencyError(f"legs: {error}") from error
    if found.errors or found.second_best_errors == 0:
        raise LatencyError(f"the legs do not carry the sent stream ({found.errors} errors)")
    return first - found.offset - WORD_BITS


def take_lag(t, clk1g, vdd):
    """Mean lag of clk1g's settled rising crossings at the pin behind the source's 50 % points."""
    edges = rising(t, clk1g, vdd, "clk1g")
    edges = edges[edges >= LEGS_SETTLED]
    if edges.size < 2:
        raise LatencyError("fewer than two settled clk1g edges")
    ideal = lane.FIRST_EDGE + WORD * np.round((edges - lane.FIRST_EDGE) / WORD)
    return float(np.mean(edges - ideal))


def deserializer_delay(t, bits, clk1g_rx, vdd, stream, first):
    """From the ck4 rising edge at which slicer 0 took a word's bit 0 to the word's clk1g_rx edge.

    stream[4n + s] is the bit that slicer s decides at ck4 edge n, which rises at first + n * PERIOD.
    """
    try:
        reads, words = measure.sample_words(t, bits, clk1g_rx, vdd)
        keep = reads >= WORDS_SETTLED
        reads, words = reads[keep], words[keep]
        if reads.size < 2:
            raise LatencyError("fewer than two words out of the deserializer")
        newest = int((reads[0] - first) / PERIOD) * SLICERS
        found = measure.align(stream, words, range(0, newest + 1))
    except measure.MeasureError as error:
        raise LatencyError(f"deserializer: {error}") from error
    if found.errors or found.second_best_errors == 0:
        raise LatencyError(f"the deserializer's words are not the stream ({found.errors} errors)")
    if found.offset % SLICERS:
        raise LatencyError("a word does not start at an I sample")
    groups = (WORD_BITS * np.arange(reads.size) + found.offset) // SLICERS
    launched = output_edges(t, clk1g_rx, vdd, reads)
    delays = launched - (first + groups * PERIOD)
    if np.ptp(delays) > SPREAD_LIMIT:
        raise LatencyError(f"deserializer delays spread over {np.ptp(delays) * 1e12:.1f} ps")
    return float(np.mean(delays))


def block_deck(setting, cells, clock, stream):
    """The serializer on the lane deck's clocks and words, and the deserializer on a copy of cki."""
    vdd = setting.vdd
    words, _ = lane.sent_stream(STOP)
    lines = ["CAYLO serializer and deserializer timing",
             f".include {setting.header}", f".include {cells}",
             "", "* SUPPLY", f"vdd vdd 0 {lane.RAMP}"]

    lines += ["", "* SERIALIZER", *lane.clock_sources()]
    for bit in range(WORD_BITS):
        stream_of_bit = lane.pwl(words[:, bit], lane.FIRST_EDGE + lane.LOGIC_DELAY, WORD, vdd)
        lines.append(f"vd{bit} d{bit}s 0 pwl({stream_of_bit})")
        lines.append(f"rd{bit} d{bit}s d{bit} {lane.SOURCE_OHMS}")
    data = " ".join(f"d{i}" for i in range(WORD_BITS))
    lines.append(f"xser {data} clk1g ph0 ph1 ph2 ph3 q0 q1 q2 q3 vdd 0 tx_serializer")
    # each leg drives the driver's gates in the lane; the serializer bench loads them alike
    lines += [f"cq{leg} q{leg} 0 {{2f*cscale+cwire}}" for leg in range(4)]

    lines += ["", "* DESERIALIZER", clock.source(FIRST_CLOCK)]
    for slicer in range(SLICERS):
        start = FIRST_CLOCK + slicer * UI + DECISION
        lines.append(f"vs{slicer} s{slicer}s 0 pwl({lane.pwl(stream[slicer::SLICERS], start, PERIOD, vdd)})")
        lines.append(f"rs{slicer} s{slicer}s s{slicer} {lane.SOURCE_OHMS}")
        lines.append(f"cws{slicer} s{slicer} 0 {{cwire}}")
    rxd = " ".join(f"rxd{i}" for i in range(WORD_BITS))
    lines.append(f"xdes s0 s1 s2 s3 clk {rxd} clk1g_rx vdd 0 rx_deserializer")
    lines += [f"crxd{i} rxd{i} 0 1f" for i in range(WORD_BITS)]
    lines.append("cclk1g_rx clk1g_rx 0 4f")

    saved = [f"v(q{leg})" for leg in range(4)] + ["v(clk1g)", "v(clk)", "v(clk1g_rx)"]
    saved += [f"v(rxd{i})" for i in range(WORD_BITS)]
    lines += lane.run_control(STOP, "latency.raw", saved, step=STEP)
    return "\n".join(lines) + "\n"


def slicer_clock(setting):
    """A copy of cki from the characterisation's whole-path run in the same folder."""
    try:
        waves = Waves("path", raw.read(setting.folder / "path.raw"))
        t, cki = waves["time"], waves["v(xlane.xrx.cki)"]
        rise = last_crossing(t, cki, setting.vdd / 2, True, t[-1] - 3 * PERIOD, t[-1] - PERIOD)
        return Clock(t, cki, rise, setting.vdd)
    except (CharacteriseError, raw.RawError) as error:
        raise LatencyError(f"no slicer clock from the whole-path run: {error}") from error


def from_blocks(setting, figures, delay_i, skews):
    """The analog path delay summed from block figures and one short deck, at the figures' corner.

    The sum runs from the take edge to the first bit's UI (serializer, whole UI), to the mid-level
    crossing at the receive pad (driver and channel, whole-path run), to slicer 0's sample on that
    bit (trained I code and sampling table), back by the aperture to the ck4 crossing, and on to the
    clk1g_rx edge (deserializer). The deserializer launches a word on its own clock, which training
    has set on the data, so the sum is the lane's figure for a lane on those codes.
    """
    phases = sample_phases(figures, delay_i, skews)
    pad = figures.sources.get("t0_after_launch")
    if not isinstance(pad, float) or not 0 < pad < 1e-9:
        raise LatencyError("the block figures hold no pad delay after the launch")

    cells = lane.subcircuits(setting.netlist.read_text())
    missing = [name for name in ("tx_serializer", "rx_deserializer") if name not in cells]
    if missing:
        raise LatencyError(f"no netlist of {', '.join(missing)}")
    library = setting.folder / "latency_cells.spice"
    library.write_text("\n".join(cells["tx_serializer"] + cells["rx_deserializer"]) + "\n")

    stream = lane.sequence(7, int(STOP / UI) + 8, STREAM_SEED, lead=0)
    deck = block_deck(setting, library, slicer_clock(setting), stream)
    _, cpu = spice.run(deck, setting.folder, "latency")
    waves = raw.read(setting.folder / "latency.raw")
    t = waves["time"]
    if t[-1] < STOP * 0.999:
        raise LatencyError(f"latency: the transient stopped at {t[-1]:.3e} s")

    _, sent_bits = lane.sent_stream(STOP)
    serializer = serializer_latency(t, [waves[f"v(q{leg})"] for leg in range(4)], setting.vdd, sent_bits)
    lag = take_lag(t, waves["v(clk1g)"], setting.vdd)
    deserializer = deserializer_delay(t, [waves[f"v(rxd{i})"] for i in range(WORD_BITS)], waves["v(clk1g_rx)"],
                                      setting.vdd, stream, FIRST_CLOCK)
    return BlockDelay(serializer, lag, pad, figures.slicer_aperture, deserializer, phases, cpu)
