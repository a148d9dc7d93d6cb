from dataclasses import dataclass

import numpy as np
from numpy.lib.stride_tricks import sliding_window_view
from scipy.special import ndtr

REACH = 9.0                      # Gaussian timing kept to this many sigma
SETTLED = 1e-4                   # share of the swing left in a tail that is cut off
ENUMERATED = 13                  # bits whose patterns are listed in full
VICTIM_BITS = 9
CLOCK_BITS = 10
SMALL = 2e-3                     # share of the swing below which a victim tap is not listed


class BathtubError(Exception):
    pass


# FIR TAPS
def sample(tables, at, step):
    """Tables (rows, n) on a grid of step at times `at`, held at their last value beyond."""
    position = np.asarray(at, dtype=float) / step
    lower = np.clip(np.floor(position).astype(np.int64), 0, tables.shape[-1] - 2)
    share = np.clip(position - lower, 0.0, 1.0)
    return tables[:, lower] * (1 - share) + tables[:, lower + 1] * share


def pulse_taps(tables, settled, after, window, step, ui, changes=()):
    """Taps on bit j - m, m in window, for samples `after` seconds past bit j's boundary.

    Each table is a pad response to a source step at t = 0. A bit's tap is the difference
    of its table one UI apart, so the oldest tap carries the settled level. Rows listed in
    changes multiply b[k] xor b[k-1] instead and take the table itself. Returns
    (rows, *after.shape, len(window)).
    """
    after = np.asarray(after, dtype=float)
    values = sample(tables, after[..., None] + ui * np.asarray(window[:-1]), step)
    last = np.broadcast_to(np.reshape(settled, (-1,) + (1,) * after.ndim + (1,)),
                           values.shape[:-1] + (1,))
    values = np.concatenate([values, last], axis=-1)
    taps = np.diff(values, axis=-1, prepend=0.0)
    for row in changes:
        taps[row] = values[row]
    return taps


def span(tables, swing, crossing, step, ui, reach):
    """Bits after and before the main one that a sample within reach of the UI must include."""
    tolerance = SETTLED * abs(swing)
    moving = np.zeros(tables[0].size, dtype=bool)
    started = np.zeros(tables[0].size, dtype=bool)
    for table in tables:
        moving |= np.abs(table - table[-1]) > tolerance
        started |= np.abs(table) > tolerance
    first = np.argmax(started) * step
    last = (tables[0].size - 1 - np.argmax(moving[::-1])) * step
    before = int(np.ceil((crossing + ui + reach - first) / ui)) + 1
    after = int(np.ceil((last - crossing + reach) / ui)) + 1
    return max(before, 1), max(after, 1)


def patterns(count):
    """Every pattern of count bits, one a row."""
    return (np.arange(1 << count)[:, None] >> np.arange(count)) & 1


# RESULT
@dataclass
class Bathtub:
    """Error rate estimate against sampling phase, and the opening at a target rate."""
    phases: np.ndarray           # sampling phase after the mid-level crossing, s
    ber: np.ndarray
    target: float
    left: float                  # phases where the estimate crosses the target, s
    right: float
    ui: float
    jitter_rms: float
    noise_rms: float
    jitter_source: str
    noise_source: str

    @property
    def opening(self):
        """Open phases at the target rate, in UI: the timing margin."""
        return (self.right - self.left) / self.ui

    @property
    def centre(self):
        return (self.left + self.right) / 2

    def lines(self):
        lowest = int(np.argmin(self.ber))
        rate = f"{self.ber[lowest]:.2e}" if self.ber[lowest] >= 1e-99 else "below 1e-99"
        return [f"timing margin {self.opening:.3f} UI at an estimated error rate of {self.target:.0e} "
                f"(estimate), centred {self.centre * 1e12:.1f} ps after the mid-level crossing",
                f"lowest error rate estimate {rate} at {self.phases[lowest] * 1e12:.1f} ps",
                f"random jitter {self.jitter_rms * 1e12:.2f} ps rms ({self.jitter_source})",
                f"slicer noise {self.noise_rms * 1e3:.2f} mV rms ({self.noise_source})"]


# TIMING
def timing_masses(jitter_rms, shifts, step):
    """Probability of each step-wide cell of sampling time error around 0.

    The error is Gaussian random jitter plus the forwarded clock's crosstalk, whose bits
    each move the edge by one of shifts. The largest shifts are listed in full; the rest
    join the jitter as a Gaussian of their variance, which overstates the tails of a sum
    of bounded terms.
    """
    shifts = np.asarray(shifts, dtype=float)
    order = np.argsort(-np.abs(shifts))
    listed, lumped = shifts[order[:CLOCK_BITS]], shifts[order[CLOCK_BITS:]]
    offsets = patterns(listed.size) @ listed + lumped.sum() / 2
    sigma = np.sqrt(jitter_rms ** 2 + np.sum(lumped ** 2) / 4)
    reach = int(np.ceil((np.max(np.abs(offsets)) + REACH * sigma) / step)) + 1
    edges = (np.arange(-reach, reach + 2) - 0.5) * step
    if sigma > 0:
        cumulative = ndtr((edges[None, :] - offsets[:, None]) / sigma)
        return np.diff(cumulative, axis=1).mean(axis=0)
    cells = np.clip(np.round(offsets / step).astype(np.int64) + reach, 0, 2 * reach)
    return np.bincount(cells, minlength=2 * reach + 1) / offsets.size


# BATHTUB
def bathtub(step, ui, crossing, rise, fall, low, swing, threshold, neighbours=(),
            clock_neighbours=(), clock_crossing=0.0, clock_slope=1.0, noise_rms=0.0,
            jitter_rms=0.0, target=1e-12, noise_source="", jitter_source="", phase_step=None):
    """Statistical bathtub from edge responses on a grid of step, t = 0 at the launching boundary.

    rise and fall are the pad voltage less its settled level for one driver edge, so the
    driver's asymmetry stays in. Neighbours are pad responses to a rising step of each
    neighbour's source; clock_neighbours are the same at the clock pad, whose crossing
    (clock_crossing, clock_slope) they move. Victim and neighbour bits are independent and
    equally likely, and the slicer decides against threshold with Gaussian noise. The
    largest taps are listed in every pattern and the small ones join the noise as a
    Gaussian of their variance.
    """
    rise, fall = np.asarray(rise, dtype=float), np.asarray(fall, dtype=float)
    if rise.shape != fall.shape or rise.ndim != 1 or rise.size < 4 or not np.all(np.isfinite(rise + fall)):
        raise BathtubError("rise and fall must be finite tables of one length")
    if not (swing > 0 and step > 0 and ui > 0 and noise_rms >= 0 and jitter_rms >= 0):
        raise BathtubError("swing, step and UI must be positive, noise and jitter not negative")
    if not 0 < target < 0.5:
        raise BathtubError(f"target rate {target} is not between 0 and 0.5")
    phase_step = 2 * step if phase_step is None else phase_step

    # random jitter and forwarded clock crosstalk
    shifts = np.zeros(0)
    if len(clock_neighbours):
        clock_tables = np.array(clock_neighbours, dtype=float)
        before, after = span(list(clock_tables), swing, clock_crossing, step, ui, 0.0)
        window = np.arange(-before, after + 1)
        taps = pulse_taps(clock_tables, clock_tables[:, -1], clock_crossing, window, step, ui)
        shifts = -taps.reshape(-1) / clock_slope
    masses = timing_masses(jitter_rms, shifts, phase_step)
    extra = (masses.size - 1) // 2
    count = int(round(ui / phase_step))
    phases = (np.arange(-extra, count + extra) + 0.5) * phase_step

    # victim bits, victim changes and neighbour bits at every phase
    tables = np.array([(rise - fall) / 2, (rise + fall) / 2, *neighbours], dtype=float)
    settled = np.array([swing, 0.0, *tables[2:, -1]])
    before, after = span(list(tables[[0, 1]]) + list(tables[2:]), swing, crossing, step, ui,
                         (extra + 1) * phase_step)
    window = np.arange(-before, after + 1)
    taps = pulse_taps(tables, settled, crossing + phases, window, step, ui, changes=(1,))
    main = before

    # listed victim bits around the main one
    strength = np.max(np.abs(taps[0]), axis=0) + np.max(np.abs(taps[1]), axis=0)
    strong = np.nonzero(strength >= SMALL * swing)[0]
    first = min(strong.min(initial=main), main)
    last = max(strong.max(initial=main), main)
    while last - first + 1 > VICTIM_BITS:
        if last - main >= main - first:
            last -= 1
        else:
            first += 1
    victim = np.arange(first, last + 1)

    # listed neighbour bits, largest first
    candidates = [(np.max(np.abs(taps[row, :, column])), row, column)
                  for row in range(2, tables.shape[0]) for column in range(window.size)]
    candidates.sort(reverse=True)
    chosen = [(row, column) for _, row, column in candidates[:ENUMERATED - victim.size]]

    # listed features and their taps
    bits = patterns(victim.size + len(chosen))
    features = [bits[:, :victim.size]]
    weights = [taps[0][:, victim].T]
    features.append(bits[:, :victim.size - 1] ^ bits[:, 1:victim.size])
    weights.append(taps[1][:, victim[:-1]].T)
    features.append(bits[:, victim.size:])
    weights.append(np.array([taps[row, :, column] for row, column in chosen]).reshape(-1, phases.size))
    features = np.concatenate(features, axis=1).astype(float)
    weights = np.concatenate(weights, axis=0)

    # the rest as one Gaussian, each bit adding half its tap and a quarter of its square
    rest = np.ones((tables.shape[0], window.size), dtype=bool)
    rest[0, victim] = False
    rest[1, victim[:-1]] = False
    for row, column in chosen:
        rest[row, column] = False
    others = taps.transpose(1, 0, 2)[:, rest]                  # (phases, rest)
    mean = others.sum(axis=1) / 2
    sigma = np.sqrt(noise_rms ** 2 + np.sum(others ** 2, axis=1) / 4)

    # slicer decisions on every pattern and phase
    voltage = low + mean + np.einsum("pf,fq->pq", features, weights)
    sent = bits[:, main - first][:, None]
    if np.all(sigma > 0):
        below = ndtr((threshold - voltage) / sigma)
    else:
        below = (voltage < threshold) + 0.5 * (voltage == threshold)
    wrong = np.where(sent == 1, below, 1 - below).mean(axis=0)

    ber = np.clip(sliding_window_view(wrong, masses.size) @ masses, 0.0, 1.0)
    phases = phases[extra:extra + count]
    left, right = opening(phases, ber, target, phase_step)
    return Bathtub(phases, ber, target, left, right, ui, jitter_rms, noise_rms, jitter_source,
                   noise_source)


def opening(phases, ber, target, phase_step):
    """Edges of the region around the lowest rate where the rate is at or below target.

    The edges are interpolated on the logarithm of the rate.
    """
    if phases.size != ber.size or phases.size < 2 or not np.all(np.isfinite(ber)):
        raise BathtubError("phases and rates must be finite vectors of one length")
    best = int(np.argmin(ber))
    if ber[best] > target:
        return float(phases[best]), float(phases[best])
    low = best
    while low > 0 and ber[low - 1] <= target:
        low -= 1
    high = best
    while high < ber.size - 1 and ber[high + 1] <= target:
        high += 1

    def between(outside, inside):
        a, b = np.log10(max(ber[outside], 1e-300)), np.log10(max(ber[inside], 1e-300))
        share = (a - np.log10(target)) / (a - b) if a != b else 1.0
        return phases[outside] + share * (phases[inside] - phases[outside])

    left = between(low - 1, low) if low > 0 else phases[0] - phase_step / 2
    right = between(high + 1, high) if high < ber.size - 1 else phases[-1] + phase_step / 2
    return float(left), float(right)
