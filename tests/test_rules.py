# Rule table
import json
import shutil

import pytest

from tech import stl_rules
from tech.stl_rules import RuleError


@pytest.fixture(scope="module")
def rules():
    return stl_rules.load()


def fake_kit(tmp_path):
    """A copy of the three kit files under tmp_path, laid out as the kit lays them."""
    root = tmp_path / "pdk"
    for source in stl_rules.kit_files().values():
        target = root / stl_rules.KIT / source.relative_to(stl_rules.kit_root())
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(source, target)
    return root


def test_values_from_kit(rules):
    print("reading the kit's rule table, layer map and technology LEF")
    assert rules["NW.e"] == 0.24
    assert rules.number("LU.a") == 20.0
    assert rules.layer("Metal1.pin") == (8, 2)
    assert rules.lef_value("Metal1", "PITCH") == 0.42
    assert rules.lef_value("Metal2", "PITCH") == 0.48


def test_text_entry_stays_text(rules):
    texts = {name: value for name, value in rules.values.items() if isinstance(value, str)}
    assert texts, "the kit's table has at least one text entry"
    name = next(iter(texts))
    assert isinstance(rules[name], str)
    with pytest.raises(RuleError, match=name.replace("_", ".")):
        rules.number(name.replace("_", "."))


def test_missing_rule_named(rules):
    with pytest.raises(RuleError, match="NW.zz"):
        rules["NW.zz"]


def test_wrong_kit():
    with pytest.raises(RuleError, match="nokit"):
        stl_rules.load("nokit")


def test_missing_kit_root(tmp_path):
    with pytest.raises(RuleError, match="not found"):
        stl_rules.load(pdk_root=tmp_path)


@pytest.mark.parametrize("key", ["rules", "layers", "lef"])
def test_missing_file_named(tmp_path, key):
    root = fake_kit(tmp_path)
    missing = stl_rules.kit_files(pdk_root=root)[key]
    missing.unlink()
    with pytest.raises(RuleError, match=missing.name):
        stl_rules.load(pdk_root=root)


def test_garbled_rule_table(tmp_path):
    path = tmp_path / "table.json"
    path.write_text('{"drc_rules": {"NW_a": 0.62,')
    with pytest.raises(RuleError, match="table.json"):
        stl_rules.read_rule_table(path)


def test_rule_table_without_rules(tmp_path):
    path = tmp_path / "table.json"
    path.write_text(json.dumps({"other": {}}))
    with pytest.raises(RuleError, match="no drc_rules"):
        stl_rules.read_rule_table(path)


def test_unreadable_rule_value(tmp_path):
    path = tmp_path / "table.json"
    path.write_text(json.dumps({"drc_rules": {"NW_a": [0.62]}}))
    with pytest.raises(RuleError, match="NW_a"):
        stl_rules.read_rule_table(path)


def test_garbled_layer_map(tmp_path):
    path = tmp_path / "kit.lyp"
    path.write_text("<name>Metal1.drawing</name><source>eight/zero</source>")
    with pytest.raises(RuleError, match="Metal1.drawing"):
        stl_rules.read_layer_map(path)


def test_empty_layer_map(tmp_path):
    path = tmp_path / "kit.lyp"
    path.write_text("<layer-properties/>")
    with pytest.raises(RuleError, match="no layer"):
        stl_rules.read_layer_map(path)


def test_garbled_lef(tmp_path):
    path = tmp_path / "tech.lef"
    path.write_text("VERSION 5.7 ;\nLAYER Metal1\n  PITCH 0.42 ;\n")
    with pytest.raises(RuleError, match="tech.lef"):
        stl_rules.read_tech_lef(path)


def test_unknown_layer_named(rules):
    with pytest.raises(RuleError, match="Metal9.drawing"):
        rules.layer("Metal9.drawing")
