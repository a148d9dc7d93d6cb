from pathlib import Path

import numpy as np
import pytest

from caylo.drift import Drift, DriftError, Placement, earliest, measure, placement
from caylo.figures import UI, load
from caylo.model import Link
from test_model import cold, figures

PS = 1e-12
CASES = Path(__file__).resolve().parent / "cases"


def drift(errors, left=(-15, -15), right=(15, 15), temps=(25.0, 125.0)):
    """Drift of four slicers from errors (2, 4) in ps and edges shared by every slicer."""
    errors = np.array(errors, dtype=float) * PS
    edge = lambda pair: np.repeat(np.array(pair, dtype=float)[:, None] * PS, 4, axis=1)
    return Drift("tt", temps, (30, 33), errors, edge(left), edge(right), np.full((2, 4), 1e-20))


STILL = [0.0, 0.0, 0.0, 0.0]


# KNOWN ANSWERS
def test_error_moving_across_half_the_opening_leaves_at_half_the_span():
    result = drift([STILL, [30, 0, 0, 0]])
    assert result.leaves == [pytest.approx(50.0), None, None, None]
    assert result.first == (0, pytest.approx(50.0))
    assert "slicer I leaves its opening first, after +50.0 C (at 75.0 C)" in result.lines()[-1]


def test_drift_of_either_sign_and_either_temperature_order():
    early = drift([STILL, [0, -30, 0, 0]])
    assert early.first == (1, pytest.approx(50.0))
    cooled = drift([STILL, [0, 0, 0, -30]], temps=(25.0, -40.0))
    assert cooled.first == (3, pytest.approx(-32.5))
    assert "after -32.5 C (at -7.5 C)" in cooled.lines()[-1]


def test_shrinking_opening_meets_a_still_sample():
    result = drift([[10, 0, 0, 0], [10, 0, 0, 0]], left=(-15, -5), right=(15, 5))
    assert result.first == (0, pytest.approx(50.0))
    assert result.leaves[1] is None


@pytest.mark.parametrize("order", [(0, 2), (2, 0)])
def test_the_earliest_of_unequal_slicers_is_picked(order):
    errors = np.zeros((2, 4))
    errors[1, order[0]] = 20.0                  # leaves at 3/4 of the span
    errors[1, order[1]] = 60.0                  # leaves at 1/4
    result = drift(errors)
    assert result.first == (order[1], pytest.approx(25.0))
    assert result.leaves[order[0]] == pytest.approx(75.0)


def test_a_slicer_that_stays_inside_is_not_extrapolated():
    result = drift([STILL, [14, -14, 10, 0]])
    assert result.first is None and result.leaves == [None] * 4
    assert "more than 100 C" in result.lines()[-1]


def test_a_slicer_already_outside_leaves_at_once():
    result = drift([[16, 0, 0, 0], [0, 0, 0, 0]])
    assert result.first == (0, 0.0)
    assert "outside its opening already at 25 C" in result.lines()[-1]


# INPUT
def test_missing_or_garbled_input_fails():
    with pytest.raises(DriftError, match="both temperatures"):
        drift([STILL, STILL], temps=(25.0, 25.0))
    with pytest.raises(DriftError, match="temps"):
        drift([STILL, STILL], temps=(25.0,))
    with pytest.raises(DriftError, match="temps"):
        drift([STILL, STILL], temps=(25.0, "hot"))
    with pytest.raises(DriftError, match="temps"):
        drift([STILL, STILL], temps=None)
    with pytest.raises(DriftError, match="errors"):
        drift([STILL])
    with pytest.raises(DriftError, match="errors"):
        drift([STILL, [0, 0, 0, float("nan")]])
    with pytest.raises(DriftError, match="errors"):
        Drift("tt", (25.0, 125.0), (30, 33), [STILL, ["a", 0, 0, 0]], np.zeros((2, 4)), np.zeros((2, 4)),
              np.zeros((2, 4)))
    with pytest.raises(DriftError, match="rates"):
        Drift("tt", (25.0, 125.0), (30, 33), np.zeros((2, 4)), np.zeros((2, 4)), np.zeros((2, 4)), None)
    with pytest.raises(DriftError, match="left edge"):
        drift([STILL, STILL], left=(15, 15), right=(-15, -15))

    with pytest.raises(DriftError, match="corners"):
        measure(figures(), cold(corner="ss"), 20, 24)
    with pytest.raises(DriftError, match="both figures"):
        measure(figures(), figures(), 20, 24)
    with pytest.raises(DriftError, match="block figures"):
        measure(figures(), "cold.json", 20, 24)
    with pytest.raises(DriftError, match="code"):
        measure(figures(), cold(), 64, 24)
    with pytest.raises(DriftError, match="reference codes"):
        measure(figures(), cold(), 20, 24, references=[28, 28])
    with pytest.raises(DriftError, match="code"):
        measure(figures(), cold(), 20, 24, references=[28, 28, 28, 64])
    with pytest.raises(DriftError, match="offsets"):
        measure(figures(), cold(), 20, 24, offsets=[0.0, 0.0])
    with pytest.raises(DriftError, match="vdd"):
        measure(figures(), cold(vdd=0.75), 20, 24, bit_count=508)


# ON THE MODEL
def test_measure_follows_the_clock_path_and_the_offsets():
    result = measure(figures(), cold(), 26, 26, offsets=[0.02, 0.0, 0.0, -0.01], bit_count=508)
    assert result.temps == (25.0, -40.0) and result.codes == (26, 26)

    # the synthetic cold clock path samples earlier at every code
    assert np.all(result.errors[1] < result.errors[0] - 10 * PS)
    assert np.allclose(result.errors[:, 0], result.errors[:, 2])

    # an offset narrows its slicer's opening, the same offset the same way
    width = result.right - result.left
    assert np.all(width[:, 0] < width[:, 1] - 2 * PS)
    assert width[0, 1] == pytest.approx(width[0, 2])
    inside = (result.errors > result.left) & (result.errors < result.right)
    assert np.all(result.rates[inside] < 1e-12) and np.all(result.rates[~inside] > 1e-12)
    assert result.first[0] == 0 and -65 < result.first[1] < 0


@pytest.mark.parametrize("own, other, codes", [("tt", "tt_cold", (30, 55)), ("ss", "ss_cold", (14, 36))])
def test_committed_figures_move_the_samples_by_their_tables(own, other, codes):
    # at ss the clock path moves by most of a UI, which must show as a slip, not as a centred sample
    first, second = load(CASES / f"figures_{own}.json"), load(CASES / f"figures_{other}.json")
    result = measure(first, second, *codes, bit_count=508)
    slicers = np.arange(4)
    columns = [codes[0], codes[1], codes[0], codes[1]]
    moved = np.mod(second.sampling[slicers, columns] - first.sampling[slicers, columns] + 2 * UI, 4 * UI) - 2 * UI
    change = result.errors[1] - result.errors[0]
    assert np.allclose(change - moved, change[0] - moved[0]) and abs(change[0] - moved[0]) < 5 * PS
    assert np.all(np.abs(result.errors[0]) < 5 * PS) and np.all(result.errors[1] < -15 * PS)
    assert -65 < result.first[1] < 0


def test_reference_codes_move_the_thresholds():
    pad = Link(figures(), lanes=1).pad
    middle = int(np.argmin(np.abs(3e-3 * np.arange(64) - pad.low - pad.swing / 2)))
    results = [measure(figures(), cold(), 26, 26, references=[code] * 4, bit_count=508)
               for code in (middle, middle + 8)]
    widths = [result.right - result.left for result in results]
    assert np.all(widths[1] < widths[0] - 5 * PS)
    assert np.array_equal(results[0].errors, results[1].errors)


# PLACEMENT OF ONE LANE OF A SLICE
def test_placement_of_one_lane_matches_the_two_temperature_measure():
    offsets = [0.02, 0.0, 0.0, -0.01]
    whole = measure(figures(), cold(), 26, 26, offsets=offsets, bit_count=508)
    link = Link(figures(), lanes=2, seed=1, skews=[0.0, 0.0], offsets=[[0.0] * 4, offsets])
    placed = placement(link, 1, 26, 26, bit_count=508)
    assert np.allclose(placed.errors, whole.errors[0]) and np.allclose(placed.left, whole.left[0])
    assert np.allclose(placed.right, whole.right[0]) and np.allclose(placed.rates, whole.rates[0])
    assert np.array_equal(placed.inside, (placed.margins >= 0))


def test_placement_margin_sign_and_the_nearer_edge():
    edges = np.full(4, 15.0) * PS
    placed = Placement(np.array([0.0, 10.0, -12.0, 20.0]) * PS, -edges, edges, np.full(4, 1e-20))
    assert np.allclose(placed.margins / PS, [15.0, 5.0, 3.0, -5.0])
    assert placed.inside.tolist() == [True, True, True, False]


def test_placement_of_a_lane_sampled_late_moves_with_its_skew():
    link = Link(figures(), lanes=2, seed=1, skews=[0.0, 10 * PS], offsets=np.zeros((2, 4)))
    first, second = (placement(link, lane, 26, 26, bit_count=508) for lane in (0, 1))
    assert np.allclose(second.errors - first.errors, 10 * PS, atol=0.6 * PS)


def test_placement_refuses_a_missing_lane_or_bad_codes():
    link = Link(figures(), lanes=1, seed=1)
    with pytest.raises(DriftError, match="no lane"):
        placement(link, 1, 26, 26, bit_count=508)
    with pytest.raises(DriftError, match="code"):
        placement(link, 0, 26, -1, bit_count=508)
    with pytest.raises(DriftError, match="link"):
        placement(figures(), 0, 26, 26)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_earliest_of_unequal_lanes_is_picked(order):
    soon = drift([STILL, [60, 0, 0, 0]])           # leaves after 25 C
    late = drift([STILL, [0, 20, 0, 0]])           # leaves after 75 C
    lanes = [soon, late] if order == (0, 1) else [late, soon]
    assert earliest(lanes) == (order.index(0), pytest.approx(25.0), False)


def test_earliest_of_lanes_that_all_stay_is_a_bound_on_the_span():
    assert earliest([drift([STILL, STILL], temps=(125.0, -40.0))]) == (0, pytest.approx(165.0), True)
    assert earliest([drift([STILL, STILL]), drift([STILL, [0, 0, 30, 0]])])[:2] == (1, pytest.approx(50.0))


def test_earliest_refuses_no_drift():
    with pytest.raises(DriftError, match="one drift"):
        earliest([])
    with pytest.raises(DriftError, match="one drift"):
        earliest([None])
