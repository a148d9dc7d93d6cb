from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest
from scipy.special import ndtr, ndtri
from scipy.stats import binom

from caylo import channel, lane, measure
from caylo.bathtub import BathtubError, bathtub, timing_masses
from caylo.figures import BlockFigures, FiguresError, load
from caylo.model import (FIRST_EDGE, STEP, STORE_COLUMNS, UI, VOH_SHARE, Link, LinkEye,
                         ModelError, Sequence, main)
from caylo.prbs import POLYNOMIALS, prbs, words_from_bits

SWING = 0.17
DELAY = 100e-12
SETTLE_WORDS = 20              # words read before the first bit sent arrives
CASES = Path(__file__).resolve().parent / "cases"


# SYNTHETIC FIGURES
def edge(t, centre, width, start, end):
    """A Gaussian edge whose 10 % to 90 % time is width."""
    return start + (end - start) * ndtr((t - centre) / (width / 2.563))


def sampling_table(first=0.5 * UI, step=2.5e-12):
    """Slicer s samples (s + 0.5) UI after the crossing at code 0, each code 2.5 ps later."""
    codes = np.arange(64)
    return np.array([np.mod(first + s * UI + step * codes, 4 * UI) for s in range(4)])


def figures(**changes):
    t = np.arange(0, 300e-12, 0.25e-12)
    delay = 100e-12 + 2.5e-12 * np.arange(64)
    values = dict(corner="tt", vdd=0.7, temp=25.0, rscale=1.0, cscale=1.0, tx_time=t,
                  tx_rise=edge(t, 20e-12, 10e-12, 0.0, SWING),
                  tx_fall=edge(t, 20e-12, 10e-12, SWING, 0.0),
                  tx_load_ohms=50.0, tx_ohms=48.0, dac=3e-3 * np.arange(64), slicer_offset=-5e-3,
                  slicer_sigma=15e-3, slicer_noise=1e-3, slicer_aperture=5e-12,
                  slicer_input_farads=1.8e-15, delay=delay, clock_slope=1.3e10,
                  sampling=np.array([np.mod(40e-12 + s * UI + delay, 4 * UI) for s in range(4)]),
                  sources={"slicer_noise": "assumed for the test"})
    values.update(changes)
    return BlockFigures(**values)


def matched(**changes):
    """Figures whose driver and loads match 50 ohm, so an ideal channel hands the edge on."""
    return figures(tx_ohms=50.0, slicer_input_farads=1e-21, **changes)


def through(delay=DELAY, coupling=0.0, band=50e9):
    """Ideal lossless traces of one delay, with far-end coupling from trace 0 into the victim.

    The transfer tapers off over band below the model's top frequency, so that the cut does
    not ring.
    """
    def network(f, cscale):
        s = np.zeros((f.size, 6, 6), dtype=complex)
        taper = np.clip((channel.TOP_FREQUENCY - f) / band, 0, 1)
        turn = np.exp(-2j * np.pi * f * delay) * (0.5 - 0.5 * np.cos(np.pi * taper))
        for trace in range(3):
            s[:, 3 + trace, trace] = s[:, trace, 3 + trace] = turn
        s[:, 4, 0] = coupling * turn
        return s
    return network


def link(given=None, network=None, **options):
    """A link of one lane with no skew and no offset unless told."""
    options.setdefault("lanes", 1)
    options.setdefault("skews", np.zeros(options["lanes"]))
    options.setdefault("offsets", np.zeros((options["lanes"], 4)))
    return Link(given or figures(), network=network, **options)


def word_bits(value):
    return [(value >> bit) & 1 for bit in range(16)]


def run(model, bits, references=(28, 28, 28, 28), delay_i=0, delay_q=0):
    """Send the bits word by word on lane 0 and read a word back after each."""
    values = words_from_bits(bits) @ (1 << np.arange(16))
    received = []
    for value in values:
        model.send(0, int(value))
        received.append(word_bits(model.receive(0, list(references), delay_i, delay_q)))
    return np.array(received)


# PRBS STREAMS
@pytest.mark.parametrize("order", sorted(POLYNOMIALS))
def test_sequence_matches_the_reference_generator(order):
    seed = 0x5A5A5A5 & ((1 << POLYNOMIALS[order][0]) - 1) or 1
    sequence = Sequence(order, seed)
    parts = np.concatenate([sequence.next(5), sequence.next(3000), sequence.next(1)])
    assert np.array_equal(parts, prbs(order, 3006, seed))


def test_sequence_refuses_a_zero_seed_and_an_unknown_order():
    with pytest.raises(ModelError):
        Sequence(7, 0)
    with pytest.raises(ModelError):
        Sequence(8, 1)


# CHANNEL AND TERMINATIONS
def test_matched_ideal_channel_gives_back_the_edge():
    model = link(matched(), through())
    t = np.arange(model.pad.rise.size) * STEP
    shape = figures()
    expected_rise = np.interp(t - DELAY, shape.tx_time, shape.tx_rise, left=0, right=SWING)
    expected_fall = np.interp(t - DELAY, shape.tx_time, shape.tx_fall, left=SWING, right=0)
    assert np.max(np.abs(model.pad.low + model.pad.rise - expected_rise)) < 0.2e-3
    assert np.max(np.abs(model.pad.high + model.pad.fall - expected_fall)) < 0.2e-3
    assert model.pad.crossing == pytest.approx(DELAY + 20e-12, abs=0.1e-12)


def test_receive_termination_and_driver_impedance_set_the_level():
    # rscale 1.2 puts 60 ohm at the far end; the driver is 48 ohm behind a 0.17 V load level
    model = link(figures(rscale=1.2, slicer_input_farads=1e-21), through())
    source = SWING * (50 + 48) / 50
    assert model.pad.high - model.pad.low == pytest.approx(source * 60 / (48 + 60), abs=0.1e-3)


def test_model_transfer_is_the_channel_s21_into_matched_ports():
    model = link(matched())
    f = np.fft.rfftfreq(16000, STEP)[[0, 8, 32, 64]]
    expected = channel.transfer(f, "a1", "b1") / 2
    assert np.allclose(model.pad.transfer[[0, 8, 32, 64], 4, 1], expected, rtol=1e-6, atol=1e-9)


def test_real_channel_settles_at_the_dc_divider():
    model = link()
    series = channel.R_DC * channel.LENGTH
    source = SWING * (50 + 48) / 50
    assert model.pad.high - model.pad.low == pytest.approx(source * 50 / (48 + series + 50), abs=0.2e-3)
    assert 60e-12 < model.pad.crossing < 150e-12


def test_asymmetric_edges_are_kept():
    shape = matched(tx_fall=edge(np.arange(0, 300e-12, 0.25e-12), 30e-12, 20e-12, SWING, 0.0))
    model = link(shape, through(), crosstalk=False)
    bits = np.array([0, 0, 1, 1, 1, 0, 0, 0])
    t = np.arange(0, 8 * UI + DELAY, 0.5e-12)
    wave = model.pad_waveform(bits, t, 0.0)
    rise = np.interp(t - DELAY - 2 * UI, shape.tx_time, shape.tx_rise, left=0, right=SWING)
    fall = np.interp(t - DELAY - 5 * UI, shape.tx_time, shape.tx_fall, left=SWING, right=0)
    assert np.max(np.abs(wave - (rise + fall - SWING))) < 0.5e-3


def test_neighbour_couples_with_its_swing_and_the_deck_timing():
    model = link(matched(), through(coupling=0.1))
    bits = np.zeros(64, dtype=int)
    steady = np.ones(64, dtype=int)
    steady[:3] = 0
    t = np.arange(0, 2e-9, 0.5e-12)
    wave = model.pad_waveform(bits, t, 0.0, {"na0": steady, "na2": bits})
    centre = FIRST_EDGE + 20e-12 + 3 * UI + DELAY
    level = 0.1 * 2 * VOH_SHARE * 0.7 / 2
    assert np.interp(centre + 20e-12, t, wave) == pytest.approx(level, abs=0.1e-3)
    assert np.interp(centre, t, wave) == pytest.approx(level / 2, abs=0.3e-3)
    assert np.interp(centre - 20e-12, t, wave) == pytest.approx(0.0, abs=0.1e-3)


def test_neighbours_switch_as_in_the_lane_deck():
    # full coupling of an ideal line: the pad shows half of na0's source voltage, delayed, read on the
    # flat parts and at the middle of each edge, which the line's band leaves in place
    setting = SimpleNamespace(vdd=0.7, corner="tt", header="header.sp")
    deck = lane.lane_deck(setting, "cells.sp", [], lane.Codes([28] * 4, 32, 32), 3e-9,
                          "lane.raw", 1e-15)
    line = next(text for text in deck.splitlines() if text.startswith("vna0 "))
    points = np.array(line[line.index("pwl(") + 4:-1].split(), dtype=float).reshape(-1, 2)
    model = link(matched(), through(coupling=1.0, band=150e9))
    t = np.arange(0, 3e-9, 0.5e-12)
    wave = model.pad_waveform(np.zeros(8, dtype=int), t, 0.0)
    expected = np.interp(t - DELAY, points[:, 0], points[:, 1]) / 2
    centres = DELAY + (points[1::2, 0] + points[2::2, 0]) / 2
    flat = np.min(np.abs(t[:, None] - centres[None, :]), axis=1) > 12e-12
    centres = centres[centres < t[-1] - UI]
    assert np.max(np.abs(wave - expected)[flat]) < 1e-3
    assert np.allclose(np.interp(centres, t, wave), np.interp(centres, t, expected), atol=1e-3)
    assert expected.max() > 0.15 and centres.size > 10


def test_launch_comes_back_from_the_eye_centre():
    model = link()
    bits = prbs(7, 400)
    launch = FIRST_EDGE + 37 * UI
    t = np.arange(0, launch + 420 * UI, 1e-12)
    wave = model.pad_waveform(bits, t, launch)
    eye = measure.eye(t, wave, bits, UI, launch + np.arange(0, 4 * UI, 1e-12), launch + 40 * UI,
                      t[-1] - 20 * UI)
    assert model.launch_from_centre(eye.centre) == pytest.approx(launch, abs=1e-15)
    assert model.launch_from_centre(eye.centre + UI) == pytest.approx(launch + UI, abs=1e-15)


# RECEIVE CLOCK PATH AND DESERIALIZER
@pytest.mark.parametrize("divider", [0, 3])
def test_word_order_follows_the_divider_state(divider):
    model = link(matched(sampling=sampling_table()), through(), noise=False)
    model.dividers[0] = divider
    sent = prbs(7, 16 * 48)
    received = run(model, sent)
    for word in range(20, 44):
        first = 16 * (word - model.latency_words) + 4 * divider
        assert list(received[word]) == list(sent[first:first + 16])


def test_later_delay_code_samples_a_later_bit():
    model = link(matched(sampling=sampling_table()), through(), noise=False)
    model.dividers[0] = 0
    sent = prbs(7, 16 * 48)
    received = run(model, sent, delay_i=25, delay_q=25)
    for word in range(20, 44):
        first = 16 * (word - model.latency_words) + 1
        assert list(received[word]) == list(sent[first:first + 16])


def test_q_two_ui_late_swaps_its_two_slots():
    model = link(matched(sampling=sampling_table()), through(), noise=False)
    model.dividers[0] = 0
    sent = prbs(7, 16 * 48)
    received = run(model, sent, delay_i=0, delay_q=50)
    for word in range(20, 44):
        first = 16 * (word - model.latency_words)
        expected = sent[first:first + 16].reshape(4, 4)[:, [0, 3, 2, 1]].reshape(-1)
        assert list(received[word]) == list(expected)


def test_receive_may_not_run_far_ahead_of_send():
    model = link()
    for word in range(model.latency_words - 2):
        model.receive(0, [28] * 4, 0, 0)
    with pytest.raises(ModelError, match="ahead of send"):
        for word in range(4):
            model.receive(0, [28] * 4, 0, 0)


def test_word_clock_moves_with_the_i_code_and_the_divider():
    model = link(matched(sampling=sampling_table()), through())
    model.dividers[0] = 0
    first = model.word_clock_phase(0, 10)
    assert model.word_clock_phase(0, 11) - first == pytest.approx(2.5e-12, abs=1e-15)
    model.dividers[0] = 1
    assert model.word_clock_phase(0, 10) - first == pytest.approx(4 * UI, abs=1e-15)
    assert 0 <= model.word_clock_phase(0, 63) < 1e-9


def test_sampling_times_and_distance_from_the_centre():
    model = link(matched(sampling=sampling_table()), through(), skews=[3e-12])
    times = model.sampling_times(0, 4, 8)
    assert np.allclose(times, [0.5 * UI + 13e-12, 1.5 * UI + 23e-12, 2.5 * UI + 13e-12,
                               3.5 * UI + 23e-12], atol=1e-15)
    assert np.allclose(model.sampling_from_centre(0, 4, 8, UI / 2), [13e-12, 23e-12, 13e-12, 23e-12])


# SLICERS
def test_reference_and_offset_set_the_threshold():
    model = link(matched(sampling=sampling_table()), through(), noise=False)
    ones = np.ones(16 * 20, dtype=int)
    model.offsets[0] = [0.030, -0.030, 0.0, 0.0]
    received = run(model, ones, references=(50, 50, 63, 55))[SETTLE_WORDS:]
    # the high level is 170 mV: 180, 120, 189 and 165 mV thresholds
    assert np.all(received[:, 0::4] == 0)
    assert np.all(received[:, 1::4] == 1)
    assert np.all(received[:, 2::4] == 0)
    assert np.all(received[:, 3::4] == 1)


def test_stuck_slicers_override_their_decisions():
    model = link(matched(sampling=sampling_table()), through(), noise=False)
    model.stuck[0][1] = 0
    model.stuck[0][2] = 1
    received = run(model, np.ones(16 * 20, dtype=int), references=(28, 28, 28, 28))[SETTLE_WORDS:]
    assert np.all(received[:, 1::4] == 0) and np.all(received[:, 2::4] == 1)
    assert np.all(received[:, 0::4] == 1) and np.all(received[:, 3::4] == 1)


def test_words_read_together_are_the_words_read_one_at_a_time():
    single, batched = link(lanes=2, seed=4), link(lanes=2, seed=4)
    for model in (single, batched):
        model.stuck[1][3] = 1
    values = [int(v) for v in words_from_bits(prbs(31, 16 * 200)) @ (1 << np.arange(16))]
    for start in range(0, 200, 4):
        for value in values[start:start + 4]:
            for lane in range(2):
                single.send(lane, value)
                batched.send(lane, value)
        for lane in range(2):
            codes = ([20 + lane, 28, 30, 26], start % 64, (start + 17) % 64)
            one = [single.receive(lane, *codes) for _ in range(4)]
            assert batched.receive_words(lane, *codes, 4) == one
    assert single.generator.random() == batched.generator.random()


@pytest.mark.parametrize("sigma", [3e-3, 6e-3])
def test_slicer_noise_has_its_rms(sigma):
    model = link(matched(sampling=sampling_table(), slicer_noise=sigma), through())
    code = 50
    model.offsets[0] = model.pad.high - 3e-3 - model.dac[code]
    received = run(model, np.ones(16 * 1500, dtype=int), references=(code,) * 4)[SETTLE_WORDS:]
    assert received.mean() == pytest.approx(ndtr(3e-3 / sigma), abs=0.012)


def test_jitter_has_its_rms_and_is_at_least_one_ps():
    # each slicer samples 1 ps before a crossing of 0101: the rising ones read 1 only when late
    table = sampling_table(first=-1e-12 + 4 * UI)
    model = link(matched(sampling=table), through(), noise=False)
    model.offsets[0] = model.pad.low + model.pad.swing / 2 - model.dac[28]
    alternating = np.tile([0, 1], 16 * 800)
    received = run(model, alternating)[SETTLE_WORDS:]
    late = ndtr(-1.0)
    assert received[:, 1::2].mean() == pytest.approx(late, abs=0.015)
    assert received[:, 0::2].mean() == pytest.approx(1 - late, abs=0.015)
    with pytest.raises(ModelError):
        link(jitter_rms=0.5e-12)


def test_clock_crosstalk_moves_rising_and_falling_clock_edges_apart():
    # every slicer samples a rising data crossing; a steady 0.3 coupling on I's neighbour
    # makes rising I edges early (reads 0) and falling ones late (reads 1)
    model = link(matched(sampling=sampling_table(first=4 * UI - 1e-15)), through(coupling=0.3),
                 noise=False)
    state = model.lanes[0]
    state.store[:, STORE_COLUMNS.index("na0")] = 0
    state.store[:, STORE_COLUMNS.index("ia0")] = 1
    received = run(model, np.tile([1, 0], 16 * 200))[SETTLE_WORDS:]
    assert received[:, 0::4].mean() < 0.02
    assert received[:, 2::4].mean() > 0.98

    state.store[:, STORE_COLUMNS.index("ia0")] = 0
    quiet = run(model, np.tile([1, 0], 16 * 200))[SETTLE_WORDS:]
    assert 0.3 < quiet[:, 0::4].mean() < 0.7


def test_seeds_make_lanes_and_links():
    first = Link(figures(), lanes=4, seed=5)
    again = Link(figures(), lanes=4, seed=5)
    other = Link(figures(), lanes=4, seed=6)
    assert len({tuple(seeds) for seeds in first.aggressor_seeds}) == 4
    assert np.array_equal(first.offsets, again.offsets) and not np.array_equal(first.offsets, other.offsets)
    assert np.all((first.skews >= 0) & (first.skews < UI))
    words = prbs(7, 16 * 40)
    runs = [run(model, words, delay_i=30, delay_q=30) for model in (first, again)]
    assert np.array_equal(runs[0], runs[1])


def test_trained_codes_receive_prbs_without_errors():
    model = link(figures(), noise=True)
    eye = model.eye(508)
    codes = [code for code in range(64) if abs(model.sampling_from_centre(0, code, code, eye.centres[0])[0]) < 2e-12]
    sent = prbs(7, 16 * 200)
    received = run(model, sent, delay_i=codes[0], delay_q=codes[0])[SETTLE_WORDS:]
    found = measure.align(sent, received, range(0, 160))
    assert found.errors == 0 and found.second_best_errors > 500


def test_receive_reads_the_pad_waveform_at_its_sampling_instants():
    # both paths carry the lane's own neighbours; samples that 6 ps of jitter could move
    # across the threshold are left out
    model = link(noise=False, seed=4)
    model.dividers[0] = 1
    sent = prbs(7, 16 * 70)
    received = run(model, sent, delay_i=20, delay_q=20)
    seeds = dict(zip(lane.AGGRESSORS, model.aggressor_seeds[0]))
    neighbours = {name: Sequence(lane.AGGRESSORS[name][0], seeds[name]).next(sent.size)
                  for name in ("na0", "na2")}
    words = np.arange(SETTLE_WORDS, 70)
    times = (FIRST_EDGE + UI * 16 * (words[:, None] - model.latency_words)
             + model._group_times(0, 20, 20)[None, :])
    at = times.reshape(-1)
    wave = model.pad_waveform(sent, at, FIRST_EDGE, neighbours).reshape(times.shape)
    slope = (model.pad_waveform(sent, at + 0.5e-12, FIRST_EDGE, neighbours)
             - model.pad_waveform(sent, at - 0.5e-12, FIRST_EDGE, neighbours)).reshape(times.shape) / 1e-12
    threshold = model.dac[28]
    clear = np.abs(wave - threshold) > 2e-3 + 6e-12 * np.abs(slope)
    assert np.count_nonzero(clear) > 0.5 * clear.size
    assert np.array_equal(received[words][clear], (wave > threshold)[clear])


# EYE
def test_eye_of_an_ideal_channel():
    model = link(matched(), through(), crosstalk=False)
    eye = model.eye(508)
    assert eye.height == pytest.approx(SWING, abs=1e-3)
    assert eye.width > 0.98
    assert eye.centres[0] == pytest.approx(UI / 2, abs=0.5e-12)


def test_eye_centre_follows_a_late_fall_and_crosstalk_lowers_the_eye():
    late = matched(tx_fall=edge(np.arange(0, 300e-12, 0.25e-12), 24e-12, 10e-12, SWING, 0.0))
    eye = link(late, through(), crosstalk=False).eye(508)
    assert eye.centres[0] == pytest.approx(UI / 2 + 2e-12, abs=0.5e-12)

    coupled = link(matched(), through(coupling=0.05)).eye(508)
    assert coupled.height == pytest.approx(SWING - 0.05 * 2 * VOH_SHARE * 0.7 / 2, abs=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_link_eye_reports_the_worst_lane_in_either_order(order):
    eyes = [measure.Eye(0.100, 0.80, 0.0, None, None), measure.Eye(0.090, 0.85, 0.0, None, None)][::order]
    worst = LinkEye(eyes, np.zeros(2))
    assert worst.height == 0.090 and worst.width == 0.80
    assert eyes[worst.lowest].height == 0.090 and eyes[worst.narrowest].width == 0.80


# BATHTUB
def step_tables(crossing_index=400, size=4000):
    """An edge that jumps at once, half a step after grid point crossing_index."""
    rise = np.where(np.arange(size) > crossing_index, SWING, 0.0)
    return rise, -rise, (crossing_index + 0.5) * STEP


@pytest.mark.parametrize("sigma", [1e-12, 2e-12])
def test_bathtub_of_gaussian_jitter_has_its_closed_form(sigma):
    rise, fall, crossing = step_tables()
    tub = bathtub(STEP, UI, crossing, rise, fall, 0.0, SWING, SWING / 2, noise_rms=1e-6,
                  jitter_rms=sigma)
    expected = 0.5 * (ndtr(-tub.phases / sigma) + ndtr(-(UI - tub.phases) / sigma))
    keep = expected > 1e-15
    assert np.allclose(tub.ber[keep], expected[keep], rtol=1e-6)
    assert tub.opening == pytest.approx((UI + 2 * sigma * ndtri(2e-12)) / UI, abs=0.002)
    assert tub.centre == pytest.approx(UI / 2, abs=0.1e-12)


def test_bathtub_of_slicer_noise_has_its_closed_form():
    rise, fall, crossing = step_tables()
    sigma = SWING / 2 / 4.753
    tub = bathtub(STEP, UI, crossing, rise, fall, 0.0, SWING, SWING / 2, noise_rms=sigma,
                  jitter_rms=1e-12)
    assert tub.ber[tub.phases.size // 2] == pytest.approx(ndtr(-4.753), rel=0.01)
    assert tub.opening == 0


def test_bathtub_clock_crosstalk_moves_half_the_edges_early():
    rise, fall, crossing = step_tables()
    shift = 5e-12
    slope = 1e10
    neighbour = np.where(np.arange(rise.size) * STEP >= crossing - UI / 2, shift * slope, 0.0)
    tub = bathtub(STEP, UI, crossing, rise, fall, 0.0, SWING, SWING / 2, [],
                  [neighbour], crossing, slope, 1e-6, 1e-12)
    phases = tub.phases
    before = 0.25 * (ndtr(-phases / 1e-12) + ndtr(-(phases - shift) / 1e-12))
    after = 0.25 * (ndtr(-(UI - phases) / 1e-12) + ndtr(-(UI - phases + shift) / 1e-12))
    keep = before + after > 1e-14
    assert np.allclose(tub.ber[keep], (before + after)[keep], rtol=1e-4)


def test_bathtub_lumps_small_neighbour_taps_close_to_their_binomial():
    # 40 neighbour bits of 4 mV each lift a zero over the 85 mV threshold when 22 or more are set
    rise, fall, crossing = step_tables(size=16000)
    t = np.arange(rise.size) * STEP
    neighbour = 4e-3 * np.clip(np.floor((t - crossing + 1.5 * UI) / UI) + 1, 0, 40)
    tub = bathtub(STEP, UI, crossing, rise, fall, 0.0, SWING, SWING / 2, [neighbour],
                  noise_rms=1e-6, jitter_rms=1e-12)
    exact = 0.5 * binom.sf(21, 40, 0.5)
    assert tub.ber[tub.phases.size // 2] == pytest.approx(exact, abs=0.04)


def test_bathtub_agrees_with_a_bit_by_bit_run_near_the_wall():
    model = link(figures(), crosstalk=False)
    tub = model.bathtub()
    index = int(np.argmin(np.abs(np.log10(tub.ber[: tub.ber.size // 2] + 1e-300) + 2)))
    phase = tub.phases[index]
    mid = model.pad.low + model.pad.swing / 2
    model = link(figures(sampling=sampling_table(first=phase + 4 * UI, step=0.0)), crosstalk=False)
    model.offsets[0] = mid - model.dac[28]
    sent = np.random.default_rng(2).integers(0, 2, 16 * 3000)
    received = run(model, sent)[SETTLE_WORDS:]
    found = measure.align(sent, received, range(0, 160))
    expected = tub.ber[index] * found.bits
    assert found.errors == pytest.approx(expected, rel=0.15)


def test_link_bathtub_states_its_noise_and_jitter():
    model = link()
    tub = model.bathtub()
    text = "\n".join(tub.lines())
    assert "estimate" in text and "1.00 ps rms" in text and "assumed for the test" in text
    assert 0.3 < tub.opening < 0.95
    assert np.all(np.diff(tub.phases) > 0) and tub.phases[0] > 0 and tub.phases[-1] < UI


def test_timing_masses_of_plain_jitter_sum_to_one_and_are_symmetric():
    masses = timing_masses(1e-12, [], 0.5e-12)
    assert masses.sum() == pytest.approx(1.0, abs=1e-12)
    assert np.allclose(masses, masses[::-1])
    assert masses[masses.size // 2] == pytest.approx(ndtr(0.25) - ndtr(-0.25), rel=1e-9)


# MISSING AND GARBLED INPUTS
def test_link_refuses_missing_and_garbled_figures():
    with pytest.raises(ModelError):
        Link(None)
    garbled = figures()
    garbled.tx_rise = garbled.tx_rise.copy()
    garbled.tx_rise[5] = np.nan
    with pytest.raises(FiguresError):
        Link(garbled)
    with pytest.raises(ModelError):
        Link(figures(tx_rise=np.zeros(1200), tx_fall=np.zeros(1200)))
    unsettled = edge(np.arange(0, 300e-12, 0.25e-12), 295e-12, 10e-12, 0.0, SWING)
    with pytest.raises(ModelError):
        Link(figures(tx_rise=unsettled))
    with pytest.raises(ModelError):
        Link(figures(), network=lambda f, cscale: np.full((f.size, 6, 6), np.nan))
    with pytest.raises(ModelError):
        Link(figures(), lanes=2, offsets=np.zeros((2, 3)))


def test_receive_and_send_refuse_bad_codes_and_words():
    model = link()
    for references, delay_i, delay_q in [([28] * 3, 0, 0), ([28, 28, 28, 64], 0, 0),
                                         ([28] * 4, -1, 0), ([28] * 4, 0, 28.0)]:
        with pytest.raises(ModelError):
            model.receive(0, references, delay_i, delay_q)
    for word in (1 << 16, -1, 3.0):
        with pytest.raises(ModelError):
            model.send(0, word)
    for lane_index in (1, -1):
        with pytest.raises(ModelError):
            model.send(lane_index, 0)
        with pytest.raises(ModelError):
            model.receive(lane_index, [28] * 4, 0, 0)


def test_waveform_and_bathtub_refuse_missing_inputs():
    model = link()
    with pytest.raises(ModelError):
        model.pad_waveform([0, 1, 2], np.arange(10) * 1e-12, 0.0)
    with pytest.raises(ModelError):
        model.pad_waveform([0, 1], np.arange(10) * 1e-12, 0.0, {"na0": [0, 1]})
    silent = link(figures(sources={}))
    with pytest.raises(ModelError):
        silent.bathtub()
    rise, fall, crossing = step_tables()
    with pytest.raises(BathtubError):
        bathtub(STEP, UI, crossing, rise, fall[:-1], 0.0, SWING, SWING / 2)
    with pytest.raises(BathtubError):
        bathtub(STEP, UI, crossing, rise, fall, 0.0, SWING, SWING / 2, target=0.0)


def test_command_fails_on_a_missing_or_garbled_file(tmp_path, capsys):
    assert main(["--figures", str(tmp_path / "none.json")]) == 1
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{\"corner\": \"tt\",")
    assert main(["--figures", str(garbled)]) == 1
    assert "model:" in capsys.readouterr().err


# RETEMPER
def cold(**changes):
    """The synthetic corner at -40 C: an earlier clock path, a faster driver, a smaller spread."""
    delay = 100e-12 + 2.2e-12 * np.arange(64)
    t = np.arange(0, 300e-12, 0.25e-12)
    values = dict(temp=-40.0, delay=delay, slicer_offset=2e-3, slicer_sigma=10e-3, slicer_noise=0.8e-3,
                  slicer_aperture=4e-12, tx_rise=edge(t, 18e-12, 8e-12, 0.0, SWING),
                  tx_fall=edge(t, 18e-12, 8e-12, SWING, 0.0),
                  sampling=np.array([np.mod(31e-12 + s * UI + delay, 4 * UI) for s in range(4)]))
    values.update(changes)
    return figures(**values)


def sent_and_received(model, words, count=4):
    """Send every word on each lane, reading count words back after every count sent."""
    received = []
    for start in range(0, len(words), count):
        for lane in range(model.lane_count):
            for word in words[start:start + count]:
                model.send(lane, int(word))
            received.append(model.receive_words(lane, [28, 30, 27, 29], 30, 33, count))
    return received


def test_retemper_onto_the_same_figures_changes_no_word():
    words = words_from_bits(prbs(7, 16 * 64)) @ (1 << np.arange(16))
    plain, moved = Link(figures(), lanes=2, seed=3), Link(figures(), lanes=2, seed=3)
    first = [sent_and_received(model, words[:32]) for model in (plain, moved)]
    moved.retemper(figures())
    second = [sent_and_received(model, words[32:]) for model in (plain, moved)]
    assert first[0] == first[1] and second[0] == second[1]
    assert np.array_equal(plain.offsets, moved.offsets)


def test_retemper_matches_a_link_built_at_the_new_temperature():
    words = words_from_bits(prbs(7, 16 * 24)) @ (1 << np.arange(16))
    moved = Link(figures(), lanes=3, seed=7)
    sent_and_received(moved, words)
    moved.retemper(cold())
    fresh = Link(cold(), lanes=3, seed=7)
    for lane in range(3):
        for delay_i, delay_q in ((0, 0), (30, 33), (63, 12)):
            assert np.array_equal(moved.sampling_times(lane, delay_i, delay_q),
                                  fresh.sampling_times(lane, delay_i, delay_q))
            assert moved.word_clock_phase(lane, delay_i) == fresh.word_clock_phase(lane, delay_i)
    assert moved.pad.crossing == fresh.pad.crossing and moved.noise_rms == fresh.noise_rms
    assert (moved.before, moved.after) == (fresh.before, fresh.after)
    assert moved.offsets == pytest.approx(fresh.offsets, abs=1e-15)
    assert len(sent_and_received(moved, words)) == 3 * len(words) // 4


def test_retemper_onto_committed_figures_of_the_other_end():
    own, other = load(CASES / "figures_tt.json"), load(CASES / "figures_tt_cold.json")
    moved = Link(own, lanes=2, seed=4).retemper(other)
    fresh = Link(other, lanes=2, seed=4)
    for lane in range(2):
        assert np.array_equal(moved.sampling_times(lane, 20, 24), fresh.sampling_times(lane, 20, 24))
        assert moved.word_clock_phase(lane, 20) == fresh.word_clock_phase(lane, 20)


def test_retemper_keeps_each_offset_in_sigmas():
    given = np.array([[-20e-3, -5e-3, 10e-3, 30e-3]])                   # -1, 0, 1 and 7/3 sigma
    model = link(offsets=given).retemper(cold())
    assert model.offsets[0] == pytest.approx([-8e-3, 2e-3, 12e-3, 2e-3 + 70e-3 / 3], abs=1e-12)


def test_retemper_refuses_other_figures_and_keeps_its_own():
    model = link()
    bad = [cold(corner="ss"), cold(vdd=0.75), cold(cscale=1.1), cold(sampling=np.zeros((4, 63))),
           cold(slicer_sigma=0.0), "figures_tt_cold.json"]
    for given in bad:
        with pytest.raises(ModelError):
            model.retemper(given)
    assert model.figures.temp == 25.0 and model.offsets[0].tolist() == [0.0] * 4


def test_retemper_refuses_a_span_that_reaches_behind_the_kept_bits():
    # trim the store to the bits the present span reads, then lengthen the span with a slow tail
    t = np.arange(0, 300e-12, 0.25e-12)
    rise = 0.95 * edge(t, 18e-12, 8e-12, 0.0, SWING) + 0.05 * edge(t, 150e-12, 100e-12, 0.0, SWING)
    slow = cold(tx_rise=rise, tx_fall=SWING - rise)
    model = link(network=through())
    words = words_from_bits(prbs(7, 16 * 40)) @ (1 << np.arange(16))
    sent_and_received(model, words)
    state = model.lanes[0]
    assert Link(slow, lanes=1, network=through()).after > model.after
    earliest = np.min(model.sampling[0]) + 4 * UI * model.dividers[0]
    state.first = int(16 * (state.received - model.latency_words) + np.floor(earliest / UI) - model.after)
    with pytest.raises(ModelError, match="kept bits"):
        model.retemper(slow)
    assert model.figures.temp == 25.0
    model.retemper(cold())


def test_bathtub_threshold_offset_narrows_the_opening():
    model = link(figures())
    plain = model.bathtub()
    assert model.bathtub(offset=0.0).opening == plain.opening
    for offset in (-0.03, 0.03):
        assert model.bathtub(offset=offset).opening < plain.opening - 0.02
