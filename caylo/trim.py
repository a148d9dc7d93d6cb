from dataclasses import dataclass

import numpy as np

CODES = 64
TOP = CODES - 1
WINDOW = 128
TRIM_HIGH = 80               # half the window plus an eighth
TRIM_LOW = 48
NARROW = 7                   # a passing range narrower than this is flagged
MOST_SLICERS = 4


class TrimError(Exception):
    pass


# EYE SEEN BY TRAINING
@dataclass
class BalancedEye:
    """Held levels of balanced data: zeros spread evenly below the eye, ones above it."""
    voh: float
    height: float

    def __post_init__(self):
        if not (np.isfinite(self.voh) and np.isfinite(self.height) and 0 < self.height < self.voh):
            raise TrimError(f"an eye of {self.height:.4g} V in a swing of {self.voh:.4g} V")

    @property
    def middle(self):
        return self.voh / 2

    @property
    def bottom(self):
        return self.middle - self.height / 2

    @property
    def top(self):
        return self.middle + self.height / 2

    def _thresholds(self, threshold):
        values = np.asarray(threshold, dtype=float)
        if not np.all(np.isfinite(values)):
            raise TrimError("a slicer threshold is not finite")
        return values

    def ones(self, threshold):
        """Ones in a window of balanced data, at each threshold."""
        x = self._thresholds(threshold)
        above_one = np.clip((self.voh - x) / (self.voh - self.top), 0, 1)
        above_zero = np.clip((self.bottom - x) / self.bottom, 0, 1)
        return np.floor(WINDOW / 2 * (above_one + above_zero) + 0.5).astype(int)

    def passes(self, threshold):
        x = self._thresholds(threshold)
        return (x > self.bottom) & (x < self.top)


# RESULTS
@dataclass
class Centres:
    codes: list                  # reference each slicer is left at
    untrimmable: list            # no centre inside codes 0 to 63
    narrow: list                 # both edges seen, fewer than NARROW codes apart
    low: list
    high: list
    visible_low: list
    visible_high: list
    half_opening: int            # what a slicer with one visible edge was moved by


@dataclass
class Trim:
    threshold: Centres           # step 2
    eye: Centres | None          # step 5, None when step 2 flagged the lane

    @property
    def codes(self):
        return (self.eye or self.threshold).codes

    @property
    def flagged(self):
        flags = list(self.threshold.untrimmable)
        if self.eye is not None:
            flags = [a or b or c for a, b, c in zip(flags, self.eye.untrimmable, self.eye.narrow)]
        return flags


def _table(values, name, kind):
    table = np.asarray(values)
    if table.ndim != 2 or table.shape[1] != CODES or not 1 <= table.shape[0] <= MOST_SLICERS:
        raise TrimError(f"{name}: a row of {CODES} codes for each of one to {MOST_SLICERS} slicers expected")
    if kind == "count":
        if not np.issubdtype(table.dtype, np.integer) or table.min() < 0 or table.max() > WINDOW:
            raise TrimError(f"{name}: counts must be whole numbers from 0 to {WINDOW}")
    elif table.dtype != bool:
        raise TrimError(f"{name}: pass or fail must be given as booleans")
    return table


# CENTRE OF EACH REFERENCE
def centres(low, high, visible_low, visible_high, references):
    """Where each reference goes, from the edges that each slicer saw.

    A slicer with one visible edge moves from it by half the mean opening of the slicers
    that saw both, toward the hidden end, in the logic's own integer arithmetic.
    """
    count = len(low)
    both = [visible_low[s] and visible_high[s] for s in range(count)]
    openings = [(high[s] - low[s]) & TOP for s in range(count) if both[s]]
    total = sum(openings) & 0xFF
    if len(openings) == 1:
        half = ((total + 1) & 0xFF) >> 1
    elif len(openings) == 2:
        half = ((total + 2) & 0xFF) >> 2
    elif len(openings) == 3:
        half = ((total * 43 + 128) & 0x1FFF) >> 8
    else:
        half = 0
    half &= TOP

    codes, bad, narrow = list(references), [True] * count, [False] * count
    for s in range(count):
        narrow[s] = both[s] and ((high[s] - low[s]) & TOP) < NARROW
        if both[s]:
            centre, bad[s] = (low[s] + high[s]) >> 1, False
        elif visible_high[s]:
            centre, bad[s] = (high[s] - half) & TOP, not openings or half > high[s]
        elif visible_low[s]:
            centre, bad[s] = (low[s] + half) & TOP, not openings or low[s] + half > TOP
        if not bad[s]:
            codes[s] = centre
    return Centres(codes, bad, narrow, list(low), list(high), list(visible_low), list(visible_high), half)


# STEP 2: THRESHOLD TRIM
def threshold_trim(ones):
    """All references sweep up together; each slicer's edges are where its count leaves 50 %."""
    ones = _table(ones, "ones count", "count")
    count = ones.shape[0]
    low, high = [0] * count, [0] * count
    seen_low, seen_high = [False] * count, [False] * count
    for code in range(CODES):
        window = [int(x) for x in ones[:, code]]
        complete = all(seen_high[s] or window[s] <= TRIM_LOW for s in range(count))
        for s in range(count):
            if seen_high[s]:
                continue
            if window[s] >= TRIM_HIGH:
                low[s], seen_low[s] = code, True
            if window[s] <= TRIM_LOW:
                high[s], seen_high[s] = code, True
        if complete:
            break
    return centres(low, high, seen_low, seen_high, [code] * count)


# STEP 5: EYE-CENTRE TRIM
def eye_centre_trim(passes, start):
    """Each reference walks up from its start until two windows fail in a row, then down
    from one below the start; the centre of the passing range is kept."""
    passes = _table(passes, "window passes", "pass")
    count = passes.shape[0]
    if len(start) != count or not all(0 <= int(c) <= TOP for c in start):
        raise TrimError("one start code from 0 to 63 a slicer expected")
    start = [int(c) for c in start]
    reference = list(start)
    low, high = [0] * count, [0] * count
    found, down, done = [False] * count, [False] * count, [False] * count
    fails = [0] * count

    # each walk visits every code at most once
    for window in range(2 * CODES + 2):
        if all(done):
            break
        for s in range(count):
            if done[s]:
                continue
            code = reference[s]
            if passes[s, code]:
                if not found[s] or code < low[s]:
                    low[s] = code
                if not found[s] or code > high[s]:
                    high[s] = code
                found[s] = True
                fails[s] = 0
            elif fails[s] != 2:
                fails[s] += 1
            if not down[s]:
                if fails[s] == 2 or code == TOP:
                    if start[s] == 0:
                        done[s] = True
                    else:
                        down[s], fails[s], reference[s] = True, 0, start[s] - 1
                else:
                    reference[s] = code + 1
            elif fails[s] == 2 or code == 0:
                done[s] = True
            else:
                reference[s] = code - 1
    else:
        raise TrimError("the eye-centre walk did not end")

    # an edge that sits on a DAC end is hidden
    visible_low = [found[s] and low[s] != 0 for s in range(count)]
    visible_high = [found[s] and high[s] != TOP for s in range(count)]
    return centres(low, high, visible_low, visible_high, reference)


def train(ones, passes):
    """Steps 2 and 5 of the lane's training on tables of window results at every code.

    ones[s, c] is slicer s's ones count at reference code c, and passes[s, c] whether
    its window passes there. The delay steps between them leave the references alone.
    """
    first = threshold_trim(ones)
    if any(first.untrimmable):
        return Trim(first, None)
    passes = _table(passes, "window passes", "pass")
    if passes.shape[0] != len(first.codes):
        raise TrimError("the ones counts and the passes cover different slicers")
    return Trim(first, eye_centre_trim(passes, first.codes))

