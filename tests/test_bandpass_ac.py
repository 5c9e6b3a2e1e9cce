import math
import re
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq, minimize_scalar

from yanora import records
from yanora.sim import SimError, corner_lines, run

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "ac.sp"
CASES = Path(__file__).resolve().parent / "cases"
TT = corner_lines("tt", 3.3, 27)
FIGURES = ["f0_hz", "q", "gain_db"]


def biquad_edges(f0, q):
    """The -3 dB frequencies of a second-order bandpass."""
    half = 1 / (2 * q)
    root = math.sqrt(1 + half ** 2)
    return f0 * (root - half), f0 * (root + half)


def tuned(folder, f0, q, gain):
    lines = TT + [f".param biquad_f0={f0!r}", f".param biquad_q={q!r}", f".param biquad_gain={gain!r}"]
    return run(BENCH, FIGURES, folder, lines, [CASES / "bandpass_ac_tuned.spice"])


def check(figures, f0, q, gain_db):
    assert figures["f0_hz"] == pytest.approx(f0, rel=2e-5)
    assert figures["q"] == pytest.approx(q, rel=1e-4)
    assert figures["gain_db"] == pytest.approx(gain_db, rel=1e-5, abs=1e-4)


# BIQUAD
def test_biquad_matches_hand(tmp_path):
    gm2, gm3, gm4, gm5, c6, c7 = 10e-6, 18e-6, 1.5e-6, 1.2e-6, 3e-12, 1.9e-12 + 0.1e-12
    f0 = math.sqrt(gm2 * gm3 / (c6 * c7)) / (2 * math.pi)
    q = math.sqrt(gm2 * gm3 * c7 / c6) / gm5
    figures = run(BENCH, FIGURES, tmp_path, TT, [CASES / "bandpass_ac_biquad.spice"])
    check(figures, f0, q, 20 * math.log10(gm4 / gm5))
    assert (f0, q) == pytest.approx((871727.5, 9.12871), rel=1e-6)


# At 1.0058 MHz and Q = 100, both coarse points about the peak lie under -3 dB.
@pytest.mark.parametrize("f0, q, gain", [(1.0123e6, 10.0, 1.0), (0.61e6, 4.5, 2.5), (1.93e6, 25.0, 0.3),
                                         (1.0058e6, 100.0, 1.0)])
def test_tuned_biquad_matches_its_parameters(tmp_path, f0, q, gain):
    check(tuned(tmp_path, f0, q, gain), f0, q, 20 * math.log10(gain))


def test_phasors_at_the_peak(tmp_path):
    """peak.ngs leaves v(out) and v(xdut.vm) at f0, where vo = gm4 / gm5 and vm = -j gm2 vo / (w0 C6)."""
    text = BENCH.read_text()
    assert text.count("print gain_db\n") == 1
    names = ["re_vo", "im_vo", "re_vm", "im_vm"]
    extra = "".join(f"let {name} = $peak_{name}\nprint {name}\n" for name in names)
    deck = tmp_path / "ac.sp"
    deck.write_text(text.replace("print gain_db\n", "print gain_db\n" + extra))
    figures = run(deck, FIGURES + names, tmp_path / "runs", TT, [CASES / "bandpass_ac_biquad.spice"])
    w0 = math.sqrt(10e-6 * 18e-6 / (3e-12 * 2e-12))
    hand = {"re_vo": 1.25, "im_vo": 0.0, "re_vm": 0.0, "im_vm": -10e-6 * 1.25 / (w0 * 3e-12)}
    for name, value in hand.items():
        assert figures[name] == pytest.approx(value, abs=1e-3), name


# HIGHER OF TWO PEAKS
def two_peaks(low, high):
    """f0, Q and peak gain in dB of the two-resonator stand-in, from its transfer."""
    def transfer(f):
        total = 0
        for f0, q, gain in ((0.7e6, 15, low), (1.6e6, 12, high)):
            s, w0 = 2j * np.pi * f, 2 * np.pi * f0
            total = total + gain * (w0 / q) * s / (s * s + (w0 / q) * s + w0 * w0)
        return np.abs(total)

    grid = np.geomspace(0.4e6, 2.5e6, 20001)
    top = grid[np.argmax(transfer(grid))]
    found = minimize_scalar(lambda f: -transfer(f), bounds=(top * 0.999, top * 1.001), method="bounded",
                            options={"xatol": 1e-3})
    f0, peak = found.x, transfer(found.x)
    edge = lambda f: transfer(f) - peak / math.sqrt(2)
    lower = brentq(edge, f0 * 0.9, f0, xtol=1e-6)
    upper = brentq(edge, f0, f0 * 1.1, xtol=1e-6)
    return f0, f0 / (upper - lower), 20 * math.log10(peak)


@pytest.mark.parametrize("low, high", [(1.0, 0.8), (0.8, 1.0)])
def test_higher_of_two_peaks_in_either_order(tmp_path, low, high):
    lines = TT + [f".param peaks_low={low}", f".param peaks_high={high}"]
    figures = run(BENCH, FIGURES, tmp_path, lines, [CASES / "bandpass_ac_two_peaks.spice"])
    f0, q, gain_db = two_peaks(low, high)
    check(figures, f0, q, gain_db)
    assert f0 == pytest.approx(0.7e6 if low > high else 1.6e6, rel=2e-3)


# LIMITS
# The coarse sweep's points run from 0.4 MHz to 2.4949 MHz.
@pytest.mark.parametrize("edge", [0.402e6, 2.49e6])
def test_edge_just_inside_the_sweep(tmp_path, edge):
    lower, upper = biquad_edges(1.0, 10.0)
    f0 = edge / (lower if edge < 1e6 else upper)
    check(tuned(tmp_path, f0, 10.0, 1.0), f0, 10.0, 0.0)


@pytest.mark.parametrize("edge", [0.398e6, 2.51e6])
def test_edge_just_outside_the_sweep_raises(tmp_path, edge):
    lower, upper = biquad_edges(1.0, 10.0)
    f0 = edge / (lower if edge < 1e6 else upper)
    with pytest.raises(SimError, match="a -3 dB point lies outside"):
        tuned(tmp_path, f0, 10.0, 1.0)


@pytest.mark.parametrize("f0", [0.403e6, 2.48e6])
def test_sharp_peak_just_inside_the_sweep(tmp_path, f0):
    lower, upper = biquad_edges(f0, 100.0)
    assert lower > 0.4e6 and upper < 2.4949e6
    check(tuned(tmp_path, f0, 100.0, 1.0), f0, 100.0, 0.0)


@pytest.mark.parametrize("f0", [0.399e6, 2.5e6])
def test_sharp_peak_just_outside_the_sweep_raises(tmp_path, f0):
    with pytest.raises(SimError, match="is highest at an end"):
        tuned(tmp_path, f0, 100.0, 1.0)


def test_gain_just_above_the_floor(tmp_path):
    check(tuned(tmp_path, 1.0123e6, 10.0, 1.05e-6), 1.0123e6, 10.0, 20 * math.log10(1.05e-6))


def test_gain_just_below_the_floor_raises(tmp_path):
    with pytest.raises(SimError, match="stays under 1 uV/V"):
        tuned(tmp_path, 1.0123e6, 10.0, 0.95e-6)


def test_q_after_a_search_for_f0_alone_raises(tmp_path):
    text = BENCH.read_text()
    search = "source $ROOT/benches/peak.ngs\n"
    assert text.count(search) == 1
    deck = tmp_path / "ac.sp"
    deck.write_text(text.replace(search, "set peak_f0_only\n" + search))
    with pytest.raises(SimError, match="peak_q: no such variable"):
        run(deck, FIGURES, tmp_path / "runs", TT, [CASES / "bandpass_ac_biquad.spice"])


# MISSING INPUT
def test_open_output_raises(tmp_path):
    with pytest.raises(SimError, match="stays under 1 uV/V"):
        run(BENCH, FIGURES, tmp_path, TT, [CASES / "bandpass_ac_open.spice"])


def test_bench_feeds_the_nominal_ibias_of_the_bias_cell():
    found = re.findall(r"^\.param ibias_nominal=(\S+)u$", BENCH.read_text(), re.M)
    assert [float(value) for value in found] == [records.load_ota()["ota_bias"].ibias]
