#!/usr/bin/env python3
# ------------------------------------------------------------------------
# train.py: RTL read training on a timing file, one run a case
# ------------------------------------------------------------------------

import argparse
import json
import re
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import capture  # noqa: E402

SOURCES  = ["rd_pkg.sv", "sync_2ff.sv", "reset_sync.sv", "rd_fifo.sv", "rd_burst.sv", "rd_sweep.sv", "rd_train_gate.sv",
            "rd_train_coarse.sv", "rd_train_deskew.sv", "rd_train_final.sv", "rd_train.sv", "rd_regs.sv", "rd_logic.sv"]
TOPLEVEL = "rd_logic"
BITS     = 8
PREAMBLES = tuple(capture.FIRST_TABLES)
NAME     = re.compile(r"^[A-Za-z0-9_.+-]+$")


class TrainError(RuntimeError):
    pass


# ------------------------------------------------------------------------
# Simulator
# ------------------------------------------------------------------------

def runner(folder):
    """An Icarus runner with the RTL built in folder/sim_build."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise TrainError(f"{tool} is not on PATH, so the RTL cannot run in Icarus")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise TrainError(f"cocotb cannot be imported ({error}); install requirements.txt") from None

    simulator = get_runner("icarus")
    build = Path(folder) / "sim_build"
    try:
        simulator.build(sources=[ROOT / "rtl" / name for name in SOURCES], hdl_toplevel=TOPLEVEL,
                        build_args=["-g2012"], build_dir=build, always=True,
                        log_file=Path(folder) / "build.log")
    except Exception as error:  # the runner raises several kinds on a failed compile
        raise TrainError(f"Icarus could not build the RTL ({error}); see {Path(folder) / 'build.log'}") from None
    return simulator, build


def run_module(simulator, build, module, folder, name, environment, testcase=None):
    log = Path(folder) / f"{name}.log"
    try:
        simulator.test(test_module=module, hdl_toplevel=TOPLEVEL, build_dir=build, test_dir=folder,
                       testcase=testcase, seed=capture.SEED, extra_env=environment,
                       results_xml=str(Path(folder) / f"{name}.xml"), log_file=log)
    except Exception as error:
        raise TrainError(f"the cocotb run {name} failed ({error}); see {log}") from None
    return log


# ------------------------------------------------------------------------
# Training
# ------------------------------------------------------------------------

def _cases(cases):
    checked = []
    for entry in cases:
        if not isinstance(entry, (list, tuple)) or len(entry) != 2:
            raise TrainError(f"a case is a (name, skews) pair, not {entry!r}")
        name, skews = entry
        if not isinstance(name, str) or not NAME.match(name):
            raise TrainError(f"case name {name!r} must be letters, digits and _.+- only")
        if not isinstance(skews, (list, tuple)) or len(skews) != BITS:
            raise TrainError(f"case {name} needs {BITS} skews, bit 0 first")
        for skew in skews:
            if isinstance(skew, bool) or not isinstance(skew, (int, float)) or skew != skew:
                raise TrainError(f"case {name} has a skew that is not a number: {skew!r}")
        checked.append((name, [float(skew) for skew in skews]))
    if not checked:
        raise TrainError("no case to train")
    if len({name for name, _ in checked}) != len(checked):
        raise TrainError("case names must differ")
    return checked


def train(timing, cases, folder, preamble):
    """Trains the RTL once a case through the capture rule on timing, with the DRAM and the logic
    in the read preamble mode `preamble`; returns the result file."""
    if preamble not in PREAMBLES:
        raise TrainError(f"the read preamble is one of {', '.join(PREAMBLES)}, not {preamble!r}")
    try:
        timing = capture.check_timing(timing)
    except capture.TimingError as error:
        raise TrainError(f"timing file: {error}") from None
    cases = _cases(cases)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    simulator, build = runner(folder)

    results = []
    for name, skews in cases:
        case_file = folder / f"{name}.case.json"
        result_file = folder / f"{name}.result.json"
        result_file.unlink(missing_ok=True)
        case_file.write_text(json.dumps({"timing": timing, "skews_ps": skews, "preamble": preamble}) + "\n")
        log = run_module(simulator, build, "benches.logic.train_case", folder, name,
                         {"LOGIC_CASE": str(case_file), "LOGIC_RESULT": str(result_file)})
        if not result_file.is_file():
            raise TrainError(f"case {name} wrote no result; see {log}")
        result = json.loads(result_file.read_text())
        if not result.get("ended"):
            raise TrainError(f"case {name} did not end within {result.get('limit')} word clocks")
        if result["preamble"] != preamble:
            raise TrainError(f"case {name} ended with the logic in the {result['preamble']} preamble mode, not {preamble}")
        results.append({"name": name, "skews_ps": skews, "done": result["done"], "fail": result["fail"],
                        "error": result["error"], "word_clocks": result["word_clocks"],
                        "starve": result["starve"], "dcd": result["dcd"], "deskew": result["deskew"],
                        "step": result["step"], "narrowest": result["narrowest"], "gate_slot": result["gate_slot"]})
    return {"preamble": preamble, "cases": results}


# ------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------

def parse_case(text):
    name, _, values = text.partition(":")
    try:
        skews = [float(value) for value in values.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"case {text!r} is not NAME:s0,...,s7 in ps") from None
    if not name or len(skews) != BITS:
        raise argparse.ArgumentTypeError(f"case {text!r} is not NAME:s0,...,s7 with {BITS} skews")
    return name, skews


def main(argv=None):
    parser = argparse.ArgumentParser(description="Train the read logic in Icarus on a timing file.")
    parser.add_argument("--timing", type=Path, required=True, help="timing file (JSON)")
    parser.add_argument("--case", type=parse_case, action="append", required=True,
                        help="NAME:s0,...,s7, pad skews in ps with bit 0 first (repeatable)")
    parser.add_argument("--preamble", choices=PREAMBLES, required=True, help="read preamble mode of the DRAM and the logic")
    parser.add_argument("--dir", type=Path, required=True, help="run folder")
    parser.add_argument("--out", type=Path, required=True, help="result file (JSON)")
    arguments = parser.parse_args(argv)

    try:
        timing = capture.load_timing(arguments.timing)
        results = train(timing, arguments.case, arguments.dir, arguments.preamble)
    except (capture.TimingError, TrainError) as error:
        sys.exit(f"train: {error}")
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text(json.dumps(results, indent=1) + "\n")
    for case in results["cases"]:
        print(f"{case['name']}: done {case['done']}, fail {case['fail']}, error {case['error']}, "
              f"{case['word_clocks']} word clocks, starve {case['starve']}, dcd {case['dcd']}, "
              f"deskew {case['deskew']}, step {case['step']}, gate slot {case['gate_slot']}")


if __name__ == "__main__":
    main()
