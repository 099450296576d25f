# Layout rules against the kit

import os
from pathlib import Path

import pytest

from bagel.rules import RulesError, compare, kit_key, kit_rules_path, read_kit_rules, read_rules

REPO = Path(__file__).resolve().parent.parent
RULES = REPO / "core" / "rules" / "sg13g2.rules"


@pytest.fixture(scope="module")
def kit():
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"
    return read_kit_rules(kit_rules_path(pdk_root))


def edited_copy(tmp_path, rule, value):
    lines = []
    for line in RULES.read_text().splitlines():
        fields = line.split()
        if fields and fields[0] == rule:
            fields[1:2] = [value] if value else []
            line = " ".join(fields)
        lines.append(line + "\n")
    copy = tmp_path / "sg13g2.rules"
    copy.write_text("".join(lines))
    assert copy.read_text() != RULES.read_text()
    return copy


def test_every_rule_matches_kit(kit):
    rules = read_rules(RULES)
    problems = compare(rules, kit)
    print(f"compared {len(rules)} rules with the kit")
    assert not problems, "\n".join(problems)


def test_kit_keys():
    assert kit_key("grid") == "grid"
    assert kit_key("Act.a") == "Act_a"
    assert kit_key("M1.c1") == "M1_c1"
    assert kit_key("pSD.j") == "pSD_j"


def test_value_5nm_off_is_reported(tmp_path, kit):
    rules = read_rules(edited_copy(tmp_path, "Act.b", "0.215"))
    line = next(rule.line for rule in rules if rule.name == "Act.b")
    added = set(compare(rules, kit)) - set(compare(read_rules(RULES), kit))
    assert added == {f"line {line}: Act.b: 0.215 um, kit Act_b is 0.21 um"}


def test_rule_missing_from_kit_is_reported(tmp_path, kit):
    copy = tmp_path / "sg13g2.rules"
    copy.write_text("Act.zz 0.15 Activ width\n")
    assert compare(read_rules(copy), kit) == ["line 1: Act.zz: kit has no Act_zz"]


def test_kit_value_not_a_number_is_reported(tmp_path):
    copy = tmp_path / "sg13g2.rules"
    copy.write_text("Act.a 0.15 Activ width\n")
    assert "not a number" in compare(read_rules(copy), {"Act_a": "0.15"})[0]


def test_missing_value_fails(tmp_path):
    copy = edited_copy(tmp_path, "Gat.a", None)
    with pytest.raises(RulesError, match="expected 'rule value_um layers kind'"):
        read_rules(copy)


def test_non_number_fails(tmp_path):
    copy = edited_copy(tmp_path, "Cnt.a", "0.16u")
    with pytest.raises(RulesError, match="is not a number"):
        read_rules(copy)


def test_duplicate_rule_fails(tmp_path):
    copy = tmp_path / "sg13g2.rules"
    copy.write_text("Act.a 0.15 Activ width\nAct.a 0.15 Activ width\n")
    with pytest.raises(RulesError, match="given twice"):
        read_rules(copy)


def test_empty_rules_fail(tmp_path):
    copy = tmp_path / "sg13g2.rules"
    copy.write_text("# rule value_um layers kind\n")
    with pytest.raises(RulesError, match="no rules"):
        read_rules(copy)


def test_missing_rules_file_fails(tmp_path):
    with pytest.raises(RulesError, match="rules file not found"):
        read_rules(tmp_path / "none.rules")


def test_missing_kit_file_fails(tmp_path):
    with pytest.raises(RulesError, match="kit rule file not found"):
        read_kit_rules(kit_rules_path(tmp_path / "nokit"))
