# README commands as a new user types them

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
README = (ROOT / "README.md").read_text()


def commands_table():
    section = README.split("## Commands", 1)[1].split("\n## ", 1)[0]
    rows = [line for line in section.splitlines() if line.startswith("| `")]
    assert rows, "README has no Commands table"
    return [re.match(r"\| `([^`]+)`", row).group(1) for row in rows]


def activated(command):
    # Source the venv as the README says, in a shell that starts without it
    return subprocess.run(["bash", "-c", f". build/venv/bin/activate && {command}"], cwd=ROOT,
                          capture_output=True, text=True)


def test_setup_says_how_bagel_gets_on_path():
    setup = README.split("## Setting up", 1)[1].split("\n## ", 1)[0]
    assert ". build/venv/bin/activate" in setup


def test_bagel_runs_after_activation():
    result = activated("command -v bagel && bagel --help")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0] == str(ROOT / "build" / "venv" / "bin" / "bagel")


def test_every_command_starts_with_something_you_have():
    for command in commands_table():
        program = command.split()[0]
        if program in {"make", "klayout"}:
            continue
        if program == "$PYTHON_EXE":
            continue
        if program.startswith("build/"):
            assert (ROOT / program).is_file(), f"{command}: {program} is not built"
            continue
        result = activated(f"command -v {program}")
        assert result.returncode == 0, f"{command}: {program} is not on PATH after activation"


def test_bagel_commands_parse():
    # Each bagel line of the table parses, up to its placeholders
    for command in commands_table():
        if not command.startswith("bagel "):
            continue
        words = command.split()[:2]
        result = activated(" ".join(words) + " --help")
        assert result.returncode == 0, f"{command}: {result.stderr}"
