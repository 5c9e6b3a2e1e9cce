import cmath
import math

import pytest

from yanora.model import ModelError, alpha, distorted, distorted_each, measure, responses, t_bp, t_m, tau_q

# Unequal values everywhere, so that a swapped gm or capacitor shows
VALUES = dict(gm2=12e-6, gm3=15e-6, gm4=1.3e-6, gm5=1.1e-6, c6=2e-12, c7=2.5e-12, theta_p=0.01)
OMEGA = 2 * math.pi * 0.95e6


# ALPHA AND TAU_Q
def test_alpha_of_the_table1_example():
    assert alpha(0.008) == pytest.approx(0.99599, abs=1e-5)
    assert alpha(0) == 1


@pytest.mark.parametrize("thd", [1.0, 1.0000001, 1.5, -1e-9, float("nan"), float("inf"), "garbled", None])
def test_alpha_refuses_a_thd_out_of_range(thd):
    with pytest.raises(ModelError, match="THD"):
        alpha(thd)


def test_alpha_just_under_one():
    assert alpha(0.9999) == pytest.approx(0.01)


def test_tau_q_by_hand():
    # 1 / (1 - 10 sin(0.3 deg)) = 1 / (1 - 0.0523596) = 1.055253
    assert tau_q(10, math.radians(0.3)) == pytest.approx(1.055253, abs=1e-6)
    assert tau_q(10, math.radians(-0.3)) == pytest.approx(1 / 1.0523596, abs=1e-6)


@pytest.mark.parametrize("rho, passes", [(0.999, True), (1.0, False), (1.001, False)])
def test_tau_q_at_the_loss_of_damping(rho, passes):
    theta_p = math.asin(rho / 10)
    if passes:
        assert tau_q(10, theta_p) == pytest.approx(1 / (1 - rho))
    else:
        with pytest.raises(ModelError, match="no damping"):
            tau_q(10, theta_p)


def test_tau_q_refuses_garbled_input():
    with pytest.raises(ModelError):
        tau_q(10, "0.3 deg")
    with pytest.raises(ModelError):
        tau_q(float("nan"), 0.001)


# DISTORTED PARAMETERS
@pytest.mark.parametrize("which", range(3))
@pytest.mark.parametrize("thd", [1.0, -0.001, float("nan")])
def test_distorted_refuses_each_bad_thd(which, thd):
    thds = [0.001, 0.002, 0.003]
    thds[which] = thd
    with pytest.raises(ModelError, match="THD"):
        distorted(10, 1, 0.001, *thds)


def test_distorted_is_distorted_each_with_one_curve():
    one = distorted(10, 1.2, 0.003, 0.01, 0.004, 0.02)
    each = distorted_each(10, 1.2, 0.003, alpha(0.02), alpha(0.004), alpha(0.01), alpha(0.02))
    assert one == pytest.approx(each)


def test_distorted_each_tells_gm2_from_gm5():
    # gamma_p = sqrt(alpha2 alpha3) / alpha5, so cutting gm5 raises Q and cutting gm2 lowers it
    quiet = distorted_each(10, 1, 0, 1, 1, 1, 1)
    assert distorted_each(10, 1, 0, 1, 1, 1, 0.99).q > quiet.q
    assert distorted_each(10, 1, 0, 0.99, 1, 1, 1).q < quiet.q


@pytest.mark.parametrize("value", [0, 1.0001, -0.5, float("nan")])
def test_distorted_each_refuses_an_alpha_out_of_range(value):
    with pytest.raises(ModelError, match="alpha"):
        distorted_each(10, 1, 0, value, 1, 1, 1)


# TRANSFER FUNCTIONS
def eq4(omega, gm2, gm3, gm4, gm5, c6, c7, theta_p):
    """Eqs. (4a) and (4b) as printed, with C6 C7 in the loop term and the lag sign of eq. (8)."""
    s = 1j * omega
    denominator = s * s + s * gm5 / c7 + gm2 * gm3 / (c6 * c7) * cmath.exp(-1j * theta_p)
    return (gm4 / c7) * s / denominator, (gm2 * gm4 / (c6 * c7)) / denominator


def test_transfer_functions_are_eq4():
    vo, vm = eq4(OMEGA, **VALUES)
    assert t_bp(OMEGA, **VALUES) == pytest.approx(vo, rel=1e-12)
    assert t_m(OMEGA, **VALUES) == pytest.approx(vm, rel=1e-12)


def test_output_conductance_at_vo_adds_to_gm5():
    with_load = responses(OMEGA, **VALUES, g_vo=0.2e-6)
    wider_gm5 = responses(OMEGA, **{**VALUES, "gm5": 1.3e-6})
    assert with_load == pytest.approx(wider_gm5, rel=1e-12)


def test_conductance_at_vm_by_hand():
    # vm = gm2 vo / (j omega C6 + g_vm) and vo = gm4 / (j omega C7 + gm5 + gm2 gm3 e^(-j theta_p) / (j omega C6 + g_vm))
    g_vm = 30e-9
    y_vm = 1j * OMEGA * VALUES["c6"] + g_vm
    vo = VALUES["gm4"] / (1j * OMEGA * VALUES["c7"] + VALUES["gm5"]
                          + VALUES["gm2"] * VALUES["gm3"] * cmath.exp(-1j * VALUES["theta_p"]) / y_vm)
    assert responses(OMEGA, **VALUES, g_vm=g_vm) == pytest.approx((vo, VALUES["gm2"] * vo / y_vm), rel=1e-12)


def test_lags_of_gm4_and_gm5():
    base = t_bp(OMEGA, **VALUES)
    assert t_bp(OMEGA, **VALUES, theta4=0.1) == pytest.approx(base * cmath.exp(-0.1j), rel=1e-12)
    # a lag of gm5 raises the resonance by about sin(theta5) / (2 Q)
    ideal = dict(gm2=1.0, gm3=1.0, gm4=0.1, gm5=0.1, c6=1.0, c7=1.0, theta_p=0.0)
    plain = measure(lambda omega: t_bp(omega, **ideal), 0.8, 1.2)
    lagged = measure(lambda omega: t_bp(omega, **ideal, theta5=math.radians(6)), 0.8, 1.2)
    assert lagged.omega_peak / plain.omega_peak - 1 == pytest.approx(math.sin(math.radians(6)) / 20, rel=0.05)


# RESPONSE SHAPE
def eq1(q, h_max):
    return lambda omega: h_max * (1j * omega / q) / (-omega ** 2 + 1j * omega / q + 1)


@pytest.mark.parametrize("q, h_max", [(10, 1.0), (30, 0.5)])
def test_measure_of_eq1(q, h_max):
    found = measure(eq1(q, h_max), 0.8, 1.25)
    assert found.omega_peak == pytest.approx(1, rel=1e-7)
    assert found.q == pytest.approx(q, rel=1e-7)
    assert found.gain == pytest.approx(h_max, rel=1e-9)


@pytest.mark.parametrize("low, high, message", [(1.01, 1.3, "peak"), (0.7, 0.99, "peak"),
                                                (0.97, 1.2, "-3 dB"), (0.8, 1.03, "-3 dB")])
def test_measure_refuses_a_range_that_misses_a_point(low, high, message):
    with pytest.raises(ModelError, match=message):
        measure(eq1(10, 1.0), low, high)


def test_measure_refuses_a_response_that_is_not_finite():
    with pytest.raises(ModelError, match="finite"):
        measure(lambda omega: float("nan"), 0.8, 1.2)


@pytest.mark.parametrize("heights", [(1.0, 0.5), (0.5, 1.0)])
def test_measure_takes_the_higher_of_two_peaks(heights):
    first, second = eq1(50, heights[0]), eq1(50, heights[1])
    transfer = lambda omega: first(omega) + second(omega / 1.2)
    found = measure(transfer, 0.9, 1.35)
    assert found.omega_peak == pytest.approx(1.0 if heights[0] > heights[1] else 1.2, rel=1e-3)
    assert found.q == pytest.approx(50, rel=0.02)
