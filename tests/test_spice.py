from pathlib import Path

import pytest

from caylo import characterise as ch
from caylo import spice

HEADER = """* ss
.include /opt/pdk/asap7/models/ngspice/7nm_SS.pm
.temp 125
.param vdd=0.63
.param rscale=1.2
.param cscale=1.1
"""


def corner_setting(tmp_path, header=HEADER, spiceinit=True):
    folder = tmp_path / "corner"
    folder.mkdir()
    (folder / "header.spice").write_text(header)
    if spiceinit:
        (folder / ".spiceinit").write_text("set num_threads=1\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt inv a y\n.ends\n")
    params = {"vdd": 0.63, "rscale": 1.2, "cscale": 1.1}
    return spice.Setting(folder / "header.spice", netlist, folder, "ss", 0.63, params)


# AT TEMPERATURE
def test_at_temperature_changes_only_the_temp_line(tmp_path):
    setting = corner_setting(tmp_path)
    cold = spice.at_temperature(setting, -40, tmp_path / "cold")

    assert cold.header.parent == tmp_path / "cold"
    assert cold.header.read_text() == HEADER.replace(".temp 125", ".temp -40")
    assert setting.header.read_text() == HEADER
    assert (cold.folder / ".spiceinit").read_text() == "set num_threads=1\n"
    assert (cold.netlist, cold.corner, cold.vdd, cold.params) == (setting.netlist, "ss", 0.63, setting.params)
    assert cold.params is not setting.params
    assert ch.corner_temperature(cold.header) == -40


def test_at_temperature_in_the_corner_folder_keeps_its_header(tmp_path):
    setting = corner_setting(tmp_path)
    hot = spice.at_temperature(setting, 150.5, setting.folder)
    assert hot.header != setting.header
    assert setting.header.read_text() == HEADER
    assert ".temp 150.5\n" in hot.header.read_text()


def test_at_temperature_without_spiceinit_copies_none(tmp_path):
    setting = corner_setting(tmp_path, spiceinit=False)
    cold = spice.at_temperature(setting, -40, tmp_path / "cold")
    assert not (cold.folder / ".spiceinit").exists()


def test_header_without_temp_fails(tmp_path):
    setting = corner_setting(tmp_path, HEADER.replace(".temp 125\n", ""))
    with pytest.raises(spice.SpiceError, match="0 .temp lines"):
        spice.at_temperature(setting, -40, tmp_path / "cold")


def test_header_with_two_temp_lines_fails(tmp_path):
    setting = corner_setting(tmp_path, HEADER + ".TEMP 25\n")
    with pytest.raises(spice.SpiceError, match="2 .temp lines"):
        spice.at_temperature(setting, -40, tmp_path / "cold")


def test_missing_header_or_bad_temperature_fails(tmp_path):
    setting = corner_setting(tmp_path)
    with pytest.raises(spice.SpiceError, match="not finite"):
        spice.at_temperature(setting, float("nan"), tmp_path / "cold")
    setting.header.unlink()
    with pytest.raises(OSError):
        spice.at_temperature(setting, -40, tmp_path / "cold")


# CHARACTERISATION AT ANOTHER TEMPERATURE
def settings_characterised(monkeypatch):
    """Stop main at the characterisation and keep the setting and generator it was given."""
    taken = []

    def characterise(setting, generator="", netlists=None):
        taken.append((setting, generator))
        raise ch.CharacteriseError("stopped")

    monkeypatch.setattr(ch, "characterise", characterise)
    return taken


def test_characterise_standalone_at_another_temperature(tmp_path, monkeypatch):
    taken = settings_characterised(monkeypatch)
    monkeypatch.setattr(ch, "netlist_digests", lambda names, root: {})
    folder = tmp_path / "run"
    assert ch.main(["--corner", "ff", "--temp", "125", "--folder", str(folder)]) == 1
    setting, generator = taken[0]
    assert setting.folder == folder.resolve() and setting.corner == "ff"
    assert ch.corner_temperature(setting.header) == 125
    assert ch.corner_temperature(folder / "header.spice") == -40
    assert generator == f"python -m caylo.characterise --corner ff --temp 125 --folder {folder}"


def test_characterise_under_signoff_at_another_temperature(tmp_path, monkeypatch):
    taken = settings_characterised(monkeypatch)
    monkeypatch.setattr(ch, "netlist_digests", lambda names, root: {})
    setting = corner_setting(tmp_path)
    monkeypatch.setenv("SIGNOFF_HEADER", str(setting.header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(setting.netlist))
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    monkeypatch.setenv("SIGNOFF_DIR", str(setting.folder))
    assert ch.main(["--temp", "-40"]) == 1
    cold = taken[0][0]
    assert cold.folder == setting.folder and cold.corner == "ss"
    assert ch.corner_temperature(cold.header) == -40
    assert setting.header.read_text() == HEADER
