import dataclasses
import re
import sys
import tempfile
import time
import types
from pathlib import Path

from .. import kit, netlist, records
from ..sim import SimError, parse
from .common import (BENCHES, CELLS, DATA, STUDY_BENCHES, StudyError, arguments, corners, ibias_lines, number, pool,
                     run_log, write_csv)

MODULE = "yanora.study.ota_tradeoff"
OUT = DATA / "ota_tradeoff.csv"
AC = BENCHES / "ota_ac.sp"
DEGENERATION = STUDY_BENCHES / "ota_degeneration.sp"
AC_FIGURES = ("gm_loop_us", "theta_loop_deg", "gout_loop_ns")
DEGENERATION_FIGURES = ("gm_pair_us", "gmb_pair_us", "r_degeneration_kohm")

# Scale of the degeneration stripes' length against design/ota.toml
SCALES = (0.6, 0.8, 1, 1.25, 1.6)

# Bias points of the ac runs, as ratios to the nominal IBIAS. They are the points of the signoff
# phase rows, where each corner trims to, and they hold the output conductance points at slow.
TRIM = {"tt": (1,), "slow": (1, 1.5, 2, 2.5, 3, 3.6, 4), "fast": (0.5, 0.6, 0.75, 1)}
GOUT_RATIOS = (2.5, 4)
REACH_RATIO = 4

# The bench's own bias line, which each ac run replaces with its ratio
RATIO_LINE = ".param ibias_ratio=1\n"
NOMINAL_LINE = re.compile(r"^\.param ibias_nominal=(\S+)u$", re.M)

COLUMNS = ("scale", "degeneration_l_um", "r_half_kohm", "gm_pair_us", "gmb_pair_us", "gm_r", "gm_gmb_r",
           "gm_tt_us", "gm_slow_us", "gm_fast_us", "gm_spread", "reach_slow",
           "theta_min_deg", "theta_min_at", "theta_max_deg", "theta_max_at",
           "gout_slow_2.5x_ns", "gout_slow_4x_ns")


# VARIANTS
def scaled_length(length, scale):
    """length times scale in um, on the kit's grid."""
    step = round(kit.grid() * 1000)
    return round(round(length * 1000) * scale / step) * step / 1000


def variant(cell, scale):
    """The loop OTA with its degeneration stripes scaled in length, every other part as in the design."""
    degeneration = cell.parts["degeneration"]
    parts = dict(cell.parts, degeneration=dataclasses.replace(degeneration, l=scaled_length(degeneration.l, scale)))
    parts["degeneration"].check()
    copy = dataclasses.replace(cell, parts=types.MappingProxyType(parts))
    copy.check()
    return copy


def write_variant(cell, folder):
    """The variant's netlist, under the cell's own name, in folder, which must not be the project's cells folder."""
    folder = Path(folder)
    if folder.resolve() == CELLS.resolve():
        raise StudyError(f"variants are never written into {CELLS}")
    length = cell.parts["degeneration"].l
    note = f"* a study variant of {cell.name} whose degeneration stripes are {length:g} um long\n"
    path = folder / f"{cell.name}_l{length:g}.spice"
    folder.mkdir(parents=True, exist_ok=True)
    path.write_text(netlist.ota_cell(cell, records.OTA, note))
    return path


def ac_deck(ratio, folder, bench=AC):
    """A copy of the ota_ac bench at ratio times the nominal IBIAS, which must be the nominal of ota_bias."""
    text = Path(bench).read_text()
    if text.count(RATIO_LINE) != 1:
        raise StudyError(f"{bench} holds {text.count(RATIO_LINE)} lines {RATIO_LINE.strip()!r}, not one")
    nominal = [float(value) for value in NOMINAL_LINE.findall(text)]
    ibias = records.load_ota()["ota_bias"].ibias
    if nominal != [ibias]:
        raise StudyError(f"{bench} feeds a nominal IBIAS of {nominal} uA, but ota_bias takes {ibias:g} uA")
    deck = Path(folder) / f"{Path(bench).stem}_{ratio:g}x.sp"
    deck.parent.mkdir(parents=True, exist_ok=True)
    deck.write_text(text.replace(RATIO_LINE, f".param ibias_ratio={ratio:g}\n"))
    return deck


# ARITHMETIC
def gm_r(gm_us, r_degeneration_kohm):
    """gm of one pair device times the half of the degeneration that one side sees."""
    return gm_us * 1e-6 * r_degeneration_kohm * 1e3 / 2


def degenerated_gm(gm_us, r_degeneration_kohm, gmb_us=0.0):
    """Gm of the pair in uS from one device's gm (and gmb, whose source moves above the substrate) and the resistor."""
    r_half = r_degeneration_kohm * 1e3 / 2
    return gm_us / (1 + (gm_us + gmb_us) * 1e-6 * r_half)


def _figure(ac, corner, ratio, name):
    if (corner, ratio) not in ac:
        raise StudyError(f"no ac run at {corner} {ratio:g}x")
    if name not in ac[corner, ratio]:
        raise StudyError(f"no {name} at {corner} {ratio:g}x")
    return ac[corner, ratio][name]


def spread(ac):
    """Gm at fast over Gm at slow, both at nominal bias."""
    return _figure(ac, "fast", 1, "gm_loop_us") / _figure(ac, "slow", 1, "gm_loop_us")


def reach(ac, corner="slow", ratio=REACH_RATIO):
    """Gm at ratio times the nominal bias over Gm at nominal, at corner."""
    return _figure(ac, corner, ratio, "gm_loop_us") / _figure(ac, corner, 1, "gm_loop_us")


def theta_range(ac, trim=TRIM):
    """The least and the greatest excess phase over the trim points, each with its corner and ratio."""
    points = [(_figure(ac, corner, ratio, "theta_loop_deg"), corner, ratio)
              for corner, ratios in trim.items() for ratio in ratios]
    least = min(points, key=lambda point: point[0])
    greatest = max(points, key=lambda point: point[0])
    return least, greatest


def summary(scale, length, degeneration, ac, trim=TRIM):
    """The row of one variant from its degeneration figures and its ac figures by (corner, ratio)."""
    for name in DEGENERATION_FIGURES:
        if name not in degeneration:
            raise StudyError(f"no {name} from the degeneration run")
    gm, gmb, resistance = (degeneration[name] for name in DEGENERATION_FIGURES)
    (least, least_corner, least_ratio), (greatest, greatest_corner, greatest_ratio) = theta_range(ac, trim)
    return {"scale": scale, "degeneration_l_um": length, "r_half_kohm": resistance / 2,
            "gm_pair_us": gm, "gmb_pair_us": gmb,
            "gm_r": gm_r(gm, resistance), "gm_gmb_r": gm_r(gm + gmb, resistance),
            "gm_tt_us": _figure(ac, "tt", 1, "gm_loop_us"),
            "gm_slow_us": _figure(ac, "slow", 1, "gm_loop_us"),
            "gm_fast_us": _figure(ac, "fast", 1, "gm_loop_us"),
            "gm_spread": spread(ac), "reach_slow": reach(ac),
            "theta_min_deg": least, "theta_min_at": f"{least_corner} {least_ratio:g}x",
            "theta_max_deg": greatest, "theta_max_at": f"{greatest_corner} {greatest_ratio:g}x",
            "gout_slow_2.5x_ns": _figure(ac, "slow", 2.5, "gout_loop_ns"),
            "gout_slow_4x_ns": _figure(ac, "slow", 4, "gout_loop_ns")}


# RUNS
def project_cells(*names):
    return [CELLS / f"{name}.spice" for name in names]


def measure(scales, lines_by_corner, jobs, parent):
    """The rows of every scale: the variants' netlists and decks go into parent, each run into a folder of its own."""
    parent = Path(parent)
    loop = records.load_ota()["ota_loop"]
    variants = {scale: variant(loop, scale) for scale in scales}
    netlists = {scale: write_variant(cell, parent / "cells" / f"scale_{scale:g}") for scale, cell in variants.items()}
    ratios = sorted({ratio for ratios in TRIM.values() for ratio in ratios})
    decks = {ratio: ac_deck(ratio, parent / "decks") for ratio in ratios}
    others = project_cells("ota_gain", "ota_damping", "ota_damping_tail_halved")

    def work(point):
        scale, corner, ratio = point
        cells = [*project_cells("ota_bias"), netlists[scale]]
        if corner is None:
            text = run_log(DEGENERATION, parent / "runs", lines_by_corner["tt"] + ibias_lines(1), cells)
            return parse(text, DEGENERATION_FIGURES, f"degeneration run of scale {scale:g}")
        text = run_log(decks[ratio], parent / "runs", lines_by_corner[corner], cells + others)
        return parse(text, AC_FIGURES, f"ac run of scale {scale:g} at {corner} {ratio:g}x")

    points = [(scale, None, 1) for scale in scales]
    points += [(scale, corner, ratio) for scale in scales for corner, ratios in TRIM.items() for ratio in ratios]
    results = pool(work, points, jobs)
    rows = []
    for scale in scales:
        ac = {(corner, ratio): results[scale, corner, ratio] for corner, ratios in TRIM.items() for ratio in ratios}
        length = variants[scale].parts["degeneration"].l
        rows.append(summary(scale, length, results[scale, None, 1], ac))
    return rows, len(points)


def format_row(row):
    return {column: value if isinstance(value, str) else number(value) for column, value in row.items()}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    args = arguments("Gm, spread, reach, excess phase and output conductance of the loop OTA against the length of its "
                     "degeneration.", OUT, argv)
    start = time.monotonic()
    try:
        lines = corners()
        args.runs.mkdir(parents=True, exist_ok=True)
        parent = tempfile.mkdtemp(prefix="ota_tradeoff-", dir=args.runs)
        rows, count = measure(SCALES, lines, args.jobs, parent)
        if [row["scale"] for row in rows] != list(SCALES):
            raise StudyError("the rows do not hold every scale once")
    except (StudyError, SimError, records.RecordError, netlist.NetlistError, kit.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    write_csv(args.out, MODULE, argv, COLUMNS, [format_row(row) for row in rows])
    print(f"{args.out}: {len(rows)} rows from {count} runs in {time.monotonic() - start:.0f} s, run folders in {parent}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
