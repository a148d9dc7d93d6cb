import hashlib
import json
import re
from pathlib import Path

import pytest

from caylo import characterise
from caylo.figures import FiguresError, check_netlists, load, netlist_digest, netlist_digests

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
KNOWN = CASES / "netlist_digest.spice"
KNOWN_READ = (".subckt inverter a y vdd vss\n"
              "N1 y a vdd vdd pmos_rvt nfin=2 l=20n\n"
              "N2 y a vss vss nmos_rvt nfin=2 l=20n\n"
              ".ends\n")
KNOWN_DIGEST = "3a716848ed2000cbb0e664d04dd16c85ab3841121cfad894edf1403b3e143707"


def recorded(tmp_path, netlists):
    """A copy of the tt figures that records the given digests, or none when netlists is None."""
    data = json.loads((CASES / "figures_tt.json").read_text())
    data.pop("netlists", None)
    if netlists is not None:
        data["netlists"] = netlists
    path = tmp_path / "figures_tt.json"
    path.write_text(json.dumps(data))
    return path


def inverter_root(tmp_path):
    root = tmp_path / "root"
    root.mkdir()
    (root / "inverter.spice").write_text(KNOWN.read_text())
    return root


# COMMITTED FIGURES
@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_committed_figures_match_the_built_netlists(corner):
    figures = check_netlists(CASES / f"figures_{corner}.json", characterise.netlists_read(), ROOT)
    assert figures.corner == corner
    assert figures.generator.startswith(f"python -m caylo.characterise --corner {corner} ")


@pytest.mark.parametrize("name, corner, temp", [("tt_cold", "tt", -40), ("ss_cold", "ss", -40),
                                                ("ff_hot", "ff", 125)])
def test_committed_figures_at_the_other_end_of_the_range(name, corner, temp):
    path = CASES / f"figures_{name}.json"
    figures = check_netlists(path, characterise.netlists_read(), ROOT)
    assert (figures.corner, figures.temp) == (corner, temp)
    assert figures.generator.startswith(f"python -m caylo.characterise --corner {corner} --temp {temp} ")
    assert figures.generator.endswith(f"--write tests/cases/figures_{name}.json")
    own = load(CASES / f"figures_{corner}.json")
    assert (figures.vdd, figures.rscale, figures.cscale) == (own.vdd, own.rscale, own.cscale)


# DIGEST
def test_digest_of_a_known_netlist():
    assert hashlib.sha256(KNOWN_READ.encode()).hexdigest() == KNOWN_DIGEST
    assert netlist_digest(KNOWN) == KNOWN_DIGEST
    assert netlist_digests(["netlist_digest.spice"], CASES) == {"netlist_digest.spice": KNOWN_DIGEST}


def test_digest_ignores_comments_but_not_a_device_or_the_ports(tmp_path):
    text = KNOWN.read_text()
    moved = tmp_path / "moved.spice"
    moved.write_text(text.replace("/some/checkout", "/another/checkout"))
    assert netlist_digest(moved) == KNOWN_DIGEST

    changes = [("N2 y a vss vss nmos_rvt nfin=2", "N2 y a vss vss nmos_rvt nfin=4"),
               ("**.subckt inverter a y", "**.subckt inverter y a")]
    for old, new in changes:
        changed = tmp_path / "changed.spice"
        changed.write_text(text.replace(old, new))
        assert netlist_digest(changed) != KNOWN_DIGEST


def test_digest_of_a_missing_netlist_fails(tmp_path):
    with pytest.raises(FiguresError, match="absent.spice"):
        netlist_digest(tmp_path / "absent.spice")


# CHECK AGAINST THE FIGURES FILE
def test_check_passes_on_the_recorded_netlist(tmp_path):
    path = recorded(tmp_path, {"inverter.spice": KNOWN_DIGEST})
    assert check_netlists(path, ["inverter.spice"], inverter_root(tmp_path)).corner == "tt"


def test_changed_netlist_fails_naming_the_figures_file(tmp_path):
    path = recorded(tmp_path, {"inverter.spice": KNOWN_DIGEST})
    root = inverter_root(tmp_path)
    netlist = root / "inverter.spice"
    netlist.write_text(netlist.read_text().replace("pmos_rvt nfin=2", "pmos_rvt nfin=3"))
    with pytest.raises(FiguresError, match=re.escape(str(path)) + ".*inverter.spice changed"):
        check_netlists(path, ["inverter.spice"], root)


def test_missing_netlist_fails(tmp_path):
    path = recorded(tmp_path, {"inverter.spice": KNOWN_DIGEST})
    root = inverter_root(tmp_path)
    (root / "inverter.spice").unlink()
    with pytest.raises(FiguresError, match=re.escape(str(path)) + ".*inverter.spice is missing"):
        check_netlists(path, ["inverter.spice"], root)


def test_missing_digest_entry_fails(tmp_path):
    root = inverter_root(tmp_path)
    (root / "buffer.spice").write_text(KNOWN.read_text())
    path = recorded(tmp_path, {"inverter.spice": KNOWN_DIGEST})
    with pytest.raises(FiguresError, match=re.escape(str(path)) + ": no digest of buffer.spice"):
        check_netlists(path, ["inverter.spice", "buffer.spice"], root)

    path = recorded(tmp_path, None)
    with pytest.raises(FiguresError, match=re.escape(str(path)) + ": no digest of inverter.spice"):
        check_netlists(path, ["inverter.spice"], root)


# LOAD AND SAVE
def test_save_and_load_keep_the_generator_and_the_digests(tmp_path):
    figures = load(CASES / "figures_tt.json")
    figures.generator = "python -m caylo.characterise --corner tt"
    figures.netlists = {"inverter.spice": KNOWN_DIGEST}
    path = tmp_path / "saved.json"
    figures.save(path)
    data = json.loads(path.read_text())
    assert data["generator"] == figures.generator and data["netlists"] == figures.netlists
    again = load(path)
    assert again.generator == figures.generator and again.netlists == figures.netlists


def test_figures_without_the_entries_still_load(tmp_path):
    data = json.loads((CASES / "figures_tt.json").read_text())
    data.pop("generator", None)
    data.pop("netlists", None)
    path = tmp_path / "older.json"
    path.write_text(json.dumps(data))
    figures = load(path)
    assert figures.generator == "" and figures.netlists == {}


@pytest.mark.parametrize("netlists", [{"inverter.spice": "3a71"}, {"inverter.spice": KNOWN_DIGEST.upper()},
                                      ["inverter.spice"], {"inverter.spice": None}])
def test_garbled_digest_entry_fails(tmp_path, netlists):
    with pytest.raises(FiguresError, match="netlists"):
        load(recorded(tmp_path, netlists))
