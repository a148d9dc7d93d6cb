import argparse
import sys
from time import process_time
from dataclasses import dataclass

import numpy as np

from . import channel, measure
from .bathtub import bathtub, pulse_taps
from .figures import CODES, SLICERS, BlockFigures, FiguresError, load
from .lane import AGGRESSORS, EDGE, FIRST_EDGE, SOURCE_OHMS, VOH_SHARE, neighbour_bits
from .prbs import POLYNOMIALS, WORD_BITS, prbs

UI = 62.5e-12
WORD = WORD_BITS * UI
STEP = 0.25e-12                  # grid of every response
STEPS_PER_UI = int(round(UI / STEP))
SPAN = 4e-9                      # one FFT period; every response settles well inside it
AGGRESSOR_DELAY = 20e-12         # bench aggressor edges follow the victim's UI boundary
AGGRESSOR_START = FIRST_EDGE + AGGRESSOR_DELAY   # centre of the deck's first aggressor edge
TERMINATION_OHMS = 50.0          # scaled by rscale at the receive end of every trace
SETTLED = 1e-4                   # share of the swing left in a tail that is cut off
GUARD = 20e-12                   # jitter and clock crosstalk allowance on a sample
LATENCY_WORDS = 16               # covers a harness that reads a few words ahead of the transmitter
IDLE_BITS = 1024                 # idle bits kept ahead of the first bit sent
KEPT_BITS = 1024                 # bits kept behind the oldest one a word reads
MIN_JITTER = 1e-12

PORT = {name: index for index, name in enumerate(channel.PORTS)}
NEIGHBOURS = ("a0", "a2")
DATA_AGGRESSORS = ("na0", "na2")
CLOCK_AGGRESSORS = (("ia0", "ia2"), ("qa0", "qa2"))
AGGRESSOR_NAMES = list(AGGRESSORS)

# slicer s takes its clock from line I (0) or Q (1), on a rising (+1) or falling (-1) pad edge
CLOCK_LINE = np.array([0, 1, 0, 1])
CLOCK_EDGE = np.array([1, 1, -1, -1])

# word bit 4g + s is slicer s in group g
WORD_SLICER = np.tile(np.arange(SLICERS), 4)
WORD_GROUP = np.repeat(np.arange(4), SLICERS)
POWERS = 1 << np.arange(WORD_BITS, dtype=np.int64)
WORD_TABLE = ((np.arange(1 << WORD_BITS)[:, None] >> np.arange(WORD_BITS)) & 1).astype(np.uint8)


class ModelError(Exception):
    pass


# PRBS STREAMS
class Sequence:
    """Bits of a PRBS from a seed register, the same as caylo.prbs.prbs, made in blocks.

    x^n + x^m + 1 gives b[k] = b[k-n] ^ b[k-m], and its square gives the same with both lags
    doubled, so a block of m 2^s bits comes from one XOR of two earlier slices.
    """

    def __init__(self, order, seed=None):
        if order not in POLYNOMIALS:
            raise ModelError(f"no PRBS{order} polynomial")
        self.length, self.tap = POLYNOMIALS[order]
        state = (1 << self.length) - 1 if seed is None else int(seed) & ((1 << self.length) - 1)
        if state == 0:
            raise ModelError("a PRBS register must not start at zero")
        self.buffer = np.array([(state >> (self.length - 1 - i)) & 1 for i in range(self.length)],
                               dtype=np.int8)
        self.read = self.length

    def next(self, count):
        """The next count output bits."""
        blocks = [self.buffer]
        filled = self.buffer.size
        while filled - self.read < count:
            history = np.concatenate(blocks) if len(blocks) > 1 else blocks[0]
            blocks = [history]
            scale = 1
            while 2 * scale * self.length <= history.size and scale < 1024:
                scale *= 2
            block = self.tap * scale
            far = history.size - self.length * scale
            blocks.append(history[far:far + block] ^ history[history.size - block:])
            filled += block
        self.buffer = np.concatenate(blocks) if len(blocks) > 1 else blocks[0]
        bits = self.buffer[self.read:self.read + count].copy()
        self.read += count

        # keep what the longest recurrence reaches back to
        drop = min(self.read, self.buffer.size - 1024 * self.length)
        if drop > 0:
            self.buffer = self.buffer[drop:]
            self.read -= drop
        return bits


# CHANNEL AND TERMINATIONS
def frequencies():
    """Positive frequencies of one SPAN on the STEP grid, and how many lie below the ladder's top."""
    f = np.fft.rfftfreq(int(round(SPAN / STEP)), STEP)
    return f, int(np.count_nonzero(f <= channel.TOP_FREQUENCY))


def terminated_transfer(s, impedance, z0=channel.Z_PORT):
    """Port voltages per volt of each port's source, every port behind its own impedance.

    s is (f, p, p) on z0 and impedance (f, p), np.inf for an open port. With voltage waves
    a = Gamma b + T e and b = S a, the voltages are (1 + S)(1 - Gamma S)^-1 T e.
    Returns (f, port, source).
    """
    impedance = np.asarray(impedance, dtype=complex)
    open_port = np.isinf(impedance)
    finite = np.where(open_port, z0, impedance)
    gamma = np.where(open_port, 1.0, (finite - z0) / (finite + z0))
    share = np.where(open_port, 0.0, z0 / (finite + z0))
    unit = np.eye(s.shape[-1])
    incident = np.linalg.solve(unit - gamma[:, :, None] * s, share[:, :, None] * unit)
    return (unit + s) @ incident


def response(transfer, source):
    """Port voltage on the STEP grid for a source waveform that starts and ends settled.

    The source's steps go through the transfer and are summed again, so a waveform that
    never returns to its start level is still exact within the FFT period.
    """
    count = source.size
    change = np.diff(source, prepend=source[0])
    full = np.zeros(count // 2 + 1, dtype=complex)
    full[:transfer.size] = transfer
    return source[0] * transfer[0].real + np.cumsum(np.fft.irfft(full * np.fft.rfft(change), count))


def settled_edges(figures):
    """Transmit edges rescaled to one low and one high level, so long patterns do not drift."""
    rise = np.asarray(figures.tx_rise, dtype=float)
    fall = np.asarray(figures.tx_fall, dtype=float)
    low = (rise[0] + fall[-1]) / 2
    high = (rise[-1] + fall[0]) / 2
    if high - low < 0.01:
        raise ModelError(f"transmit edges swing {1e3 * (high - low):.1f} mV, not a driver")
    for name, edge in (("tx_rise", rise), ("tx_fall", fall)):
        if abs(edge[-1] - edge[0]) < 0.5 * (high - low):
            raise ModelError(f"{name} does not move from one level to the other")
        tail = edge[np.asarray(figures.tx_time) >= figures.tx_time[-1] - 10e-12]
        if np.ptp(tail) > 0.01 * (high - low):
            raise ModelError(f"{name} has not settled at the end of tx_time")
    rise = low + (rise - rise[0]) * (high - low) / (rise[-1] - rise[0])
    fall = high + (fall - fall[0]) * (low - high) / (fall[-1] - fall[0])
    return rise, fall, low, high


@dataclass
class Pad:
    """Responses at one receive pad on the STEP grid, t = 0 at the launching UI boundary."""
    rise: np.ndarray             # pad voltage less its low level, driver's rising edge
    fall: np.ndarray             # pad voltage less its high level, driver's falling edge
    aggressors: np.ndarray       # (2, n) pad voltage for a rising edge of each neighbour's source
    low: float
    high: float
    crossing: float              # mid-level crossing of the rising edge
    crossing_fall: float
    transfer: np.ndarray         # (f, port, source) of the terminated channel

    @property
    def swing(self):
        return self.high - self.low


def build_pad(s, figures, load_farads):
    """Victim and neighbour responses at the receive end of one channel with the lane's loads."""
    f, _ = frequencies()
    f = f[:s.shape[0]]
    rx = TERMINATION_OHMS * figures.rscale
    receive = 1 / (1 / rx + 2j * np.pi * f * load_farads)
    impedance = np.empty((f.size, len(channel.PORTS)), dtype=complex)
    impedance[:, PORT["a1"]] = figures.tx_ohms
    for name in NEIGHBOURS:
        impedance[:, PORT[name]] = SOURCE_OHMS
    impedance[:, PORT["b0"]] = rx
    impedance[:, PORT["b1"]] = receive
    impedance[:, PORT["b2"]] = rx
    transfer = terminated_transfer(s, impedance)

    # driver as a Thevenin source behind tx_ohms
    count = int(round(SPAN / STEP))
    grid = np.arange(count) * STEP
    rise, fall, low, high = settled_edges(figures)
    thevenin = (figures.tx_load_ohms + figures.tx_ohms) / figures.tx_load_ohms
    victim = transfer[:, PORT["b1"], PORT["a1"]]
    pad_rise = response(victim, thevenin * np.interp(grid, figures.tx_time, rise))
    pad_fall = response(victim, thevenin * np.interp(grid, figures.tx_time, fall))
    pad_low, pad_high = pad_rise[0], pad_fall[0]

    # bench aggressors: linear edges behind 50 ohm
    swing = 2 * VOH_SHARE * figures.vdd
    ramp = swing * np.clip((grid - AGGRESSOR_DELAY + EDGE / 2) / EDGE, 0, 1)
    neighbours = np.array([response(transfer[:, PORT["b1"], PORT[name]], ramp)
                           for name in NEIGHBOURS])

    rise_table = pad_rise - pad_low
    fall_table = pad_fall - pad_high
    swing_pad = pad_high - pad_low
    for name, table, final in (("rise", rise_table, swing_pad), ("fall", fall_table, -swing_pad)):
        if abs(table[-1] - final) > 1e-3 * abs(swing_pad):
            raise ModelError(f"the pad's {name} edge has not settled inside {SPAN * 1e9:g} ns")
    crossing = measure.crossings(grid, rise_table, swing_pad / 2)
    crossing_fall = measure.crossings(grid, fall_table, -swing_pad / 2, rising=False)
    if crossing.size == 0 or crossing_fall.size == 0:
        raise ModelError("an edge at the pad never crosses its mid level")
    return Pad(rise_table, fall_table, neighbours, float(pad_low), float(pad_high),
               float(crossing[0]), float(crossing_fall[0]), transfer)


def cursor_span(pad):
    """Bits after and before the main one that a sample near the crossing must include."""
    tolerance = SETTLED * abs(pad.swing)
    moving = np.zeros(pad.rise.size, dtype=bool)
    started = np.zeros(pad.rise.size, dtype=bool)
    for table in (pad.rise, pad.fall, *pad.aggressors):
        moving |= np.abs(table - table[-1]) > tolerance
        started |= np.abs(table) > tolerance
    first = np.argmax(started) * STEP
    last = (pad.rise.size - 1 - np.argmax(moving[::-1])) * STEP
    if last > SPAN - 10 * UI:
        raise ModelError("the channel's responses ring too long for one FFT period")
    before = int(np.ceil((pad.crossing + UI + GUARD - first) / UI)) + 1
    after = int(np.ceil((last - pad.crossing + GUARD) / UI)) + 1
    return max(before, 1), max(after, 1)


# LANES
# store columns are the victim's bits and changes, then the neighbours of data, I and Q
STORE_COLUMNS = ["victim", "change"] + AGGRESSOR_NAMES
DATA_COLUMNS = [STORE_COLUMNS.index(name) for name in ("victim", "change", *DATA_AGGRESSORS)]
CLOCK_COLUMNS = [[STORE_COLUMNS.index(name) for name in pair] for pair in CLOCK_AGGRESSORS]


@dataclass
class LaneState:
    store: np.ndarray            # (bits, STORE_COLUMNS), row 0 holds bit `first`
    streams: list                # neighbour sequences
    first: int = -IDLE_BITS
    generated: int = 0           # neighbour bits written so far
    sent: int = 0
    received: int = 0


@dataclass
class Plan:
    """What receive needs for one set of codes: where its bits start and the FIR matrix."""
    start: int                   # first bit read, after the word's first bit
    length: int                  # bits read
    matrix: np.ndarray           # (64, length * columns): voltage, slope, curvature, clock timing error


@dataclass
class LinkEye:
    """Receive-pad eyes of every lane and the worst of them."""
    lanes: list                  # measure.Eye of each lane
    centres: np.ndarray          # eye centre of each lane after the mid-level crossing, s

    @property
    def height(self):
        return min(eye.height for eye in self.lanes)

    @property
    def width(self):
        return min(eye.width for eye in self.lanes)

    @property
    def lowest(self):
        return int(np.argmin([eye.height for eye in self.lanes]))

    @property
    def narrowest(self):
        return int(np.argmin([eye.width for eye in self.lanes]))


class Link:
    """Sixteen CAYLO lanes, bit by bit, on the block figures of one corner."""

    def __init__(self, figures, lanes=16, seed=1, offsets=None, skews=None, noise=True,
                 jitter_rms=MIN_JITTER, crosstalk=True, network=None):
        if not isinstance(figures, BlockFigures):
            raise ModelError("the link needs block figures")
        figures.check()
        if not isinstance(lanes, (int, np.integer)) or lanes < 1:
            raise ModelError("a link has a whole number of lanes, at least one")
        if not jitter_rms >= MIN_JITTER * (1 - 1e-9):
            raise ModelError(f"random jitter of {jitter_rms * 1e12:.2f} ps rms is below 1 ps rms")
        started = process_time()
        self.lane_count = int(lanes)
        self.noise = bool(noise)
        self.jitter_rms = float(jitter_rms)
        self.crosstalk = bool(crosstalk)
        self.latency_words = LATENCY_WORDS
        self.network = network
        self.traces = None
        self._settle(figures, self._pads(figures))

        # per-lane draws, all made whatever is given so that a seed means one link
        generator = np.random.default_rng(seed)
        drawn_offsets = generator.normal(figures.slicer_offset, figures.slicer_sigma,
                                         (self.lane_count, SLICERS))
        drawn_skews = generator.uniform(0, UI, self.lane_count)
        self.dividers = generator.integers(0, 4, self.lane_count)
        self.aggressor_seeds = [[int(generator.integers(1, 1 << POLYNOMIALS[AGGRESSORS[name][0]][0]))
                                 for name in AGGRESSOR_NAMES] for _ in range(self.lane_count)]
        self.generator = generator
        self.offsets = self._per_lane(offsets, drawn_offsets, (self.lane_count, SLICERS), "offsets")
        self.skews = self._per_lane(skews, drawn_skews, (self.lane_count,), "skews")
        self.stuck = [[None] * SLICERS for _ in range(self.lane_count)]
        self.lanes = [self._lane(seeds) for seeds in self.aggressor_seeds]
        self.build_seconds = process_time() - started

    def _channel(self, cscale):
        """S-parameters of the traces at one cscale, kept for the next figures of that scale."""
        if self.traces is not None and self.traces[0] == cscale:
            return self.traces[1]
        f, below = frequencies()
        if self.network is None:
            s = channel.network(f[:below], cscale).s
        else:
            s = np.asarray(self.network(f[:below], cscale), dtype=complex)
        if s.shape != (below, len(channel.PORTS), len(channel.PORTS)) or not np.all(np.isfinite(s)):
            raise ModelError(f"the channel's S-parameters are not {len(channel.PORTS)}-port and finite")
        self.traces = (cscale, s)
        return s

    def _pads(self, figures):
        s = self._channel(figures.cscale)
        pad = build_pad(s, figures, SLICERS * figures.slicer_input_farads)
        return pad, build_pad(s, figures, 0.0), cursor_span(pad)

    def _settle(self, figures, pads):
        """Everything that follows from the block figures: pads, FIR tables and clock path."""
        self.figures = figures
        self.noise_rms = figures.slicer_noise if self.noise else 0.0
        self.pad, self.clock_pad, (self.before, self.after) = pads
        self.window = np.arange(-self.before, self.after + 1)      # tap m reads bit j - m
        self._tables()

        # receive clock path, unwrapped over codes
        self.sampling = np.unwrap(np.asarray(figures.sampling, dtype=float), period=4 * UI, axis=1)
        self.dac = np.asarray(figures.dac, dtype=float)
        self.dac_levels = (self.dac - self.pad.low).tolist()
        self.spread = np.repeat([self.jitter_rms, self.noise_rms], WORD_BITS)
        self.plans = {}              # shared by lanes of one skew and divider state

    def retemper(self, figures):
        """Carry on the same link on the figures of its corner at another temperature.

        Bits sent, neighbour streams, skews, dividers, stuck slicers and the random stream
        stay. Each slicer keeps its offset as the same number of sigmas from the mean.
        """
        if not isinstance(figures, BlockFigures):
            raise ModelError("the link needs block figures")
        try:
            figures.check()
        except FiguresError as error:
            raise ModelError(f"the new figures: {error}") from error
        old = self.figures
        if figures.corner != old.corner:
            raise ModelError(f"figures of corner {figures.corner!r} for a link at {old.corner!r}")
        for name in ("vdd", "rscale", "cscale"):
            if getattr(figures, name) != getattr(old, name):
                raise ModelError(f"the new figures' {name} {getattr(figures, name):g} is not the "
                                 f"corner's {getattr(old, name):g}")

        # the next word must find every bit the new span reads still kept
        pads = self._pads(figures)
        after = pads[2][1]
        earliest = np.min(np.unwrap(np.asarray(figures.sampling, dtype=float), period=4 * UI, axis=1)[0])
        for lane, state in enumerate(self.lanes):
            main = np.floor((earliest + self.skews[lane] + 4 * UI * self.dividers[lane]) / UI)
            needed = int(WORD_BITS * (state.received - self.latency_words) + main - after)
            if needed < state.first:
                raise ModelError(f"lane {lane}: the span at {figures.temp:g} C reads back to bit {needed}, "
                                 f"but the link kept bits from {state.first} on")

        self._settle(figures, pads)
        if (figures.slicer_offset, figures.slicer_sigma) != (old.slicer_offset, old.slicer_sigma):
            sigmas = (self.offsets - old.slicer_offset) / old.slicer_sigma
            self.offsets = figures.slicer_offset + sigmas * figures.slicer_sigma
        return self

    @staticmethod
    def _per_lane(given, drawn, shape, name):
        if given is None:
            return drawn
        values = np.array(given, dtype=float)
        if values.shape != shape or not np.all(np.isfinite(values)):
            raise ModelError(f"{name} must be a finite array of shape {shape}")
        return values

    def _lane(self, seeds):
        streams = [Sequence(AGGRESSORS[name][0], seed) for name, seed in zip(AGGRESSOR_NAMES, seeds)]
        lane = LaneState(np.zeros((1 << 14, len(STORE_COLUMNS))), streams)
        self._reach(lane, 0, 0)
        return lane

    def _reach(self, lane, low, high):
        """Rows for bits low to high, with neighbour bits written that far."""
        if low < lane.first:
            raise ModelError(f"bit {low} was dropped; the skew moves the samples too far back")
        rows = lane.store.shape[0]
        if high >= lane.first + rows:
            oldest = WORD_BITS * (lane.received - self.latency_words) - KEPT_BITS
            keep = max(min(low, WORD_BITS * lane.sent - 1, oldest), lane.first)
            rows = max(rows, 2 * (high - keep + 1))
            store = np.zeros((rows, len(STORE_COLUMNS)))
            kept = lane.store[keep - lane.first:]
            store[:kept.shape[0]] = kept
            lane.store, lane.first = store, keep
        end = lane.first + rows
        if high >= lane.generated:
            fresh = np.array([stream.next(end - lane.generated) for stream in lane.streams]).T
            lane.store[lane.generated - lane.first:, 2:] = fresh
            lane.generated = end

    def _tables(self):
        """Edge tables behind every FIR tap, and the forwarded clocks' crosstalk taps."""
        pad = self.pad
        neighbours = pad.aggressors if self.crosstalk else np.zeros_like(pad.aggressors)

        # the victim splits into its change and its asymmetry, (rise - fall)/2 and (rise + fall)/2
        self.value_tables = np.array([(pad.rise - pad.fall) / 2, (pad.rise + pad.fall) / 2,
                                      *neighbours])
        self.slope_tables = np.gradient(self.value_tables, STEP, axis=1)
        self.bend_tables = np.gradient(self.slope_tables, STEP, axis=1)
        self.settled_values = np.array([pad.swing, 0.0, *neighbours[:, -1]])
        self.phase_start = np.floor(pad.crossing / STEP) * STEP

        # a neighbour's voltage at the clock pad's crossing moves the crossing by -v/slope
        clock_pad = self.clock_pad
        clock_neighbours = clock_pad.aggressors if self.crosstalk else np.zeros_like(clock_pad.aggressors)
        taps = []
        for crossing, edge in ((clock_pad.crossing, 1), (clock_pad.crossing_fall, -1)):
            bits = pulse_taps(clock_neighbours, clock_neighbours[:, -1], crossing, self.window, STEP, UI)
            taps.append(-edge / self.figures.clock_slope * bits)
        self.clock_taps = np.array(taps)[np.where(CLOCK_EDGE[WORD_SLICER] > 0, 0, 1)]   # (16, 2, W)

    def fir_taps(self, after, tables=None, settled=None):
        """Taps on bit j - m, m in self.window, for samples `after` seconds past the launching
        boundary of their bit j. Rows are the victim's bits, the victim's changes
        (b[k] xor b[k-1]) and each data neighbour's bits."""
        tables = self.value_tables if tables is None else tables
        settled = self.settled_values if settled is None else settled
        return pulse_taps(tables, settled, after, self.window, STEP, UI, changes=(1,))

    def _check_lane(self, lane):
        if not isinstance(lane, (int, np.integer)) or not 0 <= lane < self.lane_count:
            raise ModelError(f"no lane {lane!r} in a link of {self.lane_count}")
        return lane

    # TRANSMIT
    def send(self, lane, word):
        """The 16 bits that the lane's transmitter sends in one 1 GHz cycle, bit 0 first."""
        if not isinstance(word, (int, np.integer)) or not 0 <= word < 1 << WORD_BITS:
            raise ModelError(f"word {word!r} is not a 16-bit integer")
        state = self.lanes[self._check_lane(lane)]
        first = WORD_BITS * state.sent
        self._reach(state, first - 1, first + WORD_BITS)
        row = first - state.first
        word = int(word)
        changes = (word ^ (word << 1 | int(state.store[row - 1, 0]))) & 0xFFFF
        state.store[row:row + WORD_BITS, :2] = WORD_TABLE[[word, changes]].T
        state.sent += 1

    # RECEIVE
    def _codes(self, references, delay_i, delay_q):
        references = list(references)
        if len(references) != SLICERS:
            raise ModelError(f"{len(references)} reference codes, {SLICERS} expected")
        for code in references + [delay_i, delay_q]:
            if not isinstance(code, (int, np.integer)) or not 0 <= code < CODES:
                raise ModelError(f"code {code!r} is not an integer from 0 to {CODES - 1}")
        return references

    def sampling_times(self, lane, delay_i, delay_q):
        """Sampling instant of each slicer after the mid-level crossing of a data edge launched at
        a UI boundary, in [0, 4 UI) plus the lane's skew."""
        self._codes([0] * SLICERS, delay_i, delay_q)
        codes = [delay_i, delay_q, delay_i, delay_q]
        return (np.array([self.figures.sampling[s, codes[s]] for s in range(SLICERS)])
                + self.skews[self._check_lane(lane)])

    def _group_times(self, lane, delay_i, delay_q):
        """The sixteen sampling instants of one word after the boundary of its first bit.

        Group g opens at an I sample; each other slicer gives the one sample it takes in
        the following 4 UI. The divider's start state moves the word by whole groups.
        """
        codes = np.array([delay_i, delay_q, delay_i, delay_q])
        unwrapped = self.sampling[np.arange(SLICERS), codes]
        after_i = np.mod(unwrapped - unwrapped[0], 4 * UI)
        start = self.pad.crossing + unwrapped[0] + self.skews[lane] + 4 * UI * self.dividers[lane]
        return start + 4 * UI * WORD_GROUP + after_i[WORD_SLICER]

    def word_clock_phase(self, lane, delay_i):
        """Rising edge of the lane's word clock after a rising edge of clk_1g, in [0, 1 ns).

        The word clock is the delayed I clock divided by four, so it moves with the I code.
        The harness presents each new word on this edge.
        """
        if not isinstance(delay_i, (int, np.integer)) or not 0 <= delay_i < CODES:
            raise ModelError(f"code {delay_i!r} is not an integer from 0 to {CODES - 1}")
        self._check_lane(lane)
        edge = (self.pad.crossing + self.sampling[0, delay_i] - self.figures.slicer_aperture
                + self.skews[lane] + 4 * UI * self.dividers[lane])
        return float(np.mod(edge, WORD))

    def _plan(self, lane, delay_i, delay_q):
        key = (delay_i, delay_q, float(self.skews[lane]), int(self.dividers[lane]))
        plan = self.plans.get(key)
        if plan is None:
            if len(self.plans) >= 256 * self.lane_count:
                self.plans.clear()
            plan = self.plans[key] = self._make_plan(lane, delay_i, delay_q)
        return plan

    def _make_plan(self, lane, delay_i, delay_q):
        nominal = self._group_times(lane, delay_i, delay_q)
        main = np.floor((nominal - self.pad.crossing) / UI).astype(np.int64)
        after = nominal - main * UI
        still = np.zeros(len(self.value_tables))
        taps = [self.fir_taps(after), self.fir_taps(after, self.slope_tables, still),
                self.fir_taps(after, self.bend_tables, still)]             # each (4, 16, W)

        # every sample reads the same run of bits; taps outside its own window are zero
        start = int(main.min() - self.after)
        length = int(main.max() + self.before - start + 1)
        matrix = np.zeros((4, WORD_BITS, length, len(STORE_COLUMNS)))
        for sample in range(WORD_BITS):
            rows = main[sample] - self.window - start
            for kind, values in enumerate(taps):
                matrix[kind, sample, rows[:, None], DATA_COLUMNS] = values[:, sample].T
            clock_columns = CLOCK_COLUMNS[CLOCK_LINE[WORD_SLICER[sample]]]
            matrix[3, sample, rows[:, None], clock_columns] = self.clock_taps[sample].T
        return Plan(start, length, matrix.reshape(4 * WORD_BITS, -1))

    def receive(self, lane, references, delay_i, delay_q):
        """The deserializer's next word with these codes, bit 4g + s from slicer s in group g.

        Jitter and the clock's crosstalk move each sample along the local slope and
        curvature of the pad voltage, which hold within a few ps.
        """
        return self.receive_words(lane, references, delay_i, delay_q, 1)[0]

    def receive_words(self, lane, references, delay_i, delay_q, count):
        """The lane's next count words with the same codes, exactly as count calls of receive."""
        references = self._codes(references, delay_i, delay_q)
        state = self.lanes[self._check_lane(lane)]
        plan = self._plan(lane, delay_i, delay_q)
        sums = np.empty((4, count, WORD_BITS))
        for word in range(count):
            low = WORD_BITS * (state.received - self.latency_words) + plan.start
            if low + plan.length > max(WORD_BITS * state.sent, 0) and low + plan.length > 0:
                raise ModelError(f"lane {lane}: word {state.received} needs bits not sent yet; "
                                 f"receive runs more than {self.latency_words - 3} words ahead of send")
            self._reach(state, low, low + plan.length)
            state.received += 1
            row = low - state.first
            sums[:, word] = (plan.matrix @ state.store[row:row + plan.length].reshape(-1)).reshape(4, -1)

        # one draw for all words takes the same numbers as one draw a word
        voltage, slope, bend, shift = sums
        draws = self.generator.standard_normal((count, 2 * WORD_BITS)) * self.spread
        jitter, noise = np.ascontiguousarray(draws.reshape(count, 2, WORD_BITS).transpose(1, 0, 2))
        shift += jitter
        voltage += shift * (slope + 0.5 * shift * bend) - noise

        offsets = self.offsets[lane].tolist()
        thresholds = [self.dac_levels[code] + offsets[slicer]
                      for slicer, code in enumerate(references)]
        decisions = voltage.reshape(count, 4, SLICERS) > thresholds
        stuck = self.stuck[lane]
        for slicer in range(SLICERS):
            if stuck[slicer] is not None:
                decisions[:, :, slicer] = bool(stuck[slicer])
        return (decisions.reshape(count, -1) @ POWERS).tolist()

    # PAD WAVEFORMS
    def _wave(self, rows, streams, count):
        """Pad voltage from bit streams on the grid j UI + phase_start + r STEP, j < count.

        Each stream holds its first bit before bit 0 and its last bit after its end.
        """
        phases = self.phase_start + STEP * np.arange(STEPS_PER_UI)
        taps = self.fir_taps(phases)                                   # (4, 250, W)
        total = np.zeros((count, STEPS_PER_UI))
        for row, stream in zip(rows, streams):
            stream = np.asarray(stream, dtype=float)
            tail = max(count + self.before - stream.size, 0) + self.before
            padded = np.concatenate([np.full(self.after, stream[0]), stream, np.full(tail, stream[-1])])
            if row == 1:
                padded = np.abs(np.diff(padded, prepend=padded[0]))
            windows = np.lib.stride_tricks.sliding_window_view(padded, self.window.size)[:count]
            total += np.einsum("jm,rm->jr", windows[:, ::-1], taps[row])
        return total.reshape(-1)

    def pad_waveform(self, bits, time, launch, aggressors=None):
        """Receive-pad voltage at the given times for given victim and neighbour bits.

        Victim bit i leaves the driver at the UI boundary launch + i UI. The neighbours
        na0 and na2 switch as in the transistor lane deck, bit k centred on
        FIRST_EDGE + 20 ps + k UI with 10 ps edges; by default they carry the deck's streams.
        """
        time = np.asarray(time, dtype=float)
        if time.ndim != 1 or time.size == 0 or not np.all(np.isfinite(time)):
            raise ModelError("the time base must be a finite, non-empty vector")
        bits = self._bits(bits, "victim")
        if aggressors is None:
            count = int(np.ceil(time[-1] / UI)) + 4
            aggressors = {name: neighbour_bits(name, count) for name in DATA_AGGRESSORS}
        missing = set(DATA_AGGRESSORS) - set(aggressors)
        if missing and self.crosstalk:
            raise ModelError(f"no bits for {', '.join(sorted(missing))}")

        def on(origin, rows, streams):
            count = max(int(np.ceil((time.max() - origin) / UI)) + 2, 1)
            grid = origin + self.phase_start + STEP * np.arange(count * STEPS_PER_UI)
            return np.interp(time, grid, self._wave(rows, streams, count))

        wave = self.pad.low + on(launch, [0, 1], [bits, bits])
        if self.crosstalk:
            streams = [self._bits(aggressors[name], name) for name in DATA_AGGRESSORS]
            wave += on(AGGRESSOR_START - AGGRESSOR_DELAY, [2, 3], streams)
        return wave

    def launch_from_centre(self, centre):
        """Launch of bit 0 in the lane deck, from the eye centre that measure.eye found for it.

        The deck's driver launches on the UI boundaries FIRST_EDGE + k UI, and bit 0's centre
        sits about half a UI after its mid-level crossing.
        """
        boundaries = np.round((centre - self.pad.crossing - UI / 2 - FIRST_EDGE) / UI)
        return FIRST_EDGE + UI * boundaries

    @staticmethod
    def _bits(bits, name):
        bits = np.asarray(bits)
        if bits.ndim != 1 or bits.size == 0 or not np.all((bits == 0) | (bits == 1)):
            raise ModelError(f"{name} bits must be a non-empty vector of 0 and 1")
        return bits.astype(np.int8)

    # EYE
    def lane_eye(self, lane, bit_count=2032):
        """Eye at one lane's receive pad for PRBS7 against the lane's own neighbour streams."""
        self._check_lane(lane)
        bits = prbs(7, bit_count)
        rows, streams = [0, 1], [bits, bits]
        if self.crosstalk:
            seeds = dict(zip(AGGRESSOR_NAMES, self.aggressor_seeds[lane]))
            rows += [2, 3]
            streams += [Sequence(AGGRESSORS[name][0], seeds[name]).next(bit_count)
                        for name in DATA_AGGRESSORS]
        wave = self.pad.low + self._wave(rows, streams, bit_count)
        time = self.phase_start + STEP * np.arange(wave.size)
        start = (self.after + 2) * UI
        stop = time[-1] - (self.before + 2) * UI
        guess = self.pad.crossing + UI / 2 + np.arange(-2, 2.5, 0.5) * 1e-12
        return measure.eye(time, wave, bits, UI, guess, start, stop)

    def eye(self, bit_count=2032):
        """Receive-pad eye of every lane with its own neighbour seeds."""
        eyes = [self.lane_eye(lane, bit_count) for lane in range(self.lane_count)]
        centres = np.array([np.mod(eye.centre - self.pad.crossing, UI) for eye in eyes])
        return LinkEye(eyes, centres)

    def sampling_from_centre(self, lane, delay_i, delay_q, centre):
        """Each slicer's sampling instant less the eye centre, wrapped into [-UI/2, UI/2).

        centre counts from the mid-level crossing, as LinkEye.centres does.
        """
        offset = self.sampling_times(lane, delay_i, delay_q) - centre
        return np.mod(offset + UI / 2, UI) - UI / 2

    # BATHTUB
    def bathtub(self, target=1e-12, offset=0.0):
        """Error rate estimate against sampling phase, with the link's noise and jitter, for a
        slicer whose threshold sits offset volts above the pad's mid level."""
        sources = self.figures.sources or {}
        if not sources.get("slicer_noise"):
            raise ModelError("the block figures do not say where the slicer noise comes from")
        pad, clock_pad = self.pad, self.clock_pad
        neighbours = list(pad.aggressors) if self.crosstalk else []
        clock_neighbours = list(clock_pad.aggressors) if self.crosstalk else []
        noise_source = sources["slicer_noise"] if self.noise else "slicer noise switched off"
        return bathtub(STEP, UI, pad.crossing, pad.rise, pad.fall, pad.low, pad.swing,
                       pad.low + pad.swing / 2 + offset, neighbours, clock_neighbours,
                       clock_pad.crossing, self.figures.clock_slope, self.noise_rms,
                       self.jitter_rms, target=target, noise_source=noise_source,
                       jitter_source="assumed, the specification's random jitter")


# REPORT
def figure(name, value):
    print(f"{name} = {value:.6g}")


def note(text):
    print(f"# {text}")


def timed_words(link, words=2000):
    """CPU seconds of one send and of one receive on lane 0, over a PRBS31 run."""
    bits = prbs(31, words * WORD_BITS)
    values = [int(value) for value in bits.reshape(-1, WORD_BITS) @ (1 << np.arange(WORD_BITS))]
    references = [28] * SLICERS
    started = process_time()
    for value in values:
        link.send(0, value)
    sent = process_time()
    for value in values:
        link.receive(0, references, 32, 32)
    return (sent - started) / words, (process_time() - sent) / words


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m caylo.model")
    parser.add_argument("--figures", required=True, help="block figures written by BlockFigures.save")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--bits", type=int, default=2032, help="PRBS7 bits of each lane's eye")
    arguments = parser.parse_args(argv)
    try:
        figures = load(arguments.figures)
        link = Link(figures, seed=arguments.seed)
        note(f"corner {figures.corner}, {link.lane_count} lanes, seed {arguments.seed}")
        figure("build_cpu_s", link.build_seconds)
        send, receive = timed_words(link)
        figure("send_cpu_us", 1e6 * send)
        figure("receive_cpu_us", 1e6 * receive)

        started = process_time()
        eye = link.eye(arguments.bits)
        figure("eye_height_mv", 1e3 * eye.height)
        figure("eye_width_ui", eye.width)
        note(f"lowest eye on lane {eye.lowest}, narrowest on lane {eye.narrowest}, "
             f"{arguments.bits} bits a lane")
        figure("eye_cpu_s", process_time() - started)

        started = process_time()
        tub = link.bathtub()
        for line in tub.lines():
            note(line)
        figure("margin_1e12_ui", tub.opening)
        figure("bathtub_cpu_s", process_time() - started)
    except (FiguresError, ModelError, measure.MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
