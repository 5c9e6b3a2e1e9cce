from pathlib import Path

import pytest

from yanora.model import proofs
from yanora.study import hysteresis
from yanora.study.common import corners

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
POINT = ("q10", "tt", 1)
STEPS = 3


def test_committed_amplitude_steps_repeat_on_the_schematic(tmp_path):
    # The first rising steps of a case see the same history in a short run as in the study, and the run is
    # deterministic, so they must repeat to rounding. A change means the schematic or the bench moved since the
    # committed data were made.
    grid = {POINT: hysteresis.GRIDS[POINT][:STEPS]}
    cells = {"q10": [CELLS / f"{name}.spice" for name in hysteresis.INCLUDES]}
    fresh = hysteresis.measure([POINT], corners(), 1, tmp_path, cells, grids=grid)
    stored = sorted((row for row in hysteresis.load(proofs.HYSTERESIS)
                     if (row["case"], row["corner"], row["ibias_ratio"]) == POINT and row["direction"] == "up"),
                    key=lambda row: row["step"])[:STEPS]
    fresh = [row for row in fresh if row["direction"] == "up"]
    assert len(stored) == len(fresh) == STEPS
    for old, new in zip(sorted(stored, key=lambda row: row["step"]), sorted(fresh, key=lambda row: row["step"])):
        assert new["input_mv"] == old["input_mv"]
        assert new["gain_db"] == pytest.approx(old["gain_db"], abs=0.002)
        assert new["periods"] == old["periods"]
