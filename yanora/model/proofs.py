import argparse
import functools
import math
import re
import shlex
import sys
import tomllib
from pathlib import Path

import numpy

from .. import kit, records
from .curves import CurveError, load_describing, load_study
from .equations import FORMS, ModelError, measure, responses, tau_q
from .predict import PredictionError, circuit, figures_at, load_roles
from .sweep import sweep

MODULE = "yanora.model.proofs"
ROOT = Path(__file__).resolve().parents[2]
DATA = ROOT / "doc" / "data"
THD = DATA / "ota_thd.csv"
ROLES = DATA / "ota_roles.csv"
COPY_ROLES = DATA / "q30_roles.csv"
TAU_Q = DATA / "tau_q_ac.csv"
HYSTERESIS = DATA / "hysteresis.csv"
LARGE_SIGNAL = DATA / "large_signal.csv"
PLOTS = ROOT / "doc"
LIMITS = ROOT / "signoff" / "ota.limits.toml"

# LIMITS OF THE PROOFS
Q_TOLERANCE = 0.05          # predicted against fitted Q, relative
GAIN_TOLERANCE_DB = 0.2     # model against transistor level, point by point away from the folds
LOOP_DB = 1.0               # up and down apart by more than this at a step: a loop
JUMP_DB = 1.0               # a step's gain change over this marks a fold
CHANGE_DB = 0.3             # least gain change that the held form must predict over an amplitude range
DETUNING = 0.97             # drive of the amplitude steps over each system's own small-signal f0
RATIO_TOLERANCE = 0.02      # a study's bias ratio against the tabled ratio whose OTA figures it takes

PASSES = 3                  # rounds of frequency and figures for the small-signal peak
# The model's response is fitted on the grid of the tau_Q study's bench, 80 points in steps of f0/(20 Q) from
# f0 (1 - 1.975/Q), so both fits see the same band.
FIT_POINTS = 80


class ProofError(ValueError):
    pass


# SMALL-SIGNAL FILTER
@functools.cache
def capacitor_scale(corner, limits=LIMITS):
    """The MIM capacitance of a locked corner over its typical value, from the kit's capacitor corner library.

    The kit scales the area and the edge figures of cmim by one factor, cap_cpara, in each corner section.
    """
    try:
        tables = tomllib.loads(Path(limits).read_text()).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ProofError(f"{limits}: cannot read the corners ({error})") from None
    names = [table.get("cap", "typ") for table in tables if table.get("name") == corner]
    if len(names) != 1:
        raise ProofError(f"{limits}: holds {len(names)} corners named {corner!r}, not one")
    library = kit.path(kit.MODELS) / "cornerCAP.lib"
    try:
        text = library.read_text()
    except OSError as error:
        raise ProofError(f"{library}: cannot read ({error.strerror})") from None
    section = re.search(rf"^\.LIB cap_{re.escape(names[0])}\s*$(.*?)^\.ENDL", text, re.M | re.S | re.I)
    factor = section and re.search(r"^\.param\s+cap_cpara\s*=\s*(\S+)\s*$", section[1], re.M)
    if not factor:
        raise ProofError(f"{library}: has no cap_cpara in a section cap_{names[0]}")
    try:
        return float(factor[1])
    except ValueError:
        raise ProofError(f"{library}: cap_{names[0]} sets cap_cpara to {factor[1]!r}") from None


def capacitors(corner="tt", source=records.BANDPASS):
    """C6 and C7 in F at a locked corner, the nominal OUT load counted in C7, from the filter record."""
    record = records.load_bandpass(source)
    scale = capacitor_scale(corner)
    return 1e-12 * scale * record.capacitance_pf("c6"), 1e-12 * (scale * record.capacitance_pf("c7") + record.cload)


def tabled(ratio, ratios, where):
    """The tabled bias ratio that stands for a study's ratio, within RATIO_TOLERANCE."""
    near = min(ratios, key=lambda tabled: abs(math.log(ratio / tabled)))
    if abs(ratio / near - 1) > RATIO_TOLERANCE:
        raise ProofError(f"{where}: bias {ratio:g}x has no tabled ratio within {100 * RATIO_TOLERANCE:g}% "
                         f"(nearest {near:g}x)")
    return near


def small_signal(table, where, capacitors, **change):
    """The loaded circuit at its own small-signal peak: (values, Response), figures read at the peak frequency.

    change replaces entries of the values (a study of theta_p reversed or doubled, say).
    """
    frequency = 1e6
    for _ in range(PASSES):
        values = {**circuit(figures_at(table, frequency, where), True, capacitors), **change}
        omega0 = math.sqrt(values["gm2"] * values["gm3"] / (values["c6"] * values["c7"]))
        found = measure(lambda omega: responses(omega, **values)[0], 0.7 * omega0, 1.4 * omega0)
        frequency = found.omega_peak / (2 * math.pi)
    return values, found


def plain_q(values):
    """Q before enhancement on the loaded damping sum: w0 C7 / (gm5 + g_vo + g_vm C7/C6)."""
    omega0 = math.sqrt(values["gm2"] * values["gm3"] / (values["c6"] * values["c7"]))
    return omega0 * values["c7"] / (values["gm5"] + values["g_vo"] + values["g_vm"] * values["c7"] / values["c6"])


def model_fit(values, found, fit):
    """The biquad fit of the model's own response, on the grid of the tau_Q study's bench about its own peak."""
    f0 = found.omega_peak / (2 * math.pi)
    frequencies = f0 * (1 + (numpy.arange(FIT_POINTS) - (FIT_POINTS - 1) / 2) / (20 * found.q))
    return fit(frequencies, numpy.array([responses(2 * math.pi * f, **values)[0] for f in frequencies]))


def tau_q_rows(cases, fit, capacitors):
    """The tau_Q proof of each transistor-level case: the model's Q against the fitted one.

    capacitors(corner) gives C6 and C7 at a corner, and fit is the tau_Q study's biquad fit. cases are dicts of the tau_Q study (case, corner, ibias_ratio, q_fit, f0_fit_hz); the filter's cases read the
    role study and the copy's read its own. Each row also gives the Q with theta_p reversed and doubled.
    """
    tables = {}
    rows = []
    for case in cases:
        name, corner, ratio = case["case"], case["corner"], float(case["ibias_ratio"])
        where = f"{name} {corner} {ratio:g}x"
        path = {"q10": ROLES, "q30": COPY_ROLES}.get(name)
        if path is None:
            raise ProofError(f"{where}: no role figures for the case {name!r}")
        if path not in tables:
            tables[path] = load_roles(path)
        table = tables[path].get((corner, tabled(ratio, {key[1] for key in tables[path]}, where)))
        if table is None:
            raise ProofError(f"{path}: has no rows for {corner} {ratio:g}x")
        values, found = small_signal(table, where, capacitors(corner))
        row = {"case": name, "corner": corner, "ibias_ratio": ratio, "theta_p_deg": math.degrees(values["theta_p"]),
               "tau_q": tau_q(plain_q(values), values["theta_p"]),
               "f0_model_hz": found.omega_peak / (2 * math.pi), "q_model": model_fit(values, found, fit).q,
               "q_closed": plain_q(values) * tau_q(plain_q(values), values["theta_p"]), "f0_fit_hz": float(case["f0_fit_hz"]), "q_fit": float(case["q_fit"])}
        for sense, theta in (("reversed", -values["theta_p"]), ("doubled", 2 * values["theta_p"])):
            changed, changed_found = small_signal(table, where, capacitors(corner), theta_p=theta)
            row[f"q_{sense}"] = model_fit(changed, changed_found, fit).q
        row["error"] = row["q_model"] / row["q_fit"] - 1
        rows.append(row)
    return rows



# LARGE-SIGNAL MODEL
ROLE_CELLS = (("gm2", "ota_loop"), ("gm3", "ota_loop"), ("gm4", "ota_gain"), ("gm5", "ota_damping"))


def load_curves(form, path=THD):
    """Every OTA curve of the THD study in a form: THD curves for the reference form, shares for the describing one."""
    if form not in FORMS:
        raise ProofError(f"unknown form {form!r}, not one of {', '.join(FORMS)}")
    try:
        return (load_study if form == "reference" else load_describing)(path)
    except CurveError as error:
        raise ProofError(str(error)) from None


def role_curves(curves, corner, ratio, where):
    """The curve of each role (gm2 to gm5) at a corner and tabled ratio.

    The copy's gain and damping OTAs divide the same pair's current by 30 instead of 10, so they take the curves of
    the filter's cells: the share and THD of a linear divider's output are those of its input.
    """
    try:
        return {role: curves[cell, corner, ratio] for role, cell in ROLE_CELLS}
    except KeyError as error:
        raise ProofError(f"{where}: the THD study has no curve for {error}") from None


def model_sweep(values, steps, curves, form):
    """Gains in dB of the eq. (7) iteration over steps of (omega, |Vi|), carried from step to step."""
    try:
        found = sweep(steps, curves=curves, form=form, **values)
    except (CurveError, ModelError) as error:
        raise ProofError(str(error)) from None
    return 20 * numpy.log10(found.gain), found


# FOLDS AND LOOPS
def folds(inputs, up_db, down_db, jump=JUMP_DB):
    """Fold brackets of a stepped amplitude sweep, each (lower input index, upper input index).

    up_db and down_db are the gains at inputs in rising order, the falling branch read back in that order. On the
    rising branch a fold is a step whose gain rises by more than jump over the step before; on the falling branch a
    step down whose gain falls by more than jump.
    """
    up_db, down_db = numpy.asarray(up_db, dtype=float), numpy.asarray(down_db, dtype=float)
    if not len(inputs) == len(up_db) == len(down_db) or len(inputs) < 3:
        raise ProofError(f"a sweep needs three or more inputs with a gain each way, not {len(inputs)}, "
                         f"{len(up_db)} and {len(down_db)}")
    if numpy.any(numpy.diff(inputs) <= 0):
        raise ProofError("the inputs of a sweep must rise from step to step")
    rising = [(k - 1, k) for k in range(1, len(inputs)) if up_db[k] - up_db[k - 1] > jump]
    falling = [(k - 1, k) for k in range(1, len(inputs)) if down_db[k] - down_db[k - 1] > jump]
    return rising, falling


def fold_amplitude(inputs, bracket):
    return 0.5 * (inputs[bracket[0]] + inputs[bracket[1]])


def loop_width_db(up_db, down_db):
    return float(numpy.max(numpy.abs(numpy.asarray(up_db) - numpy.asarray(down_db))))


def away_from_folds(count, brackets):
    """Indices of the steps at least one step away from every fold bracket (or span of steps)."""
    near = set()
    for low, high in brackets:
        near.update(range(low - 1, high + 2))
    return [index for index in range(count) if index not in near]


# HYSTERESIS PROOF
# Fold amplitudes, model against transistor level, relative, beside half of each fold's step bracket. The fold
# amplitude goes as the inverse square root of the compression, so the 20% of compression that the frequency-shift
# comparison allows (SHIFT_SHARE) moves it by about 10%.
FOLD_TOLERANCE = 0.10


def branches(rows, value, where):
    """(inputs in V peak, up values, down values read back in rising order) of one stepped amplitude case."""
    up = sorted((row for row in rows if row["direction"] == "up"), key=lambda row: int(float(row["step"])))
    down = sorted((row for row in rows if row["direction"] == "down"), key=lambda row: int(float(row["step"])))
    if not up or len(up) != len(down) or len(up) + len(down) != len(rows):
        raise ProofError(f"{where}: needs as many falling steps as rising ones and no other rows, "
                         f"not {len(up)} and {len(down)} of {len(rows)}")
    inputs = [1e-3 * float(row["input_mv"]) for row in up]
    back = [1e-3 * float(row["input_mv"]) for row in reversed(down)]
    if not numpy.allclose(inputs, back, rtol=1e-9, atol=0):
        raise ProofError(f"{where}: the falling steps do not retrace the rising inputs")
    return (numpy.array(inputs), numpy.array([float(row[value]) for row in up]),
            numpy.array([float(row[value]) for row in reversed(down)]))


def copy_tables(cache, name, where):
    path = {"q10": ROLES, "q30": COPY_ROLES}.get(name)
    if path is None:
        raise ProofError(f"{where}: no role figures for the case {name!r}")
    if path not in cache:
        cache[path] = load_roles(path)
    return path, cache[path]


def role_table(cache, name, corner, ratio, where):
    """The role figures of a case at its corner and the tabled bias nearest its own; returns them and that bias."""
    path, tables = copy_tables(cache, name, where)
    near = tabled(ratio, {key[1] for key in tables}, where)
    if (corner, near) not in tables:
        raise ProofError(f"{path}: has no rows for {corner} {near:g}x")
    return tables[corner, near], near


def hysteresis(rows, form, curves, capacitors, cache=None):
    """The model's stepped amplitude sweep beside one transistor-level case of the hysteresis study.

    Both are driven at DETUNING of their own small-signal f0 over the same inputs, rising and then falling.
    """
    cache = {} if cache is None else cache
    first = rows[0]
    name, corner, ratio = first["case"], first["corner"], float(first["ibias_ratio"])
    where = f"hysteresis {name} {corner} {ratio:g}x"
    inputs, tl_up, tl_down = branches(rows, "gain_db", where)
    table, near = role_table(cache, name, corner, ratio, where)
    values, found = small_signal(table, where, capacitors(corner))
    omega = DETUNING * found.omega_peak
    steps = [(omega, vi) for vi in numpy.concatenate([inputs, inputs[::-1]])]
    gains, result = model_sweep(values, steps, role_curves(curves, corner, near, where), form)
    count = len(inputs)
    return {"case": name, "corner": corner, "ibias_ratio": ratio, "form": form, "inputs": inputs,
            "tl_up": tl_up, "tl_down": tl_down, "model_up": gains[:count], "model_down": gains[count:][::-1],
            "tl_f0_hz": float(first["f0_hz"]), "model_f0_hz": found.omega_peak / (2 * math.pi),
            "model_settle": float(numpy.max(result.change))}


def judge_hysteresis(found, tolerance=FOLD_TOLERANCE):
    """Figures and failures of the hysteresis proof on one case; an empty failure list is a pass."""
    inputs = found["inputs"]
    tl_folds = folds(inputs, found["tl_up"], found["tl_down"])
    model_folds = folds(inputs, found["model_up"], found["model_down"])
    tl_loop = loop_width_db(found["tl_up"], found["tl_down"]) > LOOP_DB
    model_loop = loop_width_db(found["model_up"], found["model_down"]) > LOOP_DB
    change = float(numpy.max(numpy.abs(found["model_up"] - found["model_up"][0])))
    failures = []
    if change < CHANGE_DB:
        failures.append(f"the model's gain changes by {change:.3f} dB over the range, under {CHANGE_DB:g} dB")
    if tl_loop != model_loop:
        failures.append(f"a loop at the transistor level is {tl_loop}, in the model {model_loop}")

    # folds
    fold_errors = []
    for branch, tl, model in zip(("rising", "falling"), tl_folds, model_folds):
        if len(tl) != len(model):
            failures.append(f"{branch}: {len(tl)} folds at the transistor level, {len(model)} in the model")
            continue
        for tl_bracket, model_bracket in zip(tl, model):
            tl_at, model_at = fold_amplitude(inputs, tl_bracket), fold_amplitude(inputs, model_bracket)
            allowed = tolerance * tl_at + 0.5 * (inputs[tl_bracket[1]] - inputs[tl_bracket[0]]
                                                 + inputs[model_bracket[1]] - inputs[model_bracket[0]])
            fold_errors.append((branch, tl_at, model_at))
            if abs(model_at - tl_at) > allowed:
                failures.append(f"{branch} fold at {1e3 * model_at:.1f} mV in the model, {1e3 * tl_at:.1f} mV at "
                                f"the transistor level, more than {1e3 * allowed:.1f} mV apart")

    # gains away from the folds
    # Between the model's fold and the transistor level's the two sit on different branches, so the steps from the
    # one to the other are left out with the fold, on the branch where the folds lie.
    worst = 0.0
    kept_counts = []
    for (tl, model), tl_branch, model_branch in zip(((found["tl_up"], found["model_up"]),
                                                     (found["tl_down"], found["model_down"])), tl_folds, model_folds):
        spans = [(min(a[0], b[0]), max(a[1], b[1])) for a, b in zip(tl_branch, model_branch)]
        spans += tl_branch[len(model_branch):] + model_branch[len(tl_branch):]
        kept = away_from_folds(len(inputs), spans)
        kept_counts.append(len(kept))
        if kept:
            worst = max(worst, float(numpy.max(numpy.abs(model[kept] - tl[kept]))))
    kept = [] if not all(kept_counts) else kept_counts
    if not kept:
        failures.append("no step lies a step away from the folds")
    elif worst > GAIN_TOLERANCE_DB:
        failures.append(f"the gains differ by up to {worst:.3f} dB away from the folds, over {GAIN_TOLERANCE_DB:g} dB")
    return {"change_db": change, "tl_loop": tl_loop, "model_loop": model_loop,
            "tl_width_db": loop_width_db(found["tl_up"], found["tl_down"]),
            "model_width_db": loop_width_db(found["model_up"], found["model_down"]),
            "folds": fold_errors, "tl_folds": tl_folds, "model_folds": model_folds, "worst_db": worst,
            "compared": sum(kept_counts), "failures": failures}


# FREQUENCY SHIFT
SHIFT_POINTS = 0.05         # allowed difference of the large-signal peak shift, percentage points ...
SHIFT_SHARE = 0.20          # ... plus this share of the transistor level's shift


def frequency_shift(rows, form, curves, capacitors, cache=None):
    """The model's stepped frequency sweep beside one case of the large-signal study, on each direction.

    The model takes the input that puts out_mvrms on OUT's small-signal peak of its own response, over the study's
    ratios of its own small-signal f0, and its peak is found as the study finds its own.
    """
    from ..study import large_signal as large_signal_study
    cache = {} if cache is None else cache
    first = rows[0]
    corner, bias, ratio, out_mvrms = first["corner"], first["bias"], float(first["ibias_ratio"]), float(first["out_mvrms"])
    where = f"large signal {corner} {bias} {ratio:g}x {out_mvrms:g} mVrms"
    table, near = role_table(cache, "q10", corner, ratio, where)
    values, found = small_signal(table, where, capacitors(corner))
    up = sorted((row for row in rows if row["direction"] == "up"), key=lambda row: int(float(row["step"])))
    ratios = numpy.array([float(row["ratio"]) for row in up])
    vi = math.sqrt(2) * 1e-3 * out_mvrms / found.gain
    steps = [(ratio_ * found.omega_peak, vi) for ratio_ in numpy.concatenate([ratios, ratios[::-1]])]
    gains, _ = model_sweep(values, steps, role_curves(curves, corner, near, where), form)
    count = len(ratios)
    shifts = {}
    for direction, branch in (("up", gains[:count]), ("down", gains[count:][::-1])):
        peak, _ = large_signal_study.parabola(list(ratios), list(branch), f"{where} {form} {direction}")
        shifts[direction] = 100 * (peak - 1)
    return {"corner": corner, "bias": bias, "ibias_ratio": ratio, "out_mvrms": out_mvrms, "form": form,
            "shift_up_pct": shifts["up"], "shift_down_pct": shifts["down"], "model_f0_hz": found.omega_peak / (2 * math.pi)}


def judge_shift(model_pct, tl_pct):
    """The failure of one frequency-shift comparison, or None."""
    allowed = SHIFT_POINTS + SHIFT_SHARE * abs(tl_pct)
    if abs(model_pct - tl_pct) > allowed:
        return f"shift {model_pct:+.3f}% in the model, {tl_pct:+.3f}% at the transistor level, more than {allowed:.3f} points apart"
    return None


# STUDY DATA
def grouped(rows, fields):
    groups = {}
    for row in rows:
        groups.setdefault(tuple(row[field] for field in fields), []).append(row)
    return groups


def load_data(tau_q_path=TAU_Q, hysteresis_path=HYSTERESIS, large_signal_path=LARGE_SIGNAL):
    """The three transistor-level studies' rows, read by their own readers, which fail on a garbled file."""
    from ..study import hysteresis as hysteresis_study
    from ..study import large_signal as large_signal_study
    from ..study import tau_q as tau_q_study
    return (list(tau_q_study.load(tau_q_path).values()), hysteresis_study.load(hysteresis_path),
            large_signal_study.load(large_signal_path))


# THE SHIFT CASES
# tt at nominal bias and the fast corner at its trimmed bias, where the linear range is smallest
SHIFT_CASES = (("tt", "nominal"), ("fast", "trimmed"))


def shift_table(large_signal_rows, curves, capacitors, cache=None):
    """Rows of the frequency-shift comparison: the transistor level's shift and each form's, on each direction."""
    from ..study import large_signal as large_signal_study
    cache = {} if cache is None else cache
    tl = {(peak["corner"], peak["bias"], float(peak["out_mvrms"]), peak["direction"]): peak
          for peak in large_signal_study.peaks(large_signal_rows)}
    table = []
    for key, rows in sorted(grouped(large_signal_rows, ("corner", "bias", "ibias_ratio", "out_mvrms")).items(),
                            key=lambda item: (item[0][0], item[0][1], float(item[0][3]))):
        corner, bias = key[0], key[1]
        if (corner, bias) not in SHIFT_CASES:
            continue
        found = {form: frequency_shift(rows, form, curves[form], capacitors, cache) for form in FORMS}
        for direction in ("up", "down"):
            peak = tl.get((corner, bias, float(key[3]), direction))
            if peak is None:
                raise ProofError(f"large signal {corner} {bias} {key[3]} mVrms: no peak {direction}")
            row = {"corner": corner, "bias": bias, "ibias_ratio": float(key[2]), "out_mvrms": float(key[3]),
                   "direction": direction, "tl_pct": float(peak["shift_pct"])}
            for form in FORMS:
                row[f"{form}_pct"] = found[form][f"shift_{direction}_pct"]
                row[f"{form}_failure"] = judge_shift(row[f"{form}_pct"], row["tl_pct"])
            table.append(row)
    if not table:
        raise ProofError("the large-signal study holds none of the shift cases")
    return table


# REPORT
def draw(results, out, command):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    metadata = {"Description": f"generated by {MODULE} with '{command}'", "Software": MODULE}
    written = []
    for name in ("q10", "q30"):
        cases = sorted({(found["corner"], found["ibias_ratio"]) for found in results if found["case"] == name},
                       key=lambda case: -case[1])
        if not cases:
            continue
        figure, axes = pyplot.subplots(1, len(cases), figsize=(5 * len(cases), 3.8), dpi=100, squeeze=False)
        for axis, (corner, ratio) in zip(axes[0], cases):
            forms = {found["form"]: found for found in results
                     if found["case"] == name and found["corner"] == corner and found["ibias_ratio"] == ratio}
            some = next(iter(forms.values()))
            mv = 1e3 * some["inputs"]
            axis.plot(mv, some["tl_up"], "k-", marker=".", label="transistor level, rising")
            axis.plot(mv, some["tl_down"], "k--", marker=".", label="transistor level, falling")
            for form, style in (("describing", "C0"), ("reference", "C1")):
                if form in forms:
                    axis.plot(mv, forms[form]["model_up"], "-", color=style, label=f"{form} form, rising")
                    axis.plot(mv, forms[form]["model_down"], "--", color=style, label=f"{form} form, falling")
            axis.set_xlabel("input peak (mV)")
            axis.set_ylabel("gain |OUT/IN| (dB)")
            axis.set_title(f"{'Q = 10 filter' if name == 'q10' else 'Q = 30 copy'}, {corner}, {ratio:g}x IBIAS, "
                           f"{DETUNING:g} f0", fontsize=9)
            axis.grid(True, alpha=0.3)
        axes[0][0].legend(fontsize=7)
        figure.tight_layout()
        path = Path(out) / f"proofs_hysteresis_{name}.png"
        figure.savefig(path, metadata=metadata)
        pyplot.close(figure)
        written.append(path)
    return written


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(description="The tau_Q, hysteresis and frequency-shift proofs of both forms of "
                                                 "the model against the transistor-level studies.")
    parser.add_argument("--plots", type=Path, default=PLOTS, help="folder of the hysteresis plots")
    args = parser.parse_args(argv)
    command = " ".join(["python -m", MODULE, *map(shlex.quote, argv)])
    from ..study.common import StudyError
    from ..study.tau_q import fit_biquad
    held = []
    try:
        caps = capacitors
        tau_q_cases, hysteresis_rows, large_signal_rows = load_data()
        curves = {form: load_curves(form) for form in FORMS}
        cache = {}

        # tau_Q
        print("tau_Q proof: Q of the loaded model (biquad fit of its response) against the fit of the transistor-level .ac")
        print(f"{'case':5} {'corner':6} {'bias':>5} {'theta_p':>8} {'tau_Q':>6} {'Q fit':>7} {'model':>7} {'error':>7} "
              f"{'closed':>7} {'reversed':>8} {'doubled':>8}")
        for row in tau_q_rows(tau_q_cases, fit_biquad, caps):
            print(f"{row['case']:5} {row['corner']:6} {row['ibias_ratio']:>4g}x {row['theta_p_deg']:>7.3f}d "
                  f"{row['tau_q']:>6.3f} {row['q_fit']:>7.3f} {row['q_model']:>7.3f} {100 * row['error']:>+6.2f}% "
                  f"{row['q_closed']:>7.3f} {row['q_reversed']:>8.3f} {row['q_doubled']:>8.3f}")
            if abs(row["error"]) > Q_TOLERANCE:
                held.append(f"tau_Q {row['case']} {row['corner']} {row['ibias_ratio']:g}x: {100 * row['error']:+.2f}%")

        # hysteresis
        print(f"\nhysteresis proof at {DETUNING:g} f0")
        results = []
        for key, rows in grouped(hysteresis_rows, ("case", "corner", "ibias_ratio")).items():
            for form in FORMS:
                found = hysteresis(rows, form, curves[form], caps, cache)
                verdict = judge_hysteresis(found)
                results.append(found)
                folded = "; ".join(f"{branch} {1e3 * model:.1f} mV against {1e3 * tl:.1f} mV"
                                   for branch, tl, model in verdict["folds"]) or "no folds compared"
                print(f"{key[0]} {key[1]} {float(key[2]):g}x {form:10} change {verdict['change_db']:.2f} dB, loop "
                      f"{verdict['tl_width_db']:.2f} dB TL / {verdict['model_width_db']:.2f} dB model, worst "
                      f"{verdict['worst_db']:.3f} dB over {verdict['compared']} steps, {folded}: "
                      f"{'; '.join(verdict['failures']) or 'pass'}")
                if form == "describing" and verdict["failures"]:
                    held.append(f"hysteresis {key[0]} {key[1]} {float(key[2]):g}x: {'; '.join(verdict['failures'])}")

        # frequency shift
        print("\nlarge-signal peak shift from the small-signal f0, %")
        print(f"{'corner':6} {'bias':8} {'mVrms':>5} {'dir':4} {'TL':>7} {'describing':>10} {'reference':>9}")
        for row in shift_table(large_signal_rows, curves, caps, cache):
            print(f"{row['corner']:6} {row['bias']:8} {row['out_mvrms']:>5g} {row['direction']:4} {row['tl_pct']:>+7.3f} "
                  f"{row['describing_pct']:>+10.3f} {row['reference_pct']:>+9.3f}"
                  f"{'' if not row['describing_failure'] else '  describing: ' + row['describing_failure']}")
            if row["describing_failure"]:
                held.append(f"shift {row['corner']} {row['bias']} {row['out_mvrms']:g} mVrms {row['direction']}: "
                            f"{row['describing_failure']}")
    except (ProofError, PredictionError, CurveError, ModelError, StudyError, records.RecordError, kit.KitError) as error:
        sys.exit(f"error: {error}")
    for path in draw(results, args.plots, command):
        print(f"wrote {path}")
    # The misses are results of the study, listed in tests/test_proofs.py, so they are printed and not an error.
    if held:
        print("\nthe describing form misses:\n  " + "\n  ".join(held))
    else:
        print("\nthe describing form holds every proof")
    return 0


if __name__ == "__main__":
    sys.exit(main())
