#!/usr/bin/env python3
# ------------------------------------------------------------------------
# sweep.py: read training over many skew sets on one timing file
# ------------------------------------------------------------------------

import argparse
import json
import math
import random
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import lane  # noqa: E402
from benches.logic import checks, train  # noqa: E402
from model import capture  # noqa: E402

SKEW_PS     = lane.SKEW_PS
COMMON_STEP = 3.0
RANDOM_SETS = 30
SEED        = 11
CENTRE_PS   = lane.CENTRE_PS

# two groups of bits near the ends of the deskew range, at fast
GROUP_SPREADS_PS = (286, 292, 298)
GROUP_STEP_PS    = 1
GROUP_PATTERNS   = {"one_late":    [1, 0, 0, 0, 0, 0, 0, 0],
                    "one_early":   [0, 1, 1, 1, 1, 1, 1, 1],
                    "four_four":   [1, 1, 1, 1, 0, 0, 0, 0],
                    "alternating": [1, 0, 1, 0, 1, 0, 1, 0]}


class SweepError(RuntimeError):
    pass


# ------------------------------------------------------------------------
# Skew sets
# ------------------------------------------------------------------------

def group_sets():
    """Bytes of two groups in the patterns of the model bench's ±150 ps sets, the late group 286,
    292 or 298 ps after the early one, at every common offset in 1 ps steps that keeps both groups
    within 150 ps. The name gives the pattern, the spread and the early group's skew."""
    sets = []
    for pattern, late in GROUP_PATTERNS.items():
        for spread in GROUP_SPREADS_PS:
            for early in range(-int(SKEW_PS), int(SKEW_PS) - spread + 1, GROUP_STEP_PS):
                skews = [float(early + spread if bit else early) for bit in late]
                sets.append((f"{pattern}_{spread}_{early:+d}", skews))
    return sets


def skew_sets():
    """Every bit at one common offset from -150 to +150 ps in 3 ps steps, the model bench's sets
    other than its own common offsets, fixed-seed random sets within 150 ps, and the two-group
    sets."""
    count = int(round(2 * SKEW_PS / COMMON_STEP)) + 1
    sets = []
    for step in range(count):
        offset = -SKEW_PS + COMMON_STEP * step
        sets.append((f"common{offset:+.0f}", [offset] * 8))
    sets += [entry for entry in lane.skew_cases() if not entry[0].startswith("common_")]
    generator = random.Random(SEED)
    for number in range(RANDOM_SETS):
        sets.append((f"draw{number}", [round(generator.uniform(-SKEW_PS, SKEW_PS), 1) for _ in range(8)]))
    return sets + group_sets()


def shifted(timing, shift_ps):
    """The timing file with its capture window moved later by shift_ps against the strobe tables."""
    if not math.isfinite(shift_ps):
        raise SweepError(f"the eye shift must be a finite number of ps, not {shift_ps}")
    return dict(timing, eye_ps=[edge + shift_ps for edge in timing["eye_ps"]])


# ------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------

def judged(timing, case, preamble):
    """The case with its worst centring error and whether it missed: fail flag, not done, or a bit
    more than 10 ps from the centre of its whole-burst window."""
    errors = checks.centring_errors_ps(timing, case["skews_ps"], case["starve"], case["dcd"], case["deskew"],
                                       case["step"], preamble)
    centring = max(abs(error) for error in errors)
    missed = bool(case["fail"]) or not case["done"] or centring > CENTRE_PS
    return dict(case, centring_ps=centring, missed=missed)


def summary(cases):
    """Cases, misses, worst centring of the trainings without the fail flag, worst word clocks."""
    if not cases:
        raise SweepError("no case to sum up")
    trained = [case["centring_ps"] for case in cases if not case["fail"]]
    return {"cases": len(cases),
            "failed_cases": sum(case["missed"] for case in cases),
            "worst_centring_ps": max(trained) if trained else float("nan"),
            "worst_word_clocks": max(case["word_clocks"] for case in cases)}


def _train_part(timing, part, folder, preamble):
    return train.train(timing, part, folder, preamble)["cases"]


def sweep(timing, sets, folder, preamble, jobs):
    """Trains every set, the sets dealt over `jobs` runs with a folder each, in the sets' order."""
    if jobs < 1:
        raise SweepError(f"--jobs must be at least 1, not {jobs}")
    parts = [sets[index::jobs] for index in range(jobs) if sets[index::jobs]]
    with ProcessPoolExecutor(max_workers=len(parts)) as pool:
        running = [pool.submit(_train_part, timing, part, Path(folder) / f"part{index}", preamble)
                   for index, part in enumerate(parts)]
        found = {case["name"]: case for future in running for case in future.result()}
    return [judged(timing, found[name], preamble) for name, _ in sets]


# ------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Train the read logic over the sweep's skew sets on one timing file.")
    parser.add_argument("--timing", type=Path, required=True, help="timing file (JSON)")
    parser.add_argument("--preamble", choices=train.PREAMBLES, required=True)
    parser.add_argument("--eye-shift-ps", type=float, default=0.0, help="capture window moved later by this much")
    parser.add_argument("--set", action="append", default=[], help="train only this set (repeatable)")
    parser.add_argument("--two-groups-only", action="store_true", help="train only the two-group sets")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--dir", type=Path, required=True, help="run folder")
    arguments = parser.parse_args(argv)

    try:
        timing = shifted(capture.load_timing(arguments.timing), arguments.eye_shift_ps)
        sets = group_sets() if arguments.two_groups_only else skew_sets()
        if arguments.set:
            unknown = sorted(set(arguments.set) - {name for name, _ in sets})
            if unknown:
                raise SweepError(f"no sweep set named {', '.join(unknown)}")
            sets = [entry for entry in sets if entry[0] in arguments.set]
        cases = sweep(timing, sets, arguments.dir, arguments.preamble, arguments.jobs)
        figures = summary(cases)
    except (capture.TimingError, train.TrainError, SweepError) as error:
        sys.exit(f"sweep: {error}")

    arguments.dir.mkdir(parents=True, exist_ok=True)
    (arguments.dir / "sweep.json").write_text(json.dumps(cases, indent=1) + "\n")
    print(f"timing = {arguments.timing}")
    print(f"preamble = {arguments.preamble}")
    print(f"eye_shift_ps = {arguments.eye_shift_ps:g}")
    for case in cases:
        if case["missed"]:
            print(f"miss {case['name']}: fail {case['fail']}, error {case['error']}, {case['word_clocks']} word clocks, "
                  f"starve {case['starve']}, dcd {case['dcd']}, step {case['step']}, "
                  f"centring {case['centring_ps']:.1f} ps")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
