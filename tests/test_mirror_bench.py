import math
from pathlib import Path

import pytest

from yanora import netlist
from yanora.sim import SimError, corner_lines, run

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "mirror.sp"
CASES = Path(__file__).resolve().parent / "cases"
FIGURES = ["simple_error_pct", "cascode_error_pct"]

# The cascode bias is a kit device, so even the stand-in runs need the models.
TT = corner_lines("tt", 3.3, 27)


@pytest.mark.parametrize("simple, simple_expected, cascoded, cascoded_expected", [
    ("mirror_copy_high.spice", 2.0, "mirror_cascoded_copy_low.spice", -2.0),
    ("mirror_copy_low.spice", -2.0, "mirror_cascoded_copy_high.spice", 2.0),
])
def test_copy_error_of_ideal_standin(tmp_path, simple, simple_expected, cascoded, cascoded_expected):
    figures = run(BENCH, FIGURES, tmp_path, TT, [CASES / simple, CASES / cascoded])
    assert figures["simple_error_pct"] == pytest.approx(simple_expected, abs=0.01)
    assert figures["cascode_error_pct"] == pytest.approx(cascoded_expected, abs=0.01)


def test_open_input_raises(tmp_path):
    with pytest.raises(SimError):
        run(BENCH, FIGURES, tmp_path, TT, [CASES / "mirror_copy_high.spice", CASES / "mirror_cascoded_open.spice"])


def test_schematic_at_tt(tmp_path):
    assert netlist.main([str(tmp_path / "cells")]) == 0
    cells = [tmp_path / "cells" / f"{name}.spice" for name in ("mirror_simple_medium", "mirror_cascoded_medium")]
    figures = run(BENCH, FIGURES, tmp_path / "runs", TT, cells)
    for name in FIGURES:
        print(f"{name} at tt: {figures[name]:.4f}")
        assert math.isfinite(figures[name])
