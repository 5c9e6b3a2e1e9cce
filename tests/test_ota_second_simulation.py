from pathlib import Path

import pytest

from yanora.sim import corner_lines, parse, run
from yanora.study.common import ibias_lines, run_log
from yanora.study.ota_tradeoff import DEGENERATION, DEGENERATION_FIGURES, degenerated_gm

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
TT = corner_lines("tt", 3.3, 27)


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    """Gm of the loop OTA from the ota_ac bench and the pair's operating point, both at tt and nominal bias."""
    folder = tmp_path_factory.mktemp("second")
    cells = [CELLS / f"{name}.spice" for name in ("ota_bias", "ota_loop", "ota_gain", "ota_damping", "ota_damping_tail_halved")]
    bench = run(ROOT / "benches" / "ota_ac.sp", ["gm_loop_us"], folder / "ac", TT, cells)
    point = parse(run_log(DEGENERATION, folder / "op", TT + ibias_lines(1), cells[:2]), DEGENERATION_FIGURES, "op")
    gm, gmb, resistance = (point[name] for name in DEGENERATION_FIGURES)
    found = {"bench": bench["gm_loop_us"], "plain": degenerated_gm(gm, resistance),
             "body": degenerated_gm(gm, resistance, gmb_us=gmb)}
    print(f"\nGm of the loop OTA at tt, nominal bias: {found['bench']:.3f} uS from ota_ac; "
          f"gm {gm:.3f} uS, gmb {gmb:.3f} uS, R {resistance / 2:.3f} kOhm a side; "
          f"gm/(1 + gm R) {found['plain']:.3f} uS ({100 * (found['plain'] / found['bench'] - 1):+.1f}%), "
          f"gm/(1 + (gm + gmb) R) {found['body']:.3f} uS ({100 * (found['body'] / found['bench'] - 1):+.1f}%)")
    return found


@pytest.mark.xfail(strict=True, reason="gm/(1 + gm R) reads 18.15 uS against 15.90 uS from ota_ac (+14%), because "
                   "the pair's sources sit about 0.76 V above the substrate and gmb (10.1 uS against gm of 45.4 uS) "
                   "adds to the degeneration; gm/(1 + (gm + gmb) R) reads 16.00 uS (+0.6%)")
def test_gm_of_the_bench_against_the_pair_without_body_effect(figures):
    assert figures["plain"] == pytest.approx(figures["bench"], rel=0.05)


def test_gm_of_the_bench_against_the_pair_with_body_effect(figures):
    assert figures["body"] == pytest.approx(figures["bench"], rel=0.05)
