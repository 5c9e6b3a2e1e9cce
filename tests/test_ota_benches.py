import math
import re
import subprocess
import sys
from itertools import product
from pathlib import Path

import pytest

from yanora import records
from yanora.sim import SimError, corner_lines, parse, run
from yanora.sim.headroom import HeadroomError, headroom

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CASES = Path(__file__).resolve().parent / "cases"
BIAS = CASES / "ota_bias_ideal.spice"
NO_GAIN = CASES / "ota_no_gain.spice"
TT = corner_lines("tt", 3.3, 27)
IBIAS_UA = records.load_ota()["ota_bias"].ibias


def cos2(degrees):
    return math.cos(math.radians(degrees)) ** 2


def check(figures, expected, rel):
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=rel, abs=1e-6), name


# AC
AC_FIGURES = ["gm_loop_us", "gm_gain_us", "gm_damping_us", "gm_halved_us",
              "theta_loop_deg", "theta_gain_deg", "theta_damping_deg",
              "gout_loop_ns", "gout_gain_ns", "gout_damping_ns",
              "loop_over_damping", "gain_over_damping", "halved_over_damping"]


@pytest.mark.parametrize("standins, expected", [
    ("ota_ac_first.spice", {
        "gm_loop_us": 10 * cos2(0.5), "gm_gain_us": 1.2, "gm_damping_us": cos2(1), "gm_halved_us": 0.85,
        "theta_loop_deg": 0.5, "theta_gain_deg": -2.0, "theta_damping_deg": 1.0,
        "gout_loop_ns": 12.5, "gout_gain_ns": 25.0, "gout_damping_ns": 50.0,
        "loop_over_damping": 10 * cos2(0.5) / cos2(1), "gain_over_damping": 1.2 / cos2(1),
        "halved_over_damping": 0.85 / cos2(1)}),
    ("ota_ac_second.spice", {
        "gm_loop_us": 0.1, "gm_gain_us": 0.8 * cos2(2), "gm_damping_us": 1.0, "gm_halved_us": 1.15,
        "theta_loop_deg": -0.5, "theta_gain_deg": 2.0, "theta_damping_deg": -1.0,
        "gout_loop_ns": 50.0, "gout_gain_ns": 25.0, "gout_damping_ns": 12.5,
        "loop_over_damping": 0.1, "gain_over_damping": 0.8 * cos2(2), "halved_over_damping": 1.15}),
])
def test_ac_of_ideal_standins(tmp_path, standins, expected):
    figures = run(BENCHES / "ota_ac.sp", AC_FIGURES, tmp_path, TT, [BIAS, CASES / standins])
    check(figures, expected, rel=1e-3)


def test_ac_of_an_ota_of_the_wrong_sense(tmp_path):
    figures = run(BENCHES / "ota_ac.sp", AC_FIGURES, tmp_path, TT, [BIAS, CASES / "ota_ac_reversed.spice"])
    check(figures, {"gm_loop_us": -10 * cos2(0.5), "theta_loop_deg": -179.5,
                    "loop_over_damping": -10 * cos2(0.5) / cos2(1), "gm_gain_us": 1.2}, rel=1e-3)


def test_ac_without_gain_raises(tmp_path):
    with pytest.raises(SimError, match="divide"):
        run(BENCHES / "ota_ac.sp", AC_FIGURES, tmp_path, TT, [BIAS, NO_GAIN])


# REACH
REACH_FIGURES = {"reach_up_loop": 2.0, "reach_down_loop": 0.5,
                 "reach_up_gain": 4 ** 0.25, "reach_down_gain": 0.25 ** 0.25,
                 "reach_up_damping": 4.0, "reach_down_damping": 0.25}
ORDER = "foreach ratio 0.25 1 4"


def reach_deck(folder, order):
    text = (BENCHES / "ota_reach.sp").read_text()
    assert text.count(ORDER) == 1
    deck = Path(folder) / "ota_reach.sp"
    deck.write_text(text.replace(ORDER, f"foreach ratio {order}"))
    return deck


@pytest.mark.parametrize("order", ["0.25 1 4", "4 1 0.25"])
def test_reach_of_ideal_standins_in_either_order(tmp_path, order):
    deck = reach_deck(tmp_path, order)
    figures = run(deck, list(REACH_FIGURES), tmp_path / "runs", TT, [BIAS, CASES / "ota_reach_power.spice"])
    check(figures, REACH_FIGURES, rel=1e-4)


def test_reach_with_a_point_left_out_raises(tmp_path):
    deck = reach_deck(tmp_path, "0.25 1")
    with pytest.raises(SimError):
        run(deck, list(REACH_FIGURES), tmp_path / "runs", TT, [BIAS, CASES / "ota_reach_power.spice"])


def test_reach_without_gain_raises(tmp_path):
    with pytest.raises(SimError, match="divide"):
        run(BENCHES / "ota_reach.sp", list(REACH_FIGURES), tmp_path, TT, [BIAS, NO_GAIN])


# HD3
HD3_FIGURES = {"hd3_loop_pct": 1.0, "hd3_gain_pct": 2.0, "hd3_damping_pct": 4.0}


def test_hd3_of_ideal_standins(tmp_path):
    figures = run(BENCHES / "ota_hd3.sp", list(HD3_FIGURES), tmp_path, TT, [BIAS, CASES / "ota_hd3_cubic.spice"])
    check(figures, HD3_FIGURES, rel=5e-3)


def test_hd3_without_gain_raises(tmp_path):
    with pytest.raises(SimError, match="divide"):
        run(BENCHES / "ota_hd3.sp", list(HD3_FIGURES), tmp_path, TT, [BIAS, NO_GAIN])


def test_hd3_just_above_the_fundamental_floor(tmp_path):
    figures = run(BENCHES / "ota_hd3.sp", list(HD3_FIGURES), tmp_path, TT, [BIAS, CASES / "ota_hd3_floor_above.spice"])
    assert figures["hd3_loop_pct"] == pytest.approx(1.0, rel=5e-3)
    assert figures["hd3_gain_pct"] == pytest.approx(0.0, abs=1e-4)


def test_hd3_just_below_the_fundamental_floor_raises(tmp_path):
    with pytest.raises(SimError, match="divide"):
        run(BENCHES / "ota_hd3.sp", list(HD3_FIGURES), tmp_path, TT, [BIAS, CASES / "ota_hd3_floor_below.spice"])


# OP
OP_FIGURES = ["idd_loop_ua", "idd_gain_ua", "idd_damping_ua", "idd_bias_ua", "idd_total_ua", "offset_loop_mv"]


# The bias stand-in draws 4 uA, and the bench's IBIAS comes on top.
@pytest.mark.parametrize("standins, expected", [
    ("ota_op_plus.spice", {"idd_loop_ua": 7.0, "idd_gain_ua": 3.0, "idd_damping_ua": 2.0, "idd_bias_ua": 4.0 + IBIAS_UA,
                           "idd_total_ua": 2 * 7.0 + 3.0 + 2.0 + 4.0 + IBIAS_UA, "offset_loop_mv": 3.0}),
    ("ota_op_minus.spice", {"idd_loop_ua": 6.0, "idd_gain_ua": 2.5, "idd_damping_ua": 1.5, "idd_bias_ua": 4.0 + IBIAS_UA,
                            "idd_total_ua": 2 * 6.0 + 2.5 + 1.5 + 4.0 + IBIAS_UA, "offset_loop_mv": -3.0}),
])
def test_op_of_ideal_standins(tmp_path, standins, expected):
    figures = run(BENCHES / "ota_op.sp", OP_FIGURES, tmp_path, TT, [BIAS, CASES / standins])
    check(figures, expected, rel=1e-4)


def test_op_without_gain_raises(tmp_path):
    with pytest.raises(SimError, match="divide"):
        run(BENCHES / "ota_op.sp", OP_FIGURES, tmp_path, TT, [BIAS, NO_GAIN])


# HEADROOM BENCH
HEADROOM_FIGURES = ["headroom_loop_mv", "headroom_gain_mv", "headroom_damping_mv", "headroom_bias_mv", "headroom_mv"]


def post(log, env=None):
    """The post script as signoff starts it, from the project's root."""
    argv = [sys.executable, "-m", "yanora.sim.headroom", *([str(log)] if log else [])]
    return subprocess.run(argv, cwd=ROOT, env=env, capture_output=True, text=True)


def headroom_run(folder, standins):
    run(BENCHES / "ota_headroom.sp", [], folder, TT, [CASES / standins])
    (log,) = Path(folder).glob("*/run.log")
    return post(log)


def test_headroom_of_kit_devices_matches_hand(tmp_path):
    done = headroom_run(tmp_path / "bench", "ota_headroom_devices.spice")
    assert done.returncode == 0, done.stderr
    figures = parse(done.stdout, HEADROOM_FIGURES, "post")
    hand = run(CASES / "ota_headroom_by_hand.sp", ["loop_mv", "gain_mv", "damping_mv", "bias_mv"], tmp_path / "hand",
               TT + [f".param ibias_nominal={IBIAS_UA:g}u"])
    # The bench's .nodeset starts Newton elsewhere than the hand deck, and the two stop within ngspice's
    # tolerance of each other, some tens of uV apart.
    for name in ("loop", "gain", "damping", "bias"):
        print(f"headroom_{name}_mv {figures[f'headroom_{name}_mv']:.3f}, by hand {hand[f'{name}_mv']:.3f}")
        assert figures[f"headroom_{name}_mv"] == pytest.approx(hand[f"{name}_mv"], abs=0.1)
    assert figures["headroom_mv"] == pytest.approx(min(hand.values()), abs=0.1)


def test_headroom_of_an_instance_without_device_fails(tmp_path):
    done = headroom_run(tmp_path, "ota_headroom_no_device.spice")
    assert done.returncode != 0
    assert "xgain has no MOS" in done.stderr
    assert "headroom_mv" not in done.stdout


# HEADROOM POST SCRIPT
NMOS = "{name}:sg13g2_hv_nmos_psp"
PMOS = "{name}:sg13g2_hv_pmos_psp"


def block(device, model, vds, vdss):
    return [f"{device}:", f"    model              = {model}", f"        vds {vds:>21}", f"       vdss {vdss:>21}"]


def table(point, devices):
    lines = ["Note: Starting dynamic gmin stepping", "headroom point inp {} inn {} out {}".format(*point)]
    lines += block("vdd", "V", "?????????", "?????????")
    for device, vds, vdss in devices:
        model = (PMOS if "pmos" in device else NMOS).format(name=device[2:].rsplit(".", 1)[0])
        lines += block(device, model, vds, vdss)
    lines += block("n.xloop.xr1.nr1", "xloop.xr1:res_rppd", "?????????", "?????????")
    return lines + ["headroom end"]


# Every device sits 1 V above Vdsat at every point unless a case says otherwise.
DEVICES = ["n.xloop.xm1.nsg13_hv_nmos", "n.xloop.xm2.nsg13_hv_pmos", "n.xgain.xm1.nsg13_hv_nmos",
           "n.xdamping.xm1.nsg13_hv_pmos", "n.xbias.xm1.nsg13_hv_nmos"]
POINTS = list(product((-1, 1), repeat=3))
FIRST = "headroom point inp -1 inn -1 out -1\n"


def log(changes=None, points=POINTS, devices=DEVICES):
    """A handwritten log; changes maps (point, device) to its (vds, vdss)."""
    changes = changes or {}
    lines = ["", "Circuit: yanora ota headroom bench"]
    for point in points:
        rows = [(device, *changes.get((point, device), (1.5, 0.5))) for device in devices]
        lines += table(point, rows)
    return "\n".join(lines + ["Note: Simulation executed from .control section"]) + "\n"


def test_headroom_of_handwritten_log():
    result = headroom(log())
    assert {name: value[0] for name, value in result.items()} == pytest.approx(
        {"loop": 1000.0, "gain": 1000.0, "damping": 1000.0, "bias": 1000.0})


@pytest.mark.parametrize("first, second, least", [
    ((1.2, 0.5), (1.5, 0.6), 700.0),
    ((1.5, 0.6), (1.2, 0.5), 700.0),
])
def test_headroom_picks_the_least_device_in_either_order(first, second, least):
    point = (1, -1, 1)
    text = log({(point, DEVICES[0]): first, (point, DEVICES[1]): second})
    margin, device, where = headroom(text)["loop"]
    assert margin == pytest.approx(least)
    assert device == (DEVICES[0] if first[0] == 1.2 else DEVICES[1])
    assert where == point


@pytest.mark.parametrize("early, late", [(0.3, 0.4), (0.4, 0.3)])
def test_headroom_picks_the_least_point_in_either_order(early, late):
    device = DEVICES[2]
    text = log({(POINTS[0], device): (1.0, 1.0 - early), (POINTS[-1], device): (1.0, 1.0 - late)})
    margin, _, where = headroom(text)["gain"]
    assert margin == pytest.approx(1000 * min(early, late))
    assert where == (POINTS[0] if early < late else POINTS[-1])


def test_headroom_takes_magnitudes_of_pmos():
    text = log({(POINTS[3], DEVICES[3]): (-1.0, -0.75)})
    assert headroom(text)["damping"][0] == pytest.approx(250.0)


def test_headroom_may_be_negative():
    text = log({(POINTS[5], DEVICES[4]): (0.2, 0.25)})
    assert headroom(text)["bias"][0] == pytest.approx(-50.0)


@pytest.mark.parametrize("text, says", [
    ("Circuit: yanora ota headroom bench\n", "no headroom table"),
    (log(points=POINTS[:7]), "misses 1 of 8 points"),
    (log(points=POINTS + POINTS[:1]), "appears twice"),
    (log(devices=[device for device in DEVICES if ".xgain." not in device]), "xgain has no MOS"),
    (log({(POINTS[2], DEVICES[0]): ("1.5x", 0.5)}), "is not a number"),
    (log({(POINTS[2], DEVICES[0]): ("nan", 0.5)}), "not a finite number"),
    (log({(POINTS[2], DEVICES[0]): ("?????????", 0.5)}), "is not a number"),
    (log().replace("       vdss", "       vdsat", 1), "is not followed by its model, vds and vdss"),
    (log().replace(FIRST, FIRST + "stray line\n", 1), "cannot parse 'stray line'"),
    (log().rsplit("headroom end", 1)[0], "has no 'headroom end' line"),
    (log().replace("    model              = V\n        vds             ?????????",
                   "    model              = V\n        vds                   1.0", 1), "is no kit MOS"),
])
def test_headroom_of_bad_log_fails(text, says):
    with pytest.raises(HeadroomError, match=says):
        headroom(text)


def test_headroom_with_other_devices_at_one_point_fails():
    devices = DEVICES + ["n.xloop.xm3.nsg13_hv_nmos"]
    text = log(points=POINTS[:1], devices=devices) + log(points=POINTS[1:])
    with pytest.raises(HeadroomError, match="xloop lists other devices"):
        headroom(text)


def test_post_script_reads_signoff_folder(tmp_path):
    (tmp_path / "run.log").write_text(log({(POINTS[6], DEVICES[1]): (1.0, 0.9)}))
    done = post(None, env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert done.returncode == 0, done.stderr
    figures = parse(done.stdout, HEADROOM_FIGURES, "post")
    assert figures["headroom_loop_mv"] == pytest.approx(100.0)
    assert figures["headroom_gain_mv"] == pytest.approx(1000.0)
    assert figures["headroom_mv"] == pytest.approx(100.0)


@pytest.mark.parametrize("device, least", [(DEVICES[0], "loop"), (DEVICES[4], "bias")])
def test_post_script_picks_the_least_instance_in_either_order(tmp_path, device, least):
    (tmp_path / "run.log").write_text(log({(POINTS[1], device): (1.0, 0.8), (POINTS[2], DEVICES[2]): (1.0, 0.7)}))
    done = post(tmp_path / "run.log")
    assert done.returncode == 0, done.stderr
    figures = parse(done.stdout, HEADROOM_FIGURES, "post")
    assert figures[f"headroom_{least}_mv"] == pytest.approx(200.0)
    assert figures["headroom_gain_mv"] == pytest.approx(300.0)
    assert figures["headroom_mv"] == pytest.approx(200.0)


@pytest.mark.parametrize("content, says", [
    (None, "does not exist"),
    (log(points=POINTS[1:]), "misses 1 of 8 points"),
])
def test_post_script_fails_with_a_message(tmp_path, content, says):
    if content is not None:
        (tmp_path / "run.log").write_text(content)
    done = post(tmp_path / "run.log")
    assert done.returncode != 0
    assert says in done.stderr
    assert "headroom_mv" not in done.stdout


def test_post_script_without_a_log_fails():
    done = post(None, env={"PATH": "/usr/bin:/bin"})
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr


def test_benches_feed_the_nominal_ibias_of_the_bias_cell():
    ibias = records.load_ota()["ota_bias"].ibias
    decks = sorted(BENCHES.glob("ota_*.sp"))
    assert [deck.stem for deck in decks] == ["ota_ac", "ota_hd3", "ota_headroom", "ota_op", "ota_reach"]
    for deck in decks:
        found = re.findall(r"^\.param ibias_nominal=(\S+)u$", deck.read_text(), re.M)
        assert [float(value) for value in found] == [ibias], deck.name
