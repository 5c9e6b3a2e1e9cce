import math
from collections import namedtuple

import numpy

from .equations import ModelError, alpha, check_form, form_of, responses, share

Sweep = namedtuple("Sweep", "omega vi vo vm gain w0_ratio change")

OTAS = ("gm2", "gm3", "gm4", "gm5")
INNER = 200                 # iterations at each step
# Plain substitution overshoots on the upper branch near a jump, and with Q = 150 it settled on false loops,
# so each iteration moves the amplitudes this share of the way.
RELAX = 0.3


def _curves(curves, form):
    check_form(form)
    if callable(curves):
        curves = {name: curves for name in OTAS}
    missing = [name for name in OTAS if not callable(curves.get(name))]
    if missing:
        raise ModelError(f"no curve for {', '.join(missing)}")
    for name in OTAS:
        if form_of(curves[name]) != form:
            raise ModelError(f"{name}: a curve of the {form_of(curves[name])!r} form, not of the {form!r} form asked for")
    return {name: curves[name] for name in OTAS}


def _shares(curves, form):
    """A function of an OTA's name and amplitude that gives the share of its Gm in the form."""
    if form == "reference":
        return lambda name, peak: alpha(curves[name](peak))
    return lambda name, peak: share(curves[name](peak), f"share of {name} at {peak:g} V")


def sweep(steps, gm2, gm3, gm4, gm5, c6, c7, theta_p, curves, inner=INNER, relax=RELAX, start=(0.0, 0.0),
          form="reference", **extra):
    """The iteration of eq. (7) over steps of (omega in rad/s, |Vi| in V peak).

    |Vo| and |Vm| are carried from step to step, from start (quiescent by default). At each step every OTA's Gm
    is multiplied by its share at the amplitude across its inputs (gm4 |Vi|, gm2 and gm5 |Vo|, gm3 |Vm|) and the
    amplitudes are moved towards |T_BP| |Vi| and |T_m| |Vi| a fixed number of times. curves is one curve for all
    four OTAs or one by name (gm2 to gm5), every one of the form asked for. In the reference form a curve gives
    THD and the share is its alpha (eq. (3)), and in the describing form a curve gives the share itself. extra
    goes to yanora.model.responses.

    Returns arrays of each step's omega, |Vi|, |Vo| and |Vm| (V peak), the gain |Vo|/|Vi|, the omega_0 ratio of
    eq. (5a) and the relative change of |Vo| in the step's last iteration.
    """
    curves = _curves(curves, form)
    share_of = _shares(curves, form)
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
            share2, share3 = share_of("gm2", vo), share_of("gm3", vm)
            share4, share5 = share_of("gm4", vi), share_of("gm5", vo)
            to_vo, to_vm = responses(omega, gm2 * share2, gm3 * share3, gm4 * share4, gm5 * share5, c6, c7, theta_p,
                                     **extra)
            target_vo, target_vm = abs(to_vo) * vi, abs(to_vm) * vi
            change = abs(target_vo - vo) / target_vo if target_vo > 0 else 0.0
            vo += relax * (target_vo - vo)
            vm += relax * (target_vm - vm)
        w0_ratio = math.cos(theta_p / math.sqrt(2)) * math.sqrt(share2 * share3)
        rows.append((omega, vi, vo, vm, vo / vi if vi > 0 else math.nan, w0_ratio, change))
    if not rows:
        raise ModelError("the sweep has no steps")
    return Sweep(*(numpy.array(column) for column in zip(*rows)))
