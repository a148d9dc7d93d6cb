import numpy as np
import pytest

from caylo import lane


def test_pwl_edges_sit_on_the_bit_boundaries():
    points = lane.pwl([0, 1, 1, 0], 1e-9, 2e-9, 0.7, edge=10e-12).split()
    times = [float(x) for x in points[0::2]]
    values = [float(x) for x in points[1::2]]
    assert times == pytest.approx([0, 3e-9 - 5e-12, 3e-9 + 5e-12, 7e-9 - 5e-12, 7e-9 + 5e-12])
    assert values == pytest.approx([0, 0, 0.7, 0.7, 0])


def test_subcircuits_restore_xschem_comment_lines():
    cells = lane.subcircuits("**.subckt a x y\nR1 x y 1\n**.ends\n.subckt b p\n.ends b\n")
    assert list(cells) == ["a", "b"]
    assert cells["a"][0].startswith(".subckt a")
    assert cells["a"][-1] == ".ends"


def test_reference_code_is_the_midpoint_of_the_plateau():
    values = np.concatenate([np.full(32, 0.02), np.full(32, 0.15)])
    thresholds = np.arange(64) * 0.003
    code, share = lane.reference_code(values, thresholds)
    # ones leave 50 % below 0.02 V (code 6) and above 0.15 V (code 50)
    assert code == 28
    assert share[0] == 1.0 and share[63] == 0.0


def test_reference_code_flags_an_unbracketed_offset():
    values = np.concatenate([np.full(32, 0.30), np.full(32, 0.45)])
    with pytest.raises(lane.LaneError):
        lane.reference_code(values, np.arange(64) * 0.003)


def test_wrap_into_one_ui():
    assert lane.wrap(lane.UI * 0.75) == pytest.approx(-lane.UI * 0.25)
    assert lane.wrap(-lane.UI * 0.25) == pytest.approx(-lane.UI * 0.25)


def test_unwrap_delays_past_one_period():
    period = 250e-12
    true = np.linspace(200e-12, 400e-12, 64)
    folded = true % period
    assert np.allclose(lane.unwrap_delays(folded, period), true)
    assert np.allclose(lane.unwrap_delays(true, period), true)
