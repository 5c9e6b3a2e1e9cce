import argparse
import csv
import math
import shlex
import sys
from pathlib import Path

import numpy

from .curves import CurveError, load_study, read_table
from .equations import ModelError, alpha, distorted_each, measure, responses

MODULE = "yanora.model.predict"
ROOT = Path(__file__).resolve().parents[2]
DATA = ROOT / "doc" / "data"
THD = DATA / "ota_thd.csv"
ROLES = DATA / "ota_roles.csv"
OUT = DATA / "model_predictions.csv"

# THE NOMINAL FILTER
C6 = 2e-12
C7 = 2e-12
LOAD = 0.1e-12              # nominal OUT load, part of C7
OUT_VRMS = 0.1              # the THD point at OUT
CORNERS = ("tt", "slow", "fast")
RATIOS = (1.0, 0.5)
PASSES = 4                  # rounds of frequency and amplitude, each moving the figures towards their fixed point
SETTLED = 1e-6              # largest relative change allowed in the last round
GRID = 401                  # points of the response before its peak is refined

ROLE_FIGURES = ("gm2_us", "gm3_us", "gm4_us", "gm5_us", "theta_p_deg", "theta4_deg", "theta5_deg",
                "gout_loop_ns", "gout_gain_ns", "gout_damping_ns", "cout_loop_ff", "cout_gain_ff", "cout_damping_ff",
                "cin_loop_inp_ff", "cin_loop_inn_ff", "cin_damping_inn_ff", "gin_loop_inp_ns", "gin_loop_inn_ns",
                "gin_damping_inn_ns")
COLUMNS = ("corner", "ibias_ratio", "model", "c6_pf", "c7_pf", "theta_p_deg", "f0_hz", "q", "gain_db", "vo_mv", "vm_mv", "vi_mv",
           "thd_gm2_pct", "thd_gm3_pct", "thd_gm4_pct", "thd_gm5_pct", "f0_tilde_hz", "q_tilde", "gain_tilde_db")


class PredictionError(ValueError):
    pass


# OTA FIGURES
def load_roles(path=ROLES):
    """The role study's figures by (corner, ibias_ratio), each as a sorted frequency array and one array a figure."""
    path = Path(path)
    points = {}
    for where, row in read_table(path, ("corner", "ibias_ratio", "frequency_hz", *ROLE_FIGURES), PredictionError):
        try:
            values = {name: float(row[name]) for name in ("ibias_ratio", "frequency_hz", *ROLE_FIGURES)}
        except ValueError as error:
            raise PredictionError(f"{where}: cannot parse ({error})") from None
        if not all(math.isfinite(value) for value in values.values()):
            raise PredictionError(f"{where}: holds a value that is not finite")
        points.setdefault((row["corner"], values["ibias_ratio"]), []).append(values)
    tables = {}
    for key, rows in points.items():
        rows.sort(key=lambda values: values["frequency_hz"])
        frequencies = numpy.array([values["frequency_hz"] for values in rows])
        if len(rows) < 2 or numpy.any(numpy.diff(frequencies) <= 0):
            raise PredictionError(f"{path}: {key[0]} {key[1]:g}x needs two or more frequencies, each once")
        tables[key] = (frequencies, {name: numpy.array([values[name] for values in rows]) for name in ROLE_FIGURES})
    return tables


def figures_at(table, frequency, where):
    """Each figure of a role table at frequency, interpolated linearly; a frequency off the table fails."""
    frequencies, figures = table
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise PredictionError(f"{where}: {frequency:g} Hz is off the study's {frequencies[0]:g} to {frequencies[-1]:g} Hz")
    return {name: float(numpy.interp(frequency, frequencies, values)) for name, values in figures.items()}


def circuit(figures, loaded, capacitors=(C6, C7 + LOAD)):
    """gm2 to gm5 (S), C6, C7 (F, the OUT load included) and theta_p (rad); with loaded, also the lags of gm4 and
    gm5 and the OTAs' admittance on vo and vm."""
    values = {"gm2": 1e-6 * figures["gm2_us"], "gm3": 1e-6 * figures["gm3_us"], "gm4": 1e-6 * figures["gm4_us"],
              "gm5": 1e-6 * figures["gm5_us"], "c6": capacitors[0], "c7": capacitors[1], "theta_p": math.radians(figures["theta_p_deg"])}
    if loaded:
        # vo holds the outputs of gm3, gm4 and gm5 and the inputs of gm2 (+) and gm5 (-); vm the output of gm2
        # and the input of gm3 (-)
        values["c7"] += 1e-15 * (figures["cout_loop_ff"] + figures["cout_gain_ff"] + figures["cout_damping_ff"]
                                 + figures["cin_loop_inp_ff"] + figures["cin_damping_inn_ff"])
        values["c6"] += 1e-15 * (figures["cout_loop_ff"] + figures["cin_loop_inn_ff"])
        values["g_vo"] = 1e-9 * (figures["gout_loop_ns"] + figures["gout_gain_ns"] + figures["gout_damping_ns"]
                                 + figures["gin_loop_inp_ns"] + figures["gin_damping_inn_ns"])
        values["g_vm"] = 1e-9 * (figures["gout_loop_ns"] + figures["gin_loop_inn_ns"])
        values["theta4"] = math.radians(figures["theta4_deg"])
        values["theta5"] = math.radians(figures["theta5_deg"])
    return values


# PREDICTIONS
def _cut(values, alphas):
    return {**values, **{name: values[name] * alphas[name] for name in ("gm2", "gm3", "gm4", "gm5")}}


def _state(curves, vo, vm, vi):
    thds = {"gm2": curves["gm2"](vo), "gm3": curves["gm3"](vm), "gm4": curves["gm4"](vi), "gm5": curves["gm5"](vo)}
    return thds, {name: alpha(thd) for name, thd in thds.items()}


def eq5(table, curves, where, capacitors):
    """The reference's model: eqs. (5) and (6) with the loop's theta_p, an alpha of each OTA, at 100 mVrms on vo."""
    vo = OUT_VRMS * math.sqrt(2)
    frequency, vm, vi = 1e6, vo, vo
    history = []
    for _ in range(PASSES * 5):
        values = circuit(figures_at(table, frequency, where), False, capacitors)
        omega0 = math.sqrt(values["gm2"] * values["gm3"] / (values["c6"] * values["c7"]))
        q, h_max = omega0 * values["c7"] / values["gm5"], values["gm4"] / values["gm5"]
        thds, alphas = _state(curves, vo, vm, vi)
        found = distorted_each(q, h_max, values["theta_p"], alphas["gm2"], alphas["gm3"], alphas["gm4"], alphas["gm5"])
        small = distorted_each(q, h_max, values["theta_p"], 1, 1, 1, 1)
        omega = omega0 * found.w0_ratio
        frequency = omega0 * small.w0_ratio / (2 * math.pi)
        vm = vo * values["gm2"] * alphas["gm2"] / (omega * values["c6"])
        vi = vo / found.h_max
        history.append((frequency, vm, vi))
    _settled(history, where)
    return _row(values, frequency, small.q, small.h_max, vo, vm, vi, thds, omega / (2 * math.pi), found.q,
                found.h_max)


def loaded_circuit(table, curves, where, capacitors):
    """The response of the filter's currents with the OTAs' lags and loading, alphas at 100 mVrms on vo."""
    vo = OUT_VRMS * math.sqrt(2)
    frequency, vm, vi = 1e6, vo, vo
    history = []
    for _ in range(PASSES):
        values = circuit(figures_at(table, frequency, where), True, capacitors)
        omega0 = math.sqrt(values["gm2"] * values["gm3"] / (values["c6"] * values["c7"]))
        small = measure(lambda omega: responses(omega, **values)[0], 0.8 * omega0, 1.25 * omega0, GRID)
        frequency = small.omega_peak / (2 * math.pi)
        for _ in range(5):
            thds, alphas = _state(curves, vo, vm, vi)
            cut = _cut(values, alphas)
            found = measure(lambda omega: responses(omega, **cut)[0], 0.8 * omega0, 1.25 * omega0, GRID)
            to_vo, to_vm = responses(found.omega_peak, **cut)
            vm, vi = vo * abs(to_vm / to_vo), vo / abs(to_vo)
        history.append((frequency, vm, vi))
    _settled(history, where)
    return _row(values, frequency, small.q, small.gain, vo, vm, vi, thds, found.omega_peak / (2 * math.pi), found.q,
                found.gain)


def _settled(history, where):
    last, before = history[-1], history[-2]
    change = max(abs(a / b - 1) for a, b in zip(last, before))
    if change > SETTLED:
        raise PredictionError(f"{where}: the frequency and amplitudes still moved by {change:.2g} in the last round")


def _row(values, f0, q, gain, vo, vm, vi, thds, f0_tilde, q_tilde, gain_tilde):
    return {"theta_p_deg": math.degrees(values["theta_p"]), "f0_hz": f0, "q": q, "gain_db": 20 * math.log10(gain),
            "vo_mv": 1e3 * vo, "vm_mv": 1e3 * vm, "vi_mv": 1e3 * vi,
            **{f"thd_{name}_pct": 100 * thd for name, thd in thds.items()},
            "f0_tilde_hz": f0_tilde, "q_tilde": q_tilde, "gain_tilde_db": 20 * math.log10(gain_tilde)}


def predictions(thd_path=THD, roles_path=ROLES, c6=C6, c7=C7, load=LOAD):
    """Rows of both models at each corner and at nominal and half IBIAS, capacitors in F."""
    for name, value in (("C6", c6), ("C7", c7), ("the OUT load", load)):
        if not math.isfinite(value) or value < 0 or (name != "the OUT load" and value == 0):
            raise PredictionError(f"{name} = {value!r} F must be a positive number")
    capacitors = (c6, c7 + load)
    try:
        study = load_study(thd_path)
    except CurveError as error:
        raise PredictionError(str(error)) from None
    roles = load_roles(roles_path)
    rows = []
    for corner in CORNERS:
        for ratio in RATIOS:
            where = f"{corner} {ratio:g}x"
            try:
                curves = {"gm2": study["ota_loop", corner, ratio], "gm3": study["ota_loop", corner, ratio],
                          "gm4": study["ota_gain", corner, ratio], "gm5": study["ota_damping", corner, ratio]}
            except KeyError as error:
                raise PredictionError(f"{thd_path}: has no THD curve for {error}") from None
            if (corner, ratio) not in roles:
                raise PredictionError(f"{roles_path}: has no rows for {where}")
            for model, predict in (("eq5", eq5), ("loaded", loaded_circuit)):
                try:
                    found = predict(roles[corner, ratio], curves, where, capacitors)
                except (CurveError, ModelError) as error:
                    raise PredictionError(f"{where} {model}: {error}") from None
                rows.append({"corner": corner, "ibias_ratio": ratio, "model": model, "c6_pf": 1e12 * c6,
                             "c7_pf": 1e12 * (c7 + load), **found})
    return rows


def write(rows, out, argv):
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    command = " ".join(["python -m", MODULE, *map(shlex.quote, argv)])
    with out.open("w", newline="") as stream:
        stream.write(f"# generated by {MODULE} with '{command}'; do not edit\n")
        writer = csv.DictWriter(stream, fieldnames=COLUMNS, lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({name: (f"{value:.6g}" if isinstance(value, float) else value) for name, value in row.items()})


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(description="Predictions of the nominal filter from the OTA studies.")
    parser.add_argument("--thd", type=Path, default=THD, help="CSV of the OTA THD study")
    parser.add_argument("--roles", type=Path, default=ROLES, help="CSV of the OTA role study")
    parser.add_argument("--out", type=Path, default=OUT, help="CSV to write")
    parser.add_argument("--c6", type=float, default=1e12 * C6, help="C6 in pF (default %(default)g)")
    parser.add_argument("--c7", type=float, default=1e12 * C7, help="C7 in pF, without the OUT load (default %(default)g)")
    parser.add_argument("--load", type=float, default=1e12 * LOAD, help="OUT load in pF (default %(default)g)")
    args = parser.parse_args(argv)
    try:
        rows = predictions(args.thd, args.roles, 1e-12 * args.c6, 1e-12 * args.c7, 1e-12 * args.load)
    except PredictionError as error:
        sys.exit(f"error: {error}")
    write(rows, args.out, argv)


if __name__ == "__main__":
    main()
