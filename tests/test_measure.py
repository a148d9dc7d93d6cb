import numpy as np
import pytest

from caylo import measure, raw
from caylo.prbs import bits_from_words, prbs, words_from_bits

UI = 62.5e-12


# ALIGNMENT
def stream(count=640):
    return prbs(7, count)


@pytest.mark.parametrize("state", [0, 1, 2, 3])
def test_align_each_divider_state(state):
    sent = stream()
    offset = 37 + 4 * state
    received = words_from_bits(sent[offset:offset + 160])
    found = measure.align(sent, received, range(0, 128))
    assert found.offset == offset
    assert found.errors == 0
    assert found.bits == 160
    assert found.word_slip == offset % 16
    assert found.second_best_errors > 50


def test_align_counts_planted_errors():
    sent = stream()
    received = sent[21:21 + 144].copy()
    for index in (3, 50, 51, 143):
        received[index] ^= 1
    found = measure.align(sent, words_from_bits(received), range(0, 127))
    assert found.offset == 21
    assert found.errors == 4


def test_align_best_whatever_the_order_of_candidates():
    sent = stream()
    received = words_from_bits(sent[10:10 + 128])
    forward = measure.align(sent, received, [10, 11, 12])
    backward = measure.align(sent, received, [12, 11, 10])
    assert forward.offset == backward.offset == 10


def test_align_without_words_fails():
    with pytest.raises(measure.MeasureError):
        measure.align(stream(), np.zeros((0, 16), dtype=np.uint8), range(10))


# WORDS
def test_sample_words_reads_at_the_falling_edge():
    t = np.linspace(0, 4e-9, 4001)
    clock = np.where((t % 1e-9) < 0.5e-9, 0.7, 0.0)
    words = [0xA5C3, 0x0F0F, 0x1234]
    bits = []
    for bit in range(16):
        level = np.zeros_like(t)
        for index, word in enumerate(words):
            # each word is valid for the whole clock period that holds its falling edge
            window = (t >= index * 1e-9 + 0.1e-9) & (t < (index + 1) * 1e-9 + 0.1e-9)
            level[window] = 0.7 * ((word >> bit) & 1)
        bits.append(level)
    edges, read = measure.sample_words(t, bits, clock, 0.7)
    assert np.allclose(edges[:3], [0.5e-9, 1.5e-9, 2.5e-9], atol=2e-12)
    values = [int(sum(int(b) << k for k, b in enumerate(word))) for word in read[:3]]
    assert values == words


# LAUNCH DELAYS
def launched(t, delays, period=1e-9, first=0.2e-9, vdd=0.7):
    """A clock rising at first + k * period, and one bit a delay that toggles after every edge."""
    clock = np.where(((t - first) % period < period / 2) & (t >= first), vdd, 0.0)
    bits = []
    for delay in delays:
        count = np.floor((t - first - delay) / period) + 1
        bits.append(np.where((count > 0) & (count % 2 == 1), vdd, 0.0))
    return clock, bits


def test_launch_delays_of_known_bits():
    t = np.arange(0, 6e-9, 0.5e-12)
    clock, bits = launched(t, [20e-12, 34e-12])
    delays = measure.launch_delays(t, bits, clock, 0.7, 1e-9)
    # each bit changes after every edge from the start on, rising and falling alike
    assert delays.size == 2 * 5
    assert np.min(delays) == pytest.approx(20e-12, abs=1e-12)
    assert np.max(delays) == pytest.approx(34e-12, abs=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_launch_delays_earliest_and_latest_in_either_order(order):
    t = np.arange(0, 6e-9, 0.5e-12)
    clock, bits = launched(t, [15e-12, 60e-12][::order])
    delays = measure.launch_delays(t, bits, clock, 0.7, 1e-9)
    assert (np.min(delays), np.max(delays)) == pytest.approx((15e-12, 60e-12), abs=1e-12)


def test_launch_delays_count_from_the_rising_edge_only():
    t = np.arange(0, 6e-9, 0.5e-12)
    clock, bits = launched(t, [20e-12])
    # on the falling edge the same bits sit 480 ps late, beyond half the period, so they fail
    with pytest.raises(measure.MeasureError, match="beyond half its period"):
        measure.launch_delays(t, bits, 0.7 - clock, 0.7, 1e-9)


def test_launch_delays_of_a_slower_clock_scale():
    t = np.arange(0, 12e-9, 0.5e-12)
    clock, bits = launched(t, [40e-12], period=2e-9)
    delays = measure.launch_delays(t, bits, clock, 0.7, 1e-9)
    assert np.max(delays) == pytest.approx(40e-12, abs=1e-12)


def test_launch_delays_without_changes_or_clock_fail():
    t = np.arange(0, 6e-9, 0.5e-12)
    clock, bits = launched(t, [20e-12])
    with pytest.raises(measure.MeasureError, match="no bit changes"):
        measure.launch_delays(t, [np.zeros_like(t)], clock, 0.7, 1e-9)
    with pytest.raises(measure.MeasureError, match="fewer than two"):
        measure.launch_delays(t, bits, np.zeros_like(t), 0.7, 1e-9)
    garbled = bits[0].copy()
    garbled[100] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.launch_delays(t, [garbled], clock, 0.7, 1e-9)


def test_sample_words_needs_sixteen_bits():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(measure.MeasureError):
        measure.sample_words(t, [t] * 15, t, 0.7)


# EYE
def nrz(bits, delay, amplitude, edge=10e-12, late=0.0, isi=0.0, step=0.25e-12):
    """Bits with linear edges; an edge after two equal bits comes `late` later, and a bit
    after a change loses `isi` of its level."""
    t = np.arange(0, delay + (len(bits) + 1) * UI, step)
    v = np.zeros_like(t)
    for m, bit in enumerate(bits):
        level = amplitude * bit
        if m and bits[m - 1] != bit:
            level += isi if bit == 0 else -isi
        start = delay + m * UI
        if m >= 2 and bits[m - 1] == bits[m - 2] and bits[m - 1] != bit:
            start += late
        previous = v[np.searchsorted(t, start) - 1] if m else level
        ramp = np.clip((t - start + edge / 2) / edge, 0, 1)
        mask = t >= start - edge / 2
        v[mask] = previous + (level - previous) * ramp[mask]
    return t, v


def test_eye_of_a_clean_waveform():
    bits = prbs(7, 200)
    t, v = nrz(bits, 300e-12, 0.17)
    found = measure.eye(t, v, bits, UI, np.arange(0, 1e-9, 1e-12), 1e-9, t[-1] - UI)
    assert found.height == pytest.approx(0.17, abs=1e-3)
    assert found.width == pytest.approx(1.0, abs=0.02)
    assert found.centre % UI == pytest.approx((300e-12 + UI / 2) % UI, abs=1.5e-12)


def test_eye_height_with_isi_and_width_with_late_edges():
    bits = prbs(7, 200)
    t, v = nrz(bits, 300e-12, 0.17, isi=0.02, late=15e-12)
    found = measure.eye(t, v, bits, UI, np.arange(0, 1e-9, 1e-12), 1e-9, t[-1] - UI)
    assert found.height == pytest.approx(0.13, abs=2e-3)
    assert found.width == pytest.approx((UI - 15e-12) / UI, abs=0.03)


def test_eye_of_an_inverted_waveform_is_closed():
    bits = prbs(7, 200)
    t, v = nrz(bits, 300e-12, 0.17)
    found = measure.eye(t, 0.17 - v, bits, UI, np.arange(0, 1e-9, 1e-12), 1e-9, t[-1] - UI)
    assert found.height < 0
    assert found.width == 0


def test_eye_takes_the_lowest_one_wherever_it_stands():
    bits = prbs(7, 200)
    t, v = nrz(bits, 300e-12, 0.17)
    ones = [m for m, b in enumerate(bits) if b == 1]
    for victim in (ones[8], ones[-8]):
        dented = v.copy()
        centre = 300e-12 + victim * UI + UI / 2
        dented[np.abs(t - centre) < UI / 2] -= 0.05
        found = measure.eye(t, dented, bits, UI, np.arange(0, 1e-9, 1e-12), 1e-9, t[-1] - UI)
        assert found.height == pytest.approx(0.12, abs=2e-3)


def test_eye_rejects_garbled_waveforms():
    t = np.linspace(0, 1e-9, 100)
    v = np.zeros(100)
    v[5] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.eye(t, v, prbs(7, 20), UI, [0.0], 0, 1e-9)
    with pytest.raises(measure.MeasureError):
        measure.eye(t, np.zeros(99), prbs(7, 20), UI, [0.0], 0, 1e-9)


# ENERGY
def test_energy_of_a_known_current():
    t = np.linspace(0, 10e-9, 1001)
    current = np.full_like(t, -1e-3)
    energy = measure.energy_per_bit(t, current, 0.7, 1e-9, 9e-9, 16e9)
    assert energy == pytest.approx(0.7e-3 / 16e9, rel=1e-6)


def test_energy_sign_follows_the_source_current():
    t = np.linspace(0, 10e-9, 1001)
    assert measure.energy_per_bit(t, np.full_like(t, 1e-3), 0.7, 1e-9, 9e-9, 16e9) < 0


def test_energy_window_must_lie_inside_the_run():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(measure.MeasureError):
        measure.energy_per_bit(t, np.zeros_like(t), 0.7, 5e-9, 12e-9, 16e9)


# CROSSINGS
def test_crossings_by_direction():
    t = np.array([0, 1, 2, 3, 4.0])
    v = np.array([0, 1, 0, 1, 0.0])
    assert np.allclose(measure.crossings(t, v, 0.5, rising=True), [0.5, 2.5])
    assert np.allclose(measure.crossings(t, v, 0.5, rising=False), [1.5, 3.5])


# RAW FILES
def test_raw_reader_rejects_missing_and_garbled_files(tmp_path):
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "none.raw")
    bad = tmp_path / "bad.raw"
    bad.write_bytes(b"Title: x\nNo. Variables: 2\nNo. Points: 3\nVariables:\n\t0\ttime\ttime\n"
                    b"\t1\tv(a)\tvoltage\nBinary:\n" + np.zeros(4).tobytes())
    with pytest.raises(raw.RawError):
        raw.read(bad)


def test_raw_reader_reads_a_written_file(tmp_path):
    good = tmp_path / "good.raw"
    table = np.array([[0.0, 1.0], [1e-12, 2.0], [2e-12, 3.0]])
    good.write_bytes(b"Title: x\nFlags: real\nNo. Variables: 2\nNo. Points: 3\nVariables:\n"
                     b"\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nBinary:\n" + table.astype("<f8").tobytes())
    waves = raw.read(good)
    assert np.allclose(waves["v(a)"], [1, 2, 3])
    assert np.allclose(waves["time"], [0, 1e-12, 2e-12])


def test_bits_and_words_round_trip():
    bits = prbs(7, 64)
    assert np.array_equal(bits_from_words(words_from_bits(bits)), bits)
    assert words_from_bits(bits)[0][0] == bits[0]
