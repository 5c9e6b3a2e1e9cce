import copy
import re
import shutil
import subprocess
import tomllib

import pytest

from conftest import ROOT
from yanora import netlist, records
from yanora.sim import corner_lines, run

DESIGN = tomllib.loads((ROOT / "design" / "bandpass.toml").read_text())
CELLS = records.load_ota()

# Nets of each instance in the filter, from the plan's table of elements
TOPOLOGY = {
    "Xbias": "IBIAS VCM vcasn vcasp VDD VSS ota_bias",
    "Xgm4": "IN VCM OUT IBIAS vcasn vcasp VDD VSS ota_gain",
    "Xgm5": "VCM OUT OUT IBIAS vcasn vcasp VDD VSS ota_damping",
    "Xgm2": "OUT VCM vm IBIAS vcasn vcasp VDD VSS ota_loop",
    "Xgm3": "VCM vm OUT IBIAS vcasn vcasp VDD VSS ota_loop",
    "Xc7": "OUT OUT VSS bandpass_c7",
    "Xc6": "vm vm VSS bandpass_c6",
}


def edited(change):
    table = copy.deepcopy(DESIGN["bandpass"])
    change(table)
    return table


# RECORD
def test_design_file_loads():
    record = records.load_bandpass()
    assert (record.gm2, record.gm3, record.gm4, record.gm5, record.bias) == ("ota_loop", "ota_loop", "ota_gain", "ota_damping", "ota_bias")
    assert record.cload == 0.1
    assert record.c6.name == "bandpass_c6" and record.c7.name == "bandpass_c7"


def test_capacitance_of_a_part_by_hand():
    # 32 units of 7.15 um: 1.5 fF/um2 over 51.1225 um2 and 0.04 fF/um along 28.6 um
    record = records.load_bandpass()
    assert record.capacitance_pf("c6") == pytest.approx(32 * (1.5 * 7.15 ** 2 + 0.04 * 4 * 7.15) / 1000, rel=1e-9)
    assert record.capacitance_pf("c6") == pytest.approx(2.4905, abs=1e-4)


def test_quarter_cut_of_c6_is_a_valid_record_and_leaves_c7():
    record = records.load_bandpass()
    cut = records.quarter_cut(record)
    assert cut.c6.units == record.c6.units * 3 // 4 == 12
    assert cut.c7 == record.c7
    assert cut.capacitance_pf("c6") == pytest.approx(0.75 * record.capacitance_pf("c6"))


@pytest.mark.parametrize("units, message", [
    (4, "bandpass_c6: units = 3 is below the minimum 4"),
    (8, "bandpass_c6: units = 6 must be a multiple of 4"),
])
def test_quarter_cut_without_a_valid_quarter_fails(units, message):
    record = records.make_bandpass("bandpass", edited(lambda table: table["c6"].update(units=units)), CELLS)
    with pytest.raises(records.RecordError, match=message):
        records.quarter_cut(record)


@pytest.mark.parametrize("cload", [0.0, 0.2])
def test_load_at_each_end_of_its_range(cload):
    assert records.make_bandpass("bandpass", edited(lambda table: table.update(cload=cload)), CELLS).cload == cload


@pytest.mark.parametrize("change, message", [
    (lambda table: table.update(cload=0.2001), "bandpass: cload = 0.2001 is above the maximum 0.2"),
    (lambda table: table.update(cload=-0.0001), "bandpass: cload = -0.0001 is below the minimum 0.0"),
    (lambda table: table.update(cload="0.1p"), "bandpass: cload = '0.1p' is not a float"),
    (lambda table: table.pop("gm5"), "bandpass: missing gm5"),
    (lambda table: table.update(gm6="ota_loop"), "bandpass: unknown gm6"),
    (lambda table: table.update(gm2="ota_gain"), "bandpass: gm2 = 'ota_gain' is a symmetric cell, but gm2 takes a loop cell"),
    (lambda table: table.update(gm5="ota_loop"), "bandpass: gm5 = 'ota_loop' is a loop cell, but gm5 takes a symmetric cell"),
    (lambda table: table.update(bias="ota_loop"), "bandpass: bias = 'ota_loop' is a loop cell, but bias takes a bias cell"),
    (lambda table: table.update(gm3="ota_folded"), "bandpass: gm3 = 'ota_folded' is no cell of the OTA records"),
    (lambda table: table.pop("c6"), "bandpass: missing capacitor c6"),
    (lambda table: table.update(c7=2.5), "bandpass: capacitor c7 is a table"),
    (lambda table: table["c7"].update(kind="rppd_segment"), "bandpass: capacitor c7 is a 'rppd_segment', but the filter takes cap_array or cap_array_strip"),
    (lambda table: table["c6"].update(units=14), "bandpass_c6: units = 14 must be a multiple of 4"),
    (lambda table: table["c6"].update(unit=7.152), "bandpass_c6: unit = 7.152 is not on the 0.005 um grid"),
    (lambda table: table["c7"].pop("unit"), "bandpass_c7: missing unit"),
])
def test_bad_record_fails(change, message):
    with pytest.raises(records.RecordError, match=re.escape(message)):
        records.make_bandpass("bandpass", edited(change), CELLS)


@pytest.mark.parametrize("text, message", [
    (None, "cannot be read"),
    ("", "holds no records"),
    ("[bandpass\ncload = 0.1\n", "not valid TOML"),
    ("[filter]\ncload = 0.1\n", "unknown tables filter"),
])
def test_missing_or_garbled_design_file_fails(tmp_path, text, message):
    source = tmp_path / "bandpass.toml"
    if text is not None:
        source.write_text(text)
    with pytest.raises(records.RecordError, match=message):
        records.load_bandpass(source)


# NETLIST
@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cells")
    assert netlist.main([str(folder)]) == 0
    return folder


def test_filter_pins_topology_and_header(written):
    text = (written / "bandpass.spice").read_text()
    assert text.startswith("* bandpass: generated by yanora.netlist from design/bandpass.toml, design/ota.toml and "
                           "yanora/templates/bandpass.spice; do not edit\n")
    body = re.search(r"^\.subckt bandpass (.*?)\n(.*?)^\.ends$", text, re.M | re.S)
    assert body[1] == "IN OUT VCM IBIAS VDD VSS"
    instances = [line for line in body[2].splitlines() if line and not line.startswith("*")]
    assert sorted(instances) == sorted(f"{key} {nets}" for key, nets in TOPOLOGY.items())


def test_filter_holds_no_ideal_element_and_no_multiplier(written):
    text = (written / "bandpass.spice").read_text()
    for line in text.splitlines():
        if line and not line.startswith(("*", ".")):
            assert line.startswith("X"), line
            assert line.split()[-1] in {"cap_cmim", *CELLS, "bandpass_c6", "bandpass_c7"} or "cap_cmim" in line, line
    assert not re.search(r"\bm\s*=", text, re.I)


def test_capacitor_arrays_have_an_instance_a_unit(written):
    text = (written / "bandpass.spice").read_text()
    for part in ("c6", "c7"):
        body = re.search(rf"^\.subckt bandpass_{part} a b c\n(.*?)^\.ends$", text, re.M | re.S)[1]
        assert body.count("cap_cmim w=7.15u l=7.15u") == 32


def test_committed_filter_matches_the_written(written):
    assert (ROOT / "cells" / "bandpass.spice").read_text() == (written / "bandpass.spice").read_text()


def test_garbled_filter_record_writes_nothing(tmp_path, capsys):
    source = tmp_path / "bandpass.toml"
    source.write_text((ROOT / "design" / "bandpass.toml").read_text().replace('gm2 = "ota_loop"', 'gm2 = "ota_gain"'))
    folder = tmp_path / "cells"
    assert netlist.main([str(folder), "--bandpass", str(source)]) == 1
    assert "gm2 = 'ota_gain' is a symmetric cell" in capsys.readouterr().err
    assert not folder.exists()


def test_operating_point_of_the_filter_at_tt(written, tmp_path):
    # vo sits at VCM less gm2's offset and vm near VCM; the supply holds every OTA and IBIAS
    deck = tmp_path / "op.sp"
    deck.write_text("\n".join([
        "filter operating point",
        "Vdd vdd 0 {vdd}", "Vcm cm 0 {vdd/2}", "Ibias vdd ibias 1.5u",
        "Xdut cm out cm ibias vdd 0 bandpass",
        ".control", "op",
        "let vo_mv = 1000 * (v(out) - v(cm))", "let vm_mv = 1000 * (v(xdut.vm) - v(cm))", "let idd_ua = -1e6 * i(Vdd)",
        "print vo_mv vm_mv idd_ua", ".endc", ".end"]))
    cells = [written / f"{cell}.spice" for cell in ("ota_loop", "ota_gain", "ota_damping", "ota_bias", "bandpass")]
    figures = run(deck, ["vo_mv", "vm_mv", "idd_ua"], tmp_path / "runs", corner_lines("tt", 3.3, 27), cells)
    assert abs(figures["vo_mv"]) < 5
    assert abs(figures["vm_mv"]) < 5
    assert 20 < figures["idd_ua"] < 40


# FAULT PATCHES
def patched_copy(tmp_path, fault):
    """design/ of the project patched with a filter fault; the patch must apply cleanly."""
    shutil.copytree(ROOT / "design", tmp_path / "design")
    done = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(ROOT / "tests" / "faults" / f"{fault}.patch")],
                          cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return tmp_path / "design"


@pytest.mark.parametrize("fault", ["gm5_tail_halved", "c6_quarter_cut"])
def test_fault_patch_says_it_is_a_deliberate_test_bug(fault):
    assert (ROOT / "tests" / "faults" / f"{fault}.patch").read_text().startswith("This is a deliberate test bug")


def test_gm5_tail_halved_halves_the_damping_tail_alone(tmp_path):
    design = patched_copy(tmp_path, "gm5_tail_halved")
    clean, faulted = records.load_ota(), records.load_ota(design / "ota.toml")
    assert faulted["ota_damping"].parts["tail"].w == records.halve_on_grid(clean["ota_damping"].parts["tail"].w)
    assert faulted["ota_damping"] == records.tail_halved(clean["ota_damping"], "ota_damping")
    assert all(faulted[name] == clean[name] for name in clean if name != "ota_damping")
    assert records.load_bandpass(design / "bandpass.toml", design / "ota.toml").gm5 == "ota_damping"


def test_c6_quarter_cut_cuts_c6_alone(tmp_path):
    design = patched_copy(tmp_path, "c6_quarter_cut")
    faulted = records.load_bandpass(design / "bandpass.toml", design / "ota.toml")
    assert faulted == records.quarter_cut(records.load_bandpass())
