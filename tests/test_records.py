from pathlib import Path

import pytest

from caylo import records

CASES = Path(__file__).parent / "cases" / "records"


def test_output_figures_and_notes():
    figures, notes = records.parse_output("# lane 0 trained\nerrors = 0\nbits = 144\neye_width_ui = 0.88\n")
    assert figures == {"errors": 0.0, "bits": 144.0, "eye_width_ui": 0.88}
    assert notes == ["lane 0 trained"]


@pytest.mark.parametrize("text", ["errors = none\n", "errors: 0\n", "Traceback (most recent call last)\n"])
def test_garbled_output_fails(text):
    with pytest.raises(records.RecordError):
        records.parse_output(text)


def test_folder_names():
    assert records.folder_setting("ss_temp_-40.0") == ("ss", {"temp": -40.0})
    assert records.folder_setting("tt_cwire_3e-16") == ("tt", {"cwire": 3e-16})
    assert records.folder_setting("ff") == ("ff", {})
    for bad in ("ss_temp", "tt_temp_cold", "_temp_1"):
        with pytest.raises(records.RecordError):
            records.folder_setting(bad)


def test_lane_record_passes_clean_run_and_fails_the_other():
    runs = records.read_runs(CASES, "lane")
    by_corner = {run.corner: run for run in runs}
    assert by_corner["tt"].setting == {"temp": -40.0} and not by_corner["tt"].failed
    assert by_corner["ss"].failed and "stopped" in by_corner["ss"].error
    text = records.lane_record(runs, "signoff sim", 1)
    runs_table = text.split("## Re-centre after drift")[0]
    rows = {line.split("|")[1].strip(): line for line in runs_table.splitlines()
            if line.startswith("| tt") or line.startswith("| ss")}
    assert rows["tt"].rstrip(" |").endswith("pass")
    assert "FAIL" in rows["ss"] and "missing" in rows["ss"]
    assert "ss_temp_125.0" in text.split("## Failures")[1]


def test_missing_runs_fail(tmp_path):
    with pytest.raises(records.RecordError):
        records.read_runs(tmp_path, "lane")
    (tmp_path / "spec" / "lane" / "tt_temp_125.0").mkdir(parents=True)
    runs = records.read_runs(tmp_path, "lane")
    assert runs[0].failed and "command.log" in runs[0].error


def test_wireload_record_judges_the_stretch_width():
    eye = records.Run("ss_cwire_3e-16", "ss", {"cwire": 3e-16},
                      {"height_mv": 70.0, "width_ui": 0.44, "quiet_height_mv": 80.0, "xtalk_loss_mv": 10.0})
    slicer = records.Run("ss_cwire_3e-16", "ss", {"cwire": 3e-16}, {"residual_offset_mv": 2.0})
    text = records.wireload_record([eye], [slicer], ["signoff sim eye", "signoff sim slicer"], [0, 0])
    assert "0.440 UI against the stretch 0.45 UI: NOT MET" in text
    assert "70.0 mV against 60 mV: met" in text
    assert "2.00 mV against 8 mV: met" in text


def recentre_run(**changes):
    figures = {"errors": 0.0, "bits": 144.0, "drift_train_temp_c": 125.0, "recentre_us": 2.3, "recentre_lanes": 16.0,
               "recentre_retrained": 0.0, "drift_outside": 50.0, "recentre_outside": 0.0, "drift_tolerance_c": 60.0,
               "drift_tolerance_bound": 0.0, "recentre_bits": 144.0, "recentre_errors": 0.0}
    figures.update(changes)
    figures = {name: value for name, value in figures.items() if value is not None}
    return records.Run("tt_temp_-40.0", "tt", {"temp": -40.0}, figures)


def recentre_line(run):
    text = records.lane_record([run], "signoff sim", 0)
    part = text.split("## Re-centre after drift")[1]
    return [line for line in part.splitlines() if line.startswith("| tt")][0], text.split("## Failures")[1]


def test_recentre_table_passes_a_clean_proof():
    line, failures = recentre_line(recentre_run())
    assert line == "| tt | -40 | 125 | 2.30 | 16 / 0 | 50 / 0 | 60.0 | 144 | 0 | pass |"
    assert "None." in failures


@pytest.mark.parametrize("change", [{"recentre_errors": 1.0}, {"recentre_bits": 126.0}, {"recentre_lanes": 15.0},
                                    {"recentre_retrained": 1.0}, {"recentre_outside": 1.0},
                                    {"recentre_us": None}])
def test_recentre_table_fails_a_missed_or_missing_figure(change):
    line, failures = recentre_line(recentre_run(**change))
    assert line.endswith("| FAIL |") and "the re-centre proof failed" in failures


def test_recentre_tolerance_that_never_leaves_is_a_bound():
    line, _ = recentre_line(recentre_run(drift_tolerance_c=165.0, drift_tolerance_bound=1.0))
    assert "| >165.0 |" in line
