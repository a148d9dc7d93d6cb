import re
from pathlib import Path

import numpy as np
import pytest

from caylo import eye, lane, raw, spice
from caylo.prbs import prbs

UI = lane.UI


def setting_in(folder):
    return spice.Setting(header=folder / "header.spice", netlist=folder / "cells.spice", folder=folder,
                         corner="tt", vdd=0.7, params={"vdd": 0.7, "rscale": 1.0, "cwire": 1.5e-16})


def pwl_points(deck, name):
    line = next(l for l in deck.splitlines() if l.startswith(f"{name} "))
    values = [float(x) for x in re.search(r"pwl\((.*)\)", line).group(1).split()]
    return np.array(values[0::2]), np.array(values[1::2])


def edges(times, values):
    changes = np.nonzero(np.diff(values))[0]
    return (times[changes] + times[changes + 1]) / 2


# DECK
def test_neighbours_switch_in_the_first_window_and_hold_low_in_the_second(tmp_path):
    spans = eye.windows()
    deck = eye.eye_deck(setting_in(tmp_path), tmp_path / "cells.spice", spans, "eye.raw", [1e-16] * 4, [])
    for name in ("vna0", "vna2"):
        times, values = pwl_points(deck, name)
        moves = edges(times, values)
        inside = moves[(moves >= spans.switching[0]) & (moves <= spans.switching[1])]
        assert inside.size > 40
        assert np.all(moves < spans.aggressor_stop + UI)
        assert values[-1] == 0
        assert values.max() == pytest.approx(2 * lane.VOH_SHARE * 0.7, rel=1e-3)

    # the victim keeps sending through the quiet window
    moves = np.concatenate([edges(*pwl_points(deck, f"vd{bit}")) for bit in range(16)])
    assert np.count_nonzero(moves > spans.quiet[0]) > 40


def test_slicer_clocks_one_ui_apart(tmp_path):
    deck = eye.eye_deck(setting_in(tmp_path), tmp_path / "cells.spice", eye.windows(), "eye.raw", [1e-16] * 4, [])
    delays = []
    for clock in lane.SLICER_CLOCKS:
        line = next(l for l in deck.splitlines() if l.startswith(f"v{clock} "))
        delays.append(float(re.search(r"pulse\(\S+ \S+ (\S+)", line).group(1)))
    assert np.diff(delays) == pytest.approx([UI] * 3)


def test_windows_hold_a_prbs7_period_each_with_a_guard_between():
    spans = eye.windows()
    assert spans.switching[0] == pytest.approx(eye.SETTLE)
    for start, stop in (spans.switching, spans.quiet):
        assert (stop - start) / UI >= 127
    assert spans.quiet[0] - spans.switching[1] == pytest.approx(eye.GUARD_BITS * UI)
    assert spans.stop > spans.quiet[1]
    assert spans.repeat % 16 == 0


def window_indices(spans, centre):
    first = int(np.ceil((spans.switching[0] - centre) / UI))
    last = int(np.floor((spans.switching[1] - centre) / UI))
    return first, last + 1


def test_quiet_window_repeats_the_switching_window_bits_on_the_same_legs():
    spans = eye.windows()
    bits = eye.victim_bits(spans)
    plain = lane.sent_stream(spans.stop, eye.LEAD_WORDS)[1]
    first, stop = window_indices(spans, eye.PAD_LATENCY)
    later = first + spans.repeat
    assert later % 16 == first % 16
    # plain PRBS7 through the switching window and a few bits either side, then repeated
    assert np.array_equal(bits[:stop + 4], plain[:stop + 4])
    assert np.array_equal(bits[later - 4:later + stop - first], plain[first - 4:stop])
    assert not np.array_equal(bits[later:later + stop - first], plain[later:later + stop - first])
    eye.check_repeat(bits, eye.PAD_LATENCY, spans)


@pytest.mark.parametrize("shift", [-12, 12])
def test_a_pad_latency_far_from_the_assumed_one_fails(shift):
    spans = eye.windows()
    bits = eye.victim_bits(spans)
    eye.check_repeat(bits, eye.PAD_LATENCY + np.sign(shift) * 3 * UI, spans)
    with pytest.raises(eye.EyeError, match="does not carry"):
        eye.check_repeat(bits, eye.PAD_LATENCY + shift * UI, spans)


def test_a_repeat_off_the_word_grid_fails():
    with pytest.raises(eye.EyeError, match="whole words"):
        eye.victim_bits(eye.windows(guard_bits=12))


def test_deck_words_carry_the_victim_bits(tmp_path):
    spans = eye.windows()
    deck = eye.eye_deck(setting_in(tmp_path), tmp_path / "cells.spice", spans, "eye.raw", [1e-16] * 4, [])
    bits = eye.victim_bits(spans)
    launch = lane.FIRST_EDGE + lane.LOGIC_DELAY
    for slot in (0, 5, 15):
        times, values = pwl_points(deck, f"vd{slot}")
        for word in (3, 12, 19):
            level = np.interp(launch + (word + 0.5) * lane.WORD, times, values)
            assert level == pytest.approx(0.7 * bits[word * 16 + slot])


def test_deck_starts_at_full_supply_from_the_bias_point(tmp_path):
    start = [".ic v(xtx.vgu)=0.46"]
    deck = eye.eye_deck(setting_in(tmp_path), tmp_path / "cells.spice", eye.windows(), "eye.raw", [1e-16] * 4,
                        start)
    lines = deck.splitlines()
    assert "vvddtx vddtx 0 {vdd}" in lines and "vvddrx vddrx 0 {vdd}" in lines
    assert ".ic v(vddtx)=0.7" in lines and ".ic v(vddrx)=0.7" in lines
    assert ".ic v(xtx.vgu)=0.46" in lines
    assert "uic" in next(l for l in lines if l.startswith(".tran"))


BIAS_NODES = {"v(vgu)": 0.46, "v(iref)": 0.21, "v(ref)": 0.084, "v(xbias.pbias)": 0.44,
              "v(xdac.node0)": 0.1, "v(vdd)": 0.7, "i(vdd)": -1e-4}


def fake_bias_run(nodes):
    def run(deck, folder, name):
        write_raw(Path(folder) / f"{name}.raw", np.zeros(1), {k: np.full(1, v) for k, v in nodes.items()})
        return "", 0.5
    return run


def test_bias_point_places_each_node_in_the_deck(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", fake_bias_run(BIAS_NODES))
    start, cpu = eye.bias_point(setting_in(tmp_path), tmp_path / "cells.spice")
    assert cpu == 0.5
    assert ".ic v(xtx.vgu)=0.46" in start and ".ic v(ireftx)=0.21" in start
    assert ".ic v(xtx.xbias.pbias)=0.44" in start
    assert [l for l in start if "node0" in l] == [f".ic v(xdac{s}.node0)=0.1" for s in range(4)]
    assert [l for l in start if "v(ref" in l] == [f".ic v(ref{s})=0.084" for s in range(4)]
    assert not [l for l in start if "vdd" in l]


@pytest.mark.parametrize("missing", ["v(vgu)", "v(xdac.node0)"])
def test_bias_point_without_a_node_fails(tmp_path, monkeypatch, missing):
    nodes = {k: v for k, v in BIAS_NODES.items() if k != missing}
    monkeypatch.setattr(spice, "run", fake_bias_run(nodes))
    with pytest.raises(eye.EyeError, match="no v"):
        eye.bias_point(setting_in(tmp_path), tmp_path / "cells.spice")


# WINDOWS ON SYNTHETIC WAVEFORMS
DELAY = 300e-12
SWING = 0.17


def pad(bits, noisy, late=15e-12, interference=0.02, edge=10e-12):
    """Two-level pad with crosstalk of +-interference and late edges on the bits flagged noisy.

    A bit after a change of level starts `late` later when two equal bits came before it.
    """
    signs = 2.0 * prbs(9, len(bits), 0x5a) - 1
    levels = SWING * bits + np.where(noisy, interference * signs, 0.0)
    times, values = [0.0], [levels[0]]
    for m in range(1, len(bits)):
        at = DELAY + m * UI
        if noisy[m] and m >= 2 and bits[m - 1] == bits[m - 2] and bits[m] != bits[m - 1]:
            at += late
        times += [at - edge / 2, at + edge / 2]
        values += [levels[m - 1], levels[m]]
    t = np.arange(0, DELAY + (len(bits) + 1) * UI, 0.25e-12)
    return t, np.interp(t, times, values)


def synthetic_windows():
    return eye.windows(settle=1e-9, switching_bits=130, guard_bits=8, quiet_bits=150)


def test_crosstalk_loss_is_quiet_less_switching():
    spans = synthetic_windows()
    bits = prbs(7, int(spans.stop / UI) + 4)
    centres = DELAY + (np.arange(bits.size) + 0.5) * UI
    t, v = pad(bits, centres < spans.quiet[0] - 2 * UI)
    result = eye.eyes(t, v, bits, spans)
    assert result.switching.height == pytest.approx(0.13, abs=1e-3)
    assert result.quiet.height == pytest.approx(0.17, abs=1e-3)
    assert result.xtalk_loss == pytest.approx(0.04, abs=1.5e-3)
    assert result.switching.width == pytest.approx((UI - 15e-12) / UI, abs=0.04)
    assert result.quiet.width == pytest.approx(1.0, abs=0.02)
    assert (result.bits, result.quiet_bits) == (130, 150)
    assert result.switching.centre % UI == pytest.approx((DELAY + UI / 2) % UI, abs=8e-12)


def test_crosstalk_loss_turns_negative_when_the_quiet_window_is_the_noisy_one():
    spans = synthetic_windows()
    bits = prbs(7, int(spans.stop / UI) + 4)
    centres = DELAY + (np.arange(bits.size) + 0.5) * UI
    t, v = pad(bits, centres > spans.switching[1] + 2 * UI)
    result = eye.eyes(t, v, bits, spans)
    assert result.switching.height == pytest.approx(0.17, abs=1e-3)
    assert result.quiet.height == pytest.approx(0.13, abs=1e-3)
    assert result.xtalk_loss == pytest.approx(-0.04, abs=1.5e-3)


def test_a_window_shorter_than_a_prbs7_period_fails():
    spans = eye.windows(settle=1e-9, switching_bits=100, guard_bits=8, quiet_bits=150)
    bits = prbs(7, int(spans.stop / UI) + 4)
    t, v = pad(bits, np.zeros(bits.size, dtype=bool))
    with pytest.raises(eye.EyeError, match="switching"):
        eye.eyes(t, v, bits, spans)


def test_a_run_that_stops_before_the_quiet_window_fails():
    spans = synthetic_windows()
    bits = prbs(7, int(spans.stop / UI) + 4)
    t, v = pad(bits, np.zeros(bits.size, dtype=bool))
    keep = t < spans.quiet[0] + 20 * UI
    with pytest.raises(eye.EyeError, match="not both windows"):
        eye.eyes(t[keep], v[keep], bits, spans)


# DESERIALIZER LOAD
def test_pin_load_of_a_known_capacitor():
    rise, vdd, farads = 1e-9, 0.7, 0.4e-15
    t = np.arange(0, rise + 2.2 * eye.PERIOD, 0.1e-12)
    wave = vdd * np.clip((t - rise + 5e-12) / 10e-12, 0, 1)
    wave -= vdd * np.clip((t - rise - eye.PERIOD + 5e-12) / 10e-12, 0, 1)
    # a source's branch current is negative while it charges the pin
    source = -farads * np.gradient(wave, t)
    assert eye.pin_load(t, source, rise, vdd) == pytest.approx(farads, rel=0.01)
    with pytest.raises(eye.EyeError):
        eye.pin_load(t, -source, rise, vdd)


# RUN FILES
def write_raw(path, t, vectors):
    names = ["time"] + list(vectors)
    header = ["Title: test", "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {t.size}",
              "Variables:"] + [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    table = np.column_stack([t] + list(vectors.values())).astype("<f8")
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.tobytes())


def test_a_missing_raw_file_fails(tmp_path):
    with pytest.raises(raw.RawError):
        eye.finished(tmp_path / "eye.raw", 20e-9)


def test_a_short_run_fails(tmp_path):
    t = np.linspace(0, 12e-9, 50)
    write_raw(tmp_path / "eye.raw", t, {"v(padrx)": np.zeros(t.size)})
    with pytest.raises(eye.EyeError, match="stopped"):
        eye.finished(tmp_path / "eye.raw", 20e-9)
    assert eye.finished(tmp_path / "eye.raw", 12e-9)["v(padrx)"].size == 50


@pytest.fixture
def signoff_folder(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text("* tt\n.param vdd=0.7\n.param rscale=1.0\n.param cwire=1.5e-16\n")
    (tmp_path / "cells.spice").write_text("".join(f".subckt {cell} a b\n.ends\n" for cell in eye.CELLS))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def test_bench_exits_non_zero_when_ngspice_leaves_no_raw_file(signoff_folder, monkeypatch, capsys):
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: ("", 1.0))
    assert eye.main([]) == 1
    assert "no raw file" in capsys.readouterr().err


def test_bench_exits_non_zero_on_a_short_run(signoff_folder, monkeypatch, capsys):
    def short_run(deck, folder, name):
        if name == "bias":
            return fake_bias_run(BIAS_NODES)(deck, folder, name)
        t = np.linspace(0, 0.5e-9, 20)
        names = re.search(r"^write \S+ (.*)$", deck, re.MULTILINE).group(1).split()
        write_raw(Path(folder) / f"{name}.raw", t, {n: np.zeros(t.size) for n in names})
        return "", 1.0

    monkeypatch.setattr(spice, "run", short_run)
    assert eye.main([]) == 1
    assert "stopped" in capsys.readouterr().err


def test_bench_exits_non_zero_without_its_cells(signoff_folder, capsys):
    (signoff_folder / "cells.spice").write_text(".subckt tx_driver a b\n.ends\n")
    assert eye.main([]) == 1
    assert "no netlist of" in capsys.readouterr().err


# PLOT
def test_plot_draws_a_small_eye(tmp_path):
    import matplotlib.image

    spans = synthetic_windows()
    bits = prbs(7, int(spans.stop / UI) + 4)
    t, v = pad(bits, np.zeros(bits.size, dtype=bool))
    np.savez(tmp_path / "eye.npz", t=t, pad=v, centre=DELAY + UI / 2, switching=spans.switching,
             quiet=spans.quiet)
    eye.plot(tmp_path / "eye.npz", tmp_path / "eye.png")
    height, width = matplotlib.image.imread(tmp_path / "eye.png").shape[:2]
    assert 150 < height < 400 and 300 < width < 800


def test_plot_of_a_missing_run_fails(tmp_path):
    assert eye.main(["--plot", str(tmp_path), str(tmp_path / "eye.png")]) == 1
    assert not (tmp_path / "eye.png").exists()
