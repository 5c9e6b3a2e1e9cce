import math
from pathlib import Path

import pytest

from yanora import netlist
from yanora.sim import SimError, corner_lines, run

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "pair.sp"
CASES = Path(__file__).resolve().parent / "cases"
RESISTOR = ROOT / "cells" / "rppd_segment_medium.spice"
FIGURES = ["offset_mv", "gm_us"]
TT = corner_lines("tt", 3.3, 27)


@pytest.mark.parametrize("standin, offset_mv, gm_us", [
    ("pair_offset_plus.spice", 3.0, 40.0),
    ("pair_offset_minus.spice", -3.0, 25.0),
])
def test_offset_of_ideal_standin(tmp_path, standin, offset_mv, gm_us):
    figures = run(BENCH, FIGURES, tmp_path, TT, [CASES / standin, RESISTOR])
    assert figures["offset_mv"] == pytest.approx(offset_mv, abs=0.01)
    assert figures["gm_us"] == pytest.approx(gm_us, rel=0.01)


def test_pair_without_gain_raises(tmp_path):
    with pytest.raises(SimError):
        run(BENCH, FIGURES, tmp_path, TT, [CASES / "pair_no_gain.spice", RESISTOR])


def test_schematic_at_tt(tmp_path):
    assert netlist.main([str(tmp_path / "cells")]) == 0
    cells = [tmp_path / "cells" / f"{name}.spice" for name in ("pair_common_centroid_medium", "rppd_segment_medium")]
    figures = run(BENCH, FIGURES, tmp_path / "runs", TT, cells)
    for name in FIGURES:
        print(f"{name} at tt: {figures[name]:.4g}")
        assert math.isfinite(figures[name])
