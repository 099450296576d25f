# Job counts of the Makefile's inner steps

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def make(*args):
    result = subprocess.run(["make", "--no-print-directory", *args], cwd=ROOT, capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin", "FLOW_HOME": "/nonexistent/flow", "PDK_ROOT": "/nonexistent"})
    assert result.returncode == 0, result.stderr
    return result.stdout


@pytest.mark.parametrize("flags, jobs", [((), "1"), (("-j3",), "3"), (("-j2",), "2")])
def test_jobs_follow_the_caller(flags, jobs):
    assert make(*flags, "--eval", "print-jobs: ; @echo $(JOBS)", "print-jobs").strip() == jobs


def test_bare_j_takes_every_core():
    cores = subprocess.run(["nproc"], capture_output=True, text=True, check=True).stdout.strip()
    assert make("-j", "--eval", "print-jobs: ; @echo $(JOBS)", "print-jobs").strip() == cores


def test_flow_takes_the_callers_count():
    printed = make("-n", "-B", "-j3", "build/block/6_final.odb")
    assert re.findall(r"NUM_CORES=(\S+)", printed) == ["3"]


def test_no_step_counts_cores_itself():
    # Every inner make and cmake takes its width from the jobserver, never from nproc
    text = (ROOT / "Makefile").read_text()
    recipes = [line for line in text.splitlines() if line.startswith("\t")]
    assert not [line for line in recipes if "nproc" in line or re.search(r"-j\s*\$\(", line)]
    assert [line for line in text.splitlines() if "nproc" in line] == [
        line for line in text.splitlines() if line.startswith("JOBS =")]


def test_parallel_goals_make_each_file_once():
    # lib and corners both need the extracted netlists, which a second make would write at the same time.
    # A dry run still runs the + lines, so the characteriser is replaced by true.
    printed = make("-n", "-B", "-j8", "BAGEL=true", "lib", "corners")
    for cell in ("bagel_fa14_1", "bagel_fa28_1", "bagel_xor2tf_1", "bagel_xnor2tf_1", "bagel_mux2pg_1"):
        assert printed.count(f"signoff extract signoff/bagel.toml {cell}\n") == 1, cell
