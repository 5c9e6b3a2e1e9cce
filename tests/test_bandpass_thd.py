import math
import re
import time
from pathlib import Path

import pytest

from yanora import records
from yanora.sim import SimError, corner_lines, run

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "thd.sp"
LONG = ROOT / "benches" / "study" / "thd_long.sp"
CASES = Path(__file__).resolve().parent / "cases"
FILTER = [ROOT / "cells" / f"{name}.spice" for name in ("ota_loop", "ota_gain", "ota_damping", "ota_bias", "bandpass")]
TT = corner_lines("tt", 3.3, 27)
FAST = corner_lines("ff", 3.6, -40, cap="bcs")
IBIAS_UA = records.load_ota()["ota_bias"].ibias
FIGURES = ["thd_pct", "thd_nominal_pct", "thd_trim_pct", "vout_nominal_mv", "vout_trim_mv", "ibias_ratio_trim"]
TARGET_MV = 141.421
RUNS = "repeat 4"
# The stand-ins reach 1.0 MHz at 1/0.81 of the nominal IBIAS, and the trim search ends within 0.27% of IBIAS.
TRIM_RATIO = 1 / 0.81


def thd(folder, case, lines=(), runs=None):
    """The bench's figures on a stand-in; runs, if given, replaces the bench's largest count of runs."""
    deck = BENCH
    if runs is not None:
        text = BENCH.read_text()
        assert text.count(RUNS) == 1
        deck = Path(folder) / "thd.sp"
        deck.parent.mkdir(parents=True, exist_ok=True)
        deck.write_text(text.replace(RUNS, f"repeat {runs}"))
    return run(deck, FIGURES, Path(folder) / "runs", TT + list(lines), [CASES / f"bandpass_thd_{case}.spice"])


def both(figures, name):
    """The figure at nominal bias and at the trimmed bias."""
    unit = "pct" if name == "thd" else "mv"
    return figures[f"{name}_nominal_{unit}"], figures[f"{name}_trim_{unit}"]


# KNOWN WAVEFORMS
# The bench's step of 1/(100 f0) takes about 0.45% off the harmonics of the B-source waveform, and
# its linear interpolation about 0.04% off the fundamental.
def test_thd_of_one_percent_hd2_and_hd3(tmp_path):
    figures = thd(tmp_path, "harmonics")
    for value in (*both(figures, "thd"), figures["thd_pct"]):
        assert round(value, 2) == 1.41
        assert value == pytest.approx(math.sqrt(2), rel=0.01)
    for value in both(figures, "vout"):
        assert value == pytest.approx(TARGET_MV, rel=1e-3)
    assert figures["ibias_ratio_trim"] == pytest.approx(TRIM_RATIO, rel=3e-3)


def test_thd_of_a_pure_sine(tmp_path):
    figures = thd(tmp_path, "sine")
    for value in (*both(figures, "thd"), figures["thd_pct"]):
        assert 0 <= value < 0.01


# THE LARGER OF TWO BIASES
@pytest.mark.parametrize("case, nominal, trimmed", [
    ("larger_nominal", 1.0, 0.5),
    ("larger_trim", 0.5, 1.0),
])
def test_thd_is_the_larger_of_nominal_and_trimmed_bias(tmp_path, case, nominal, trimmed):
    figures = thd(tmp_path, case)
    assert figures["thd_nominal_pct"] == pytest.approx(nominal, rel=0.01)
    assert figures["thd_trim_pct"] == pytest.approx(trimmed, rel=0.01)
    assert figures["thd_pct"] == max(figures["thd_nominal_pct"], figures["thd_trim_pct"])


# RESCALES
def test_compressive_output_lands_within_three_percent(tmp_path):
    figures = thd(tmp_path, "compressive")
    for value in both(figures, "vout"):
        assert abs(value / TARGET_MV - 1) <= 0.03
        assert value == pytest.approx(140.67, rel=2e-3)


@pytest.mark.parametrize("runs", [1, 2])
def test_compressive_output_with_fewer_runs_voids(tmp_path, runs):
    with pytest.raises(SimError, match="outside 3% of 141.4 mV"):
        thd(tmp_path, "compressive", runs=runs)


@pytest.mark.parametrize("share", [0.971, 1.029])
def test_output_just_inside_three_percent(tmp_path, share):
    figures = thd(tmp_path, "fixed_level", [f".param out_level={share * TARGET_MV / 1000:.6g}"])
    for value in both(figures, "vout"):
        assert value == pytest.approx(share * TARGET_MV, rel=1e-3)


@pytest.mark.parametrize("share", [0.969, 1.031])
def test_output_just_outside_three_percent_voids(tmp_path, share):
    with pytest.raises(SimError, match="outside 3% of 141.4 mV"):
        thd(tmp_path, "fixed_level", [f".param out_level={share * TARGET_MV / 1000:.6g}"], runs=1)


def test_output_that_does_not_follow_the_input_voids(tmp_path):
    with pytest.raises(SimError, match="while the input went from"):
        thd(tmp_path, "fixed_level", [f".param out_level={0.969 * TARGET_MV / 1000:.6g}"])


# GAIN
def test_filter_without_gain_voids(tmp_path):
    with pytest.raises(SimError):
        thd(tmp_path, "no_gain")


def test_gain_just_above_the_floor(tmp_path):
    figures = thd(tmp_path, "floor_above")
    for value in both(figures, "vout"):
        assert value == pytest.approx(TARGET_MV, rel=1e-3)
    assert figures["thd_pct"] < 0.01


def test_gain_just_below_the_floor_voids(tmp_path):
    with pytest.raises(SimError, match="under 0.01"):
        thd(tmp_path, "floor_below")


# BENCH
def test_filter_without_vm_fails(tmp_path):
    with pytest.raises(SimError):
        thd(tmp_path, "no_vm")
    (log,) = (tmp_path / "runs").glob("*/run.log")
    assert ".ic syntax error" in log.read_text()


def test_bench_without_its_peak_script_fails(tmp_path):
    deck = tmp_path / "thd.sp"
    text = BENCH.read_text()
    assert text.count("$ROOT/benches/peak.ngs") == 1
    deck.write_text(text.replace("$ROOT/benches/peak.ngs", "$ROOT/benches/missing.ngs"))
    with pytest.raises(SimError):
        run(deck, FIGURES, tmp_path / "runs", TT, [CASES / "bandpass_thd_sine.spice"])


def test_bench_feeds_the_nominal_ibias_of_the_bias_cell():
    found = re.findall(r"^\.param ibias_nominal=(\S+)u$", BENCH.read_text(), re.M)
    assert [float(value) for value in found] == [IBIAS_UA]


@pytest.mark.parametrize("deck", [BENCH, LONG], ids=["bench", "long run"])
def test_decks_carry_the_nominal_load(deck):
    found = re.findall(r"^\.param cload=(\S+)p$", deck.read_text(), re.M)
    assert [float(value) for value in found] == [records.load_bandpass().cload]


# SECOND SIMULATION
def last_runs(folder):
    """Bias, f0 and input peak of the last run at nominal and at trimmed bias, from the one bench log in folder."""
    (log,) = Path(folder).glob("*/run.log")
    passes = []
    for line in log.read_text().splitlines():
        match = re.match(r"thd run: bias (\S+), f0 (\S+) Hz, run (\d+), input (\S+) V, OUT \S+ V, THD \S+ %$", line)
        if match:
            if match[3] == "1":
                passes.append(None)
            passes[-1] = {"ratio": match[1], "f0": float(match[2]), "input": float(match[4])}
    assert len(passes) == 2, passes
    return passes


@pytest.fixture(scope="module")
def second(tmp_path_factory):
    """THD of the bench and of the long run at tt, nominal bias, and at the fast corner's trimmed bias."""
    folder = tmp_path_factory.mktemp("thd_second")
    found = {}
    for corner, lines in (("tt", TT), ("fast", FAST)):
        start = time.monotonic()
        figures = run(BENCH, FIGURES, folder / corner, lines, FILTER)
        bench_s = time.monotonic() - start
        point = last_runs(folder / corner)[0 if corner == "tt" else 1]
        ratio = point["ratio"]
        start = time.monotonic()
        long = run(LONG, ["thd_long_pct", "vout_long_mv"], folder / f"{corner}_long",
                   lines + [f".param ibias_nominal={IBIAS_UA:g}u", f".param ibias_ratio={ratio}",
                            f".param amplitude={point['input']:g}", f".param frequency={point['f0']:g}"], FILTER)
        long_s = time.monotonic() - start
        short = figures["thd_nominal_pct"] if corner == "tt" else figures["thd_trim_pct"]
        found[corner] = {"short": short, "long": long["thd_long_pct"]}
        print(f"\n{corner} at {ratio} x IBIAS: THD {short:.4f}% from the bench ({bench_s:.0f} s for both biases), "
              f"{long['thd_long_pct']:.4f}% from the long run ({long_s:.0f} s), "
              f"{100 * (short / long['thd_long_pct'] - 1):+.2f}%")
    return found


@pytest.mark.parametrize("corner", ["tt", "fast"])
def test_bench_against_the_long_run(second, corner):
    assert second[corner]["short"] == pytest.approx(second[corner]["long"], rel=0.02)
