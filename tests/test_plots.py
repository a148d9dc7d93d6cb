import numpy as np

from caylo import plots


def drift_run(folder, corner, temps):
    folder.mkdir()
    ps = 1e-12
    np.savez(folder / "drift.npz", corner=corner, temps=temps, errors=np.array([[0.0] * 4, [20.0] * 4]) * ps,
             left=np.full((2, 4), -20 * ps), right=np.full((2, 4), 20 * ps), after_errors=np.full(4, -1 * ps),
             after_left=np.full(4, -20 * ps), after_right=np.full(4, 20 * ps))
    return str(folder)


def test_drift_plot_of_two_corners_is_written(tmp_path):
    runs = [drift_run(tmp_path / "tt", "tt", (-40.0, 25.0)), drift_run(tmp_path / "ff", "ff", (125.0, -40.0))]
    out = tmp_path / "drift.png"
    assert plots.main([*runs, str(out), "--drift"]) == 0
    assert out.read_bytes()[:4] == b"\x89PNG"


def test_a_run_without_its_file_fails(tmp_path, capsys):
    empty = tmp_path / "empty"
    empty.mkdir()
    assert plots.main([str(empty), str(tmp_path / "drift.png"), "--drift"]) == 1
    assert "no drift.npz" in capsys.readouterr().err
    assert plots.main([str(empty), str(tmp_path / "eye.png")]) == 1
    assert not (tmp_path / "drift.png").exists()
