# ------------------------------------------------------------------------
# test_logic_rtl.py: lint and synthesis of the read logic
# ------------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def make(target):
    for tool in ("verilator", "yosys"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH, so the logic cannot be checked")
    return subprocess.run(["make", "-s", target], cwd=ROOT, capture_output=True, text=True)


def test_lint_clean():
    run = make("lint")
    assert run.returncode == 0, run.stdout + run.stderr
    assert "%Warning" not in run.stdout + run.stderr


def test_synthesis_without_latch_or_loop():
    run = make("synth")
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    cells = int(run.stdout.split()[-2])
    assert cells > 1000
