import numpy as np
import pytest

from caylo import lane
from caylo.prbs import prbs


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


def test_wrap_into_one_ui():
    assert lane.wrap(lane.UI * 0.75) == pytest.approx(-lane.UI * 0.25)
    assert lane.wrap(-lane.UI * 0.25) == pytest.approx(-lane.UI * 0.25)


def test_energy_counts_the_shared_clock_once_in_sixteen():
    t = np.linspace(0, lane.LANE_STOP, 2001)
    currents = {"vddtx": 1e-3, "vddrx": 0.0, "vddclk": 0.0, "vddsclk": 16e-3}
    waves = {"time": t, **{f"i(v{name})": np.full(t.size, -amps) for name, amps in currents.items()}}
    setting = type("Setting", (), {"vdd": 0.7})()
    parts = lane.energy(setting, waves)
    # 0.7 mW at 16 Gb/s is 43.75 fJ a bit, from each of the two supplies
    assert parts["energy_tx_fj_bit"] == pytest.approx(43.75)
    assert parts["energy_shared_clock_fj_bit"] == pytest.approx(43.75)
    assert parts["energy_pj_bit"] == pytest.approx(0.0875)


def test_energy_fails_on_a_missing_supply():
    t = np.linspace(0, lane.LANE_STOP, 11)
    setting = type("Setting", (), {"vdd": 0.7})()
    with pytest.raises(KeyError):
        lane.energy(setting, {"time": t, "i(vvddtx)": np.zeros(t.size)})


def test_streams_start_whole_words_into_their_sequences():
    stop = 10e-9
    plain = lane.sent_stream(stop, 0)[1]
    later = lane.sent_stream(stop, 1)[1]
    assert np.array_equal(later[:100], plain[16:116])
    assert not np.array_equal(later[:100], plain[:100])
    assert np.array_equal(lane.neighbour_bits("na2", 50, 2), prbs(11, 82, 0x5a5)[32:])


def test_deck_neighbours_carry_the_same_lead_as_the_words():
    setting = type("Setting", (), {"vdd": 0.7, "corner": "tt", "header": "header.sp"})()
    deck = lane.lane_deck(setting, "cells.sp", [], lane.Codes([28] * 4, 32, 32), 3e-9, "lane.raw", 1e-15)
    line = next(text for text in deck.splitlines() if text.startswith("vna0 "))
    expected = lane.pwl(lane.neighbour_bits("na0", int(np.ceil(3e-9 / lane.UI)) + 4),
                        lane.FIRST_EDGE + 20e-12, lane.UI, 2 * lane.VOH_SHARE * 0.7)
    assert line == f"vna0 na0s 0 pwl({expected})"
    assert lane.LEAD_WORDS > 0
