import dataclasses
import json
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import ROOT
from yanora import kit, records
from yanora.layout import area

REPORT = ROOT / "build/signoff/primitives/report.json"

# One cell of each kind, compared with signoff's figure
SIGNOFF = [
    "rppd_segment_medium",
    "ring_psub_small",
    "ring_nwell_medium",
    "mirror_simple_large",
    "mirror_simple_pmos_medium",
    "mirror_cascoded_medium",
    "pair_interdigitated_medium",
    "pair_common_centroid_small",
    "cap_array_medium",
    "cap_array_strip_medium",
]


@dataclasses.dataclass(frozen=True)
class Spiral:
    name: str
    turns: int

    def check(self):
        pass


@pytest.fixture(scope="module")
def measured():
    """Every record of these tests in one KLayout run: the cells, the OTA parts, the filter's capacitor with either
    dummy ring and a record without a builder, which fails in that run. Returns the primitive records by name and the
    failure."""
    found = records.load()
    names = SIGNOFF + ["ring_psub_medium"]
    parts = [record for cell in records.load_ota().values() for record in cell.parts.values()]
    capacitors = [dataclasses.replace(records.load_bandpass().c6, dummy=dummy) for dummy in ("unit", "strip")]
    area.forget()
    runs = area.runs
    with pytest.raises(area.AreaError) as failure:
        area.outlines([found[name] for name in names] + parts + capacitors + [Spiral("spiral_small", 3)])
    assert area.runs == runs + 1
    return found, str(failure.value)


def signoff_area(name):
    assert REPORT.is_file(), f"{REPORT} is missing; make check runs signoff before the tests"
    figure = json.loads(REPORT.read_text())["figures"].get(f"{name}.area_um2")
    assert figure is not None, f"signoff's report has no {name}.area_um2"
    return figure["value"] if isinstance(figure, dict) else figure


# AREAS
@pytest.mark.parametrize("name", SIGNOFF)
def test_area_matches_signoff(measured, name):
    found, _ = measured
    runs = area.runs
    assert area(found[name]) == pytest.approx(signoff_area(name), rel=0.01)
    assert area.runs == runs


def test_ring_outline_by_hand(measured):
    found, _ = measured
    record = found["ring_psub_medium"]
    grid = kit.grid()
    band = math.ceil((kit.rule("Cnt_a") + 2 * max(kit.rule("Cnt_c"), kit.rule("M1_c1"))) / grid - 1e-9) * grid
    margin = band + 2 * kit.rule("pSD_c")
    width, height = area.outline(record)
    assert (round(width / grid), round(height / grid)) == (round((record.width + 2 * margin) / grid), round((record.height + 2 * margin) / grid))
    assert record.width != record.height


# CACHE
# The filter's 7.15 um units have a TopMetal1 plate inside their MIM, so the buses of the ring of dummy units sit nearer
# the units than those beside a strip's overhanging plate. The unit ring keeps the outline that the cap_array builder of
# commit de65866, from before the strips, drew for the same record in a scratch KLayout run.
def test_filter_capacitor_outlines(measured):
    unit, strip = (area.outline(dataclasses.replace(records.load_bandpass().c6, dummy=dummy)) for dummy in ("unit", "strip"))
    assert unit == pytest.approx((82.63, 56.86), abs=1e-6)
    assert strip == pytest.approx((75.01, 49.30), abs=1e-6)


def test_equal_records_draw_once(measured):
    import yanora.layout

    found, _ = measured
    record = found["pair_interdigitated_medium"]
    runs, drawn = area.runs, area.drawn
    assert yanora.layout.area(dataclasses.replace(record, name="renamed")) == area(record)
    assert (area.runs, area.drawn) == (runs, drawn)


def fake_klayout(monkeypatch, output=None, returncode=0, fail=()):
    """KLayout replaced by a runner that prints output, or an outline of 2 x 3 um for every record it is given and a
    failure for the records named in fail."""
    batches = []

    def run(argv, env, timeout):
        entries = json.loads(Path(argv[-1].split("=", 1)[1]).read_text())
        batches.append([entry["fields"]["name"] for entry in entries])
        results = [{"index": index, "name": entry["fields"]["name"]} for index, entry in enumerate(entries)]
        for result in results:
            result.update({"error": "empty Metal1 box (ValueError)"} if result["name"] in fail else {"width": 2.0, "height": 3.0})
        lines = output if output is not None else "".join(f"outline {json.dumps(result)}\n" for result in results)
        return subprocess.CompletedProcess(argv, returncode, lines, "")

    monkeypatch.setattr(area, "_outlines", {})
    monkeypatch.setattr(area, "run", run)
    return batches


def test_changed_field_draws_again(monkeypatch):
    batches = fake_klayout(monkeypatch)
    record = records.load()["pair_interdigitated_medium"]
    assert area(record) == 6.0
    assert area(dataclasses.replace(record, name="renamed")) == 6.0
    assert area(dataclasses.replace(record, l=1.5)) == 6.0
    assert area.areas([record, dataclasses.replace(record, fingers=4), dataclasses.replace(record, name="other", fingers=4)]) == [6.0] * 3
    assert batches == [["pair_interdigitated_medium"], ["pair_interdigitated_medium"], ["pair_interdigitated_medium"]]


# FAILURES
def test_record_without_builder_fails_with_its_name(measured):
    _, failure = measured
    assert failure.startswith("spiral_small cannot be drawn: no record class Spiral")
    assert ";" not in failure


def test_record_that_fails_its_check_fails_with_its_name(monkeypatch):
    batches = fake_klayout(monkeypatch)
    record = dataclasses.replace(records.load()["cap_array_small"], name="cap_odd", units=18)
    with pytest.raises(area.AreaError, match=r"^cap_odd cannot be drawn: units = 18 must be a multiple of 4"):
        area(record)
    with pytest.raises(area.AreaError, match=r"^bandpass cannot be drawn: Bandpass is no primitive record"):
        area(records.load_bandpass())
    assert batches == []


def line(**fields):
    return "outline " + json.dumps(fields) + "\n"


@pytest.mark.parametrize("output, message", [
    ("", "gave no outline for ring_psub_small"),
    ("outline {index: 0}\n", "does not parse"),
    (line(index=0, name="ring_psub_small", width=0.0, height=3.0), "does not parse"),
    (line(index=0, name="ring_psub_small", width=2.0), "does not parse"),
    (line(index=1, name="ring_psub_small", width=2.0, height=3.0), "does not parse"),
    (line(index=0, name="ring_psub_large", width=2.0, height=3.0), "does not parse"),
    (line(index=0, name="ring_psub_small", width=2.0, height=3.0) * 2, "does not parse"),
])
def test_garbled_output_fails(monkeypatch, output, message):
    fake_klayout(monkeypatch, output)
    with pytest.raises(area.AreaError, match=message):
        area(records.load()["ring_psub_small"])


def test_klayout_failure_fails(monkeypatch):
    fake_klayout(monkeypatch, line(index=0, name="ring_psub_small", width=2.0, height=3.0), returncode=1)
    with pytest.raises(area.AreaError, match="KLayout failed with code 1 drawing ring_psub_small"):
        area(records.load()["ring_psub_small"])

    def late(argv, env, timeout):
        raise subprocess.TimeoutExpired(argv, timeout)

    monkeypatch.setattr(area, "run", late)
    with pytest.raises(area.AreaError, match="KLayout took more than"):
        area(records.load()["ring_psub_small"])


def test_missing_klayout_fails(monkeypatch, tmp_path):
    record = records.load()["ring_psub_small"]
    fake_klayout(monkeypatch)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(area.AreaError, match="klayout is not on PATH, so ring_psub_small cannot be drawn"):
        area(record)


# COMMAND LINE
def numbers(text):
    """Label -> area of every line that ends in um2, in order, each label with the lines above it."""
    rows = []
    for row in text.splitlines():
        match = re.fullmatch(r"\s*(\S+).*?\s(\d+\.\d) um2", row)
        if match:
            rows.append((match[1], float(match[2])))
    return rows


def test_command_line_on_the_ota_design(measured, capsys):
    runs = area.runs
    assert area.main([str(records.OTA)]) == 0
    assert area.runs == runs
    text = capsys.readouterr().out
    rows = numbers(text)
    cells, parts, sums = 0, [], []
    for label, value in rows:
        if label == "sum":
            assert value == pytest.approx(sum(parts), abs=0.05 * len(parts) + 0.05)
            sums.append(value)
            cells, parts = cells + 1, []
        elif label == "total":
            assert value == pytest.approx(sum(sums), abs=0.05 * len(sums) + 0.05)
        else:
            parts.append(value)
    assert cells == len(records.CELLS) and rows[-1][0] == "total"
    for name, cell in records.load_ota().items():
        assert f"{name} ({cell.kind})" in text
        for part, record in cell.parts.items():
            assert re.search(rf"^  {part} +{area.kind_of(record)} +[\d.]+ x +[\d.]+ um +{area(record):.1f} um2$", text, re.M), part


@pytest.mark.parametrize("dummy", ["unit", "strip"])
def test_command_line_on_the_filter_design(measured, capsys, dummy):
    runs = area.runs
    assert area.main([str(records.BANDPASS), "--dummy", dummy]) == 0
    assert area.runs == runs
    text = capsys.readouterr().out
    assert re.search(r"^gm2 ota_loop .*^gm3 ota_loop ", text, re.M | re.S)
    rows = dict(numbers(text))
    filter_record = records.load_bandpass()
    ota = {role: sum(area(record) for record in records.load_ota()[getattr(filter_record, role)].parts.values())
           for role in ("bias", "gm4", "gm5", "gm2", "gm3")}
    capacitor = area(dataclasses.replace(filter_record.c6, dummy=dummy))
    assert rows["OTA"] == pytest.approx(sum(ota.values()), abs=0.05)
    assert rows["capacitor"] == pytest.approx(2 * capacitor, abs=0.05)
    assert rows["total"] == pytest.approx(sum(ota.values()) + 2 * capacitor, abs=0.05)


def test_command_line_on_a_garbled_file_exits_2(tmp_path):
    garbled = tmp_path / "ota.toml"
    garbled.write_text("[ota_loop\nkind = ")
    done = subprocess.run([sys.executable, "-m", "yanora.layout.area", str(garbled)], capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 2, done.stderr
    assert "not valid TOML" in done.stderr and "Warning" not in done.stderr


def test_command_line_names_a_record_that_cannot_be_drawn(monkeypatch, capsys):
    fake_klayout(monkeypatch, fail=("ota_gain_sink",))
    assert area.main([str(records.OTA)]) == 1
    assert capsys.readouterr().err == "error: ota_gain_sink and ota_damping_sink cannot be drawn: empty Metal1 box (ValueError)\n"
