import math

import numpy

from .curves import LinearCurve
from .sweep import sweep

# THE FILTER OF FIGS. 2 TO 4
# "Q = 150 and tau_Q = 2.35" is read as the measured small-signal Q of the filter, enhancement included, so
# the Q of eq. (1) is 150 / 2.35 and theta_p follows from eq. (8).
Q_ENHANCED = 150.0
TAU_Q = 2.35
Q = Q_ENHANCED / TAU_Q
THETA_P = math.asin((1 - 1 / TAU_Q) / Q)
# The reference gives no peak gain. gm4/gm5 = 1.85 makes the distorted peak of the 0.28 Vrms sweep put 0.8%
# THD on vo, where the text of Fig. 3 puts the -0.4% dip of omega_0.
H_MAX = 1.85
F0 = 1e6                    # the results are read as ratios to f0
C = 1e-12
SWEEP_VRMS = 0.28
JUMP_RATIO = 0.989          # input frequency of the amplitude loop over f0


def values(q=Q, h_max=H_MAX, theta_p=THETA_P):
    """gm2 to gm5, C6, C7 and theta_p of the two-integrator loop with omega_0 = 2 pi F0."""
    omega = 2 * math.pi * F0
    gm5 = omega * C / q
    return {"gm2": omega * C, "gm3": omega * C, "gm4": h_max * gm5, "gm5": gm5, "c6": C, "c7": C,
            "theta_p": theta_p}


def frequency_sweep(low=0.98, high=1.01, count=601, vrms=SWEEP_VRMS, curve=None, **change):
    """Fig. 2: the input frequency stepped from low to high (ratios to f0) at a fixed amplitude."""
    curve = LinearCurve() if curve is None else curve
    omega = 2 * math.pi * F0
    steps = [(omega * ratio, vrms * math.sqrt(2)) for ratio in numpy.linspace(low, high, count)]
    return sweep(steps, curves=curve, **{**values(), **change})


def amplitude_loop(ratio=JUMP_RATIO, low=0.01, high=1.0, count=100, curve=None, **change):
    """Fig. 4: the input amplitude stepped from low to high Vrms and back at ratio times f0, in one sweep.

    The first count steps go up and the last count steps come down.
    """
    curve = LinearCurve() if curve is None else curve
    omega = 2 * math.pi * F0 * ratio
    up = numpy.linspace(low, high, count) * math.sqrt(2)
    steps = [(omega, amplitude) for amplitude in numpy.concatenate([up, up[::-1]])]
    return sweep(steps, curves=curve, **{**values(), **change})


def loop_width_db(result):
    """The largest difference in dB between the gains going up and coming down, at the same amplitude."""
    count = len(result.gain) // 2
    up = 20 * numpy.log10(result.gain[:count])
    down = 20 * numpy.log10(result.gain[count:][::-1])
    return float(numpy.max(numpy.abs(up - down)))
