#!/usr/bin/env python3
# ------------------------------------------------------------------------
# run.py: stock OpenROAD flow run and its sign-off figures
# ------------------------------------------------------------------------

import argparse
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT     = Path(__file__).resolve().parents[1]
CONFIG   = ROOT / "flow" / "config.mk"
PLATFORM = "ihp-sg13g2"
DESIGN   = "rd_logic"
THREADS  = 2
CORNERS  = ("slow", "fast")
TOOLS    = ("make", "yosys", "openroad", "klayout")

SLACK_ROW = re.compile(r"^(\S.*?)\s+(-?\d+(?:\.\d+)?)$")


class FlowError(RuntimeError):
    pass


# ------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------

def corner_slacks(path):
    """Worst setup and hold slack of each corner from the flow's per-corner slack report."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"the corner slack report {path} is missing")
    sections, current = {}, None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        header = re.match(r"^corner (\S+) (max|min)$", line)
        if header:
            current = (header.group(1), header.group(2))
            sections[current] = []
        elif not line or line.startswith("---") or re.match(r"^Group\s+Slack$", line):
            continue
        elif current is None:
            raise FlowError(f"{path}:{number}: a slack before any corner header: {line!r}")
        else:
            row = SLACK_ROW.match(line)
            if not row:
                raise FlowError(f"{path}:{number}: not a path group and its slack: {line!r}")
            sections[current].append(float(row.group(2)))

    figures = {}
    for corner in CORNERS:
        for delay, kind in (("max", "setup"), ("min", "hold")):
            slacks = sections.get((corner, delay))
            if not slacks:
                raise FlowError(f"{path} has no {kind} slack at the {corner} corner")
            figures[f"{kind}_slack_{corner}_ns"] = min(slacks)
    return figures


def metrics(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"the metrics report {path} is missing")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not valid JSON ({error})") from None
    if not isinstance(data, dict):
        raise FlowError(f"{path} holds no metrics")
    return data


def metric(data, key, path):
    value = data.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{path} has no number under {key}")
    return value


def figures(work):
    """The sign-off figures and the layout's size from the reports of one run folder."""
    logs = Path(work) / "logs" / PLATFORM / DESIGN / "base"
    reports = Path(work) / "reports" / PLATFORM / DESIGN / "base"
    result = corner_slacks(reports / "6_corner_slack.rpt")

    route_path = logs / "5_2_route.json"
    route = metrics(route_path)
    result["route_drc_violations"] = int(metric(route, "detailedroute__route__drc_errors", route_path))
    result["antenna_violations"] = int(metric(route, "detailedroute__antenna__violating__nets", route_path))

    final_path = logs / "6_report.json"
    final = metrics(final_path)
    result["cells"] = int(metric(final, "finish__design__instance__count__stdcell", final_path))
    result["cell_area_um2"] = metric(final, "finish__design__instance__area__stdcell", final_path)
    result["core_area_um2"] = metric(final, "finish__design__core__area", final_path)
    result["utilisation_pct"] = 100 * metric(final, "finish__design__instance__utilization__stdcell", final_path)
    result["clock_skew_setup_ns"] = metric(final, "finish__clock__skew__setup", final_path)
    result["clock_skew_hold_ns"] = metric(final, "finish__clock__skew__hold", final_path)
    return result


# ------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------

def run_flow(work):
    """Runs the stock flow from synthesis to the final report in a clean run folder."""
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH, so the flow cannot run")
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (flow_home / "platforms" / PLATFORM / "config.mk").is_file():
        raise FlowError(f"the stock flow's {PLATFORM} platform is not under {flow_home}")

    work = Path(work)
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    # Reports of the stages before the last cost minutes at this size and serve no figure.
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work.resolve()}",
               f"NUM_CORES={THREADS}"]
    log = work / "flow.log"
    with open(log, "w") as stream:
        for target in (["SKIP_REPORT_METRICS=1", "route"], ["finish"]):
            run = subprocess.run(command + target, stdout=stream, stderr=subprocess.STDOUT)
            if run.returncode != 0:
                raise FlowError(f"the flow stopped in 'make {' '.join(target)}'; see {log}")


def plot(work, path):
    """A small picture of the routed logic from the flow's own routing image, which this GUI build
    writes as PNG under its .webp name."""
    from PIL import Image

    source = Path(work) / "reports" / PLATFORM / DESIGN / "base" / "final_routing.webp.png"
    if not source.is_file():
        raise FlowError(f"the flow wrote no routing image ({source})")
    image = Image.open(source).convert("RGB")
    image.thumbnail((600, 600))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    image.quantize(colors=32).save(path, optimize=True)


# ------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the stock OpenROAD flow on the read logic.")
    default = Path(os.environ["SIGNOFF_DIR"]) / "flow" if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
    parser.add_argument("--dir", type=Path, default=default, help="run folder (under $SIGNOFF_DIR with signoff)")
    parser.add_argument("--reports", action="store_true", help="read the reports of an earlier run only")
    parser.add_argument("--plot", type=Path, help="also write a picture of the routed logic here (PNG)")
    arguments = parser.parse_args(argv)

    try:
        if not arguments.reports:
            run_flow(arguments.dir)
        result = figures(arguments.dir)
        if arguments.plot:
            plot(arguments.dir, arguments.plot)
    except FlowError as error:
        sys.exit(f"flow: {error}")

    for name, value in result.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    if not arguments.reports:
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"flow_cpu_seconds = {children.ru_utime + children.ru_stime:.0f}")


if __name__ == "__main__":
    main()
