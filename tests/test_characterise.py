import re
from pathlib import Path

import numpy as np
import pytest

from caylo import characterise as ch
from caylo import raw, spice
from caylo.figures import UI

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 4 * UI


def trapezoid_clock(t, first_rise, high=0.7, edge=20e-12, period=PERIOD):
    """A 50 % clock whose rising mid-level crossings fall at first_rise + k * period."""
    phase = np.mod(t - first_rise + edge / 2, period)
    up = np.clip(phase / edge, 0, 1)
    down = np.clip((phase - period / 2) / edge, 0, 1)
    return high * (up - down)


# CROSSINGS AND WINDOWS
def test_crossing_tells_rising_from_falling():
    t = np.linspace(0, 100e-12, 101)
    v = np.interp(t, [0, 20e-12, 40e-12, 60e-12, 80e-12], [0, 0, 1, 1, 0])
    assert ch.crossing(t, v, 0.5, rising=True) == pytest.approx(30e-12)
    assert ch.crossing(t, v, 0.5, rising=False) == pytest.approx(70e-12)
    assert ch.crossing(t, v, 0.25, rising=True) == pytest.approx(25e-12)


def test_crossing_after_and_last_crossing():
    t = np.linspace(0, 1e-9, 4001)
    v = trapezoid_clock(t, 100e-12)
    assert ch.crossing(t, v, 0.35, True, after=120e-12) == pytest.approx(350e-12, abs=1e-15)
    assert ch.last_crossing(t, v, 0.35, True, before=700e-12) == pytest.approx(600e-12, abs=1e-15)


def test_missing_crossing_fails():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ch.CharacteriseError):
        ch.crossing(t, np.zeros(11), 0.35)
    with pytest.raises(ch.CharacteriseError):
        ch.crossing(t, t * 1e9, 0.5, after=0.9e-9)
    with pytest.raises(ch.CharacteriseError):
        ch.crossing(t, np.zeros(10), 0.35)


def test_average_and_charge_of_known_signals():
    t = np.linspace(0, 1e-9, 1001)
    assert ch.average(t, 2 * t / 1e-9, 0.25e-9, 0.75e-9) == pytest.approx(1.0)
    assert ch.charge(t, np.full(t.size, 1e-3), 0.1e-9, 0.3e-9) == pytest.approx(0.2e-12)
    with pytest.raises(ch.CharacteriseError):
        ch.average(t, t, 0.5e-9, 1.5e-9)
    with pytest.raises(ch.CharacteriseError):
        ch.charge(t, t, 0.6e-9, 0.4e-9)


def test_slope_of_a_ramp():
    t = np.linspace(0, 100e-12, 201)
    v = np.clip((t - 40e-12) / 20e-12, 0, 1) * 0.17
    assert ch.slope(t, v, 50e-12) == pytest.approx(0.17 / 20e-12)
    assert ch.slope(t, -v, 50e-12) == pytest.approx(-0.17 / 20e-12)


# TIME FOLDING
def test_wrap_folds_into_four_ui():
    assert ch.wrap(-1e-12) == pytest.approx(PERIOD - 1e-12)
    assert ch.wrap(PERIOD) == 0.0
    assert ch.wrap(PERIOD + 3e-12) == pytest.approx(3e-12)
    assert ch.wrap(3 * PERIOD - 2e-12) == pytest.approx(PERIOD - 2e-12)


def test_unwrap_delay_picks_the_period_nearest_the_estimate():
    assert ch.unwrap_delay(67e-12, 318e-12) == pytest.approx(317e-12)
    assert ch.unwrap_delay(67e-12, 60e-12) == pytest.approx(67e-12)
    assert ch.unwrap_delay(240e-12, 10e-12) == pytest.approx(-10e-12)


def test_settled_drift_is_the_change_over_the_last_period():
    start = 2e-9 + np.arange(4) * PERIOD
    assert ch.settled_drift(start + np.array([0, 0.9e-12, 1.2e-12, 1.4e-12])) == pytest.approx(0.2e-12)
    assert ch.settled_drift(start + np.array([0, 0.9e-12, 1.4e-12, 1.2e-12])) == pytest.approx(0.2e-12)
    assert ch.settled_drift(start + np.array([0, 0.1e-12, 0.2e-12, 0.6e-12])) == pytest.approx(0.4e-12)
    # a crossing that lands just past a period boundary is the same edge
    assert ch.settled_drift(np.array([249.9e-12, 500.1e-12])) == pytest.approx(0.2e-12)
    with pytest.raises(ch.CharacteriseError):
        ch.settled_drift([1e-9])


def test_worst_drift_in_either_order():
    assert ch.worst_drift([0.1e-12, 0.2e-12]) == pytest.approx(0.2e-12)
    assert ch.worst_drift([0.2e-12, 0.1e-12]) == pytest.approx(0.2e-12)
    with pytest.raises(ch.CharacteriseError):
        ch.worst_drift([0.1e-12, 0.3e-12])
    with pytest.raises(ch.CharacteriseError):
        ch.worst_drift([0.3e-12, 0.1e-12])


# TRANSMITTER
def thevenin_pad(volts, ohms, load, sink):
    """Pad voltage of a Thevenin source into a load resistor with a probe sinking current."""
    return (volts / ohms - sink) * (ohms * load / (ohms + load))


@pytest.mark.parametrize("ohms", [40.0, 48.5, 62.0])
def test_output_resistance_from_two_load_points(ohms):
    a = thevenin_pad(0.34, ohms, 50.0, -0.5e-3)
    b = thevenin_pad(0.34, ohms, 50.0, 0.5e-3)
    assert ch.output_resistance(a, -0.5e-3, b, 0.5e-3, 50.0) == pytest.approx(ohms)
    assert ch.output_resistance(b, 0.5e-3, a, -0.5e-3, 50.0) == pytest.approx(ohms)


def test_output_resistance_is_not_the_parallel_value():
    a = thevenin_pad(0.0, 30.0, 50.0, -1e-3)
    b = thevenin_pad(0.0, 30.0, 50.0, 0.0)
    assert ch.output_resistance(a, -1e-3, b, 0.0, 50.0) == pytest.approx(30.0)
    assert (a - b) / 1e-3 == pytest.approx(18.75)


def test_output_resistance_rejects_bad_points():
    with pytest.raises(ch.CharacteriseError):
        ch.output_resistance(0.1, 1e-3, 0.2, 1e-3, 50.0)
    with pytest.raises(ch.CharacteriseError):
        ch.output_resistance(0.2, 0.0, 0.1, 1e-3, 50.0)          # 100 ohm in parallel with 50
    with pytest.raises(ch.CharacteriseError):
        ch.output_resistance(0.1, 0.0, 0.2, 1e-3, 50.0)          # voltage rises with the sink


def test_leg_sources_change_inside_each_idle_time():
    bits = np.zeros(48, dtype=int)
    bits[20:33] = 1
    lines = ch.leg_sources(bits, 0.7)
    for leg in range(4):
        wave = [float(x) for x in re.search(r"pwl\((.*)\)", lines[2 * leg]).group(1).split()]
        times, values = wave[0::2], wave[1::2]
        assert lines[2 * leg + 1] == f"rq{leg} q{leg}s q{leg} 50"
        changes = [k for k in range(1, len(values)) if values[k] != values[k - 1]]
        assert len(changes) == 2
        for k in changes:
            middle = (times[k] + times[k - 1]) / 2
            index = int(np.ceil((middle - ch.FIRST_EDGE) / UI))
            index += (leg - index) % 4
            opens = ch.boundary(index)
            # after the hold of this leg's previous UI, before the setup of its next one
            assert opens - 3 * UI + 20e-12 < times[k - 1] < times[k] < opens - 40e-12
            assert values[k] == pytest.approx(0.7 * bits[index])
            assert bits[index] != bits[index - 4]


def test_run_commands_pause_in_order():
    assert ch.run_commands() == ["run"]
    commands = ch.run_commands([["v(in) > 0.63"], ["v(in) < 0.07", "v(outb3) < 0.07"], ["v(outb3) > 0.63"]])
    assert commands == ["stop when v(in) > 0.63", "run",
                        "delete all", "stop when v(in) < 0.07 when v(outb3) < 0.07", "resume",
                        "delete all", "stop when v(outb3) > 0.63", "resume"]
    with pytest.raises(ch.CharacteriseError):
        ch.run_commands([["v(in) > 0.63"], []])


def test_phase_sources_open_leg_zero_at_the_first_edge():
    line = ch.phase_sources()[0]
    fields = re.search(r"pulse\((.*)\)", line).group(1).split()
    delay, rise = float(fields[2]), float(fields[3])
    assert delay + rise / 2 == pytest.approx(ch.FIRST_EDGE)
    assert float(fields[6]) == pytest.approx(PERIOD)


# SLICER
def test_mismatch_sigma_of_known_offsets():
    offsets = np.array([1.0, -1.0, 2.0, -2.0, 0.0]) * 1e-3 + 5e-3
    assert ch.mismatch_sigma(offsets) == pytest.approx(np.sqrt(10 / 4) * 1e-3)
    assert ch.mismatch_sigma(2 * offsets) == pytest.approx(2 * np.sqrt(10 / 4) * 1e-3)


def test_mismatch_sigma_needs_finite_offsets():
    with pytest.raises(ch.CharacteriseError):
        ch.mismatch_sigma([1e-3, 2e-3])
    with pytest.raises(ch.CharacteriseError):
        ch.mismatch_sigma([1e-3, np.nan, 2e-3, 0.0])


SLICER = [".subckt rx_slicer in ref clk q qb vdd vss",
          "N1 clkb clk vdd vdd pmos_lvt nfin=4 l=20n",
          "N2 din in tail vdd pmos_rvt nfin=100 l=20n",
          "Cwire_clkb clkb 0 {cwire}",
          ".ends"]


def shifts(lines):
    return [float(re.search(r"delvtrand=(\S+)", l).group(1)) for l in lines if l.startswith("N")]


def test_seed_slicer_shifts_every_device_from_its_seed():
    one = ch.seed_slicer(SLICER, 1)
    assert one[0] == ".subckt rx_slicer_seed1 in ref clk q qb vdd vss"
    assert one[-1] == ".ends rx_slicer_seed1"
    assert "Cwire_clkb clkb 0 {cwire}" in one
    assert one == ch.seed_slicer(SLICER, 1)
    assert shifts(one) != shifts(ch.seed_slicer(SLICER, 2))
    expected = np.random.default_rng(1).normal(0, 1, 2) * ch.MISMATCH / np.sqrt([4, 100])
    assert shifts(one) == pytest.approx(expected, rel=1e-5)


def test_seed_slicer_sigma_follows_the_fins():
    many = [SLICER[0]] + [f"N{k} a b c d nmos_lvt nfin={4 if k % 2 else 100} l=20n" for k in range(4000)] + [".ends"]
    values = np.array(shifts(ch.seed_slicer(many, 3)))
    assert np.std(values[1::2]) == pytest.approx(ch.MISMATCH / 2, rel=0.05)
    assert np.std(values[0::2]) == pytest.approx(ch.MISMATCH / 10, rel=0.05)


def test_seed_slicer_rejects_a_garbled_netlist():
    with pytest.raises(ch.CharacteriseError):
        ch.seed_slicer(["N1 a b c d nmos_lvt nfin=4 l=20n", ".ends"], 1)
    with pytest.raises(ch.CharacteriseError):
        ch.seed_slicer([SLICER[0], "N1 a b c d nmos_lvt l=20n", ".ends"], 1)



def test_clock_source_keeps_edges_and_duty():
    t = np.linspace(0, 2e-9, 20001)
    v = trapezoid_clock(t, 137e-12, edge=20e-12)
    clock = ch.Clock(t, v, 137e-12 + 3 * PERIOD, 0.7)
    assert clock.rise_time == pytest.approx(20e-12, rel=1e-3)
    assert clock.fall_time == pytest.approx(20e-12, rel=1e-3)
    assert clock.high_time == pytest.approx(PERIOD / 2, rel=1e-4)
    fields = [float(x) for x in re.search(r"pulse\(0 \{vdd\} (.*)\)", clock.source(500e-12)).group(1).split()]
    delay, rise, fall, width, period = fields
    assert delay + rise / 2 == pytest.approx(500e-12)
    assert rise / 2 + width + fall / 2 == pytest.approx(PERIOD / 2, rel=1e-4)
    assert period == pytest.approx(PERIOD)


def test_clock_rejects_a_weak_or_wrong_clock():
    t = np.linspace(0, 2e-9, 20001)
    with pytest.raises(ch.CharacteriseError):
        ch.Clock(t, 0.8 * trapezoid_clock(t, 137e-12, high=0.7), 137e-12 + PERIOD, 0.7)
    with pytest.raises(ch.CharacteriseError):
        ch.Clock(t, trapezoid_clock(t, 137e-12, period=200e-12), 137e-12 + 400e-12, 0.7)


def test_transition_time_of_both_edges():
    t = np.linspace(0, 200e-12, 2001)
    v = np.interp(t, [0, 50e-12, 80e-12, 120e-12, 130e-12], [0, 0, 0.7, 0.7, 0])
    assert ch.transition_time(t, v, 0, 0.7, True) == pytest.approx(24e-12)
    assert ch.transition_time(t, v, 0, 0.7, False, 100e-12) == pytest.approx(8e-12)


def test_pin_capacitance_of_a_capacitor():
    t = np.linspace(0, 1.5e-9, 15001)
    v = trapezoid_clock(t, 200e-12)
    current = 2e-15 * np.gradient(v, t)
    assert ch.pin_capacitance(t, current, v, 0.35, 0.7, 300e-12) == pytest.approx(2e-15, rel=1e-3)


# RECEIVE CLOCK PATH
def test_sampling_table_combines_clock_aperture_t0_and_table():
    t0 = 2.2e-9
    clocks = t0 + np.array([10e-12, 72.5e-12, 135e-12, 197.5e-12]) + 3 * PERIOD
    codes = np.arange(64)
    tables = np.array([200e-12 + 2.5e-12 * codes, 200e-12 + 2.5e-12 * codes,
                       205e-12 + 2.6e-12 * codes, 205e-12 + 2.6e-12 * codes])
    sampling = ch.sampling_table(clocks, 12e-12, t0, tables, code=32)
    assert sampling[0, 32] == pytest.approx(22e-12)
    assert sampling[1, 32] == pytest.approx(84.5e-12)
    assert sampling[0, 40] == pytest.approx(22e-12 + 8 * 2.5e-12)
    assert sampling[2, 0] == pytest.approx(147e-12 - 32 * 2.6e-12)
    # slicer 3 passes 4 UI near code 53 and folds back to the start
    assert sampling[3, 63] == pytest.approx(209.5e-12 + 31 * 2.6e-12 - PERIOD)
    assert np.all((sampling >= 0) & (sampling < PERIOD))


def test_sampling_table_rejects_bad_input():
    tables = np.zeros((4, 64))
    with pytest.raises(ch.CharacteriseError):
        ch.sampling_table(np.zeros(3), 0.0, 0.0, tables)
    with pytest.raises(ch.CharacteriseError):
        ch.sampling_table(np.zeros(4), 0.0, 0.0, tables[:, :63])
    with pytest.raises(ch.CharacteriseError):
        ch.sampling_table(np.array([0, 0, np.nan, 0]), 0.0, 0.0, tables)


# NETLIST VARIANTS
def test_probed_receiver_puts_probes_in_front_of_clock_pins():
    lines = ch.probed_receiver((ROOT / "circuits" / "rx_lane.sp").read_text())
    assert lines[0].split()[:2] == [".subckt", "rx_lane_probed"]
    assert lines[-1] == ".ends rx_lane_probed"
    text = "\n".join(lines)
    assert "vprobe_ck4 cki ck4_probed 0" in text
    assert re.search(r"^xdes s0 s1 s2 s3 ck4_probed ", text, re.MULTILINE)
    for slicer, clock in enumerate(["cki", "ckq", "ckib", "ckqb"]):
        assert f"vprobe_clk{slicer} {clock} clk{slicer}_probed 0" in text
    assert "vprobe_li tapi li_probed 0" in text and "vprobe_lq tapq lq_probed 0" in text


def test_lane_without_serializer_drives_the_legs():
    transmitter = ch.transmitter_without_serializer((ROOT / "circuits" / "tx_lane.sp").read_text())
    assert transmitter[0].split()[2:6] == ["q0", "q1", "q2", "q3"]
    assert not any(line.split()[-1:] == ["tx_serializer"] for line in transmitter)
    top = ch.lane_without_serializer((ROOT / "circuits" / "lane.sp").read_text())
    assert top[0].split()[2:7] == ["q0", "q1", "q2", "q3", "ph0"]
    xtx = [line for line in top if line.startswith("xtx")][0].split()
    assert xtx[1:5] == ["q0", "q1", "q2", "q3"] and xtx[-1] == "tx_lane_q"
    assert [line for line in top if line.startswith("xrx")][0].split()[-1] == "rx_lane_probed"


def test_garbled_netlists_fail():
    with pytest.raises(ch.CharacteriseError):
        ch.probed_receiver(".subckt rx_lane pad\nr1 pad 0 50\n.ends rx_lane\n")
    with pytest.raises(ch.CharacteriseError):
        ch.lane_without_serializer(".subckt lane a b\n.ends\n")
    with pytest.raises(ch.CharacteriseError):
        ch.subcircuit(".subckt lane a b\nr1 a b 1\n", "lane")


# MISSING INPUT
def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "path.raw")


def test_garbled_raw_file_fails(tmp_path):
    path = tmp_path / "path.raw"
    path.write_bytes(b"Title: x\nNo. Variables: 2\nNo. Points: 9\nVariables:\n\t0\ttime\ttime\nBinary:\n")
    with pytest.raises(raw.RawError):
        raw.read(path)


def test_missing_vector_fails():
    with pytest.raises(ch.CharacteriseError):
        ch.Waves("path", {"time": np.zeros(3)})["v(xlane.padrx)"]


def test_missing_netlist_fails(tmp_path):
    setting = spice.Setting(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, "tt", 0.7,
                            {"vdd": 0.7, "rscale": 1.0, "cscale": 1.0})
    with pytest.raises(ch.CharacteriseError):
        ch.Characterisation(setting)
    (tmp_path / "cells.spice").write_text(".subckt rx_dac a\n.ends\n")
    with pytest.raises(ch.CharacteriseError, match="no netlist of"):
        ch.Characterisation(setting)


# OWN RUN FOLDERS
OPENED = []


def record_open(event, args):
    if event == "open" and OPENED and isinstance(args[0], (str, Path)):
        OPENED[-1].append(Path(args[0]).resolve())


class FirstDeckDone(Exception):
    pass


def first_deck_only(monkeypatch):
    """Let the DAC's operating point run in ngspice and stop the characterisation at its next deck."""
    real = spice.run
    decks = []

    def run(deck, folder, name):
        if decks:
            raise FirstDeckDone(name)
        decks.append(name)
        return real(deck, folder, name)

    monkeypatch.setattr(spice, "run", run)
    return decks


def test_benches_characterise_in_their_own_folders(tmp_path, monkeypatch):
    import sys
    from caylo import bench, lane

    if not all((ROOT / "build" / "circuits" / f"{leaf}.spice").is_file() for leaf in lane.LEAVES):
        pytest.fail("build the netlists first (make netlists)")
    sys.addaudithook(record_open)
    decks = first_deck_only(monkeypatch)
    folders = {name: tmp_path / name for name in ("model", "lane")}
    for name, folder in folders.items():
        folder.mkdir()
        decks.clear()
        setting = spice.standalone("tt", folder, lane.standalone_netlist(folder))
        OPENED.append([])
        try:
            with pytest.raises(FirstDeckDone):
                bench.block_figures(setting, name)
        finally:
            opened = OPENED.pop()
        assert folder / "dac.raw" in opened, f"the {name} bench did not read its own DAC run"
        # sources and built netlists are shared, any other result is not
        built = ROOT / "build"
        outside = {path for path in opened if not path.is_relative_to(folder)
                   and (path.is_relative_to(tmp_path)
                        or (path.is_relative_to(built) and not path.is_relative_to(built / "circuits")))}
        assert not outside, f"the {name} bench read {sorted(outside)}"
        assert not (ROOT / "build" / "characterised").exists()
    assert (folders["model"] / "dac.raw").is_file() and (folders["lane"] / "dac.raw").is_file()
