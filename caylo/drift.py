from dataclasses import dataclass

import numpy as np

from .bathtub import BathtubError
from .figures import CODES, SLICERS, UI, BlockFigures
from .measure import MeasureError
from .model import Link, ModelError

NAMES = ("I", "Q", "Ib", "Qb")


class DriftError(Exception):
    pass


@dataclass
class Drift:
    """How far one lane's trained sampling points drift from the eye between two temperatures.

    Row 0 holds the training temperature a and row 1 the temperature b. Errors and edges
    count from each temperature's own eye centre. An error at b can lie beyond half a UI,
    where the sample has slipped into a neighbouring bit's eye.
    """
    corner: str
    temps: tuple                 # (a, b), C
    codes: tuple                 # (delay_i, delay_q), trained at a
    errors: np.ndarray           # (2, 4) sampling instant less the eye centre, s
    left: np.ndarray             # (2, 4) opening edges at the target rate, s
    right: np.ndarray
    rates: np.ndarray            # (2, 4) error rate estimate at the sampling instant
    target: float = 1e-12

    def __post_init__(self):
        try:
            temps = tuple(float(temp) for temp in self.temps)
        except (TypeError, ValueError):
            temps = ()
        if len(temps) != 2 or not np.all(np.isfinite(temps)):
            raise DriftError(f"temps must be two finite temperatures, not {self.temps!r}")
        if temps[0] == temps[1]:
            raise DriftError(f"both temperatures are {temps[0]:g} C")
        self.temps = temps
        for name in ("errors", "left", "right", "rates"):
            try:
                values = np.array(getattr(self, name), dtype=float)
            except (TypeError, ValueError) as error:
                raise DriftError(f"{name}: {error}") from error
            if values.shape != (2, SLICERS) or not np.all(np.isfinite(values)):
                raise DriftError(f"{name} must be finite and of shape (2, {SLICERS})")
            setattr(self, name, values)
        if np.any(self.left > self.right):
            raise DriftError("an opening's left edge lies after its right edge")
        if np.any((self.rates < 0) | (self.rates > 1)):
            raise DriftError("an error rate lies outside [0, 1]")
        if not 0 < self.target < 0.5:
            raise DriftError(f"target rate {self.target} is not between 0 and 0.5")

    @property
    def span(self):
        return self.temps[1] - self.temps[0]

    @property
    def leaves(self):
        """Change from a at which each slicer leaves its opening, or None if it stays inside.

        Errors and edges are taken as linear in temperature between a and b, and never beyond.
        """
        changes = []
        for slicer in range(SLICERS):
            share = None
            for margin in (self.right[:, slicer] - self.errors[:, slicer],
                           self.errors[:, slicer] - self.left[:, slicer]):
                if margin[0] < 0:
                    crossing = 0.0
                elif margin[1] <= 0:
                    crossing = margin[0] / (margin[0] - margin[1]) if margin[0] > 0 else 0.0
                else:
                    continue
                share = crossing if share is None else min(share, crossing)
            changes.append(None if share is None else share * self.span + 0.0)
        return changes

    @property
    def first(self):
        """(slicer, change) of the first slicer to leave, or None if every slicer stays inside."""
        found = [(abs(change), slicer, change) for slicer, change in enumerate(self.leaves)
                 if change is not None]
        if not found:
            return None
        _, slicer, change = min(found)
        return slicer, change

    def lines(self):
        a, b = self.temps
        lines = [f"corner {self.corner}, delay codes I {self.codes[0]} and Q {self.codes[1]} trained at "
                 f"{a:g} C and kept at {b:g} C; opening at an estimated error rate of {self.target:.0e}"]
        for slicer, name in enumerate(NAMES):
            parts = []
            for row, temp in enumerate(self.temps):
                parts.append(f"{self.errors[row, slicer] * 1e12:+.1f} ps in {self.left[row, slicer] * 1e12:+.1f} "
                             f"to {self.right[row, slicer] * 1e12:+.1f} ps at {temp:g} C "
                             f"(estimate {self.rates[row, slicer]:.1e})")
            slipped = "; past half a UI at b, so it samples a neighbouring bit" \
                if abs(self.errors[1, slicer]) >= UI / 2 else ""
            lines.append(f"slicer {name} from the eye centre: " + ", ".join(parts) + slipped)
        first = self.first
        if first is None:
            lines.append(f"no slicer leaves its opening between {a:g} and {b:g} C, so the codes hold for "
                         f"more than {abs(self.span):g} C of drift in this direction")
        elif first[1] == 0:
            lines.append(f"slicer {NAMES[first[0]]} is outside its opening already at {a:g} C")
        else:
            lines.append(f"slicer {NAMES[first[0]]} leaves its opening first, after {first[1]:+.1f} C "
                         f"(at {a + first[1]:.1f} C), interpolated linearly between {a:g} and {b:g} C")
        return lines


# MEASUREMENT
@dataclass
class Placement:
    """Where one lane's four slicers sample against the eye, on one set of figures.

    Errors count from the lane's eye centre; the opening's edges are those of the estimated
    error rate at the target, for each slicer's own threshold.
    """
    errors: np.ndarray           # (4,) sampling instant less the eye centre, s
    left: np.ndarray             # (4,) opening edges at the target rate, s
    right: np.ndarray
    rates: np.ndarray            # (4,) error rate estimate at the sampling instant
    target: float = 1e-12

    @property
    def inside(self):
        return (self.errors >= self.left) & (self.errors <= self.right)

    @property
    def margins(self):
        """Distance from each sample to the nearer edge of its opening, negative outside, s."""
        return np.minimum(self.right - self.errors, self.errors - self.left)

    def text(self, slicer):
        return (f"{self.errors[slicer] * 1e12:+.1f} ps in {self.left[slicer] * 1e12:+.1f} to "
                f"{self.right[slicer] * 1e12:+.1f} ps, estimate {self.rates[slicer]:.1e}")


def _at_temperature(link, lane, delay_i, delay_q, references, target, bit_count):
    """Errors, opening edges and rates of one lane's four slicers on the link's present figures."""
    link._check_lane(lane)
    centre = float(np.mod(link.lane_eye(lane, bit_count).centre - link.pad.crossing, UI))
    times = link.sampling_times(lane, delay_i, delay_q)
    errors = link.sampling_from_centre(lane, delay_i, delay_q, centre)
    left, right, rates = np.empty(SLICERS), np.empty(SLICERS), np.empty(SLICERS)
    for slicer in range(SLICERS):
        threshold = link.offsets[lane, slicer]
        if references is not None:
            threshold += link.dac_levels[references[slicer]] - link.pad.swing / 2
        tub = link.bathtub(target, threshold)

        # the opening as phases about the eye centre, on the same turn as the errors
        turn = UI * np.round((tub.centre - centre) / UI)
        left[slicer] = tub.left - turn - centre
        right[slicer] = tub.right - turn - centre
        logs = np.log10(np.maximum(tub.ber, 1e-300))
        rates[slicer] = 10 ** np.interp(np.mod(centre + errors[slicer], UI), tub.phases, logs, period=UI)
    return errors, left, right, rates, times, centre


def _check_codes(delay_i, delay_q, references):
    if references is not None and len(references) != SLICERS:
        raise DriftError(f"{len(references)} reference codes, {SLICERS} expected")
    for code in (delay_i, delay_q, *(references if references is not None else ())):
        if not isinstance(code, (int, np.integer)) or not 0 <= code < CODES:
            raise DriftError(f"code {code!r} is not an integer from 0 to {CODES - 1}")


def placement(link, lane, delay_i, delay_q, references=None, target=1e-12, bit_count=2032):
    """Each slicer of one lane of a link against its opening at the target rate, on the link's figures."""
    if not isinstance(link, Link):
        raise DriftError("placement needs a link")
    _check_codes(delay_i, delay_q, references)
    try:
        errors, left, right, rates, _, _ = _at_temperature(link, lane, delay_i, delay_q, references, target,
                                                           bit_count)
    except (ModelError, BathtubError, MeasureError) as error:
        raise DriftError(str(error)) from error
    return Placement(errors, left, right, rates, target)


def measure(figures_a, figures_b, delay_i, delay_q, skew=0.0, offsets=None, references=None,
            target=1e-12, seed=1, bit_count=2032, network=None):
    """Drift of one lane's codes, trained on figures_a, when the die moves to figures_b.

    Offsets are the slicers' offsets at a, V, and move to b as the same number of sigmas.
    Without reference codes each threshold sits at the pad's mid level plus its offset.
    """
    for name, figures in (("figures_a", figures_a), ("figures_b", figures_b)):
        if not isinstance(figures, BlockFigures):
            raise DriftError(f"{name} are not block figures")
    if figures_a.corner != figures_b.corner:
        raise DriftError(f"figures of corners {figures_a.corner} and {figures_b.corner}")
    if figures_a.temp == figures_b.temp:
        raise DriftError(f"both figures are at {figures_a.temp:g} C")
    _check_codes(delay_i, delay_q, references)
    offsets = np.zeros(SLICERS) if offsets is None else offsets
    try:
        link = Link(figures_a, lanes=1, seed=seed, skews=[skew], offsets=[offsets], network=network)
        rows = [_at_temperature(link, 0, delay_i, delay_q, references, target, bit_count)]
        link.retemper(figures_b)
        rows.append(_at_temperature(link, 0, delay_i, delay_q, references, target, bit_count))
    except (ModelError, BathtubError, MeasureError) as error:
        raise DriftError(str(error)) from error
    errors, left, right, rates, times, centres = (np.array(values) for values in zip(*rows))

    # Follow each sample through its own move rather than through the error wrapped into one UI,
    # because the clock path can move by most of a UI (about -55 ps at ss from 125 to -40 C) and
    # a sample that slips into the next bit's eye must not look centred. The tables wrap at 4 UI
    # and the eye centre at one UI.
    moved = np.mod(times[1] - times[0] + 2 * UI, 4 * UI) - 2 * UI
    centre_moved = np.mod(centres[1] - centres[0] + UI / 2, UI) - UI / 2
    errors[1] = errors[0] + moved - centre_moved
    return Drift(figures_a.corner, (figures_a.temp, figures_b.temp), (int(delay_i), int(delay_q)),
                 errors, left, right, rates, target)


def earliest(drifts):
    """(index, change, bound) of the drift whose first slicer leaves its opening soonest.

    A drift whose slicers all stay inside counts as its whole span, and bound says that the change
    is then only a lower bound.
    """
    drifts = list(drifts)
    if not drifts or not all(isinstance(item, Drift) for item in drifts):
        raise DriftError("earliest needs one drift or more")
    found = None
    for index, item in enumerate(drifts):
        first = item.first
        change, bound = (abs(item.span), True) if first is None else (abs(first[1]), False)
        if found is None or change < found[1]:
            found = (index, change, bound)
    return found
