import math
from collections import namedtuple

import numpy

from .equations import ModelError, alpha, responses

Sweep = namedtuple("Sweep", "omega vi vo vm gain w0_ratio change")

OTAS = ("gm2", "gm3", "gm4", "gm5")
INNER = 200                 # iterations at each step
# Plain substitution overshoots on the upper branch near a jump, and with Q = 150 it settled on false loops,
# so each iteration moves the amplitudes this share of the way.
RELAX = 0.3


def _curves(curves):
    if callable(curves):
        return {name: curves for name in OTAS}
    missing = [name for name in OTAS if not callable(curves.get(name))]
    if missing:
        raise ModelError(f"no THD curve for {', '.join(missing)}")
    return {name: curves[name] for name in OTAS}


def sweep(steps, gm2, gm3, gm4, gm5, c6, c7, theta_p, curves, inner=INNER, relax=RELAX, start=(0.0, 0.0), **extra):
    """The iteration of eq. (7) over steps of (omega in rad/s, |Vi| in V peak).

    |Vo| and |Vm| are carried from step to step, from start (quiescent by default). At each step every OTA's Gm
    is cut by the alpha of the amplitude across its inputs (gm4 |Vi|, gm2 and gm5 |Vo|, gm3 |Vm|) and the
    amplitudes are moved towards |T_BP| |Vi| and |T_m| |Vi| a fixed number of times. curves is one THD curve
    for all four OTAs or one by name (gm2 to gm5); extra goes to yanora.model.responses.

    Returns arrays of each step's omega, |Vi|, |Vo| and |Vm| (V peak), the gain |Vo|/|Vi|, the omega_0 ratio of
    eq. (5a) and the relative change of |Vo| in the step's last iteration.
    """
    curves = _curves(curves)
    if not isinstance(inner, int) or inner < 1:
        raise ModelError(f"inner = {inner!r} must be a whole number of 1 or more")
    if not 0 < relax <= 1:
        raise ModelError(f"relax = {relax!r} must be over 0 and at most 1")
    vo, vm = (float(value) for value in start)
    rows = []
    for omega, vi in steps:
        if not omega > 0 or not vi >= 0 or not math.isfinite(omega) or not math.isfinite(vi):
            raise ModelError(f"step ({omega!r}, {vi!r}) needs a positive omega and an amplitude of 0 or more")
        change = 0.0
        for _ in range(inner):
            alpha2, alpha3 = alpha(curves["gm2"](vo)), alpha(curves["gm3"](vm))
            alpha4, alpha5 = alpha(curves["gm4"](vi)), alpha(curves["gm5"](vo))
            to_vo, to_vm = responses(omega, gm2 * alpha2, gm3 * alpha3, gm4 * alpha4, gm5 * alpha5, c6, c7, theta_p,
                                     **extra)
            target_vo, target_vm = abs(to_vo) * vi, abs(to_vm) * vi
            change = abs(target_vo - vo) / target_vo if target_vo > 0 else 0.0
            vo += relax * (target_vo - vo)
            vm += relax * (target_vm - vm)
        w0_ratio = math.cos(theta_p / math.sqrt(2)) * math.sqrt(alpha2 * alpha3)
        rows.append((omega, vi, vo, vm, vo / vi if vi > 0 else math.nan, w0_ratio, change))
    if not rows:
        raise ModelError("the sweep has no steps")
    return Sweep(*(numpy.array(column) for column in zip(*rows)))
