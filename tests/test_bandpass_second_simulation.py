import math
from pathlib import Path

import pytest

from yanora import records
from yanora.model import predict
from yanora.model.curves import load_study
from yanora.model.equations import tau_q
from yanora.sim import corner_lines, run

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
TT = corner_lines("tt", 3.3, 27)
OTA_FIGURES = ["gm_loop_us", "gm_gain_us", "gm_damping_us", "theta_loop_deg",
               "gout_loop_ns", "gout_gain_ns", "gout_damping_ns"]


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    """The OTA benches' Gm, lag and output conductance and the filter's ac figures, all at tt and nominal bias."""
    folder = tmp_path_factory.mktemp("second")
    otas = [CELLS / f"{name}.spice" for name in ("ota_bias", "ota_loop", "ota_gain", "ota_damping", "ota_damping_tail_halved")]
    ota = run(ROOT / "benches" / "ota_ac.sp", OTA_FIGURES, folder / "ota", TT, otas)
    filter_ = run(ROOT / "benches" / "ac.sp", ["f0_hz", "q", "gain_db"], folder / "ac", TT, otas[:4] + [CELLS / "bandpass.spice"])
    record = records.load_bandpass()
    c6 = 1e-12 * record.capacitance_pf("c6")
    c7 = 1e-12 * (record.capacitance_pf("c7") + record.cload)
    return ota, filter_, c6, c7


def hand(ota, c6, c7):
    """f0 and Q of the loop from the OTA benches by hand: the loop Gm, the damping sum and the loop's lag."""
    gm = 1e-6 * ota["gm_loop_us"]
    omega0 = gm / math.sqrt(c6 * c7)
    # conductance at vo from gm3, gm4 and gm5, and gm2's at vm referred to vo by C7/C6
    g_vo = 1e-9 * (ota["gout_loop_ns"] + ota["gout_gain_ns"] + ota["gout_damping_ns"])
    g_vm = 1e-9 * ota["gout_loop_ns"] * c7 / c6
    q_plain = omega0 * c7 / (1e-6 * ota["gm_damping_us"] + g_vo + g_vm)
    return omega0 / (2 * math.pi), q_plain * tau_q(q_plain, math.radians(2 * ota["theta_loop_deg"]))


def test_f0_against_the_loop_gm_and_the_arrays(figures):
    ota, filter_, c6, c7 = figures
    f0, _ = hand(ota, c6, c7)
    print(f"\nf0 {filter_['f0_hz']:.0f} Hz from ac, {f0:.0f} Hz from Gm/sqrt(C6 C7) ({100 * (f0 / filter_['f0_hz'] - 1):+.2f}%)")
    assert f0 == pytest.approx(filter_["f0_hz"], rel=0.02)


def test_q_against_the_damping_sum_and_the_loop_lag(figures):
    ota, filter_, c6, c7 = figures
    _, q = hand(ota, c6, c7)
    print(f"\nQ {filter_['q']:.3f} from ac, {q:.3f} from w0 C7 / (gm5 + g) times tau_Q ({100 * (q / filter_['q'] - 1):+.2f}%)")
    assert q == pytest.approx(filter_["q"], rel=0.05)


def test_loaded_model_against_the_ac_bench(figures):
    _, filter_, c6, c7 = figures
    study = load_study(predict.THD)
    curves = {role: study[cell, "tt", 1] for role, cell in
              (("gm2", "ota_loop"), ("gm3", "ota_loop"), ("gm4", "ota_gain"), ("gm5", "ota_damping"))}
    found = predict.loaded_circuit(predict.load_roles(predict.ROLES)["tt", 1], curves, "tt 1x", (c6, c7))
    print(f"\nloaded model: f0 {found['f0_hz']:.0f} Hz ({100 * (found['f0_hz'] / filter_['f0_hz'] - 1):+.2f}%), "
          f"Q {found['q']:.3f} ({100 * (found['q'] / filter_['q'] - 1):+.2f}%), "
          f"gain {found['gain_db']:+.3f} dB ({found['gain_db'] - filter_['gain_db']:+.3f} dB)")
    assert found["f0_hz"] == pytest.approx(filter_["f0_hz"], rel=0.005)
    assert found["q"] == pytest.approx(filter_["q"], rel=0.02)
    assert found["gain_db"] == pytest.approx(filter_["gain_db"], abs=0.1)
