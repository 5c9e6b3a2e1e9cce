import math
import sys

from .equations import distorted, measure, t_bp, tau_q

PARAMETERS = ("w0_ratio", "q", "h_max")
NODES = ("vi", "vm", "vo")
BASE = 1e-4                 # THD on every input about which the differences are taken
STEP = 1e-5


def sensitivity(parameter, node, tau, q=10.0):
    """d ln P / d THD(node) of eqs. (5a) to (5c) by a central difference, at the theta_p that gives tau."""
    theta_p = math.asin((1 - 1 / tau) / q)

    def log_of(thd):
        thds = {"vi": BASE, "vm": BASE, "vo": BASE, node: thd}
        return math.log(getattr(distorted(q, 1.0, theta_p, thds["vi"], thds["vm"], thds["vo"]), parameter))

    return (log_of(BASE + STEP) - log_of(BASE - STEP)) / (2 * STEP)


def response_q(q, theta_p):
    """Q from the peak and -3 dB points of the eq. (4a) response with omega_0 = 1 rad/s and no distortion."""
    return measure(lambda omega: t_bp(omega, 1.0, 1.0, 1 / q, 1 / q, 1.0, 1.0, theta_p), 0.9, 1.1).q


def main():
    shift = distorted(10, 1, 0, 0, 0.008, 0.008).w0_ratio - 1
    print(f"omega_0 shift at THD(|Vo|) = THD(|Vm|) = 0.8%: {100 * shift:+.3f} %")
    for tau in (1, 2.35):
        print(f"\nd ln P / d THD at tau_Q = {tau:g}")
        print(f"{'':10}" + "".join(f"{node:>10}" for node in NODES))
        for parameter in PARAMETERS:
            print(f"{parameter:10}" + "".join(f"{sensitivity(parameter, node, tau):>10.4f}" for node in NODES))
    print("\nQ tau_Q of eqs. (5b) and (8) against the Q of the eq. (4a) response")
    for q in (10, 30):
        for degrees in (0.3, -0.3):
            theta_p = math.radians(degrees)
            print(f"Q = {q}, theta_p = {degrees:+.1f} deg: {q * tau_q(q, theta_p):.4f} against {response_q(q, theta_p):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
