import re

import numpy as np
import pytest

from caylo import lane, spice
from caylo import word_window as ww
from caylo.prbs import WORD_BITS

UI = lane.UI
VDD = 0.7


def legs_carrying(bits, shift, t, late=None):
    """Four legs that hold sent bit m from the opening of UI m + shift for four UI, the next bit
    on the same leg following at once; late maps a bit to a delay of its arrival."""
    legs = [np.zeros_like(t) for _ in range(4)]
    for m, bit in enumerate(bits):
        index = m + shift
        start = lane.FIRST_EDGE + index * UI - 2 * UI + (late or {}).get(m, 0.0)
        span = (t >= start) & (t < start + 4 * UI)
        legs[index % 4][span] = VDD * bit
    return legs


# STIMULUS
def test_word_sources_change_each_word_at_its_delay():
    words = np.zeros((3, WORD_BITS), dtype=np.uint8)
    words[1, 0] = 1
    delays = [50e-12, 300e-12, -20e-12]
    lines = ww.word_sources("late", words, delays, VDD)
    source = next(line for line in lines if line.startswith("vlated0 "))
    times = [float(value) for value in re.findall(r"([-\d.e]+) [\d.]+", source.split("pwl(")[1])]
    # d0 rises with word 1 and falls with word 2, each centred on its own delay after its clk1g edge
    centres = [(times[1] + times[2]) / 2, (times[3] + times[4]) / 2]
    assert centres == pytest.approx([lane.FIRST_EDGE + lane.WORD + 300e-12, lane.FIRST_EDGE + 2 * lane.WORD - 20e-12])
    assert "rlated0 lated0s lated0 50" in lines


def test_word_delays_lead_with_the_lanes_delay_and_hold_the_last_step():
    delays = ww.word_delays([100e-12, 125e-12])
    assert delays[:ww.LEADING_WORDS] == pytest.approx([lane.LOGIC_DELAY] * ww.LEADING_WORDS)
    assert delays[ww.LEADING_WORDS:] == pytest.approx([100e-12, 125e-12] + [125e-12] * ww.TRAILING_WORDS)


# MEASUREMENT
def test_bits_inside_their_windows():
    t = np.arange(0, 4e-9, 1e-12)
    bits = lane.sequence(7, 32)
    legs = legs_carrying(bits, 8, t)
    assert np.all(ww.bits_inside(t, legs, VDD, bits, 8, 32))


def test_a_bit_late_into_its_window_is_outside():
    t = np.arange(0, 4e-9, 1e-12)
    bits = np.array([0, 1] * 16, dtype=np.uint8)
    # 150 ps late, bit 5 reaches its leg 65 ps after its window opened
    late = ww.bits_inside(t, legs_carrying(bits, 8, t, {5: 150e-12}), VDD, bits, 8, 32)
    assert not late[5] and np.sum(~late) == 1
    # 80 ps late it still arrives 5 ps before its window
    assert np.all(ww.bits_inside(t, legs_carrying(bits, 8, t, {5: 80e-12}), VDD, bits, 8, 32))


def test_bits_on_the_wrong_shift_or_inverted_are_outside():
    t = np.arange(0, 4e-9, 1e-12)
    bits = lane.sequence(7, 32)
    legs = legs_carrying(bits, 8, t)
    assert np.sum(~ww.bits_inside(t, legs, VDD, bits, 9, 30)) > 5
    inverted = [VDD - leg for leg in legs]
    assert not np.any(ww.bits_inside(t, inverted, VDD, bits, 8, 32))


def test_a_window_beyond_the_run_fails():
    t = np.arange(0, 2e-9, 1e-12)
    bits = lane.sequence(7, 32)
    with pytest.raises(ww.WindowError, match="outside the run"):
        ww.bits_inside(t, legs_carrying(bits, 8, t), VDD, bits, 8, 32)


def test_leg_latency_from_the_leading_words():
    t = np.arange(0, 6e-9, 1e-12)
    _, sent = lane.sent_stream(6e-9)
    legs = legs_carrying(sent[:120], 8, t)
    assert ww.leg_latency(t, legs, VDD, sent, ww.LEADING_WORDS) == 8
    legs = legs_carrying(sent[:120], 12, t)
    assert ww.leg_latency(t, legs, VDD, sent, ww.LEADING_WORDS) == 12


def test_leg_latency_of_legs_without_the_stream_fails():
    t = np.arange(0, 6e-9, 1e-12)
    _, sent = lane.sent_stream(6e-9)
    with pytest.raises(ww.WindowError):
        ww.leg_latency(t, [np.zeros_like(t)] * 4, VDD, sent, ww.LEADING_WORDS)
    with pytest.raises(ww.WindowError, match="fewer than two"):
        ww.leg_latency(t, legs_carrying(sent[:120], 8, t), VDD, sent, 2)


# SWEEPS
def word_marks(outside_words, words):
    """Inside flags of every bit, with one bit outside in each listed word."""
    inside = np.ones(words * WORD_BITS, dtype=bool)
    for word in outside_words:
        inside[word * WORD_BITS + 3] = False
    return inside


def test_a_late_word_ends_the_late_sweep_at_the_step_before():
    steps = 100e-12 + 25e-12 * np.arange(6)
    # the word of step 3 (word LEADING + 3) is out
    judged = ww.judge(word_marks([ww.LEADING_WORDS + 3], ww.LEADING_WORDS + 6), steps)
    assert list(judged.passed) == [True, True, True, False, False, True]
    assert judged.edge == pytest.approx(150e-12)


def test_an_early_change_ends_the_early_sweep_before_the_word_it_spoils():
    steps = 50e-12 - 10e-12 * np.arange(6)
    # the change of step 4 spoils the word before it, which step 3 judges as well
    judged = ww.judge(word_marks([ww.LEADING_WORDS + 3], ww.LEADING_WORDS + 6), steps)
    assert judged.edge == pytest.approx(30e-12)


def test_the_edge_is_the_first_failure_whatever_passes_after_it():
    steps = np.arange(6) * 1e-12
    for outside in ([ww.LEADING_WORDS + 1, ww.LEADING_WORDS + 4], [ww.LEADING_WORDS + 4, ww.LEADING_WORDS + 1]):
        judged = ww.judge(word_marks(outside, ww.LEADING_WORDS + 6), steps)
        assert judged.edge == pytest.approx(0.0)


def test_a_sweep_that_never_fails_or_fails_at_once_has_no_edge():
    steps = 100e-12 + 25e-12 * np.arange(4)
    with pytest.raises(ww.WindowError, match="beyond the sweep"):
        _ = ww.judge(word_marks([], ww.LEADING_WORDS + 4), steps).edge
    with pytest.raises(ww.WindowError, match="already fails"):
        _ = ww.judge(word_marks([ww.LEADING_WORDS], ww.LEADING_WORDS + 4), steps).edge
    with pytest.raises(ww.WindowError, match="ends before"):
        ww.judge(word_marks([], ww.LEADING_WORDS + 3), steps)


# DECK
def setting(tmp_path, cells=".subckt tx_serializer a\n.ends tx_serializer\n"):
    (tmp_path / "header.spice").write_text(".param vdd=0.7\n")
    (tmp_path / "cells.spice").write_text(cells)
    return spice.Setting(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, "tt", VDD, {"vdd": VDD})


def test_deck_gives_each_sweep_its_own_serializer_and_clocks(tmp_path):
    stop = 10e-9
    words, _ = lane.sent_stream(stop)
    text = ww.deck(setting(tmp_path), tmp_path / "cells.spice", words, {"late": [100e-12], "early": [0.0]}, stop)
    assert len(re.findall(r"^x(late|early) .* tx_serializer$", text, re.MULTILINE)) == 2
    for name in ("late", "early"):
        assert re.search(rf"^v{name}clk1g {name}clk1gs 0 pulse", text, re.MULTILINE)
        assert len(re.findall(rf"^v{name}d\d+ ", text, re.MULTILINE)) == WORD_BITS
    assert re.search(r"^\.tran 1p 1\.0000e-08 0 2p uic$", text, re.MULTILINE)


def test_a_netlist_without_the_serializer_fails(tmp_path):
    with pytest.raises(ww.WindowError, match="no netlist of tx_serializer"):
        ww.run(setting(tmp_path, ".subckt rx_dac a\n.ends rx_dac\n"))
