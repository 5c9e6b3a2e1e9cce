import math

import numpy
import pytest

from yanora.model import LinearCurve, distorted, reference, tau_q
from yanora.model.table1 import response_q, sensitivity


# TABLE 1 EXAMPLE
def test_table1_omega0_shift(capsys):
    """THD(|Vo|) = THD(|Vm|) = 0.8% must move omega_0 by -0.40%, as the text of Fig. 3 says."""
    shift = distorted(q=10, h_max=1, theta_p=0, thd_vi=0, thd_vm=0.008, thd_vo=0.008).w0_ratio - 1
    with capsys.disabled():
        print(f"\nTable 1 example: THD(|Vo|) = THD(|Vm|) = 0.8% moves omega_0 by {100 * shift:+.3f}%")
    assert round(100 * shift, 2) == -0.40


def test_table1_shift_is_the_same_with_enhancement():
    theta_p = math.asin((1 - 1 / 2.35) / 10)
    quiet = distorted(10, 1, theta_p, 0, 0, 0).w0_ratio
    loud = distorted(10, 1, theta_p, 0, 0.008, 0.008).w0_ratio
    assert round(100 * (loud / quiet - 1), 2) == -0.40


def test_second_point_by_hand():
    """Q = 10, Q sin(theta_p) = 0.2, THD(|Vi|) = 1%, THD(|Vm|) = 0.5%, THD(|Vo|) = 2%.

    alpha_i = sqrt(0.99) = 0.994987, alpha_m = sqrt(0.995) = 0.997497, alpha_o = sqrt(0.98) = 0.989949
    gamma_p = sqrt(0.997497 / 0.989949) = 1.003805, 1 - rho_c gamma_p = 1 - 0.2 * 1.003805 = 0.799239
    Q = 10 * 1.003805 / 0.799239 = 12.5595
    H_max = (0.994987 / 0.989949) / 0.799239 = 1.25756
    theta_p = asin(0.02) = 0.0200013, cos(0.0200013 / sqrt(2)) = 0.999900
    omega_0 ratio = 0.999900 * sqrt(0.989949 * 0.997497) = 0.999900 * 0.993716 = 0.993617
    """
    found = distorted(q=10, h_max=1, theta_p=math.asin(0.02), thd_vi=0.01, thd_vm=0.005, thd_vo=0.02)
    assert found.q == pytest.approx(12.5595, abs=1e-4)
    assert found.h_max == pytest.approx(1.25756, abs=1e-5)
    assert found.w0_ratio == pytest.approx(0.993617, abs=1e-6)


# TABLE 1 SENSITIVITIES
TABLE1 = {
    ("w0_ratio", "vi"): lambda tau: 0.0,
    ("w0_ratio", "vm"): lambda tau: -0.25,
    ("w0_ratio", "vo"): lambda tau: -0.25,
    ("q", "vi"): lambda tau: 0.0,
    ("q", "vm"): lambda tau: -0.25 * tau,
    ("q", "vo"): lambda tau: 0.25 * tau,
    ("h_max", "vi"): lambda tau: -0.5 * tau,
    ("h_max", "vm"): lambda tau: -0.25 * (tau - 1),
    ("h_max", "vo"): lambda tau: 0.25 * (tau + 1),
}
ZERO = 0.005                # a zero entry of the table, 2% of the least entry that is not zero

CASES = [pytest.param(parameter, node, tau, id=f"{parameter}-{node}-tau{tau:g}",
                      marks=[pytest.mark.xfail(strict=True, reason=(
                          "Table 1 prints -tau_Q/2 for H_max against THD(|Vi|), while eq. (5c) holds alpha(|Vi|) "
                          "outside the enhancement term and gives -1/2 at any tau_Q; the model follows eq. (5c)"))]
                      if (parameter, node) == ("h_max", "vi") and tau != 1 else [])
         for tau in (1, 2.35) for parameter, node in TABLE1]


@pytest.mark.parametrize("parameter, node, tau", CASES)
def test_table1_sensitivity(parameter, node, tau):
    found = sensitivity(parameter, node, tau)
    table = TABLE1[parameter, node](tau)
    if table == 0:
        assert abs(found) < ZERO
    else:
        assert found == pytest.approx(table, rel=0.02)


# SENSE OF THETA_P
@pytest.mark.parametrize("q", [10, 30])
def test_lag_raises_q_as_eq8_says(q):
    theta_p = math.radians(0.3)
    found = response_q(q, theta_p)
    assert found > q
    assert found == pytest.approx(q * tau_q(q, theta_p), rel=0.01)


@pytest.mark.parametrize("q", [10, 30])
def test_lead_lowers_q(q):
    theta_p = math.radians(-0.3)
    found = response_q(q, theta_p)
    assert found < q
    assert found == pytest.approx(q * tau_q(q, theta_p), rel=0.01)


# JUMP RESONANCE
def test_amplitude_loop_of_fig4(capsys):
    result = reference.amplitude_loop()
    width = reference.loop_width_db(result)
    with capsys.disabled():
        print(f"\nFig. 4 loop at {reference.JUMP_RATIO} f0: up and down gains differ by up to {width:.2f} dB")
    assert width > 1.0
    assert numpy.max(result.change) < 1e-3


def test_no_loop_without_distortion():
    result = reference.amplitude_loop(curve=lambda peak: 0.0)
    assert reference.loop_width_db(result) < 0.01


def test_frequency_sweep_dips_omega0_as_fig3():
    result = reference.frequency_sweep()
    curve = LinearCurve()
    top = int(numpy.argmax(result.vo))
    dip = float(numpy.min(result.w0_ratio)) / math.cos(reference.THETA_P / math.sqrt(2)) - 1
    assert 100 * curve(result.vo[top]) == pytest.approx(0.80, abs=0.02)
    assert 100 * dip == pytest.approx(-0.40, abs=0.02)
    assert int(numpy.argmin(result.w0_ratio)) == pytest.approx(top, abs=5)
    assert result.omega[top] < 2 * math.pi * reference.F0
