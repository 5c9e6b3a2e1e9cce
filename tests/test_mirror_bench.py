import math
from pathlib import Path

import pytest

from yanora import netlist
from yanora.sim import corner_lines, run

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "mirror.sp"
CASES = Path(__file__).resolve().parent / "cases"


@pytest.mark.parametrize("standin, expected", [("mirror_copy_high.spice", 2.0), ("mirror_copy_low.spice", -2.0)])
def test_copy_error_of_ideal_standin(tmp_path, standin, expected):
    figures = run(BENCH, ["simple_error_pct"], tmp_path, [".param vdd=3.3"], [CASES / standin])
    assert figures["simple_error_pct"] == pytest.approx(expected, abs=0.01)


def test_schematic_at_tt(tmp_path):
    assert netlist.main([str(tmp_path / "cells")]) == 0
    cell = tmp_path / "cells" / "mirror_simple_medium.spice"
    figures = run(BENCH, ["simple_error_pct"], tmp_path / "runs", corner_lines("tt", 3.3, 27), [cell])
    print(f"simple_error_pct at tt: {figures['simple_error_pct']:.4f}")
    assert math.isfinite(figures["simple_error_pct"])
