# Deliberate test bugs against their cases

import importlib
import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = ROOT / "tests" / "mutations"

# Patch in tests/mutations, the module that it changes, and the test module and function of the case that
# must pass on a plain copy of the module and fail on the patched one. A case takes the module as its argument.
MUTATIONS = [
    ("adders_judge_outputs.patch", "benches/adders.py", "test_adders:judged_level_and_swing"),
    ("driver_outputs_judged.patch", "benches/driver_fa14_1.py", "test_driver_bench:judged_chain_swing"),
    ("char_max_capacitance.patch", "bagel/char.py", "test_char_units:least_limit_of_a_missing_corner"),
]


def apply(folder, module, patch):
    text = (PATCHES / patch).read_text()
    if f"+++ b/{module}\n" not in text:
        raise AssertionError(f"{patch} does not change {module}")
    before = (folder / module).read_text()
    result = subprocess.run(["patch", "-p1", "--batch", "--forward", "--fuzz=0", "--no-backup-if-mismatch",
                             "-d", str(folder), "-i", str(PATCHES / patch)], capture_output=True, text=True)
    if result.returncode:
        raise AssertionError(f"{patch} does not apply to {module}:\n{result.stdout}{result.stderr}")
    if (folder / module).read_text() == before:
        raise AssertionError(f"{patch} left {module} as it was")


def load(folder, module, monkeypatch, patch=None):
    # Copy the module under its own path, so the patch's paths fit, and import it under a name of its own
    target = folder / module
    target.parent.mkdir(parents=True)
    shutil.copy(ROOT / module, target)
    if patch:
        apply(folder, module, patch)
    name = f"{folder.name}_{target.stem}"
    spec = importlib.util.spec_from_file_location(name, target)
    copy = importlib.util.module_from_spec(spec)
    monkeypatch.setitem(sys.modules, name, copy)
    spec.loader.exec_module(copy)
    return copy


def case_function(case):
    module, function = case.split(":")
    return getattr(importlib.import_module(module), function)


@pytest.mark.parametrize("patch, module, case", MUTATIONS, ids=[row[0] for row in MUTATIONS])
def test_case_catches_its_deliberate_bug(tmp_path, monkeypatch, patch, module, case):
    # Copies put their own folders on sys.path, so restore it afterwards
    monkeypatch.setattr(sys, "path", list(sys.path))
    check = case_function(case)

    print(f"{case} on a plain copy of {module}", flush=True)
    check(load(tmp_path / "plain", module, monkeypatch))

    print(f"{case} on {module} with {patch}", flush=True)
    mutant = load(tmp_path / "mutant", module, monkeypatch, patch)
    with pytest.raises(AssertionError):
        check(mutant)


@pytest.mark.parametrize("patch, module, case", MUTATIONS, ids=[row[0] for row in MUTATIONS])
def test_patch_applied_twice_fails(tmp_path, patch, module, case):
    (tmp_path / module).parent.mkdir(parents=True)
    shutil.copy(ROOT / module, tmp_path / module)
    apply(tmp_path, module, patch)
    with pytest.raises(AssertionError, match="does not apply"):
        apply(tmp_path, module, patch)


def test_patch_for_another_module_fails(tmp_path):
    first, second = MUTATIONS[0], MUTATIONS[1]
    (tmp_path / second[1]).parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(ROOT / second[1], tmp_path / second[1])
    with pytest.raises(AssertionError, match="does not change"):
        apply(tmp_path, second[1], first[0])
