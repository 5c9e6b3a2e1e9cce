import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from yanora import records
from yanora.sim import SimError, corner_lines, parse, run
from yanora.sim.headroom import HeadroomError, trimmed

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "tune.sp"
CASES = Path(__file__).resolve().parent / "cases"
LAW = CASES / "bandpass_tune_law.spice"
DEVICES = CASES / "bandpass_tune_devices.spice"
NO_DEVICE = CASES / "bandpass_tune_no_device.spice"
TT = corner_lines("tt", 3.3, 27)
FIGURES = ["f0_trim_hz", "q_trim", "gain_trim_db", "idd_trim_ua", "ibias_ratio", "f0_untrimmed_hz", "f0_repeat_hz"]
C6, C7 = 3e-12, 1.9e-12 + 0.1e-12


def law(a2, p2, a3, p3, a4, p4, a5, p5):
    return dict(a2=a2, p2=p2, a3=a3, p3=p3, a4=a4, p4=p4, a5=a5, p5=p5)


def edge_law(ratio, f0):
    """gm2 = gm3 and gm4 = gm5 = gm2 sqrt(C7 / C6) / 10, all as ratio^0.3: f0 at ratio, Q = 10 and 0 dB."""
    a = 2 * math.pi * math.sqrt(C6 * C7) * f0 / ratio ** 0.3
    a5 = a * math.sqrt(C7 / C6) / 10
    return law(a, 0.3, a, 0.3, a5, 0.3, a5, 0.3)


# Each law's f0 goes as ratio^((p2 + p3) / 2).
LAWS = {
    "below": law(9e-6, 0.4, 18e-6, 0.2, 1.2e-6, 0.2, 1.2e-6, 0.0),
    "above": law(14e-6, 0.2, 24e-6, 0.4, 1.6e-6, 0.0, 1.5e-6, 0.1),
    "short_of_low": law(6e-6, 0.1, 20e-6, 0.1, 1e-6, 0.0, 1e-6, 0.0),
    "short_of_high": law(20e-6, 0.1, 30e-6, 0.1, 2e-6, 0.0, 2e-6, 0.0),
    "just_reached_at_4": edge_law(4, 1.0008e6),
    "just_missed_at_4": edge_law(4, 0.9992e6),
    "just_reached_at_quarter": edge_law(0.25, 0.9992e6),
    "just_missed_at_quarter": edge_law(0.25, 1.0008e6),
    "wrong_sense": law(9e-6, -0.4, 18e-6, -0.2, 1.2e-6, 0.0, 1.2e-6, 0.0),
    "no_gain": law(9e-6, 0.4, 18e-6, 0.2, 0.0, 0.0, 1.2e-6, 0.0),
}


def gm(name, part, ratio):
    return LAWS[name][f"a{part}"] * ratio ** LAWS[name][f"p{part}"]


def f0(name, ratio):
    return math.sqrt(gm(name, 2, ratio) * gm(name, 3, ratio) / (C6 * C7)) / (2 * math.pi)


def q(name, ratio):
    return math.sqrt(gm(name, 2, ratio) * gm(name, 3, ratio) * C7 / C6) / gm(name, 5, ratio)


def gain_db(name, ratio):
    return 20 * math.log10(gm(name, 4, ratio) / gm(name, 5, ratio))


def idd_ua(ratio, devices):
    """IBIAS, the law's 20 uA and, with the devices, their 1 and 4 IBIAS, all times the ratio."""
    return (1.5 + 20 + (7.5 if devices else 0)) * ratio


def tune(folder, name, devices=False, deck=BENCH):
    lines = TT + [f".param law_{key}={value!r}" for key, value in LAWS[name].items()]
    return run(deck, FIGURES, folder, lines, [LAW, DEVICES if devices else NO_DEVICE])


def magnitude(name, ratio, frequency):
    """|v(out)| of the stand-in for 1 V at IN: (gm4 / C7) s / (s^2 + (gm5 / C7) s + gm2 gm3 / (C6 C7))."""
    s = 2j * math.pi * frequency
    return abs(gm(name, 4, ratio) / C7 * s / (s * s + gm(name, 5, ratio) / C7 * s + gm(name, 2, ratio) * gm(name, 3, ratio) / (C6 * C7)))


def skew(name, ratio):
    """The side test of trim.ngs: |v| at 1.01 MHz less |v| at 1.0 MHz / 1.01, over their sum."""
    above, below = magnitude(name, ratio, 1.01e6), magnitude(name, ratio, 990.099e3)
    return (above - below) / (above + below)


def bisection(name):
    """The search of trim.ngs on the hand law: the end of its last bracket nearer 1.0 MHz by the skew, and which end."""
    low, high = math.log(0.25), math.log(4)
    for _ in range(10):
        middle = (low + high) / 2
        if skew(name, math.exp(middle)) < 0:
            low = middle
        else:
            high = middle
    if -skew(name, math.exp(low)) < skew(name, math.exp(high)):
        return math.exp(low), "low"
    return math.exp(high), "high"


@pytest.mark.parametrize("name", ["below", "above", "just_reached_at_4", "just_reached_at_quarter"])
def test_skew_changes_sign_where_f0_crosses_one_megahertz(name):
    """The side test agrees with f0 itself on either side of 1.0 MHz, by hand on the stand-in's transfer."""
    for ratio in (0.25, 0.5, 0.9, 1.0, 1.1, 2.0, 4.0):
        assert (skew(name, ratio) > 0) == (f0(name, ratio) > 1e6)


def check_at(figures, name, ratio, devices=False):
    """Every figure as the law gives it at ratio."""
    assert figures["ibias_ratio"] == ratio
    assert figures["f0_trim_hz"] == pytest.approx(f0(name, ratio), rel=2e-5)
    assert figures["q_trim"] == pytest.approx(q(name, ratio), rel=1e-4)
    assert figures["gain_trim_db"] == pytest.approx(gain_db(name, ratio), rel=1e-5, abs=1e-4)
    assert figures["idd_trim_ua"] == pytest.approx(idd_ua(ratio, devices), rel=1e-5)
    assert figures["f0_untrimmed_hz"] == pytest.approx(f0(name, 1), rel=2e-5)
    assert figures["f0_repeat_hz"] == 0


# REACHED
@pytest.mark.parametrize("name, end", [("below", "high"), ("above", "high")])
def test_trim_lands_on_the_hand_ratio(tmp_path, name, end):
    exponent = (LAWS[name]["p2"] + LAWS[name]["p3"]) / 2
    hand = (1e6 / f0(name, 1)) ** (1 / exponent)
    assert (f0(name, 1) < 1e6) == (hand > 1) == (name == "below")
    assert hand == pytest.approx({"below": 1.88362, "above": 0.558410}[name], rel=1e-5)
    figures = tune(tmp_path, name, devices=name == "below")
    # Ten halvings of ln 16 leave a bracket of 0.27%, and the search ends on one of its ends.
    assert figures["ibias_ratio"] == pytest.approx(hand, rel=2.8e-3)
    assert figures["f0_trim_hz"] == pytest.approx(1e6, rel=1e-3)
    assert bisection(name) == (pytest.approx(figures["ibias_ratio"], rel=1e-5), end)
    check_at(figures, name, figures["ibias_ratio"], devices=name == "below")


# The search ends on the lower end of its last bracket in the first case and on the upper in the second.
@pytest.mark.parametrize("name, edge, end", [("just_reached_at_4", 4, "low"), ("just_reached_at_quarter", 0.25, "high")])
def test_trim_just_inside_the_range(tmp_path, name, edge, end):
    figures = tune(tmp_path, name)
    assert bisection(name) == (pytest.approx(figures["ibias_ratio"], rel=1e-5), end)
    assert figures["ibias_ratio"] == pytest.approx(edge, rel=2 * 2.8e-3)
    assert figures["f0_trim_hz"] == pytest.approx(1e6, rel=1e-3)
    check_at(figures, name, figures["ibias_ratio"])


# OUT OF REACH
@pytest.mark.parametrize("name, edge", [
    ("short_of_low", 4), ("short_of_high", 0.25), ("just_missed_at_4", 4), ("just_missed_at_quarter", 0.25),
])
def test_trim_out_of_reach_ends_at_the_edge(tmp_path, name, edge):
    figures = tune(tmp_path, name)
    check_at(figures, name, edge)
    (log,) = tmp_path.glob("*/run.log")
    said = re.findall(r"^trim: 1\.0 MHz is out of reach as f0 reads (\S+) Hz at (\S+) times IBIAS$", log.read_text(), re.M)
    assert len(said) == 1
    assert (float(said[0][0]), float(said[0][1])) == (pytest.approx(f0(name, edge), rel=2e-5), edge)


def test_trim_in_reach_says_nothing_of_reach(tmp_path):
    tune(tmp_path, "above")
    (log,) = tmp_path.glob("*/run.log")
    assert "out of reach" not in log.read_text()


def test_trim_of_the_wrong_sense_raises(tmp_path):
    with pytest.raises(SimError, match="trim: f0 reads"):
        tune(tmp_path, "wrong_sense")


def test_tune_without_gain_raises(tmp_path):
    with pytest.raises(SimError, match="stays under 1 uV/V"):
        tune(tmp_path, "no_gain")


# REPEAT
def test_repeat_at_another_bias_reads_the_difference(tmp_path):
    text = BENCH.read_text()
    assert text.count("alterparam ibias_ratio=1\n") == 1
    deck = tmp_path / "tune.sp"
    deck.write_text(text.replace("alterparam ibias_ratio=1\n", "alterparam ibias_ratio=1.1\n"))
    figures = tune(tmp_path / "runs", "below", deck=deck)
    assert figures["f0_repeat_hz"] == pytest.approx(f0("below", 1.1) - f0("below", 1), rel=1e-3)


# HEADROOM
def post(log, env=None):
    """The post script as signoff starts it, from the project's root."""
    argv = [sys.executable, "-m", "yanora.sim.headroom", "--single", *([str(log)] if log else [])]
    return subprocess.run(argv, cwd=ROOT, env=env, capture_output=True, text=True)


def test_headroom_of_the_trimmed_devices_matches_hand(tmp_path):
    figures = tune(tmp_path / "bench", "below", devices=True)
    (log,) = (tmp_path / "bench").glob("*/run.log")
    done = post(log)
    assert done.returncode == 0, done.stderr
    headroom = parse(done.stdout, ["headroom_mv"], "post")["headroom_mv"]
    hand = run(CASES / "bandpass_tune_by_hand.spice", ["nmos_mv", "pmos_mv"], tmp_path / "hand",
               TT + [f".param hand_ratio={figures['ibias_ratio']!r}"])
    print(f"headroom_mv {headroom:.3f}, by hand {hand}")
    assert headroom == pytest.approx(min(hand["nmos_mv"], hand["pmos_mv"]), abs=0.1)
    assert abs(hand["nmos_mv"] - hand["pmos_mv"]) > 1.0


def test_headroom_of_a_filter_without_kit_mos_fails(tmp_path):
    tune(tmp_path, "below")
    (log,) = tmp_path.glob("*/run.log")
    done = post(log)
    assert done.returncode != 0
    assert "holds no kit MOS" in done.stderr
    assert "headroom_mv" not in done.stdout


# HEADROOM POST SCRIPT
def block(device, model, vds, vdss):
    return [f"{device}:", f"    model              = {model}", f"        vds {vds:>21}", f"       vdss {vdss:>21}"]


def log(devices, marker="headroom trimmed"):
    lines = ["", "Circuit: yanora bandpass tune bench", "f0_trim_hz = 1.000110e+06", marker]
    lines += block("vdd", "V", "?????????", "?????????")
    for device, vds, vdss in devices:
        model = "sg13g2_hv_pmos_psp" if "pmos" in device else "sg13g2_hv_nmos_psp"
        lines += block(device, f"{device[2:].rsplit('.', 1)[0]}:{model}", vds, vdss)
    lines += block("n.xdut.xr1.nr1", "xdut.xr1:res_rppd", "?????????", "?????????")
    return "\n".join(lines + ["headroom end", "f0_repeat_hz = 0"]) + "\n"


NMOS = "n.xdut.xloop.xm1.nsg13_hv_nmos"
PMOS = "n.xdut.xgain.xm4.nsg13_hv_pmos"


@pytest.mark.parametrize("nmos, pmos, least, device", [
    ((1.2, 0.5), (-1.5, -0.6), 700.0, NMOS),
    ((1.5, 0.6), (-1.2, -0.5), 700.0, PMOS),
])
def test_trimmed_picks_the_least_device_in_either_order(nmos, pmos, least, device):
    assert trimmed(log([(NMOS, *nmos), (PMOS, *pmos)])) == pytest.approx((least, device))


def test_trimmed_may_be_negative():
    assert trimmed(log([(NMOS, 0.2, 0.25), (PMOS, -1.0, -0.5)]))[0] == pytest.approx(-50.0)


GOOD = [(NMOS, 1.2, 0.5), (PMOS, -1.5, -0.6)]


@pytest.mark.parametrize("text, says", [
    ("Circuit: yanora bandpass tune bench\n", "holds no 'headroom trimmed' table"),
    (log(GOOD, marker="headroom trim"), "holds no 'headroom trimmed' table"),
    (log(GOOD) + log(GOOD), "a second 'headroom trimmed' table"),
    (log([]), "holds no kit MOS"),
    (log(GOOD).rsplit("headroom end", 1)[0], "has no 'headroom end' line"),
    (log([(NMOS, "1.2x", 0.5)]), "is not a number"),
    (log([(NMOS, "nan", 0.5)]), "not a finite number"),
    (log([(NMOS, "?????????", 0.5)]), "is not a number"),
    (log(GOOD).replace("       vdss", "       vdsat", 1), "is not followed by its model, vds and vdss"),
    (log(GOOD).replace("headroom trimmed\n", "headroom trimmed\nstray line\n", 1), "cannot parse 'stray line'"),
    (log(GOOD).replace("    model              = V\n        vds             ?????????",
                       "    model              = V\n        vds                   1.0", 1), "is no kit MOS"),
])
def test_trimmed_of_bad_log_fails(text, says):
    with pytest.raises(HeadroomError, match=says):
        trimmed(text)


def test_post_script_reads_signoff_folder(tmp_path):
    (tmp_path / "run.log").write_text(log([(NMOS, 1.0, 0.9), (PMOS, -1.5, -0.6)]))
    done = post(None, env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert done.returncode == 0, done.stderr
    assert parse(done.stdout, ["headroom_mv"], "post")["headroom_mv"] == pytest.approx(100.0)
    assert NMOS in done.stdout


@pytest.mark.parametrize("content, says", [(None, "does not exist"), (log([]), "holds no kit MOS")])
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


def test_bench_feeds_the_nominal_ibias_of_the_bias_cell():
    found = re.findall(r"^\.param ibias_nominal=(\S+)u$", BENCH.read_text(), re.M)
    assert [float(value) for value in found] == [records.load_ota()["ota_bias"].ibias]
