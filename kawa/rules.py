"""Design rule values of the kit, read from its KLayout DRC rule tables."""

import json
import os
from pathlib import Path

DEFAULT_TABLE = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
PYCELL_TABLE = "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json"


class RuleError(Exception):
    pass


class Rules:
    """Rule values in um, looked up by the table's key (Cnt_a, Gat_b, M1_b)."""

    def __init__(self, values, source="rule table"):
        self.values = dict(values)
        self.source = source

    def __getitem__(self, key):
        if key not in self.values:
            raise RuleError(f"{self.source} has no rule {key}")
        value = self.values[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise RuleError(f"{self.source}: rule {key} is {value!r}, not a number")
        return value

    def nm(self, key):
        """The value in whole nanometres, which is how the generator does its arithmetic."""
        return round(self[key] * 1000)

    def __contains__(self, key):
        return key in self.values


def kit_root(pdk_root=None):
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise RuleError("no ihp-sg13g2 kit under PDK_ROOT")
    return kit


def read_table(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RuleError(f"can't read rule table {path}: {error.strerror}") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise RuleError(f"rule table {path} is not JSON: line {error.lineno}: {error.msg}") from None
    table = data.get("drc_rules") if isinstance(data, dict) else None
    if not isinstance(table, dict):
        raise RuleError(f"rule table {path} has no drc_rules section")
    return table


def merge(pycell, default):
    """The kit's deck lets its default table win over the PyCell table, key by key."""
    return {**pycell, **default}


def load(pdk_root=None, default=None, pycell=None):
    kit = kit_root(pdk_root) if default is None or pycell is None else None
    default = Path(default) if default else kit / DEFAULT_TABLE
    pycell = Path(pycell) if pycell else kit / PYCELL_TABLE
    return Rules(merge(read_table(pycell), read_table(default)), source=f"rule table {default.name}")
