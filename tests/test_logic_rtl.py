# ------------------------------------------------------------------------
# test_logic_rtl.py: lint and synthesis of the read logic
# ------------------------------------------------------------------------

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.logic.train import SOURCES, TOPLEVEL  # noqa: E402

RTL     = [str(ROOT / "rtl" / name) for name in SOURCES]
LATCHES = r"t:\$dlatch t:\$adlatch t:\$dlatchsr t:\$_DLATCH*"


def tool(name):
    if shutil.which(name) is None:
        pytest.fail(f"{name} is not on PATH, so the logic cannot be checked")
    return name


def test_every_module_is_listed():
    assert sorted(SOURCES) == sorted(path.name for path in (ROOT / "rtl").glob("*.sv"))


def test_lint_clean():
    run = subprocess.run([tool("verilator"), "--lint-only", "-Wall", "--top-module", TOPLEVEL, *RTL],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "%Warning" not in run.stdout + run.stderr


def test_synthesis_without_latch_or_loop(tmp_path):
    # read_slang turns an incomplete always_comb into a logic loop rather than a latch, so the
    # check pass runs as well as the latch select
    script = (f"read_slang {' '.join(RTL)} --top {TOPLEVEL}; synth -top {TOPLEVEL}; check -assert; "
              f"select -assert-none {LATCHES}; tee -q -o {tmp_path / 'stat.txt'} stat")
    run = subprocess.run([tool("yosys"), "-q", "-l", str(tmp_path / "yosys.log"), "-p", script],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    cells = re.search(r"^ +(\d+) +cells$", (tmp_path / "stat.txt").read_text(), re.MULTILINE)
    assert cells and int(cells.group(1)) > 1000
