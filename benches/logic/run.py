#!/usr/bin/env python3
# ------------------------------------------------------------------------
# run.py: logic bench and reset test, figures for sign-off
# ------------------------------------------------------------------------

import argparse
import json
import os
import re
import resource
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches.logic.train import PREAMBLES, SOURCES, TrainError, run_module, runner  # noqa: E402
from model import capture  # noqa: E402

CASES   = ROOT / "tests" / "cases"
TIMINGS = {
    "tt":         CASES / "timing_first_lane_tt.json",
    "trial_slow": CASES / "timing_trial_slow.json",
    "trial_fast": CASES / "timing_trial_fast.json",
}
FULL    = "tt"     # also runs the failing cases, the phase sweep and the top slot
UNKNOWN = re.compile(r"^unknown_outputs = (\d+)$", re.MULTILINE)


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------
# cocotb cases
# ------------------------------------------------------------------------

def run_cases(simulator, build, folder, name, preamble, timing_path):
    capture.load_timing(timing_path)
    label = f"{name}_{preamble}"
    report = folder / f"report_{label}.jsonl"
    report.unlink(missing_ok=True)
    environment = {"LOGIC_TIMING": str(timing_path), "LOGIC_REPORT": str(report), "LOGIC_PREAMBLE": preamble,
                   "LOGIC_FULL": "1" if name == FULL else "0"}
    run_module(simulator, build, "benches.logic.bench", folder, f"bench_{label}", environment)

    tests = list(ElementTree.parse(folder / f"bench_{label}.xml").getroot().iter("testcase"))
    names = [test.get("name") for test in tests]
    crashed = sum(1 for test in tests if test.find("failure") is not None or test.find("error") is not None)
    records = [json.loads(line) for line in report.read_text().splitlines()] if report.is_file() else []
    if not names:
        raise BenchError(f"the cocotb run on {label} found no case; see {folder / f'bench_{label}.log'}")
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

def summary(label, names, crashed, records):
    """Prints each case and the figures of one timing file; returns its failed checks."""
    failures = crashed
    recorded = {record["case"] for record in records}
    failures += sum(1 for name in names if name not in recorded)
    for record in records:
        failed = [check for check, passed in record["checks"].items() if not passed]
        failures += len(failed)
        figures = record["figures"]
        print(f"case {label}/{record['case']}: {'FAIL ' + ', '.join(failed) if failed else 'pass'}"
              + (f" (error {figures['error']}, {figures['word_clocks']} word clocks)" if "error" in figures else ""))

    trained = [record["figures"] for record in records if "centring_errors_ps" in record["figures"]]
    print(f"{label}_cases = {len(names)}")
    print(f"{label}_failures = {failures}")
    if trained:
        print(f"{label}_worst_word_clocks = {max(figures['word_clocks'] for figures in trained)}")
        print(f"{label}_worst_centring_ps = "
              f"{max(abs(error) for figures in trained for error in figures['centring_errors_ps']):.1f}")
    dcd = [figures["dcd"] for figures in trained if not figures["fail"]]
    if dcd:
        print(f"{label}_dcd_min = {min(dcd)}")
        print(f"{label}_dcd_max = {max(dcd)}")
    steps = [figures["step"] for figures in trained if not figures["fail"] and "step" in figures]
    if steps:
        print(f"{label}_step_min = {min(steps)}")
        print(f"{label}_step_max = {max(steps)}")
    return failures, trained


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the logic bench and the reset test.")
    default = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "runs" / "logic" / "bench"
    parser.add_argument("--dir", type=Path, default=default, help="run folder ($SIGNOFF_DIR under signoff)")
    arguments = parser.parse_args(argv)
    folder = arguments.dir.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        simulator, build = runner(folder)
        runs = {(name, preamble): run_cases(simulator, build, folder, name, preamble, path)
                for preamble in PREAMBLES for name, path in TIMINGS.items()}
        unknown = run_reset(folder)
    except (BenchError, TrainError, capture.TimingError) as error:
        sys.exit(f"logic bench: {error}")

    cases, failures, trained = 0, 0, []
    mode_failures = dict.fromkeys(PREAMBLES, 0)
    for (name, preamble), (names, crashed, records) in runs.items():
        failed, figures = summary(f"{name}_{preamble}", names, crashed, records)
        cases += len(names)
        failures += failed
        mode_failures[preamble] += failed
        trained += figures
    for preamble, failed in mode_failures.items():
        print(f"{preamble}_failures = {failed}")
    if trained:
        print(f"worst_word_clocks = {max(figures['word_clocks'] for figures in trained)}")
        print(f"worst_centring_ps = "
              f"{max(abs(error) for figures in trained for error in figures['centring_errors_ps']):.1f}")
    print(f"cases = {cases}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"logic_cpu_seconds = {own.ru_utime + children.ru_utime:.1f}")


if __name__ == "__main__":
    main()
