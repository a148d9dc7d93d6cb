"""Measurements on lane waveforms: edges, words, alignment, eye and energy."""

from dataclasses import dataclass

import numpy as np

from .prbs import WORD_BITS, bits_from_words


class MeasureError(Exception):
    pass


def _check_wave(t, v, name="waveform"):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.size < 2 or v.shape != t.shape:
        raise MeasureError(f"{name}: time and value must be equal, non-empty vectors")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError(f"{name}: holds values that are not finite")
    if np.any(np.diff(t) < 0):
        raise MeasureError(f"{name}: time runs backwards")
    return t, v


# EDGES
def crossings(t, v, level, rising=True):
    """Times at which v crosses level in one direction, by linear interpolation."""
    t, v = _check_wave(t, v)
    above = v > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[index], v[index + 1]
    return t[index] + (level - v0) / (v1 - v0) * (t[index + 1] - t[index])


# WORDS
def sample_words(t, bits, clock, vdd):
    """Read a parallel word at every falling edge of its word clock.

    bits holds the sixteen output waveforms d0..d15, in order.
    """
    if len(bits) != WORD_BITS:
        raise MeasureError(f"{len(bits)} bit waveforms, {WORD_BITS} expected")
    edges = crossings(t, clock, vdd / 2, rising=False)
    if edges.size == 0:
        raise MeasureError("the word clock never falls")
    words = np.empty((edges.size, WORD_BITS), dtype=np.uint8)
    for k, wave in enumerate(bits):
        _check_wave(t, wave, f"d{k}")
        words[:, k] = np.interp(edges, t, wave) > vdd / 2
    return edges, words


def launch_delays(t, bits, clock, vdd, start):
    """Delay of every change of the bits after the rising clock edge that launched it, at vdd/2 on both.

    Changes from start on count, each against the last rising edge before it. A change more
    than half a clock period after that edge was not launched by it, so it fails the measurement.
    """
    edges = crossings(t, clock, vdd / 2, rising=True)
    if edges.size < 2:
        raise MeasureError("the clock rises fewer than two times")
    period = float(np.median(np.diff(edges)))
    changes = []
    for k, wave in enumerate(bits):
        _check_wave(t, wave, f"bit {k}")
        for rising in (True, False):
            found = crossings(t, wave, vdd / 2, rising)
            changes.append(found[found >= start])
    changes = np.sort(np.concatenate(changes)) if changes else np.empty(0)
    if changes.size == 0:
        raise MeasureError("no bit changes after the start")
    index = np.searchsorted(edges, changes, side="right") - 1
    if np.any(index < 0):
        raise MeasureError("a bit changes before the clock first rises")
    delays = changes - edges[index]
    if np.any(delays > period / 2):
        late = float(np.max(delays))
        raise MeasureError(f"a bit changes {late * 1e12:.1f} ps after the clock rose, beyond half its period")
    return delays


# ALIGNMENT
@dataclass
class Alignment:
    offset: int        # received bit n is sent bit n + offset
    errors: int
    bits: int
    second_best_errors: int

    @property
    def word_slip(self):
        return self.offset % WORD_BITS


def align(sent_bits, received_words, offsets):
    """Find where the received serial stream sits in the sent one.

    Every candidate offset is tried; the one with fewest mismatches wins. The runner-up's
    count is kept, since a clear gap between the two is what makes the answer unique.
    """
    sent = np.asarray(sent_bits, dtype=np.uint8)
    received = bits_from_words(received_words)
    if received.size == 0:
        raise MeasureError("no received words to align")
    scores = []
    for offset in offsets:
        if offset < 0 or offset + received.size > sent.size:
            continue
        errors = int(np.count_nonzero(sent[offset:offset + received.size] != received))
        scores.append((errors, offset))
    if len(scores) < 2:
        raise MeasureError("fewer than two alignments fit inside the sent stream")
    scores.sort()
    best_errors, best_offset = scores[0]
    return Alignment(best_offset, best_errors, int(received.size), scores[1][0])


# EYE
@dataclass
class Eye:
    height: float      # best vertical opening, volts
    width: float       # open phases around the best one, in UI
    centre: float      # time of a bit's centre: bit m sits at centre + m * ui
    phases: np.ndarray
    heights: np.ndarray


def eye(t, v, bits, ui, delays, start, stop, step=0.25e-12):
    """Eye at a pad from the bits that were sent.

    Bit m of `bits` is assumed at the pad near delay + m * ui. The delay is found first
    by correlation over `delays`; then each phase across one UI is sampled over the bits
    whose samples fall inside [start, stop], and the opening is min(ones) - max(zeros).
    """
    t, v = _check_wave(t, v, "pad")
    bits = np.asarray(bits, dtype=np.uint8)
    if bits.size < 8 or not (0 < ui) or stop <= start:
        raise MeasureError("eye needs bits, a positive UI and a window")
    index = np.arange(bits.size)
    sign = 2.0 * bits - 1.0
    mean = np.mean(v[(t >= start) & (t <= stop)])

    best = None
    for delay in delays:
        times = delay + index * ui
        inside = (times >= start) & (times <= stop)
        if np.count_nonzero(inside) < 8:
            continue
        score = np.mean((np.interp(times[inside], t, v) - mean) * sign[inside])
        if best is None or score > best[0]:
            best = (score, delay)
    if best is None:
        raise MeasureError("no delay puts enough bits inside the window")
    delay = best[1]

    # the correlation peak can sit anywhere on a flat top: recentre on the opening
    for attempt in range(16):
        found = _scan(t, v, bits, ui, delay, start, stop, step)
        if found.height <= 0 or abs(found.centre - delay) < step / 2:
            break
        delay = found.centre
    return found


def _scan(t, v, bits, ui, delay, start, stop, step):
    index = np.arange(bits.size)
    phases = np.arange(-ui / 2, ui / 2, step)
    heights = np.empty(phases.size)
    for k, phase in enumerate(phases):
        times = delay + phase + index * ui
        inside = (times >= start) & (times <= stop)
        values = np.interp(times[inside], t, v)
        ones = values[bits[inside] == 1]
        zeros = values[bits[inside] == 0]
        if ones.size == 0 or zeros.size == 0:
            raise MeasureError("the window holds only one symbol")
        heights[k] = ones.min() - zeros.max()

    # the opening may wrap past the ends of the phase window
    count = phases.size
    peak = int(np.argmax(heights))
    if heights[peak] <= 0:
        return Eye(float(heights[peak]), 0.0, delay + phases[peak], phases, heights)
    if np.all(heights > 0):
        return Eye(float(heights[peak]), 1.0, delay, phases, heights)
    low = 0
    while heights[(peak - low - 1) % count] > 0:
        low += 1
    high = 0
    while heights[(peak + high + 1) % count] > 0:
        high += 1
    width = (low + high + 1) * step / ui
    centre = delay + phases[peak] + 0.5 * (high - low) * step
    return Eye(float(heights[peak]), float(width), float(centre), phases, heights)


# ENERGY
def energy_per_bit(t, current, volts, start, stop, bitrate):
    """Energy a bit drawn from one supply source over [start, stop].

    current is the source's branch current as ngspice gives it, negative while the
    source delivers power.
    """
    t, current = _check_wave(t, current, "supply current")
    if stop <= start or start < t[0] or stop > t[-1]:
        raise MeasureError("the energy window lies outside the run")
    inside = (t > start) & (t < stop)
    grid = np.concatenate(([start], t[inside], [stop]))
    power = -volts * np.interp(grid, t, current)
    return float(np.trapezoid(power, grid) / (stop - start) / bitrate)
