import cmath
import math
from collections import namedtuple

import numpy
from scipy import optimize


class ModelError(ValueError):
    pass


Distorted = namedtuple("Distorted", "w0_ratio q h_max")

# A curve of the reference form gives THD, cut into alpha by eq. (3), and one of the describing form gives the
# share Gm(A)/Gm0 itself. A curve without a form attribute is a reference curve.
FORMS = ("reference", "describing")
# A share a few per mille over 1 at small amplitude is rounding of the fit for Gm0, not expansion, so a share is
# let through up to this.
SHARE_LIMIT = 1.05


def _number(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} = {value!r} is not a number") from None
    if not math.isfinite(value):
        raise ModelError(f"{name} = {value!r} is not a finite number")
    return value


def _thd(value, name="THD"):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} = {value!r} is not a number") from None
    if not 0 <= value < 1:
        raise ModelError(f"{name} = {value!r} must be a fraction from 0 up to 1 (0.008 for 0.8%)")
    return value


def _alpha_checked(value, name):
    value = _number(value, name)
    if not 0 < value <= 1:
        raise ModelError(f"{name} = {value!r} must be over 0 and at most 1")
    return value


def share(value, name="share"):
    """A describing share, over 0 and at most SHARE_LIMIT."""
    value = _number(value, name)
    if not 0 < value <= SHARE_LIMIT:
        raise ModelError(f"{name} = {value!r} must be over 0 and at most {SHARE_LIMIT:g}")
    return value


def check_form(form):
    if form not in FORMS:
        raise ModelError(f"unknown form {form!r}, not one of {', '.join(FORMS)}")
    return form


def form_of(curve):
    return getattr(curve, "form", "reference")


# EQUATIONS OF THE REFERENCE
def alpha(thd):
    """Eq. (3): the share of an OTA's Gm left in the fundamental, sqrt(1 - THD), with THD as a fraction."""
    return math.sqrt(1 - _thd(thd))


def tau_q(q, theta_p):
    """Eq. (8): the small-signal Q enhancement 1/(1 - Q sin(theta_p)), theta_p in radians and a lag positive."""
    rho = _number(q, "Q") * math.sin(_number(theta_p, "theta_p"))
    if rho >= 1:
        raise ModelError(f"Q sin(theta_p) = {rho:g} is 1 or more, so the loop has no damping left")
    return 1 / (1 - rho)


def distorted_each(q, h_max, theta_p, alpha2, alpha3, alpha4, alpha5):
    """Eqs. (5a) to (5c) with (6a) and (6b), for an alpha of each OTA (gm2 to gm5).

    With one THD curve for all four OTAs, alpha2 = alpha5 = alpha(|Vo|), alpha3 = alpha(|Vm|) and
    alpha4 = alpha(|Vi|), and the forms are the reference's. With a curve of each OTA, the same phase-error
    steps give gamma_p = sqrt(alpha2 alpha3) / alpha5.
    """
    q = _number(q, "Q")
    h_max = _number(h_max, "H_max")
    theta_p = _number(theta_p, "theta_p")
    alpha2, alpha3, alpha4, alpha5 = (_alpha_checked(value, f"alpha{index}")
                                      for index, value in zip(range(2, 6), (alpha2, alpha3, alpha4, alpha5)))
    return _eq5(q, h_max, theta_p, alpha2, alpha3, alpha4, alpha5)


def _eq5(q, h_max, theta_p, alpha2, alpha3, alpha4, alpha5):
    if q <= 0:
        raise ModelError(f"Q = {q!r} must be positive")

    rho = q * math.sin(theta_p)
    gamma = math.sqrt(alpha2 * alpha3) / alpha5
    if rho * gamma >= 1:
        raise ModelError(f"rho_c gamma_p = {rho * gamma:g} is 1 or more, so the loop has no damping left")
    w0_ratio = math.cos(theta_p / math.sqrt(2)) * math.sqrt(alpha2 * alpha3)
    return Distorted(w0_ratio, q * gamma / (1 - rho * gamma), h_max * alpha4 / alpha5 / (1 - rho * gamma))


def distorted(q, h_max, theta_p, vi=None, vm=None, vo=None, form="reference", *, thd_vi=None, thd_vm=None,
              thd_vo=None):
    """Eqs. (5a) to (5c): w0_ratio (distorted over small-signal omega_0), Q and H_max.

    vi, vm and vo are the figures at |Vi|, |Vm| and |Vo|: THD as fractions in the reference form, describing
    shares in the describing form. The reference form also takes them as thd_vi, thd_vm and thd_vo.
    """
    check_form(form)
    figures = []
    for node, value, thd in (("Vi", vi, thd_vi), ("Vm", vm, thd_vm), ("Vo", vo, thd_vo)):
        if thd is not None and form != "reference":
            raise ModelError(f"thd_{node.lower()} is a THD, which the {form} form does not take")
        if (value is None) == (thd is None):
            raise ModelError(f"distorted needs exactly one figure at |{node}|")
        figures.append(value if thd is None else thd)
    if form == "reference":
        alpha_vi, alpha_vm, alpha_vo = (alpha(_thd(value, f"THD(|{node}|)"))
                                        for node, value in zip(("Vi", "Vm", "Vo"), figures))
        return distorted_each(q, h_max, theta_p, alpha_vo, alpha_vm, alpha_vi, alpha_vo)
    share_vi, share_vm, share_vo = (share(value, f"share(|{node}|)") for node, value in zip(("Vi", "Vm", "Vo"), figures))
    return _eq5(_number(q, "Q"), _number(h_max, "H_max"), _number(theta_p, "theta_p"), share_vo, share_vm, share_vi,
                share_vo)


# TRANSFER FUNCTIONS
def responses(omega, gm2, gm3, gm4, gm5, c6, c7, theta_p, theta4=0.0, theta5=0.0, g_vo=0.0, g_vm=0.0):
    """Vo/Vi and Vm/Vi of the filter at omega (rad/s), complex, from the currents into vo and vm.

    The gm values are the distorted ones of eq. (3). theta_p lags the gm2 gm3 product, so a positive
    theta_p raises Q as eq. (8) says. With theta4, theta5, g_vo and g_vm at zero these are eqs. (4a) and (4b)
    with gm2 gm3 / (C6 C7) as the loop term. theta4 and theta5 lag gm4 and gm5, and g_vo and g_vm are the
    conductances that the OTA outputs put on vo and vm.
    """
    s = 1j * omega
    y_vm = s * c6 + g_vm
    loop = gm2 * gm3 * cmath.exp(-1j * theta_p) / y_vm
    vo = gm4 * cmath.exp(-1j * theta4) / (s * c7 + gm5 * cmath.exp(-1j * theta5) + g_vo + loop)
    return vo, gm2 * vo / y_vm


def t_bp(omega, gm2, gm3, gm4, gm5, c6, c7, theta_p, **extra):
    """Eq. (4a): Vo/Vi at omega."""
    return responses(omega, gm2, gm3, gm4, gm5, c6, c7, theta_p, **extra)[0]


def t_m(omega, gm2, gm3, gm4, gm5, c6, c7, theta_p, **extra):
    """Eq. (4b): Vm/Vi at omega."""
    return responses(omega, gm2, gm3, gm4, gm5, c6, c7, theta_p, **extra)[1]


# RESPONSE SHAPE
Response = namedtuple("Response", "omega_peak q gain")

GRID = 2001                 # points across the range before the peak is refined


def measure(transfer, omega_low, omega_high, grid=GRID):
    """Peak (rad/s), Q from the -3 dB points and peak gain of |transfer(omega)|, found on [omega_low, omega_high]."""
    omegas = numpy.linspace(omega_low, omega_high, grid)
    magnitudes = numpy.array([abs(transfer(omega)) for omega in omegas])
    if not numpy.all(numpy.isfinite(magnitudes)):
        raise ModelError("the response is not finite on the range")
    top = int(numpy.argmax(magnitudes))
    if top in (0, grid - 1):
        raise ModelError(f"the peak lies at an end of {omega_low:g} to {omega_high:g} rad/s")

    # peak
    found = optimize.minimize_scalar(lambda omega: -abs(transfer(omega)), bounds=(omegas[top - 1], omegas[top + 1]),
                                     method="bounded", options={"xatol": 1e-9 * omegas[top], "maxiter": 200})
    omega_peak = float(found.x)
    peak = abs(transfer(omega_peak))
    half = peak / math.sqrt(2)

    # -3 dB points
    below = numpy.nonzero(magnitudes[:top] < half)[0]
    above = numpy.nonzero(magnitudes[top:] < half)[0]
    if not len(below) or not len(above):
        raise ModelError(f"a -3 dB point lies outside {omega_low:g} to {omega_high:g} rad/s")
    low, high = below[-1], top + above[0]
    edge = lambda omega: abs(transfer(omega)) - half
    omega_minus = optimize.brentq(edge, omegas[low], omegas[low + 1], xtol=1e-12 * omega_peak, maxiter=200)
    omega_plus = optimize.brentq(edge, omegas[high - 1], omegas[high], xtol=1e-12 * omega_peak, maxiter=200)
    return Response(omega_peak, omega_peak / (omega_plus - omega_minus), peak)
