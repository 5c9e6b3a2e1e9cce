import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import ROOT, generated_cases
from yanora import kit
from yanora.checks import rules

CASES = Path(__file__).resolve().parent / "cases" / "rules"
DECK = "libs.tech/klayout/tech/drc/run_drc.py"
METALS = {"M1": "Metal1", "M2": "Metal2", "M3": "Metal3", "M4": "Metal4", "M5": "Metal5"}
LIMIT_E = {"M1": 0.22, "M2": 0.24, "M3": 0.24, "M4": 0.24, "M5": 0.24}


@pytest.fixture(scope="session")
def cases(tmp_path_factory):
    return generated_cases(tmp_path_factory, CASES / "make_cases.py")


def figures(path):
    return {figure.name: figure for figure in rules.measure(path, path.stem)}


def value(path, name):
    return figures(path)[name].value


# LATCH-UP
def test_latchup_just_inside_and_just_past(cases):
    inside, past = figures(cases("lu_inside"))["LU.b"], figures(cases("lu_past"))["LU.b"]

    # farthest N+ corner (12.94, 16.92) to the tie's corner (1, 1)
    assert math.sqrt((12.94 - 1) ** 2 + (16.92 - 1) ** 2) == pytest.approx(19.9, abs=1e-9)
    assert inside.value == pytest.approx(math.sqrt(11.94 ** 2 + 15.92 ** 2), abs=0.002)
    assert past.value == pytest.approx(math.sqrt(12.06 ** 2 + 16.08 ** 2), abs=0.002)
    assert not inside.failed and past.failed
    assert inside.line().startswith("lu_inside LU.b = 19.90")
    assert past.line().startswith("lu_past LU.b = 20.10")


def test_latchup_farthest_point_mid_strip_under_a_gate(cases):
    # ties end at x = 1 and start at x = 40; the strip's top edge at y = 3 is 2 above the ties
    assert value(cases("lu_strip"), "LU.b") == pytest.approx(math.hypot((40 - 1) / 2, 3 - 1), abs=0.002)


@pytest.mark.parametrize("name", ["lu_islands_near_first", "lu_islands_far_first"])
def test_latchup_picks_the_farther_island(cases, name):
    assert value(cases(name), "LU.b") == pytest.approx(13.0, abs=0.002)


@pytest.mark.parametrize("name", ["lu_ties_near_first", "lu_ties_far_first"])
def test_latchup_counts_the_nearer_tie(cases, name):
    assert value(cases(name), "LU.b") == pytest.approx(6.0, abs=0.002)


def test_latchup_leaves_out_the_nwell(cases):
    # the pSD Activ inside NWell, 3 um away, is no tie, and the N+ Activ inside NWell does not count
    assert value(cases("lu_nwell"), "LU.b") == pytest.approx(10.0, abs=0.002)


def test_latchup_without_n_plus_or_without_tie(cases):
    none = figures(cases("lu_no_n_plus"))["LU.b"]
    assert none.value is None and not none.failed
    assert none.line() == "lu_no_n_plus LU.b = none (no N+ Activ outside NWell)"
    lone = figures(cases("lu_no_tie"))["LU.b"]
    assert math.isinf(lone.value) and lone.failed
    assert "no pSD tie" in lone.line()


def kit_deck(path, tables, folder):
    """Markers of each rule from the kit's DRC deck on the cell of path's name, with the deck's exit code."""
    (folder / ".tmp").mkdir(parents=True)
    env = dict(os.environ, TMPDIR=str((folder / ".tmp").resolve()))
    done = subprocess.run([sys.executable, str(kit.path(DECK)), f"--path={path}", f"--topcell={path.stem}", "--mp=1",
                           f"--run_dir={folder}", *[f"--table={table}" for table in tables]], cwd=folder, env=env, capture_output=True, text=True)
    reports = list(folder.glob("*.lyrdb"))
    assert len(reports) == 1, done.stdout[-2000:] + done.stderr[-2000:]
    markers = {}
    for rule in re.findall(r"<item>.*?<category>'([^<]*)'</category>", reports[0].read_text(), re.S):
        markers[rule] = markers.get(rule, 0) + 1
    assert done.returncode == (1 if markers else 0)
    return markers


def test_kit_deck_on_latchup_cases(cases, tmp_path):
    """The kit deck flags only an N+ island with no part within its octagon of 20 um around a tie."""
    names = ("lu_inside", "lu_past", "lu_island_axis", "lu_island_diagonal")
    found = {name: kit_deck(cases(name), ["latchup"], tmp_path / name) for name in names}
    assert found == {"lu_inside": {}, "lu_past": {}, "lu_island_axis": {"LU.b": 1}, "lu_island_diagonal": {}}

    # ours on the same cases: inside, past, and islands wholly 20.1 um away on an axis and on a 3-4-5 diagonal
    assert [figures(cases(name))["LU.b"].failed for name in names] == [False, True, True, True]


# WIDE-LINE SPACE
@pytest.mark.parametrize("metal", list(METALS))
def test_wide_space_just_under_and_over(cases, metal):
    under, over = figures(cases("e_under")), figures(cases("e_over"))
    assert under[f"{metal}.e"].value == pytest.approx(LIMIT_E[metal] - 0.005, abs=1e-6)
    assert over[f"{metal}.e"].value == pytest.approx(LIMIT_E[metal] + 0.005, abs=1e-6)
    assert under[f"{metal}.e"].failed and not over[f"{metal}.e"].failed

    under, over = figures(cases("f_under")), figures(cases("f_over"))
    assert under[f"{metal}.f"].value == pytest.approx(0.595, abs=1e-6)
    assert over[f"{metal}.f"].value == pytest.approx(0.605, abs=1e-6)
    assert under[f"{metal}.f"].failed and not over[f"{metal}.f"].failed


def test_top_metal_space_just_under_and_over(cases):
    under, over = figures(cases("tm2_under"))["TM2.bR"], figures(cases("tm2_over"))["TM2.bR"]
    assert under.value == pytest.approx(4.995, abs=1e-6) and under.failed
    assert over.value == pytest.approx(5.005, abs=1e-6) and not over.failed


@pytest.mark.parametrize("name", ["e_width_at", "e_width_below", "f_width_at", "f_width_below", "tm2_width_at", "tm2_width_below"])
def test_lines_at_or_under_the_width_do_not_count(cases, name):
    found = figures(cases(name))
    wanted = [f"{metal}.e" for metal in METALS] if name.startswith("e_") else [f"{metal}.f" for metal in METALS] if name.startswith("f_") else ["TM2.bR"]
    for figure in wanted:
        assert found[figure].value is None and " wider than " in found[figure].note, found[figure].line()
    assert not any(figure.failed for figure in found.values())


@pytest.mark.parametrize("name", ["e_run_at", "e_run_below", "f_run_at", "f_run_below", "tm2_run_at", "tm2_run_below"])
def test_runs_at_or_under_the_run_do_not_count(cases, name):
    found = figures(cases(name))
    wanted = [f"{metal}.e" for metal in METALS] if name.startswith("e_") else [f"{metal}.f" for metal in METALS] if name.startswith("f_") else ["TM2.bR"]
    for figure in wanted:
        assert found[figure].value is None and "over a run above" in found[figure].note, found[figure].line()
    assert not any(figure.failed for figure in found.values())


def test_ten_micron_line_counts_in_both_classes(cases):
    # a 10 um run is no run above 10 um, but it is one above 1 um
    found = figures(cases("f_run_at"))
    assert found["M1.f"].value is None
    assert found["M1.e"].value == pytest.approx(0.595, abs=1e-6) and not found["M1.e"].failed


@pytest.mark.parametrize("order", ["near_first", "far_first"])
def test_two_spaces_pick_the_smaller(cases, order):
    found = figures(cases(f"e_two_{order}"))
    for metal in METALS:
        assert found[f"{metal}.e"].value == pytest.approx(LIMIT_E[metal] + 0.01, abs=1e-6)
    found = figures(cases(f"f_two_{order}"))
    for metal in METALS:
        assert found[f"{metal}.f"].value == pytest.approx(0.62, abs=1e-6)
    assert value(cases(f"tm2_two_{order}"), "TM2.bR") == pytest.approx(5.2, abs=1e-6)


def test_kit_deck_on_wide_line_cases(cases, tmp_path):
    """Every case 5 nm under its space, then every other wide-line case, side by side in one cell each."""
    tables = ["metal1", "metaln", "topmetal2"]
    names = [name for name, *_ in rules.WIDE_SPACES]
    assert kit_deck(cases("deck_wide_under"), tables, tmp_path / "under") == {name: 1 for name in names}
    assert kit_deck(cases("deck_wide_clean"), tables, tmp_path / "clean") == {}
    assert [name for name, figure in figures(cases("deck_wide_under")).items() if figure.failed] == names
    assert not any(figure.failed for figure in figures(cases("deck_wide_clean")).values())


def test_plan_values_match_the_kit():
    drc = json.loads(kit.path("libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json").read_text())["drc_rules"]
    assert rules.LATCHUP == ("LU.b", kit.rule("LU_b"))
    for name, layer, limit, width, run in rules.WIDE_SPACES:
        prefix, suffix = name.split(".")
        key = "TM2" if prefix == "TM2" else "M1" if prefix == "M1" else "Mn"
        if prefix == "TM2":
            assert (limit, width, run) == (drc[f"{key}_{suffix}"], drc[f"{key}_{suffix}_w"], drc[f"{key}_{suffix}_cr"])
        else:
            assert (limit, width, run) == (kit.rule(f"{key}_{suffix}"), kit.rule(f"{key}_{suffix}_w"), kit.rule(f"{key}_{suffix}_cr"))


# INPUTS AND COMMAND LINE
@pytest.mark.parametrize("name, message", [("absent", "no such file"), ("empty", "file is empty"),
                                           ("garbled", "cannot be read as GDS"), ("missing_cell", "has no cell missing_cell")])
def test_bad_inputs_fail(cases, name, message):
    with pytest.raises(rules.RulesError, match=message):
        rules.measure(cases(name), name)


def test_command_line(cases, tmp_path, capsys):
    table = tmp_path / "rules.txt"
    assert rules.main([str(cases("lu_inside")), str(cases("e_over")), "--out", str(table)]) == 0
    printed = capsys.readouterr().out
    assert printed == table.read_text()
    assert printed.splitlines()[-1] == f"verdict: pass, 2 cells, {2 * (1 + len(rules.WIDE_SPACES))} figures, none over the limit"

    assert rules.main([str(cases("lu_inside")), str(cases("lu_past"))]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "verdict: FAIL, 1 over the limit (lu_past LU.b)"
    assert rules.main([str(cases("lu_inside")), str(cases("absent")), str(cases("garbled"))]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "verdict: FAIL, 2 not measured (absent, garbled)"
    assert rules.main([str(cases("lu_inside")), "--cell", "nocell"]) == 1
    assert "nocell error:" in capsys.readouterr().out
    with pytest.raises(SystemExit):
        rules.main([str(cases("lu_inside")), str(cases("lu_past")), "--cell", "lu_inside"])


def test_module_runs_as_a_command(cases):
    done = subprocess.run([sys.executable, "-m", "yanora.checks.rules", str(cases("e_under"))], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert "e_under M1.e = 0.215 um (limit 0.22 um, margin -0.005 um)" in done.stdout


def test_built_primitives_keep_their_limits(built):
    for name, path in built.items():
        found = rules.measure(path, name)
        assert len(found) == 1 + len(rules.WIDE_SPACES)
        assert not [figure.line() for figure in found if figure.failed]
