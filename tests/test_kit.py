import pytest

from yanora import kit


@pytest.fixture(autouse=True)
def fresh_cache():
    kit._tech_params.cache_clear()
    kit._layers.cache_clear()
    yield
    kit._tech_params.cache_clear()
    kit._layers.cache_clear()


def test_rules_and_layers_come_from_the_kit():
    assert kit.rule("rppd_minW") == 0.5
    assert kit.rule("nmosHV_minL") == 0.45
    assert kit.rule("Cnt_a") == 0.16
    assert kit.layer("Metal1", "pin") == (8, 2)
    assert kit.layer("Metal1", "text") == (8, 25)
    assert kit.layer("pSD") == (14, 0)


def test_wrong_kit_name_fails():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.rule("Cnt_a", kit="nokit")


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.root()


def test_missing_kit_file_is_named(monkeypatch, tmp_path):
    (tmp_path / kit.KIT).mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="sg13g2_tech.json"):
        kit.rule("Cnt_a")
    with pytest.raises(kit.KitError, match="sg13g2.lyp"):
        kit.layer("Metal1")


def test_garbled_kit_file_fails(monkeypatch, tmp_path):
    tech = tmp_path / kit.KIT / kit.TECH_JSON
    tech.parent.mkdir(parents=True)
    tech.write_text("{ not json")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="no readable techParams"):
        kit.rule("Cnt_a")


def test_unknown_rule_and_layer_fail():
    with pytest.raises(kit.KitError, match="rule Nothing_a"):
        kit.rule("Nothing_a")
    with pytest.raises(kit.KitError, match="layer Nothing.drawing"):
        kit.layer("Nothing")
