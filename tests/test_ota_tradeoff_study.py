from pathlib import Path

import pytest

from yanora import records
from yanora.sim import SimError, corner_lines, parse, run
from yanora.study import ota_tradeoff
from yanora.study.common import StudyError, ibias_lines, run_log
from yanora.study.ota_tradeoff import (COLUMNS, DEGENERATION, ac_deck, degenerated_gm, gm_r, reach, scaled_length, spread,
                                       summary, theta_range, variant, write_variant)

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
TT = corner_lines("tt", 3.3, 27)
LOOP = records.load_ota()["ota_loop"]


# VARIANTS
@pytest.mark.parametrize("scale, length", [(0.6, 6.345), (0.8, 8.46), (1, 10.575), (1.25, 13.22), (1.6, 16.92)])
def test_scaled_length_on_the_grid(scale, length):
    assert LOOP.parts["degeneration"].l == 10.575
    assert scaled_length(10.575, scale) == length


def test_variant_changes_only_the_degeneration_length():
    copy = variant(LOOP, 1.25)
    assert copy.name == "ota_loop"
    assert copy.parts["degeneration"].l == 13.22
    assert copy.parts["degeneration"].segments == LOOP.parts["degeneration"].segments
    assert copy.parts["degeneration"].w == LOOP.parts["degeneration"].w
    for part in ("pair", "tail", "cascode", "load"):
        assert copy.parts[part] == LOOP.parts[part]


def test_variant_past_the_kit_length_fails():
    with pytest.raises(records.RecordError, match="below the minimum"):
        variant(LOOP, 0.04)


def test_nominal_variant_is_the_committed_cell(tmp_path):
    written = write_variant(variant(LOOP, 1), tmp_path).read_text().splitlines()
    committed = (ROOT / "cells" / "ota_loop.spice").read_text().splitlines()
    assert written[1] == "* a study variant of ota_loop whose degeneration stripes are 10.575 um long"
    assert [written[0]] + written[2:] == committed


def test_variant_netlist_has_the_scaled_stripes(tmp_path):
    text = write_variant(variant(LOOP, 0.6), tmp_path).read_text()
    assert text.count("rppd w=0.5u l=6.345u b=0") == 12
    assert "l=10.575u" not in text


def test_variant_is_never_written_into_cells():
    with pytest.raises(StudyError, match="never written"):
        write_variant(variant(LOOP, 0.8), ROOT / "cells")


# BENCH COPIES
def test_ac_deck_at_a_ratio(tmp_path):
    text = ac_deck(2.5, tmp_path).read_text()
    assert ".param ibias_ratio=2.5\n" in text
    assert ".param ibias_ratio=1\n" not in text
    assert text.splitlines()[0] == (ROOT / "benches" / "ota_ac.sp").read_text().splitlines()[0]


@pytest.mark.parametrize("change, says", [
    (lambda text: text.replace(".param ibias_ratio=1\n", ""), "holds 0 lines"),
    (lambda text: text.replace(".param ibias_ratio=1\n", ".param ibias_ratio=1\n.param ibias_ratio=1\n"), "holds 2 lines"),
    (lambda text: text.replace(".param ibias_nominal=1.5u", ".param ibias_nominal=1.6u"), "feeds a nominal IBIAS of"),
    (lambda text: text.replace(".param ibias_nominal=1.5u\n", ""), "feeds a nominal IBIAS of \\[\\]"),
])
def test_ac_deck_of_a_changed_bench_fails(tmp_path, change, says):
    assert records.load_ota()["ota_bias"].ibias == 1.5
    bench = tmp_path / "ota_ac.sp"
    bench.write_text(change((ROOT / "benches" / "ota_ac.sp").read_text()))
    with pytest.raises(StudyError, match=says):
        ac_deck(1, tmp_path / "decks", bench)


# ARITHMETIC
def test_gm_r_of_known_numbers():
    assert gm_r(40.0, 100.0) == pytest.approx(2.0)
    assert gm_r(45.0, 66.0) == pytest.approx(1.485)


def test_degenerated_gm_of_known_numbers():
    assert degenerated_gm(40.0, 100.0) == pytest.approx(40 / 3)
    assert degenerated_gm(40.0, 100.0, gmb_us=10.0) == pytest.approx(40 / 3.5)


def ac_table(gm=None, theta=None, gout=None):
    """Figures at every trim point: gm 10 uS, theta 0 and gout 10 nS, unless gm, theta or gout name the point."""
    table = {}
    for corner, ratios in ota_tradeoff.TRIM.items():
        for ratio in ratios:
            point = (corner, ratio)
            table[point] = {"gm_loop_us": (gm or {}).get(point, 10.0), "theta_loop_deg": (theta or {}).get(point, 0.0),
                            "gout_loop_ns": (gout or {}).get(point, 10.0)}
    return table


@pytest.mark.parametrize("fast, slow", [(17.0, 14.5), (14.5, 17.0)])
def test_spread_is_fast_over_slow_in_either_order(fast, slow):
    assert spread(ac_table(gm={("fast", 1): fast, ("slow", 1): slow})) == pytest.approx(fast / slow)


@pytest.mark.parametrize("top, nominal", [(13.0, 10.0), (10.0, 13.0)])
def test_reach_is_4x_over_1x_at_slow_in_either_order(top, nominal):
    table = ac_table(gm={("slow", 4): top, ("slow", 1): nominal, ("tt", 1): 99.0, ("fast", 1): 1.0})
    assert reach(table) == pytest.approx(top / nominal)


@pytest.mark.parametrize("first, second", [(("slow", 4), ("fast", 0.5)), (("fast", 0.5), ("slow", 4))])
def test_theta_range_picks_least_and_greatest_in_either_order(first, second):
    table = ac_table(theta={first: -0.11, second: 0.12, ("tt", 1): 0.04})
    (least, *least_at), (greatest, *greatest_at) = theta_range(table)
    assert (least, tuple(least_at)) == (-0.11, first)
    assert (greatest, tuple(greatest_at)) == (0.12, second)


def test_theta_range_of_all_lags_and_all_leads():
    lags = ac_table(theta={point: 0.05 + index / 100 for index, point in enumerate(ac_table())})
    (least, *least_at), (greatest, *greatest_at) = theta_range(lags)
    assert (least, tuple(least_at)) == (0.05, ("tt", 1))
    assert (greatest, tuple(greatest_at)) == (pytest.approx(0.16), ("fast", 1))
    leads = ac_table(theta={point: -value["theta_loop_deg"] for point, value in lags.items()})
    (least, *least_at), (greatest, *greatest_at) = theta_range(leads)
    assert (least, tuple(least_at)) == (pytest.approx(-0.16), ("fast", 1))
    assert (greatest, tuple(greatest_at)) == (-0.05, ("tt", 1))


DEGENERATION_FIGURES = {"gm_pair_us": 45.0, "gmb_pair_us": 10.0, "r_degeneration_kohm": 66.0}


def test_summary_of_known_numbers():
    table = ac_table(gm={("tt", 1): 15.9, ("slow", 1): 14.7, ("fast", 1): 17.2, ("slow", 4): 19.3},
                     theta={("slow", 4): -0.11, ("fast", 0.5): 0.12},
                     gout={("slow", 2.5): 11.4, ("slow", 4): 16.6, ("tt", 1): 99.0})
    row = summary(1.25, 13.22, DEGENERATION_FIGURES, table)
    assert list(row) == list(COLUMNS)
    assert row["r_half_kohm"] == pytest.approx(33.0)
    assert row["gm_r"] == pytest.approx(1.485)
    assert row["gm_gmb_r"] == pytest.approx(55 * 0.033)
    assert (row["gm_tt_us"], row["gm_slow_us"], row["gm_fast_us"]) == (15.9, 14.7, 17.2)
    assert row["gm_spread"] == pytest.approx(17.2 / 14.7)
    assert row["reach_slow"] == pytest.approx(19.3 / 14.7)
    assert (row["theta_min_deg"], row["theta_min_at"]) == (-0.11, "slow 4x")
    assert (row["theta_max_deg"], row["theta_max_at"]) == (0.12, "fast 0.5x")
    assert (row["gout_slow_2.5x_ns"], row["gout_slow_4x_ns"]) == (11.4, 16.6)


@pytest.mark.parametrize("point", [("fast", 0.6), ("slow", 2.5), ("tt", 1), ("slow", 1)])
def test_summary_with_a_point_left_out_fails(point):
    table = ac_table()
    del table[point]
    with pytest.raises(StudyError, match=f"no ac run at {point[0]} {point[1]:g}x"):
        summary(1, 10.575, DEGENERATION_FIGURES, table)


def test_summary_with_a_figure_left_out_fails():
    table = ac_table()
    del table["slow", 4]["gout_loop_ns"]
    with pytest.raises(StudyError, match="no gout_loop_ns at slow 4x"):
        summary(1, 10.575, DEGENERATION_FIGURES, table)
    with pytest.raises(StudyError, match="no gmb_pair_us"):
        summary(1, 10.575, {"gm_pair_us": 45.0, "r_degeneration_kohm": 66.0}, ac_table())


# SCRIPT
def fake_measure(scales, *args):
    table = ac_table(gm={("fast", 1): 11.0, ("slow", 4): 13.0})
    return [summary(scale, scaled_length(10.575, scale), DEGENERATION_FIGURES, table) for scale in scales], 65


def test_script_writes_its_generator_line(tmp_path, monkeypatch):
    monkeypatch.setattr(ota_tradeoff, "measure", fake_measure)
    out = tmp_path / "ota_tradeoff.csv"
    argv = ["--jobs", "2", "--out", str(out), "--runs", str(tmp_path / "runs")]
    assert ota_tradeoff.main(argv) == 0
    lines = out.read_text().splitlines()
    assert lines[0] == (f"# generated by yanora.study.ota_tradeoff with "
                        f"'python -m yanora.study.ota_tradeoff {' '.join(argv)}'; do not edit")
    assert lines[1] == ",".join(COLUMNS)
    assert [line.split(",")[:2] for line in lines[2:]] == [
        ["0.6", "6.345"], ["0.8", "8.46"], ["1", "10.575"], ["1.25", "13.22"], ["1.6", "16.92"]]
    assert lines[4].split(",")[10:12] == ["1.1", "1.3"]


def test_script_with_a_scale_left_out_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(ota_tradeoff, "measure", lambda scales, *args: fake_measure(scales[:-1]))
    out = tmp_path / "ota_tradeoff.csv"
    assert ota_tradeoff.main(["--out", str(out), "--runs", str(tmp_path / "runs")]) == 1
    assert "every scale once" in capsys.readouterr().err
    assert not out.exists()


# DEGENERATION DECK
def test_degeneration_deck_reads_the_device_and_the_resistor(tmp_path):
    cells = [CASES / "ota_bias_ideal.spice", CASES / "ota_degeneration_device.spice"]
    figures = parse(run_log(DEGENERATION, tmp_path, TT + ibias_lines(1), cells), ota_tradeoff.DEGENERATION_FIGURES, "deck")
    hand = run(CASES / "ota_degeneration_by_hand.sp", ["gm_us", "gmb_us"], tmp_path / "hand", TT)
    print(f"gm {figures['gm_pair_us']:.4f} uS, by hand {hand['gm_us']:.4f} uS; "
          f"gmb {figures['gmb_pair_us']:.4f} uS, by hand {hand['gmb_us']:.4f} uS")
    assert figures["r_degeneration_kohm"] == pytest.approx(50.0, rel=1e-6)
    assert figures["gm_pair_us"] == pytest.approx(hand["gm_us"], rel=1e-3)
    assert figures["gmb_pair_us"] == pytest.approx(hand["gmb_us"], rel=1e-3)


def test_degeneration_deck_without_the_pair_device_fails(tmp_path):
    cells = [CASES / "ota_bias_ideal.spice", CASES / "ota_degeneration_no_device.spice"]
    with pytest.raises(SimError, match="no such device"):
        run_log(DEGENERATION, tmp_path, TT + ibias_lines(1), cells)
