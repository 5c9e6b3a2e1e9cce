from pathlib import Path

import pytest

from yanora import netlist, records
from yanora.sim import SimError, corner_lines, run

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "caparray.sp"
CASES = Path(__file__).resolve().parent / "cases"
FIGURES = ["ratio_error_pct", "ca_ff", "cb_ff"]
TT = corner_lines("tt", 3.3, 27)


@pytest.mark.parametrize("standin, ratio_error_pct, ca_ff, cb_ff", [
    ("caparray_ratio_plus.spice", 2.0, 1020.0, 1000.0),
    ("caparray_ratio_minus.spice", -2.0, 1470.0, 1500.0),
])
def test_ratio_of_ideal_standin(tmp_path, standin, ratio_error_pct, ca_ff, cb_ff):
    figures = run(BENCH, FIGURES, tmp_path, TT, [CASES / standin])
    assert figures["ratio_error_pct"] == pytest.approx(ratio_error_pct, abs=1e-4)
    assert figures["ca_ff"] == pytest.approx(ca_ff, rel=1e-6)
    assert figures["cb_ff"] == pytest.approx(cb_ff, rel=1e-6)


def test_open_side_raises(tmp_path):
    with pytest.raises(SimError, match="divide"):
        run(BENCH, FIGURES, tmp_path, TT, [CASES / "caparray_open_b.spice"])


def test_missing_array_raises(tmp_path):
    with pytest.raises(SimError, match="unknown subckt"):
        run(BENCH, FIGURES, tmp_path, TT, [])


@pytest.fixture
def medium(tmp_path):
    assert netlist.main([str(tmp_path / "cells")]) == 0
    return tmp_path / "cells" / "cap_array_medium.spice"


def test_schematic_at_tt_holds_the_record_capacitance(tmp_path, medium):
    record = records.load()["cap_array_medium"]
    figures = run(BENCH, FIGURES, tmp_path / "runs", TT, [medium])
    print(f"ca_ff at tt: {figures['ca_ff']:.2f}, cb_ff {figures['cb_ff']:.2f}")
    assert figures["ratio_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["ca_ff"] == pytest.approx(record.units * record.unit_ff, rel=1e-4)
    assert figures["cb_ff"] == pytest.approx(record.units * record.unit_ff, rel=1e-4)


# The kit's cap_cmim draws a Gaussian area factor for each instance under its mismatch library.
def test_kit_model_draws_mismatch_for_each_unit(tmp_path, medium):
    errors = []
    for seed in (1, 2):
        lines = corner_lines("tt", 3.3, 27, mismatch=True, seed=seed)
        errors.append(run(BENCH, FIGURES, tmp_path / f"seed{seed}", lines, [medium])["ratio_error_pct"])
    print(f"ratio_error_pct at seeds 1 and 2: {errors}")
    assert all(0 < abs(error) < 1 for error in errors)
    assert errors[0] != errors[1]
