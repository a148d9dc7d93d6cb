import numpy as np
import pytest

from caylo import channel

GHZ = 1e9
VICTIM_IN = f"a{channel.VICTIM}"
VICTIM_OUT = f"b{channel.VICTIM}"


@pytest.fixture(scope="module")
def spice_pulse(tmp_path_factory):
    waves, _ = channel.spice_pulse_response(tmp_path_factory.mktemp("pulse"), stop=1e-9,
                                            step=0.25e-12)
    return waves


def on_grid(waves, port, time):
    return np.interp(time, waves["time"], waves[f"v({port})"])


# NETLIST

def test_netlist_is_generated():
    channel.check(channel.SPICE_PATH)


def test_netlist_structure():
    text = channel.spice_text()
    lines = text.splitlines()
    assert "python -m caylo.channel" in lines[1] and "not edit" in lines[1]
    assert ".subckt channel a0 a1 a2 b0 b1 b2" in lines
    assert text.count("{150f*cscale}") == 2 * channel.TRACES
    elements = [line for line in lines if line and line[0] not in "*."]
    assert {line[0] for line in elements} == {"R", "L", "C", "K"}
    assert sum(line.startswith("K") for line in elements) == 3 * channel.SECTIONS


def test_check_names_the_first_difference(tmp_path):
    garbled = tmp_path / "channel.sp"
    garbled.write_text(channel.spice_text().replace("Rdc1_5 ", "Rdc1_5x ", 1))
    with pytest.raises(channel.ChannelError, match=r"line \d+"):
        channel.check(garbled)

    garbled.write_text(channel.spice_text() + "R9 a1 0 1\n")
    with pytest.raises(channel.ChannelError, match="lines"):
        channel.check(garbled)


def test_check_fails_on_missing_or_unreadable(tmp_path):
    with pytest.raises(channel.ChannelError, match="missing"):
        channel.check(tmp_path / "channel.sp")

    binary = tmp_path / "binary.sp"
    binary.write_bytes(b"\xff\xfe\x00garbage")
    with pytest.raises(channel.ChannelError, match="cannot be read"):
        channel.check(binary)


def test_check_command_exits_nonzero(tmp_path, monkeypatch, capsys):
    garbled = tmp_path / "channel.sp"
    garbled.write_text(channel.spice_text()[:-40])
    monkeypatch.setattr(channel, "SPICE_PATH", garbled)
    assert channel.main(["--check"]) == 1
    assert "differs from the generated netlist" in capsys.readouterr().err

    monkeypatch.setattr(channel, "SPICE_PATH", tmp_path / "none.sp")
    assert channel.main(["--check"]) == 1
    assert "missing" in capsys.readouterr().err


# FREQUENCY DOMAIN

def test_insertion_loss_at_8_ghz():
    assert channel.insertion_loss_db([8 * GHZ])[0] == pytest.approx(4.0, abs=0.2)


def test_loss_rises_with_frequency():
    loss = channel.insertion_loss_db(np.array([0.001, 4, 8, 16]) * GHZ)
    assert 0.7 < loss[0] < 1.3                       # 9.6 ohm of copper between 50 ohm ports
    assert loss[1] < loss[2] - 1.0
    assert loss[2] < loss[3] - 1.5


def test_delay_and_impedance():
    delay = channel.group_delay([8 * GHZ])[0] / (channel.LENGTH / channel.MM)
    assert 6.0e-12 < delay < 7.0e-12

    line = channel.line()
    z = line.series_impedance([8 * GHZ])[0]
    y = line.shunt_admittance([8 * GHZ])[0]
    victim = channel.VICTIM
    assert 45 < abs(np.sqrt(z[victim, victim] / y[victim, victim])) < 55


def test_pads_follow_cscale():
    reflection = [abs(channel.transfer([8 * GHZ], VICTIM_IN, VICTIM_IN, cscale))[0]
                  for cscale in (0.9, 1.0, 1.1)]
    assert reflection[0] < reflection[1] < reflection[2]


def test_ladder_matches_continuous_line_to_16_ghz():
    f = np.linspace(0.5, 16, 32) * GHZ
    column, row = channel.PORTS.index(VICTIM_IN), channel.PORTS.index(VICTIM_OUT)
    ladder = channel.s_matrix(f)[:, row, column]
    line = channel.s_matrix(f, chain=channel.distributed_chain)[:, row, column]
    assert np.max(np.abs(20 * np.log10(np.abs(ladder / line)))) < 0.1
    assert np.max(np.abs(np.degrees(np.angle(ladder / line)))) < 2.0


def test_network_is_reciprocal_and_passive():
    result = channel.network(np.linspace(0, 40, 81) * GHZ)
    assert result.nports == 6
    assert result.port_names == channel.PORTS
    assert np.allclose(result.s, np.swapaxes(result.s, 1, 2), atol=1e-9)
    assert np.max(np.linalg.svd(result.s, compute_uv=False)) < 1 + 1e-9


def test_crosstalk_is_present_and_below_the_signal():
    f = np.linspace(0.5, 20, 40) * GHZ
    through = -channel.insertion_loss_db(f)
    for aggressor in (0, 2):
        near, far = channel.crosstalk_db(f, aggressor=aggressor)
        assert near.max() > -30 and far.max() > -40
        assert np.all(near < through - 10) and np.all(far < through - 10)

    # FEXT grows like a derivative and starts well below NEXT
    near, far = channel.crosstalk_db(np.array([0.5, 4]) * GHZ)
    assert far[1] - far[0] > 12
    assert far[0] < near[0] - 15


def test_spice_ac_matches_network(tmp_path):
    f, transfers = channel.spice_transfer(tmp_path, 1 * GHZ, 20 * GHZ, 20, cscale=1.1)
    s = channel.s_matrix(f, cscale=1.1)
    for port, value in transfers.items():
        expected = s[:, channel.PORTS.index(port), channel.PORTS.index(VICTIM_IN)]
        assert np.allclose(value, expected, rtol=1e-3, atol=1e-6), port


# PULSE RESPONSE

def test_pulse_of_a_through_is_the_source_pulse():
    time, volts = channel.pulse(lambda f: np.ones_like(f))
    assert volts.max() == pytest.approx(0.5, abs=0.005)
    high = time[volts > 0.25]
    assert high[0] == pytest.approx(channel.RISE / 2, abs=0.5e-12)
    assert high[-1] - high[0] == pytest.approx(channel.UI, abs=0.5e-12)

    delay = 100e-12
    time, late = channel.pulse(lambda f: np.exp(-2j * np.pi * f * delay))
    assert time[late.argmax()] - time[volts.argmax()] == pytest.approx(delay, abs=0.5e-12)


def test_victim_pulse_matches_spice(spice_pulse):
    time, volts = channel.pulse_response(VICTIM_IN, VICTIM_OUT, step=0.25e-12, span=4e-9)
    inside = time <= 1e-9
    time, volts = time[inside], volts[inside]
    spice = on_grid(spice_pulse, VICTIM_OUT, time)

    peak = volts.max()
    assert 0.3 < peak < 0.45
    assert spice.max() == pytest.approx(peak, rel=0.01)
    assert time[spice.argmax()] == pytest.approx(time[volts.argmax()], abs=1e-12)
    assert np.sqrt(np.mean((spice - volts) ** 2)) < 0.01 * peak


def test_crosstalk_pulses_match_spice(spice_pulse):
    _, through = channel.pulse_response(VICTIM_IN, VICTIM_OUT)
    for port in ("a0", "b0", "a2", "b2"):
        time, volts = channel.pulse_response(VICTIM_IN, port, step=0.25e-12, span=4e-9)
        inside = time <= 1e-9
        time, volts = time[inside], volts[inside]
        spice = on_grid(spice_pulse, port, time)
        peak = np.abs(volts).max()
        assert 0.005 < peak < 0.2 * through.max()
        assert np.abs(spice).max() == pytest.approx(peak, rel=0.03)
        assert np.sqrt(np.mean((spice - volts) ** 2)) < 0.03 * peak


# NGSPICE OUTPUT

def test_wrdata_missing_or_garbled(tmp_path):
    with pytest.raises(channel.ChannelError, match="wrote no"):
        channel.read_wrdata(tmp_path / "data.txt", ["time"])

    path = tmp_path / "data.txt"
    path.write_text("")
    with pytest.raises(channel.ChannelError, match="empty"):
        channel.read_wrdata(path, ["time"])

    path.write_text(" time v(b1)\n 0 0\n 1e-12 nan?\n")
    with pytest.raises(channel.ChannelError, match="not a number"):
        channel.read_wrdata(path, ["time", "v(b1)"])

    path.write_text(" time v(b1)\n 0 0\n 1e-12 0.1\n")
    with pytest.raises(channel.ChannelError, match="no column v\\(b0\\)"):
        channel.read_wrdata(path, ["time", "v(b0)"])

    path.write_text(" time v(b1)\n 0 0\n 1e-12\n")
    with pytest.raises(channel.ChannelError, match="columns"):
        channel.read_wrdata(path, ["time", "v(b1)"])
