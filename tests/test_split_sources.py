import json
import subprocess

import pytest

from conftest import ROOT
from yanora import records

CELL = "pair_interdigitated_small"
REPORT = ROOT / "build" / "signoff" / "primitives" / "report.json"
SIDES = {("da", "ga", "sa", "VSS"), ("db", "gb", "sb", "VSS")}


def lvs_item(report, cell):
    """The lvs item of one cell in a signoff report; a missing or garbled report fails."""
    try:
        found = json.loads(report.read_text())
    except (OSError, ValueError) as error:
        raise AssertionError(f"{report}: no readable signoff report ({error}); run make signoff first") from None
    items = [item for item in found.get("checks", {}).get("lvs", {}).get("items", []) if item.get("name") == cell]
    if len(items) != 1:
        raise AssertionError(f"{report}: {len(items)} lvs items for {cell}")
    return items[0]


def extracted_devices(cell):
    done = subprocess.run(["signoff", "extract", "signoff/primitives.toml", cell], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    lines = (ROOT / "build" / "extracted" / f"{cell}.spice").read_text().splitlines()
    return [tuple(line.split()[1:5]) for line in lines if line.startswith("X")]


def test_smallest_pair_is_one_island_a_letter_between_end_dummies():
    assert records.load()[CELL].order == "DABD"


def test_end_dummies_are_extracted_and_dropped_by_lvs():
    devices = extracted_devices(CELL)
    fingers = records.load()[CELL].fingers
    dummies = [terminals for terminals in devices if set(terminals) == {"VSS"}]
    assert len(dummies) == 2 * fingers
    real = [tuple(sorted(terminals)) for terminals in devices if set(terminals) != {"VSS"}]
    assert sorted(real) == sorted([tuple(sorted(side)) for side in SIDES] * fingers)
    assert not any({"sa", "sb"} <= set(terminals) for terminals in devices)

    item = lvs_item(REPORT, CELL)
    assert item["status"] == "pass", item
    assert item["text"].startswith("2 devices and 7 ports match"), item


def test_missing_or_garbled_report_fails(tmp_path):
    with pytest.raises(AssertionError, match="no readable signoff report"):
        lvs_item(tmp_path / "absent.json", CELL)
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"checks": {"lvs": ')
    with pytest.raises(AssertionError, match="no readable signoff report"):
        lvs_item(garbled, CELL)
    empty = tmp_path / "empty.json"
    empty.write_text('{"checks": {}}')
    with pytest.raises(AssertionError, match="0 lvs items"):
        lvs_item(empty, CELL)
