import math
from pathlib import Path

import pytest

from yanora import netlist
from yanora.sim import SimError, corner_lines, run

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "resistor.sp"
CASES = Path(__file__).resolve().parent / "cases"
FIGURES = ["ratio_error_pct"]
TT = corner_lines("tt", 3.3, 27)
SECOND = "Xsecond bias second 0 rppd_segment_medium"


def bench_with_two_cells(folder):
    """The bench with its second segment on a cell of its own name, so that ideal stand-ins can differ."""
    text = BENCH.read_text()
    assert text.count(SECOND) == 1
    deck = Path(folder) / "resistor.sp"
    deck.write_text(text.replace(SECOND, SECOND.replace("rppd_segment_medium", "rppd_segment_second")))
    return deck


@pytest.mark.parametrize("standin, expected", [
    ("resistor_first_high.spice", 100 * (10.2 / 10 - 1)),
    ("resistor_second_high.spice", 100 * (10 / 10.2 - 1)),
])
def test_ratio_error_of_ideal_standin(tmp_path, standin, expected):
    figures = run(bench_with_two_cells(tmp_path), FIGURES, tmp_path, TT, [CASES / standin])
    assert figures["ratio_error_pct"] == pytest.approx(expected, abs=0.001)


def test_open_segment_raises(tmp_path):
    with pytest.raises(SimError):
        run(bench_with_two_cells(tmp_path), FIGURES, tmp_path, TT, [CASES / "resistor_open.spice"])


def test_schematic_at_tt(tmp_path):
    assert netlist.main([str(tmp_path / "cells")]) == 0
    figures = run(BENCH, FIGURES, tmp_path / "runs", TT, [tmp_path / "cells" / "rppd_segment_medium.spice"])
    print(f"ratio_error_pct at tt: {figures['ratio_error_pct']:.4g}")
    assert math.isfinite(figures["ratio_error_pct"])
