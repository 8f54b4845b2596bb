#!/usr/bin/env python3
# ------------------------------------------------------------------------
# run.py: logic bench and reset test, figures for sign-off
# ------------------------------------------------------------------------

import argparse
import json
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches.logic.train import SOURCES, TrainError, run_module, runner  # noqa: E402
from model import capture  # noqa: E402

TIMING  = ROOT / "tests" / "cases" / "timing_first_lane_tt.json"
UNKNOWN = re.compile(r"^unknown_outputs = (\d+)$", re.MULTILINE)


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------
# cocotb cases
# ------------------------------------------------------------------------

def run_cases(folder, timing_path):
    capture.load_timing(timing_path)
    report = folder / "report.jsonl"
    report.unlink(missing_ok=True)
    simulator, build = runner(folder)
    run_module(simulator, build, "benches.logic.bench", folder, "bench",
               {"LOGIC_TIMING": str(timing_path), "LOGIC_REPORT": str(report)})

    tests = list(ElementTree.parse(folder / "bench.xml").getroot().iter("testcase"))
    names = [test.get("name") for test in tests]
    crashed = sum(1 for test in tests if test.find("failure") is not None or test.find("error") is not None)
    records = [json.loads(line) for line in report.read_text().splitlines()] if report.is_file() else []
    if not names:
        raise BenchError(f"the cocotb run found no case; see {folder / 'bench.log'}")
    return names, crashed, records


# ------------------------------------------------------------------------
# Reset test
# ------------------------------------------------------------------------

def run_reset(folder):
    image = folder / "tb_reset.vvp"
    sources = [str(ROOT / "rtl" / name) for name in SOURCES] + [str(ROOT / "benches" / "logic" / "tb_reset.sv")]
    compile_run = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "tb_reset", *sources],
                                 capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise BenchError(f"iverilog could not build the reset test:\n{compile_run.stderr}")
    simulation = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / "tb_reset.log").write_text(simulation.stdout + simulation.stderr)
    found = UNKNOWN.search(simulation.stdout)
    if simulation.returncode != 0 or not found:
        raise BenchError(f"the reset test did not finish; see {folder / 'tb_reset.log'}")
    return int(found.group(1))


# ------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the logic bench and the reset test.")
    default = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "runs" / "logic" / "bench"
    parser.add_argument("--dir", type=Path, default=default, help="run folder ($SIGNOFF_DIR under signoff)")
    parser.add_argument("--timing", type=Path, default=TIMING)
    arguments = parser.parse_args(argv)
    folder = arguments.dir.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        names, crashed, records = run_cases(folder, arguments.timing)
        unknown = run_reset(folder)
    except (BenchError, TrainError, capture.TimingError) as error:
        sys.exit(f"logic bench: {error}")

    failures = crashed
    recorded = {record["case"] for record in records}
    failures += sum(1 for name in names if name not in recorded)
    for record in records:
        failed = [check for check, passed in record["checks"].items() if not passed]
        failures += len(failed)
        figures = record["figures"]
        print(f"case {record['case']}: {'FAIL ' + ', '.join(failed) if failed else 'pass'}"
              + (f" (error {figures['error']}, {figures['word_clocks']} word clocks)" if "error" in figures else ""))
    trained = [record["figures"] for record in records if "centring_errors_ps" in record["figures"]]
    if trained:
        print(f"worst_word_clocks = {max(figures['word_clocks'] for figures in trained)}")
        print(f"worst_centring_ps = {max(abs(error) for figures in trained for error in figures['centring_errors_ps']):.1f}")
    print(f"cases = {len(names)}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()
