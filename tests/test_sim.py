import shutil
from pathlib import Path

import pytest

from yanora.sim import SimError, corner_lines, run

CASES = Path(__file__).resolve().parent / "cases"
ROOT = CASES.parent.parent


def test_figure_of_a_divider(tmp_path):
    assert run(CASES / "runner_divider.sp", ["ratio"], tmp_path)["ratio"] == pytest.approx(0.5, abs=1e-9)


def test_root_in_a_deck_is_the_project_root(tmp_path):
    figures = run(CASES / "runner_root.sp", ["ratio"], tmp_path)
    assert figures["ratio"] == pytest.approx(0.25, rel=1e-9)
    deck = next(tmp_path.glob("runner_root-*")) / "deck.sp"
    assert f"source {ROOT}/tests/cases/runner_root.ngs" in deck.read_text()


def test_each_run_has_its_own_folder(tmp_path):
    run(CASES / "runner_divider.sp", ["ratio"], tmp_path)
    run(CASES / "runner_divider.sp", ["ratio"], tmp_path)
    folders = sorted(path for path in tmp_path.iterdir())
    assert len(folders) == 2
    for folder in folders:
        spiceinit = (folder / ".spiceinit").read_text()
        assert "set num_threads=1" in spiceinit
        assert "psp103.osdi" in spiceinit


@pytest.mark.parametrize("case, says", [
    ("runner_error.sp", "ngspice error"),
    ("runner_exit.sp", "exited with"),
    ("runner_missing.sp", "was not printed"),
    ("runner_garbled.sp", "is not a number"),
    ("runner_nan.sp", "is not a number"),
    ("runner_twice.sp", "printed 2 times"),
])
def test_bad_run_raises(tmp_path, case, says):
    with pytest.raises(SimError, match=says):
        run(CASES / case, ["ratio"], tmp_path)


def test_missing_ngspice_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimError, match="not on the PATH"):
        run(CASES / "runner_divider.sp", ["ratio"], tmp_path)


def test_missing_stdbuf_raises(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "ngspice").symlink_to(shutil.which("ngspice"))
    monkeypatch.setenv("PATH", str(folder))
    with pytest.raises(SimError, match="stdbuf is not on the PATH"):
        run(CASES / "runner_divider.sp", ["ratio"], tmp_path)


def test_corner_lines():
    lines = corner_lines("ss", 3.0, 85, cap="wcs")
    assert lines[0].endswith("cornerMOShv.lib mos_ss")
    assert lines[1].endswith("cornerRES.lib res_typ")
    assert lines[2].endswith("cornerCAP.lib cap_wcs")
    assert lines[3:] == [".param vdd=3", ".temp 85"]
    assert corner_lines("tt", 3.3, 27, mismatch=True, seed=7)[0].endswith("mos_tt_mismatch")


def test_unknown_corner_raises():
    with pytest.raises(SimError, match="unknown corner"):
        corner_lines("nokit", 3.3, 27)
