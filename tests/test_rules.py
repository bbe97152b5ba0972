import pytest

from kawa import rules as kit_rules
from kawa.rules import RuleError

from conftest import CASES


def test_kit_table_values(rules):
    assert rules["Cnt_a"] == pytest.approx(0.16)
    assert rules["Gat_b"] == pytest.approx(0.18)
    assert rules["M1_b"] == pytest.approx(0.18)
    assert (rules.nm("Cnt_a"), rules.nm("Gat_b"), rules.nm("M1_b")) == (160, 180, 180)


# merge of the two tables
@pytest.mark.parametrize("default, pycell, gat_b", [
    ("rules_first.json", "rules_second.json", 0.18),
    ("rules_second.json", "rules_first.json", 0.25),
])
def test_default_table_wins(default, pycell, gat_b):
    rules = kit_rules.load(default=CASES / default, pycell=CASES / pycell)
    assert rules["Gat_b"] == pytest.approx(gat_b)
    assert rules["Cnt_a"] == pytest.approx(0.16)
    assert rules["M1_b"] == pytest.approx(0.18)


# lookups
def test_missing_key_named(rules):
    with pytest.raises(RuleError, match="Nope_x"):
        rules["Nope_x"]
    with pytest.raises(RuleError, match="Nope_x"):
        rules.nm("Nope_x")


def test_non_numeric_value(rules):
    # The kit writes "No value" for LBE_h.
    assert "LBE_h" in rules
    with pytest.raises(RuleError, match="LBE_h"):
        rules["LBE_h"]
    with pytest.raises(RuleError, match="LBE_h"):
        rules.nm("LBE_h")


# broken tables
@pytest.mark.parametrize("name, message", [
    ("rules_garbled.json", "not JSON"),
    ("rules_bare.json", "no drc_rules"),
    ("absent.json", "can't read"),
])
def test_bad_table(name, message):
    with pytest.raises(RuleError, match=message):
        kit_rules.load(default=CASES / name, pycell=CASES / "rules_first.json")
    with pytest.raises(RuleError, match=message):
        kit_rules.load(default=CASES / "rules_first.json", pycell=CASES / name)


# finding the kit
def test_pdk_root_without_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(RuleError, match="ihp-sg13g2"):
        kit_rules.load()


def test_wrong_kit_name(tmp_path, monkeypatch):
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(RuleError, match="ihp-sg13g2"):
        kit_rules.load()


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuleError, match="PDK_ROOT"):
        kit_rules.load()
