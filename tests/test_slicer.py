import re

import numpy as np
import pytest

from caylo import characterise, slicer, spice
from caylo.characterise import CharacteriseError
from caylo.slicer import SlicerError
from caylo.trim import BalancedEye

SLICER = [".subckt rx_slicer in ref clk q qb vdd vss",
          "N1 clkb clk vdd vdd pmos_lvt nfin=10 l=20n",
          "N4 din in tail vdd pmos_rvt nfin=28 l=20n",
          "Cwire_clkb clkb 0 {cwire}",
          ".ends"]
DAC = [".subckt rx_dac code0 code1 code2 code3 code4 code5 out vdd vss",
       "N1 code_bar0 code0 vdd vdd pmos_rvt nfin=1 l=20n",
       "N3 leg0 code_bar0 vdd vdd pmos_rvt nfin=11 l=20n",
       "R1 leg0 node0 '59.3k*rscale' m=1",
       "C1 out vss '100f*cscale' m=1",
       ".ends"]
TABLE = np.arange(64) * 3e-3
TT_EYE = BalancedEye(0.170, 0.060)


def shifts(lines):
    return [float(re.search(r"delvtrand=(\S+)", l).group(1)) for l in lines if l[:1] in "Nn"]


# WORST OF THE SEEDS
def test_worst_keeps_the_sign_of_the_largest_magnitude():
    assert slicer.worst([1.0, -5.0, 3.0]) == -5.0
    assert slicer.worst([3.0, -5.0, 1.0]) == -5.0
    assert slicer.worst([-2.0, 4.0]) == 4.0
    assert slicer.worst([4.0, -2.0]) == 4.0


@pytest.mark.parametrize("values", [[], [1.0, np.nan], [np.inf], [[1.0, 2.0]]])
def test_worst_of_bad_values_fails(values):
    with pytest.raises(SlicerError):
        slicer.worst(values)


# SEEDED NETLISTS
def test_every_device_of_both_cells_is_seeded():
    lines = slicer.seeded_cells({"rx_slicer": SLICER, "rx_dac": DAC}, seeds=(1, 2))
    assert lines[:len(SLICER) + len(DAC)] == SLICER + DAC
    copies = lines[len(SLICER) + len(DAC):]
    assert [l for l in copies if l.startswith(".subckt")] == [
        ".subckt rx_slicer_seed1 in ref clk q qb vdd vss",
        ".subckt rx_dac_seed1 code0 code1 code2 code3 code4 code5 out vdd vss",
        ".subckt rx_slicer_seed2 in ref clk q qb vdd vss",
        ".subckt rx_dac_seed2 code0 code1 code2 code3 code4 code5 out vdd vss"]
    devices = [l for l in copies if l.startswith("N")]
    assert len(devices) == 8
    assert all("delvtrand=" in l for l in devices)
    assert "R1 leg0 node0 '59.3k*rscale' m=1" in copies
    assert "C1 out vss '100f*cscale' m=1" in copies
    assert not any("delvtrand" in l for l in copies if l[:1] in "RC")


def test_seeded_slicer_matches_the_characterisation_and_its_dac_draws_on():
    lines = slicer.seeded_cells({"rx_slicer": SLICER, "rx_dac": DAC}, seeds=(3,))
    copies = lines[len(SLICER) + len(DAC):]
    assert shifts(copies[:len(SLICER)]) == shifts(characterise.seed_slicer(SLICER, 3))
    draws = np.random.default_rng(3).normal(0, 1, 4)
    expected = draws[2:] * characterise.MISMATCH / np.sqrt([1, 11])
    assert shifts(copies[len(SLICER):]) == pytest.approx(expected, rel=1e-5)


def test_device_line_without_fins_fails():
    broken = DAC[:2] + ["N3 leg0 code_bar0 vdd vdd pmos_rvt l=20n"] + DAC[3:]
    with pytest.raises(CharacteriseError):
        slicer.seeded_cells({"rx_slicer": SLICER, "rx_dac": broken}, seeds=(1,))


def test_missing_cell_fails():
    with pytest.raises(SlicerError):
        slicer.seeded_cells({"rx_slicer": SLICER}, seeds=(1,))


# TRIM OF ONE SEED
@pytest.mark.parametrize("offset, code", [(15e-3, 23), (-15e-3, 33), (0.0, 28)])
def test_trim_moves_the_code_against_the_offset(offset, code):
    result = slicer.trim_seed(TT_EYE, TABLE, offset, TABLE)
    assert result.codes[0] == code
    assert result.codes[1:] == [28, 28, 28]
    assert not any(result.flagged)


def test_far_offset_is_flagged():
    result = slicer.trim_seed(TT_EYE, TABLE, 100e-3, TABLE)
    assert result.threshold.high[0] == 10
    assert result.flagged[0]


# BENCH ON STAND-IN DECKS
class StandInDecks:
    """Linear DACs and slicers whose threshold is the DAC output plus a fixed offset."""

    offsets = None

    def __init__(self, setting):
        self.cpu = {"dac": 1.0, "raw": 2.0, "trimmed": 3.0}

    def dac_tables(self):
        tables = np.array([TABLE] * len(slicer.SEEDS))
        return TABLE, tables, {}

    def thresholds(self, name, codes, starts, tables, nodes, first_step, steps):
        return np.array([tables[k][codes[k]] for k in range(len(codes))]) + self.offsets


def stand_in_bench(monkeypatch, tmp_path, offsets):
    decks = type("Decks", (StandInDecks,), {"offsets": np.asarray(offsets)})
    monkeypatch.setattr(slicer, "Decks", decks)
    setting = spice.Setting(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, "tt", 0.7, {})
    return slicer.slicer_bench(setting)


def test_bench_gives_the_worst_raw_and_residual_offsets(monkeypatch, tmp_path):
    offsets = np.zeros(len(slicer.SEEDS))
    offsets[:3] = [15e-3, -15e-3, 4e-3]
    figures, failures = stand_in_bench(monkeypatch, tmp_path, offsets)
    assert failures == []
    assert figures["raw_offset_mv"] == pytest.approx(15.0)
    assert figures["seeds"] == 20
    assert figures["sigma_mv"] == pytest.approx(np.std(offsets, ddof=1) * 1e3)
    # +15 mV trims to code 23 (84 mV), -15 mV to code 33 (84 mV), +4 mV to 27 (85 mV), 0 to 28 (84 mV)
    assert figures["residual_offset_mv"] == pytest.approx(1.0, abs=1e-6)
    saved = np.load(tmp_path / slicer.RESULTS)
    assert list(saved["code"][:4]) == [23, 33, 27, 28]
    assert saved["residual"][2] == pytest.approx(0.0, abs=1e-9)


def test_untrimmable_seed_fails_the_bench(monkeypatch, tmp_path, capsys):
    offsets = np.zeros(len(slicer.SEEDS))
    offsets[4] = 100e-3
    figures, failures = stand_in_bench(monkeypatch, tmp_path, offsets)
    assert failures == ["seed 5 is untrimmable"]
    assert "residual_offset_mv" not in figures
    assert figures["untrimmable"] == 1
    assert "# seed 5: raw +100.0 mV, flagged by the threshold trim (lower edge hidden, upper edge code 10)" in capsys.readouterr().out


def test_missing_netlist_fails(tmp_path):
    setting = spice.Setting(tmp_path / "header.spice", tmp_path / "missing.spice", tmp_path, "tt", 0.7, {})
    with pytest.raises(SlicerError):
        slicer.Decks(setting)


def test_bench_exits_non_zero_on_a_missing_netlist(monkeypatch, tmp_path, capsys):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert slicer.main([]) == 1
    assert "cpu_s = " in capsys.readouterr().out


# PLOT
def test_plot_writes_a_png(tmp_path):
    np.savez(tmp_path / slicer.RESULTS, corner="tt", seeds=np.arange(1, 21), raw=np.linspace(-0.02, 0.01, 20),
             residual=np.linspace(-0.003, 0.002, 20))
    out = tmp_path / "offsets.png"
    slicer.plot([tmp_path], out)
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_plot_of_missing_or_garbled_results_fails(tmp_path):
    with pytest.raises(SlicerError):
        slicer.plot([tmp_path], tmp_path / "offsets.png")
    np.savez(tmp_path / slicer.RESULTS, corner="tt", seeds=np.arange(1, 21))
    with pytest.raises(SlicerError):
        slicer.plot([tmp_path], tmp_path / "offsets.png")
    (tmp_path / "other.npz").write_text("not an archive")
    with pytest.raises(SlicerError):
        slicer.plot([tmp_path / "other.npz"], tmp_path / "offsets.png")
