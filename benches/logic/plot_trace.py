#!/usr/bin/env python3
# ------------------------------------------------------------------------
# plot_trace.py: training trace of the nominal case
# ------------------------------------------------------------------------

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches.logic.train import TrainError, run_module, runner  # noqa: E402
from model import capture  # noqa: E402

STEPS = {1: "gate", 2: "coarse", 3: "deskew"}


def record(timing, skews, folder, preamble):
    """Runs one training case and returns its per-word-clock trace."""
    simulator, build = runner(folder)
    case_file, result_file, trace_file = folder / "trace.case.json", folder / "trace.result.json", folder / "trace.json"
    case_file.write_text(json.dumps({"timing": timing, "skews_ps": skews, "preamble": preamble}) + "\n")
    run_module(simulator, build, "benches.logic.train_case", folder, "trace",
               {"LOGIC_CASE": str(case_file), "LOGIC_RESULT": str(result_file), "LOGIC_TRACE": str(trace_file)})
    if not trace_file.is_file():
        raise TrainError(f"the trace run wrote no trace; see {folder / 'trace.log'}")
    return json.loads(trace_file.read_text()), json.loads(result_file.read_text())


def plot(trace, result, path):
    start = next(row["wclk"] for row in trace if row["step"])
    rows = [row for row in trace if row["step"] or row["wclk"] < start]
    clocks = [row["wclk"] - start for row in rows]

    figure, (codes, deskew, passed) = plt.subplots(3, 1, sharex=True, figsize=(7.5, 6.0))
    codes.step(clocks, [row["starve"] for row in rows], where="post", label="starve")
    codes.step(clocks, [row["dcd"] for row in rows], where="post", label="dcd")
    codes.set_ylabel("strobe code")
    codes.legend(loc="center right", fontsize=8)
    for bit in range(8):
        deskew.step(clocks, [row["deskew"][bit] for row in rows], where="post", linewidth=0.8)
    deskew.set_ylabel("deskew code")
    results = [(clock, row["passed"]) for clock, row in zip(clocks, rows) if row["passed"] is not None]
    passed.plot([clock for clock, _ in results], [count for _, count in results], ".", markersize=3)
    passed.set_ylabel("bits passing")
    passed.set_ylim(-0.5, 8.5)
    passed.set_xlabel("word clocks from start")

    for axis in (codes, deskew, passed):
        previous = None
        for clock, row in zip(clocks, rows):
            if row["step"] != previous and row["step"] in STEPS:
                axis.axvline(clock, color="grey", linewidth=0.6)
                if axis is codes:
                    axis.text(clock + 5, 15.5, STEPS[row["step"]], fontsize=8, va="top")
            previous = row["step"]
        axis.grid(alpha=0.3)
    codes.set_ylim(-0.5, 16.5)
    codes.set_title(f"Read training, zero skew: starve {result['starve']}, dcd {result['dcd']}, "
                    f"{result['word_clocks']} word clocks", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the training trace of the nominal case.")
    parser.add_argument("--timing", type=Path, default=ROOT / "tests" / "cases" / "timing_first_lane_tt.json")
    parser.add_argument("--preamble", choices=tuple(capture.FIRST_TABLES), required=True, help="read preamble mode")
    parser.add_argument("--dir", type=Path, default=ROOT / "build" / "runs" / "logic" / "trace")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots" / "training_trace.png")
    arguments = parser.parse_args(argv)
    folder = arguments.dir.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        trace, result = record(capture.load_timing(arguments.timing), [0.0] * 8, folder, arguments.preamble)
    except (capture.TimingError, TrainError) as error:
        sys.exit(f"plot_trace: {error}")
    plot(trace, result, arguments.out)
    print(f"training trace: {arguments.out} ({arguments.out.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
