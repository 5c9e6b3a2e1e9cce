import math
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from yanora import records
from yanora.sim import SimError, corner_lines, run

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
STUDY = BENCHES / "study" / "vcm_return.sp"
CASES = Path(__file__).resolve().parent / "cases"
TT = corner_lines("tt", 3.3, 27)
SLOW = corner_lines("ss", 3.0, 85, cap="wcs")
IBIAS_UA = records.load_ota()["ota_bias"].ibias
CLOAD = 0.1e-12
BOLTZMANN = 1.380649e-23


def test_benches_hold_the_nominal_ibias_of_the_record():
    for deck in (BENCHES / "op.sp", BENCHES / "noise.sp", BENCHES / "vcm.sp", STUDY):
        assert f".param ibias_nominal={IBIAS_UA:g}u\n" in deck.read_text(), deck.name


# OP
OP_FIGURES = ["idd_ua", "vo_offset_mv", "vm_offset_mv"]


# Each stand-in's resistor across the supply draws vdd / R, and the bench's IBIAS comes on top.
@pytest.mark.parametrize("standin, expected", [
    ("bandpass_op_first.spice", {"idd_ua": 3.3 / 330e3 * 1e6 + IBIAS_UA, "vo_offset_mv": 3.0, "vm_offset_mv": -7.0}),
    ("bandpass_op_second.spice", {"idd_ua": 3.3 / 110e3 * 1e6 + IBIAS_UA, "vo_offset_mv": -7.0, "vm_offset_mv": 3.0}),
])
def test_op_of_ideal_standins(tmp_path, standin, expected):
    figures = run(BENCHES / "op.sp", OP_FIGURES, tmp_path, TT, [CASES / standin])
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=1e-6), name


def test_op_without_vm_raises(tmp_path):
    with pytest.raises(SimError, match="vm"):
        run(BENCHES / "op.sp", OP_FIGURES, tmp_path, TT, [CASES / "bandpass_op_no_vm.spice"])


@pytest.mark.xfail(strict=True, reason="ngspice warns of a singular matrix, falls back to a transient op and "
                                       "leaves the floating nodes at 0 V, and the runner takes that solution")
def test_op_with_floating_out_and_vm_raises(tmp_path):
    with pytest.raises(SimError):
        run(BENCHES / "op.sp", OP_FIGURES, tmp_path, TT, [CASES / "bandpass_op_floating.spice"])


# NOISE
def resistor_noise_uvrms(resistance, celsius, low=0.5e6, high=2e6):
    """Thermal noise of resistance across the bench's load, integrated from low to high."""
    tau = 2 * math.pi * resistance * CLOAD
    power = 4 * BOLTZMANN * (celsius + 273.15) * resistance * (math.atan(high * tau) - math.atan(low * tau)) / tau
    return 1e6 * math.sqrt(power)


def test_hand_noise_of_a_flat_resistor():
    assert resistor_noise_uvrms(1e3, 27) == pytest.approx(1e6 * math.sqrt(4 * BOLTZMANN * 300.15 * 1e3 * 1.5e6), rel=1e-6)


@pytest.mark.parametrize("standin, resistance", [
    ("bandpass_noise_resistor.spice", 10e3),
    ("bandpass_noise_resistor_high.spice", 40e3),
])
@pytest.mark.parametrize("lines, celsius", [(TT, 27), (SLOW, 85)], ids=["tt", "slow"])
def test_noise_of_a_resistor_matches_hand(tmp_path, standin, resistance, lines, celsius):
    figures = run(BENCHES / "noise.sp", ["vout_uvrms"], tmp_path, lines, [CASES / standin])
    assert figures["vout_uvrms"] == pytest.approx(resistor_noise_uvrms(resistance, celsius), rel=1e-3)


# The kit's NMOS fully on reads 4kT times its on-resistance within 1% (0.6% above it at tt, from the
# device's other noise sources), so a switch in this kit does not read low.
def test_noise_of_a_fully_on_kit_switch_matches_its_resistance(tmp_path):
    ron = run(CASES / "bandpass_noise_switch_by_hand.spice", ["ron_ohm"], tmp_path / "hand", TT)["ron_ohm"]
    figures = run(BENCHES / "noise.sp", ["vout_uvrms"], tmp_path / "bench", TT, [CASES / "bandpass_noise_switch.spice"])
    assert 1e3 < ron < 1e4
    assert figures["vout_uvrms"] == pytest.approx(resistor_noise_uvrms(ron, 27), rel=1e-2)


@pytest.mark.parametrize("standin", ["bandpass_noise_no_gain.spice", "bandpass_noise_negative.spice",
                                     "bandpass_noise_silent.spice", "bandpass_noise_gain_below.spice"])
def test_noise_of_a_dead_filter_or_negative_noise_raises(tmp_path, standin):
    with pytest.raises(SimError, match="divide"):
        run(BENCHES / "noise.sp", ["vout_uvrms"], tmp_path, TT, [CASES / standin])


def test_noise_just_above_the_gain_floor(tmp_path):
    figures = run(BENCHES / "noise.sp", ["vout_uvrms"], tmp_path, TT, [CASES / "bandpass_noise_gain_above.spice"])
    assert figures["vout_uvrms"] == pytest.approx(resistor_noise_uvrms(10e3, 27), rel=1e-3)


@pytest.mark.xfail(strict=True, reason="a negative noise power that a positive one outweighs leaves a positive "
                                       "sum, and the control language cannot walk the per-device sums")
def test_noise_with_a_small_negative_noise_raises(tmp_path):
    with pytest.raises(SimError):
        run(BENCHES / "noise.sp", ["vout_uvrms"], tmp_path, TT, [CASES / "bandpass_noise_negative_small.spice"])


# VCM
VCM_FIGURES = ["vcm_f0_hz", "vcm_gain", "vcm_gain_db", "vcm_ripple_max_mvrms", "vcm_gain_max", "vcm_pin_gain",
               "vcm_pin_current_uarms", "vcm_rs_max_kohm", "vcm_rs_check_pct"]
BAND_HZ = np.linspace(0.5e6, 2e6, 1501)
SHARE = 0.01


class Biquad:
    """The stand-ins' loop with C6 and C7 to VSS: cpin runs from IN to VCM, cself and rself from VCM to VSS."""

    def __init__(self, gm4, gm5, gm2, gm3, c7, c6, cpin=0.0, cself=0.0, rself=math.inf):
        self.gm4, self.gm5, self.gm2, self.gm3 = gm4, gm5, gm2, gm3
        self.c7, self.c6 = c7, c6
        self.cpin, self.cself, self.gself = cpin, cself, 1 / rself

    def f0(self):
        return math.sqrt(self.gm2 * self.gm3 / (self.c6 * (self.c7 + CLOAD))) / (2 * math.pi)

    def loop(self, frequency):
        s = 2j * math.pi * frequency
        return s, s * (self.c7 + CLOAD) + self.gm5 + self.gm2 * self.gm3 / (s * self.c6)

    # From the nodes vo and vm with IN at vi and VCM at vc, and C7 holding the bench's load:
    # vo = (gm4 (vi - vc) + vc (gm5 + gm3 + gm2 gm3 / (s C6))) / D, D = s C7 + gm5 + gm2 gm3 / (s C6)
    def transfer(self, frequency):
        s, d = self.loop(frequency)
        return self.gm4 / d

    def common(self, frequency):
        s, d = self.loop(frequency)
        return 1 + (self.gm3 - s * (self.c7 + CLOAD)) / d

    def pin(self, frequency):
        s, d = self.loop(frequency)
        return 1 + (self.gm3 - self.gm4 - s * (self.c7 + CLOAD)) / d

    # The current into the VCM pin with IN driven and VCM held, and the pin's admittance with IN held
    def pin_current(self, frequency):
        return -2j * math.pi * frequency * self.cpin

    def admittance(self, frequency):
        return 2j * math.pi * frequency * (self.cpin + self.cself) + self.gself

    # A source impedance r moves the pin by -r i0 / (1 + r y), so OUT moves by the share a r / (1 + r y)
    # of its value, with a = hpin i0 / vo.
    def rs_max(self, frequency):
        y = self.admittance(frequency)
        a = self.pin(frequency) * self.pin_current(frequency) / self.transfer(frequency)
        return 1 / (math.sqrt(abs(a) ** 2 / SHARE ** 2 - y.imag ** 2) - y.real)


class Returned(Biquad):
    """The loop of the study copy, with C6 and C7 to VCM and the bench's load to ground."""

    # With u = vo - vc and w = vm - vc: s C6 w = gm2 u and u D = gm4 (vi - vc) - s Cload vc, so the
    # pin carries -(s C7 u + s C6 w) = -u (s C7 + gm2).
    def common(self, frequency):
        s, d = self.loop(frequency)
        return 1 - s * CLOAD / d

    def pin(self, frequency):
        s, d = self.loop(frequency)
        return 1 - (self.gm4 + s * CLOAD) / d

    def pin_current(self, frequency):
        s, d = self.loop(frequency)
        return -self.transfer(frequency) * (s * self.c7 + self.gm2)

    def admittance(self, frequency):
        s, d = self.loop(frequency)
        return (self.gm4 + s * CLOAD) * (s * self.c7 + self.gm2) / d


FIRST = Biquad(1.5e-6, 1.2e-6, 10e-6, 18e-6, 1.9e-12, 3e-12, 20e-15)
SECOND = Biquad(1e-6, 1.5e-6, 12e-6, 8e-6, 2.4e-12, 1.5e-12, 80e-15)
RETURNED = Returned(1.5e-6, 1.2e-6, 10e-6, 10e-6, 1.9e-12, 2e-12)


def test_hand_biquad_at_f0():
    # At f0, D = gm5, so the transfer is gm4 / gm5 and the ripple common to IN and VCM reaches OUT as
    # 1 + gm3 / gm5 - j Q.
    q = 2 * math.pi * FIRST.f0() * (FIRST.c7 + CLOAD) / FIRST.gm5
    assert FIRST.f0() == pytest.approx(871.73e3, rel=1e-5)
    assert q == pytest.approx(9.1287, rel=1e-4)
    assert FIRST.transfer(FIRST.f0()) == pytest.approx(1.25, rel=1e-9)
    assert FIRST.common(FIRST.f0()) == pytest.approx(1 + 15 - 1j * q, rel=1e-9)
    assert FIRST.pin(FIRST.f0()) == pytest.approx(1 + 15 - 1.25 - 1j * q, rel=1e-9)


def vcm_hand(biquad, f0):
    gain = abs(biquad.common(f0))
    return {"vcm_gain": gain, "vcm_gain_db": 20 * math.log10(gain), "vcm_ripple_max_mvrms": 1 / gain,
            "vcm_gain_max": max(abs(biquad.common(frequency)) for frequency in BAND_HZ),
            "vcm_pin_gain": abs(biquad.pin(f0)),
            "vcm_pin_current_uarms": 1e6 * abs(biquad.pin_current(f0)) * 0.1 / abs(biquad.transfer(f0)),
            "vcm_rs_max_kohm": biquad.rs_max(f0) / 1e3, "vcm_rs_check_pct": 1.0}


def check_vcm(figures, biquad):
    # The peak search finds f0 to about 1e-5, and the ripple gains at f0 move about 2% for 0.1% of
    # f0, so the hand figures are taken at the bench's own f0.
    assert figures["vcm_f0_hz"] == pytest.approx(biquad.f0(), rel=1e-4)
    for name, value in vcm_hand(biquad, figures["vcm_f0_hz"]).items():
        assert figures[name] == pytest.approx(value, rel=1e-4), name


@pytest.mark.parametrize("standin, biquad", [
    ("bandpass_vcm_biquad.spice", FIRST),
    ("bandpass_vcm_biquad_second.spice", SECOND),
])
def test_vcm_of_ideal_standins(tmp_path, standin, biquad):
    figures = run(BENCHES / "vcm.sp", VCM_FIGURES, tmp_path, TT, [CASES / standin])
    check_vcm(figures, biquad)
    assert figures["vcm_gain_max"] >= figures["vcm_gain"]


def test_vcm_largest_gain_lies_off_f0():
    # The largest ripple gain of either stand-in lies off f0, so a bench that printed the gain at f0
    # as the largest would fail.
    for biquad in (FIRST, SECOND):
        hand = vcm_hand(biquad, biquad.f0())
        assert hand["vcm_gain_max"] > hand["vcm_gain"] * (1 + 1e-5)


def pin_load_lines(cself, rself):
    return TT + [f".param cself={cself:.6g}", f".param rself={rself:.6g}"]


# The square root in the source impedance is real while cself stays under cpin (k / 0.01 - 1), with
# k = |hpin / transfer| at f0, and rself keeps the denominator positive while 1 / rself stays under
# that root.
def pin_load_limits(f0):
    s = 2j * math.pi * f0
    k = abs(FIRST.pin(f0) / FIRST.transfer(f0))
    cself_limit = FIRST.cpin * (k / SHARE - 1)
    rself_limit = 1 / (abs(s) * FIRST.cpin * math.sqrt(k ** 2 / SHARE ** 2 - 1))
    return cself_limit, rself_limit


def test_hand_pin_load_limits():
    cself_limit, rself_limit = pin_load_limits(FIRST.f0())
    assert cself_limit == pytest.approx(27.73e-12, rel=1e-3)
    assert rself_limit == pytest.approx(FIRST.rs_max(FIRST.f0()), rel=1e-9)


@pytest.mark.parametrize("cself, rself", [(27.4e-12, 1e15), (0.0, 6.7e3)], ids=["cself", "rself"])
def test_vcm_just_inside_a_pin_load_limit(tmp_path, cself, rself):
    figures = run(BENCHES / "vcm.sp", VCM_FIGURES, tmp_path, pin_load_lines(cself, rself),
                  [CASES / "bandpass_vcm_pin_load.spice"])
    cself_limit, rself_limit = pin_load_limits(figures["vcm_f0_hz"])
    assert cself < 0.995 * cself_limit and rself > 1.005 * rself_limit
    check_vcm(figures, Biquad(1.5e-6, 1.2e-6, 10e-6, 18e-6, 1.9e-12, 3e-12, 20e-15, cself, rself))


@pytest.mark.parametrize("cself, rself, says", [
    (28.0e-12, 1e15, "draws too little current"),
    (0.0, 6.5e3, "no source impedance"),
], ids=["cself", "rself"])
def test_vcm_just_past_a_pin_load_limit_raises(tmp_path, cself, rself, says):
    lines = pin_load_lines(cself, rself)
    cself_limit, rself_limit = pin_load_limits(FIRST.f0())
    assert cself > 1.005 * cself_limit or rself < 0.995 * rself_limit
    with pytest.raises(SimError, match=says):
        run(BENCHES / "vcm.sp", VCM_FIGURES, tmp_path, lines, [CASES / "bandpass_vcm_pin_load.spice"])


# With the resistor r in place, VCM sits r 1 uA low in DC, so gm4 reads gm4 (1 + beta dv) on IN and
# gm4 (1 + 2 beta dv) on VCM, dv = -r 1 uA, while the pin moves by s cpin r / (1 + s cpin r) in ac.
def check_share(beta, f0):
    rs = FIRST.rs_max(f0)
    dv = -rs * 1e-6
    s, d = FIRST.loop(f0)
    vc = s * FIRST.cpin * rs / (1 + s * FIRST.cpin * rs)
    c7 = FIRST.c7 + CLOAD
    moved = FIRST.gm4 * (1 + beta * dv) / d + (1 + (FIRST.gm3 - FIRST.gm4 * (1 + 2 * beta * dv) - s * c7) / d) * vc
    return 100 * abs(moved / FIRST.transfer(f0) - 1)


def test_hand_check_share_without_a_dc_shift():
    assert check_share(0.0, FIRST.f0()) == pytest.approx(1.0, rel=1e-9)


@pytest.mark.parametrize("target, holds", [(1.009, True), (1.011, False), (0.991, True), (0.989, False)])
def test_vcm_check_just_either_side_of_its_limit(tmp_path, target, holds):
    f0 = FIRST.f0()
    # A positive beta takes the share below 1%
    beta = brentq(lambda beta: check_share(beta, f0) - target, *((-1, 0) if target > 1 else (0, 1)))
    lines = TT + [f".param beta={beta:.9g}"]
    if holds:
        figures = run(BENCHES / "vcm.sp", VCM_FIGURES, tmp_path, lines, [CASES / "bandpass_vcm_check.spice"])
        assert figures["vcm_rs_check_pct"] == pytest.approx(check_share(beta, figures["vcm_f0_hz"]), rel=2e-4)
    else:
        with pytest.raises(SimError, match="not 1%"):
            run(BENCHES / "vcm.sp", VCM_FIGURES, tmp_path, lines, [CASES / "bandpass_vcm_check.spice"])


@pytest.mark.parametrize("standin, says", [
    ("bandpass_vcm_no_gain.spice", "peak search"),
    ("bandpass_vcm_no_pin_current.spice", "draws too little current"),
])
def test_vcm_of_a_dead_filter_raises(tmp_path, standin, says):
    with pytest.raises(SimError, match=says):
        run(BENCHES / "vcm.sp", VCM_FIGURES, tmp_path, TT, [CASES / standin])


# VCM RETURN STUDY
def test_hand_returned_loop_at_f0():
    # At f0, D = gm5, so ripple common to IN and VCM reaches OUT only through the load to ground, and
    # ripple on the pin alone as 1 - gm4 / gm5 less that path.
    f0 = RETURNED.f0()
    s = 2j * math.pi * f0
    assert f0 == pytest.approx(795.77e3, rel=1e-5)
    assert RETURNED.transfer(f0) == pytest.approx(1.25, rel=1e-9)
    assert RETURNED.common(f0) == pytest.approx(1 - s * CLOAD / 1.2e-6, rel=1e-9)
    assert RETURNED.pin(f0) == pytest.approx(1 - 1.25 - s * CLOAD / 1.2e-6, rel=1e-9)


def test_vcm_return_study_of_ideal_cells(tmp_path):
    figures = run(STUDY, VCM_FIGURES, tmp_path, TT, [CASES / "bandpass_vcm_return_cells.spice"])
    check_vcm(figures, RETURNED)


# MISSING CELLS
@pytest.mark.parametrize("deck", [BENCHES / "op.sp", BENCHES / "noise.sp", BENCHES / "vcm.sp", STUDY],
                         ids=["op", "noise", "vcm", "vcm_return"])
def test_bench_without_its_cells_raises(tmp_path, deck):
    with pytest.raises(SimError, match="unknown subckt"):
        run(deck, [], tmp_path, TT)
