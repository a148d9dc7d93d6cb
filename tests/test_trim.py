import numpy as np
import pytest

from caylo import trim
from caylo.trim import BalancedEye, TrimError

CODES = 64


def steps(levels):
    """A ones-count row from (first code, count) pairs, each count holding to the next pair."""
    row = np.zeros(CODES, dtype=int)
    for (code, count), (following, _) in zip(levels, levels[1:] + [(CODES, 0)]):
        row[code:following] = count
    return row


def passing(low, high, holes=(), extra=()):
    row = np.zeros(CODES, dtype=bool)
    row[low:high + 1] = True
    row[list(holes)] = False
    row[list(extra)] = True
    return row


# EYE
def test_balanced_eye_counts_at_known_thresholds():
    eye = BalancedEye(0.170, 0.060)
    assert eye.middle == pytest.approx(0.085)
    counts = eye.ones([0.0, 0.75 * 0.055, 0.085, 0.115 + 0.25 * 0.055, 0.170])
    assert list(counts) == [128, 80, 64, 48, 0]
    assert list(eye.passes([0.054, 0.056, 0.085, 0.114, 0.116])) == [False, True, True, True, False]


def test_balanced_eye_rejects_bad_input():
    with pytest.raises(TrimError):
        BalancedEye(0.060, 0.060)
    with pytest.raises(TrimError):
        BalancedEye(0.170, -0.01)
    with pytest.raises(TrimError):
        BalancedEye(0.170, 0.060).ones([0.08, np.nan])


# CENTRED EYE
def test_centred_eye_trims_to_the_middle_of_each_slicer():
    ones = np.array([steps([(0, 128), (10, 96), (20, 64), (40, 32), (50, 0)])] * 3
                    + [steps([(0, 128), (13, 96), (23, 64), (43, 32), (53, 0)])])
    passes = np.array([passing(22, 36)] * 3 + [passing(25, 39)])
    result = trim.train(ones, passes)
    assert result.threshold.low == [19, 19, 19, 22]
    assert result.threshold.high == [40, 40, 40, 43]
    assert result.threshold.codes == [29, 29, 29, 32]        # 29.5 and 32.5 round down
    assert result.eye.low == [22, 22, 22, 25]
    assert result.eye.high == [36, 36, 36, 39]
    assert result.codes == [29, 29, 29, 32]
    assert result.flagged == [False] * 4


def test_half_opening_in_the_logic_arithmetic():
    # one, two and three slicers that see both edges
    one = trim.centres([10, 0], [31, 30], [True, False], [True, True], [0, 0])
    assert one.half_opening == 11 and one.codes[1] == 19
    two = trim.centres([10, 12, 0], [31, 32, 30], [True, True, False], [True, True, True], [0, 0, 0])
    assert two.half_opening == 10
    three = trim.centres([10, 12, 11, 40], [30, 32, 32, 63], [True, True, True, True],
                         [True, True, True, False], [0] * 4)
    assert three.half_opening == 10 and three.codes[3] == 50
    assert three.untrimmable == [False] * 4


def test_no_slicer_with_both_edges_is_untrimmable():
    result = trim.centres([0], [30], [False], [True], [5])
    assert result.untrimmable == [True]
    assert result.codes == [5]


# DR-17: EDGES HIDDEN BY A DAC END, ss
SS_EYE = BalancedEye(0.170 * 0.665 / 0.7, 0.060)
SS_TABLE = np.arange(CODES) * 2.846e-3


def lane_with(offset):
    thresholds = np.vstack([SS_TABLE + offset] + [SS_TABLE] * 3)
    return trim.train(SS_EYE.ones(thresholds), SS_EYE.passes(thresholds))


def test_plus_45_mv_trims_from_the_upper_edge():
    result = lane_with(45e-3)
    assert result.threshold.high[0] == 28
    assert result.threshold.half_opening == 16
    assert result.threshold.codes[0] == 12
    assert (result.eye.low[0], result.eye.high[0]) == (3, 23)
    assert result.codes[0] == 13
    assert not result.flagged[0]


def test_plus_100_mv_is_flagged():
    result = lane_with(100e-3)
    assert result.threshold.high[0] == 9
    assert result.threshold.untrimmable == [True, False, False, False]
    assert result.eye is None
    assert result.flagged[0]


def test_minus_65_mv_trims_from_the_lower_edge():
    result = lane_with(-65e-3)
    assert result.threshold.low[0] == 36
    assert result.threshold.codes[0] == 52
    assert (result.eye.low[0], result.eye.high[0]) == (41, 61)
    assert result.codes[0] == 51
    assert not result.flagged[0]


def test_minus_110_mv_is_flagged():
    result = lane_with(-110e-3)
    assert result.threshold.low[0] == 52
    assert result.threshold.untrimmable[0]
    assert result.flagged[0]


def test_eye_centre_clipped_at_code_63_moves_down_from_the_lower_edge():
    result = lane_with(-75e-3)
    assert result.threshold.codes[0] == 55
    assert (result.eye.low[0], result.eye.high[0]) == (45, 63)
    assert result.eye.half_opening == 10
    assert result.codes[0] == 55


def test_eye_centre_clipped_at_code_0_moves_up_from_the_upper_edge():
    result = lane_with(55e-3)
    assert result.threshold.high[0] == 24
    assert result.threshold.codes[0] == 8
    assert (result.eye.low[0], result.eye.high[0]) == (0, 19)
    assert result.codes[0] == 9


# FLICKER
def test_flicker_at_the_threshold_edge_keeps_the_last_clear_count():
    row = steps([(0, 128), (15, 82), (16, 79), (17, 81), (18, 70), (40, 32), (50, 0)])
    result = trim.threshold_trim(np.array([row]))
    assert (result.low[0], result.high[0]) == (17, 40)
    assert result.codes[0] == 28


def test_one_failing_window_at_an_eye_edge_does_not_end_the_walk():
    passes = np.array([passing(22, 36, holes=[37], extra=[38, 20])])
    result = trim.eye_centre_trim(passes, [29])
    assert (result.low[0], result.high[0]) == (20, 38)
    assert result.codes[0] == 29


def test_two_failing_windows_end_the_walk():
    passes = np.array([passing(22, 40, holes=[33, 34])])
    result = trim.eye_centre_trim(passes, [29])
    assert (result.low[0], result.high[0]) == (22, 32)
    assert result.codes[0] == 27


def test_narrow_passing_range_is_flagged():
    result = trim.eye_centre_trim(np.array([passing(27, 32)]), [29])
    assert result.narrow == [True]
    wide = trim.eye_centre_trim(np.array([passing(26, 33)]), [29])
    assert wide.narrow == [False]


def test_nothing_passing_is_untrimmable():
    result = trim.eye_centre_trim(np.zeros((1, CODES), dtype=bool), [29])
    assert result.untrimmable == [True]


# GARBLED INPUT
@pytest.mark.parametrize("ones", [
    np.full((1, 63), 64),
    np.full((5, CODES), 64),
    np.full((1, CODES), 64.0),
    np.full((1, CODES), 129),
    np.full((1, CODES), -1),
    np.full(CODES, 64),
])
def test_garbled_ones_count_fails(ones):
    with pytest.raises(TrimError):
        trim.threshold_trim(ones)


def test_garbled_passes_fail():
    with pytest.raises(TrimError):
        trim.eye_centre_trim(np.ones((1, CODES)), [29])
    with pytest.raises(TrimError):
        trim.eye_centre_trim(np.ones((1, CODES), dtype=bool), [64])
    with pytest.raises(TrimError):
        trim.eye_centre_trim(np.ones((2, CODES), dtype=bool), [29])
    ones = np.array([steps([(0, 128), (10, 96), (20, 64), (40, 32), (50, 0)])])
    with pytest.raises(TrimError):
        trim.train(ones, np.ones((2, CODES), dtype=bool))
