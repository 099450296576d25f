# Layout rule table

import json
import re
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

KIT_RULES = Path("ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")
NAME = re.compile(r"[A-Za-z][A-Za-z0-9]*(\.[A-Za-z0-9]+)?")
VALUE = re.compile(r"[0-9]+(\.[0-9]+)?")


class RulesError(Exception):
    pass


@dataclass(frozen=True)
class Rule:
    name: str
    value_um: Decimal
    layers: tuple
    kind: str
    line: int


def read_rules(path):
    path = Path(path)
    if not path.is_file():
        raise RulesError(f"{path}: rules file not found")

    rules = []
    seen = set()
    for number, text in enumerate(path.read_text().splitlines(), 1):
        if not text.strip() or text.startswith("#"):
            continue
        where = f"{path}:{number}"
        fields = text.split()
        if len(fields) != 4:
            raise RulesError(f"{where}: expected 'rule value_um layers kind', got {text!r}")
        name, value, layers, kind = fields
        if not NAME.fullmatch(name):
            raise RulesError(f"{where}: bad rule name {name!r}")
        if not VALUE.fullmatch(value):
            raise RulesError(f"{where}: {name} value {value!r} is not a number")
        if name in seen:
            raise RulesError(f"{where}: {name} given twice")
        seen.add(name)
        rules.append(Rule(name, Decimal(value), tuple(layers.split(",")), kind, number))

    if not rules:
        raise RulesError(f"{path}: no rules")
    return rules


def kit_rules_path(pdk_root):
    return Path(pdk_root) / KIT_RULES


def read_kit_rules(path):
    path = Path(path)
    if not path.is_file():
        raise RulesError(f"{path}: kit rule file not found")
    try:
        table = json.loads(path.read_text())["drc_rules"]
    except (ValueError, KeyError, TypeError) as error:
        raise RulesError(f"{path}: no drc_rules table ({error})")
    if not isinstance(table, dict):
        raise RulesError(f"{path}: drc_rules is not a table")
    return table


# Map a rule name to the kit's key
def kit_key(name):
    if name == "grid":
        return "grid"
    group, _, item = name.partition(".")
    return f"{group}_{item}"


def compare(rules, kit):
    problems = []
    for rule in rules:
        key = kit_key(rule.name)
        where = f"line {rule.line}: {rule.name}"
        if key not in kit:
            problems.append(f"{where}: kit has no {key}")
            continue

        # Compare as decimals so 0.20 and 0.2 agree and float noise cannot hide a change
        expected = kit[key]
        if isinstance(expected, bool) or not isinstance(expected, (int, float)):
            problems.append(f"{where}: kit {key} is {expected!r}, not a number")
        elif Decimal(repr(expected)) != rule.value_um:
            problems.append(f"{where}: {rule.value_um} um, kit {key} is {expected} um")
    return problems
