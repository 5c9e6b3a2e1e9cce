import math

import numpy
import pytest

from yanora.model import CurveError, LinearCurve, ModelError, TableCurve, reference, responses, sweep

VALUES = dict(gm2=10e-6, gm3=18e-6, gm4=1.3e-6, gm5=1.1e-6, c6=2e-12, c7=2.5e-12, theta_p=0.002)
OMEGA = math.sqrt(10e-6 * 18e-6 / (2e-12 * 2.5e-12))


class Recorder:
    """A THD curve that keeps every amplitude it was asked for and returns its own constant THD."""

    def __init__(self, thd):
        self.thd = thd
        self.asked = []

    def __call__(self, peak):
        self.asked.append(peak)
        return self.thd


def test_each_ota_sees_its_own_amplitude():
    curves = {name: Recorder(0.0) for name in ("gm2", "gm3", "gm4", "gm5")}
    result = sweep([(OMEGA, 0.05), (OMEGA * 1.01, 0.07)], curves=curves, inner=50, **VALUES)
    vo, vm = responses(OMEGA * 1.01, **VALUES)
    # at the end of the second step the amplitudes have settled on the linear response
    assert result.vo[-1] == pytest.approx(abs(vo) * 0.07, rel=1e-6)
    assert result.vm[-1] == pytest.approx(abs(vm) * 0.07, rel=1e-6)
    assert curves["gm4"].asked[-1] == 0.07
    assert curves["gm2"].asked == curves["gm5"].asked
    assert curves["gm2"].asked[-1] == pytest.approx(result.vo[-1], rel=1e-6)
    assert curves["gm3"].asked[-1] == pytest.approx(result.vm[-1], rel=1e-6)
    # vm and vo differ here (gm2 / (omega C6) is 0.83), so a swap of the two shows
    assert abs(result.vm[-1] / result.vo[-1] - 1) > 0.1


def test_fixed_count_of_iterations():
    curve = Recorder(0.0)
    sweep([(OMEGA, 0.05)] * 3, curves=curve, inner=17, **VALUES)
    assert len(curve.asked) == 3 * 17 * 4


def test_distortion_of_each_ota_moves_its_own_term():
    quiet = sweep([(OMEGA, 0.1)], curves=Recorder(0.0), **VALUES)
    cut_gm4 = sweep([(OMEGA, 0.1)], curves={"gm2": Recorder(0.0), "gm3": Recorder(0.0), "gm4": Recorder(0.04),
                                           "gm5": Recorder(0.0)}, **VALUES)
    cut_gm5 = sweep([(OMEGA, 0.1)], curves={"gm2": Recorder(0.0), "gm3": Recorder(0.0), "gm4": Recorder(0.0),
                                           "gm5": Recorder(0.04)}, **VALUES)
    # at omega_0 the gain is about gm4 / gm5, so alpha = sqrt(0.96) lowers it through gm4 and raises it through gm5
    assert cut_gm4.gain[0] / quiet.gain[0] == pytest.approx(math.sqrt(0.96), rel=0.01)
    assert cut_gm5.gain[0] / quiet.gain[0] == pytest.approx(1 / math.sqrt(0.96), rel=0.01)


def test_state_is_carried_from_step_to_step():
    # one step where the Fig. 4 loop is widest, from a quiet filter and from the upper branch
    values = reference.values()
    omega = 2 * math.pi * reference.F0 * reference.JUMP_RATIO
    loud = reference.amplitude_loop()
    count = len(loud.vi) // 2
    widest = count + int(numpy.argmax(numpy.abs(loud.gain[count:] - loud.gain[:count][::-1])))
    quiet = sweep([(omega, loud.vi[widest])], curves=LinearCurve(), **values)
    carried = sweep([(omega, loud.vi[widest])], curves=LinearCurve(), start=(loud.vo[widest - 1], loud.vm[widest - 1]),
                    **values)
    assert 20 * math.log10(carried.gain[0] / quiet.gain[0]) > 1


@pytest.mark.parametrize("change, message", [
    (dict(inner=0), "inner"), (dict(inner=2.5), "inner"), (dict(relax=0), "relax"), (dict(relax=1.5), "relax"),
])
def test_sweep_refuses_bad_settings(change, message):
    with pytest.raises(ModelError, match=message):
        sweep([(OMEGA, 0.05)], curves=Recorder(0.0), **{**VALUES, **change})


@pytest.mark.parametrize("steps", [[(OMEGA, -0.01)], [(0, 0.01)], [(float("nan"), 0.01)], []])
def test_sweep_refuses_bad_steps(steps):
    with pytest.raises(ModelError):
        sweep(steps, curves=Recorder(0.0), **VALUES)


def test_sweep_needs_a_curve_for_every_ota():
    with pytest.raises(ModelError, match="gm3"):
        sweep([(OMEGA, 0.05)], curves={"gm2": Recorder(0), "gm4": Recorder(0), "gm5": Recorder(0)}, **VALUES)


def test_sweep_past_the_end_of_a_curve_fails():
    short = TableCurve([0.001, 0.01], [1e-5, 1e-3])
    with pytest.raises(CurveError, match="past the last point"):
        sweep([(OMEGA, 0.05)], curves=short, **VALUES)


def test_thd_of_one_in_a_sweep_fails():
    with pytest.raises(ModelError, match="THD"):
        sweep([(OMEGA, 0.05)], curves=Recorder(1.0), **VALUES)


# SECOND CALCULATION OF THE LOOP
def folds():
    """The amplitudes (Vrms) where the steady state of the Fig. 4 filter folds, found without the sweep.

    With no conductance on vm, |Vm| = gm2 alpha(|Vo|) |Vo| / (omega C6), so every |Vo| fixes gm2, gm3 and gm5, and the
    input that holds it is the root of |Vo| = |T_BP| |Vi| in |Vi| alone. The folds are the turning points of |Vi|
    against |Vo|.
    """
    from scipy import optimize

    values = reference.values()
    curve = LinearCurve()
    omega = 2 * math.pi * reference.F0 * reference.JUMP_RATIO

    def held(vo):
        a_vo = math.sqrt(1 - curve(vo))
        vm = values["gm2"] * a_vo * vo / (omega * values["c6"])
        a_vm = math.sqrt(1 - curve(vm))

        def error(vi):
            cut = {**values, "gm2": values["gm2"] * a_vo, "gm3": values["gm3"] * a_vm, "gm5": values["gm5"] * a_vo,
                   "gm4": values["gm4"] * math.sqrt(1 - curve(vi))}
            return abs(responses(omega, **cut)[0]) * vi - vo
        return optimize.brentq(error, 1e-6, 10.0, xtol=1e-12)

    outputs = numpy.linspace(0.05, 6.0, 4000)
    inputs = numpy.array([held(vo) for vo in outputs]) / math.sqrt(2)
    turns = numpy.nonzero(numpy.diff(numpy.sign(numpy.diff(inputs))))[0] + 1
    return sorted(float(inputs[index]) for index in turns)


def test_loop_jumps_where_the_steady_state_folds():
    low, high = folds()
    loop = reference.amplitude_loop()
    count = len(loop.vi) // 2
    vrms = loop.vi[:count] / math.sqrt(2)
    step = vrms[1] - vrms[0]
    up = 20 * numpy.log10(loop.gain[:count])
    down = 20 * numpy.log10(loop.gain[count:][::-1])
    jump_up = vrms[int(numpy.argmax(numpy.diff(up))) + 1]
    jump_down = vrms[int(numpy.argmax(numpy.diff(down)))]
    # the sweep jumps at the first step past each fold
    assert high <= jump_up < high + step
    assert low - step < jump_down <= low
