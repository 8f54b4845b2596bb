# ------------------------------------------------------------------------
# test_flow.py: the flow bench's report reader and settings
# ------------------------------------------------------------------------

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.logic.train import SOURCES  # noqa: E402
from flow import run  # noqa: E402

KNOWN   = ROOT / "tests" / "cases" / "flow_reports"    # one flow run's reports, cut to the figures read
REPORTS = Path("reports") / run.PLATFORM / run.DESIGN / "base"
LOGS    = Path("logs") / run.PLATFORM / run.DESIGN / "base"


def copy_of_known(tmp_path):
    work = tmp_path / "work"
    shutil.copytree(KNOWN, work)
    return work


def command(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "flow" / "run.py"), *arguments], cwd=ROOT,
                          capture_output=True, text=True)


# ------------------------------------------------------------------------
# Known answer
# ------------------------------------------------------------------------

def test_known_reports_give_their_figures():
    figures = run.figures(KNOWN)
    assert figures["setup_slack_slow_ns"] == pytest.approx(0.0828)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.2408)
    assert figures["setup_slack_fast_ns"] == pytest.approx(0.3707)
    assert figures["hold_slack_fast_ns"] == pytest.approx(0.1046)
    assert figures["route_drc_violations"] == 0
    assert figures["antenna_violations"] == 0
    assert figures["cells"] == 36769
    assert figures["utilisation_pct"] == pytest.approx(54.96, abs=0.01)


def test_command_prints_each_figure_once():
    printed = command("--dir", str(KNOWN), "--reports")
    assert printed.returncode == 0, printed.stderr
    names = [line.split(" = ")[0] for line in printed.stdout.splitlines()]
    for name in ("setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns",
                 "route_drc_violations", "antenna_violations"):
        assert names.count(name) == 1, printed.stdout


def test_worst_group_sets_the_corner_slack(tmp_path):
    report = tmp_path / "slack.rpt"
    report.write_text("corner slow max\nGroup Slack\n-----\nrck 0.40\nwclk -0.25\n\ncorner slow min\nwclk 0.01\n"
                      "corner fast max\nwclk 1.5\ncorner fast min\nrck 0.2\nwclk 0.3\n")
    assert run.corner_slacks(report) == {"setup_slack_slow_ns": -0.25, "hold_slack_slow_ns": 0.01,
                                         "setup_slack_fast_ns": 1.5, "hold_slack_fast_ns": 0.2}


# ------------------------------------------------------------------------
# Missing and garbled reports
# ------------------------------------------------------------------------

@pytest.mark.parametrize("report", [REPORTS / "6_corner_slack.rpt", LOGS / "5_2_route.json", LOGS / "6_report.json"])
def test_missing_report_fails(tmp_path, report):
    work = copy_of_known(tmp_path)
    (work / report).unlink()
    with pytest.raises(run.FlowError, match="missing"):
        run.figures(work)
    printed = command("--dir", str(work), "--reports")
    assert printed.returncode != 0 and "missing" in printed.stderr
    assert "setup_slack_slow_ns" not in printed.stdout


def test_garbled_slack_line_fails(tmp_path):
    work = copy_of_known(tmp_path)
    path = work / REPORTS / "6_corner_slack.rpt"
    path.write_text(path.read_text().replace("0.0828", "O.0828"))
    with pytest.raises(run.FlowError, match="not a path group"):
        run.figures(work)


def test_corner_without_hold_slack_fails(tmp_path):
    work = copy_of_known(tmp_path)
    path = work / REPORTS / "6_corner_slack.rpt"
    path.write_text(path.read_text().split("corner fast min")[0])
    with pytest.raises(run.FlowError, match="no hold slack at the fast corner"):
        run.figures(work)


def test_garbled_metrics_fail(tmp_path):
    work = copy_of_known(tmp_path)
    path = work / LOGS / "5_2_route.json"
    path.write_text(path.read_text()[:40])
    with pytest.raises(run.FlowError, match="not valid JSON"):
        run.figures(work)


def test_metric_that_is_no_number_fails(tmp_path):
    work = copy_of_known(tmp_path)
    path = work / LOGS / "5_2_route.json"
    path.write_text(re.sub(r'("detailedroute__route__drc_errors": )\d+', r'\1"none"', path.read_text()))
    with pytest.raises(run.FlowError, match="no number under detailedroute__route__drc_errors"):
        run.figures(work)


# ------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------

def test_flow_reads_every_module():
    text = (ROOT / "flow" / "config.mk").read_text()
    listed = re.search(r"VERILOG_FILES\s*=\s*\$\(addprefix \$\(ROOT\)/rtl/,(.*?)\)", text, re.DOTALL).group(1)
    assert listed.replace("\\", " ").split() == SOURCES


def test_wclk_is_the_first_clock():
    # the platform takes its synthesis period from the first clock in the constraints
    clocks = re.findall(r"^create_clock -name (\S+) -period (\S+) ", (ROOT / "flow" / "rd_logic.sdc").read_text(),
                        re.MULTILINE)
    assert clocks[0] == ("wclk", "8.0") and ("rck", "4.0") in clocks


def test_every_flow_hook_exists():
    text = (ROOT / "flow" / "config.mk").read_text()
    hooks = re.findall(r"^export (\w+_TCL|MAKE_TRACKS)\s*=\s*\$\(ROOT\)/(\S+)$", text, re.MULTILINE)
    names = [name for name, _ in hooks]
    assert {"PRE_GLOBAL_ROUTE_TCL", "PRE_DETAIL_ROUTE_TCL", "FASTROUTE_TCL"} <= set(names)
    for _, path in hooks:
        assert (ROOT / path).is_file(), path


def test_routing_passes_start_with_one_full_pass():
    # pass fields: size offset maze_iterations drc_cost marker_cost fixed_shape_cost decay ripup follow_guide
    text = (ROOT / "flow" / "detail_route.tcl").read_text()
    passes = [row.split() for row in re.search(r"set ::route_passes \{(.*?)\n\}", text, re.DOTALL).group(1)
              .replace("{", "").split("}") if row.split()]
    assert [row[7] for row in passes] == ["1", "0", "0", "0", "0", "2"]
    assert all(len(row) == 9 for row in passes)
    rerun = re.search(r"set ::route_rerun_pass \{(.*?)\}", text).group(1).split()
    assert len(rerun) == 9 and rerun[7] == "3"

