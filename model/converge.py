# ------------------------------------------------------------------------
# converge.py: run-control study of the timing decks
# ------------------------------------------------------------------------

import argparse
import concurrent.futures
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import blocks, eye, spice  # noqa: E402

PS        = 1e-12
CONTROLS  = ("own", "reference")
RELATIVE  = 1e-3
FLOOR_PS  = 1.0
COMPOSED  = 2.0
FIFTH     = 0.2

# Rows of the specification that a deck's figure is judged against, by (deck, figure)
LIMITS = {("deskew", "step_max_ps"): ("max", 20.0), ("deskew", "range_ps"): ("min", 400.0),
          ("deskew", "step_min_ps"): ("min", 0.0)}


class ConvergeError(RuntimeError):
    pass


# ------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------

def commands(corner, codes, extracted, only=None):
    """{deck: argument list} of every timing deck's run at a corner, by deck. only names the block
    runs to make, where not all of them are wanted."""
    python = sys.executable
    preamp = ["--extracted", str(extracted)] if extracted else []
    chosen = ["--only", only] if only else []
    return {"blocks": [python, "-m", "model.blocks", "--corner", corner, *preamp, *chosen],
            "lane": [python, "benches/lane.py", "--preamble", "toggle", "--corner", corner, "--codes", codes, *preamp],
            "deskew": [python, "-m", "model.spice", "benches/deskew.sp", "--corner", corner],
            "data_memory": [python, "-m", "model.spice", "benches/data_memory.sp", "--corner", corner]}


def run_one(deck, command, control, folder):
    """One deck at one control; its printed figures go to DECK_CONTROL.txt beside its run folder."""
    where = folder / f"{deck}_{control}"
    environment = dict(os.environ, RUN_CONTROL=control)
    environment.pop("SIGNOFF_CORNER", None)
    with open(folder / f"{deck}_{control}.txt", "w") as out:
        status = subprocess.run([*command, "--dir", str(where)], cwd=ROOT, env=environment, stdout=out,
                                stderr=subprocess.STDOUT).returncode
    return deck, control, status


def run_all(corner, codes, extracted, folder, decks, jobs, only=None):
    folder.mkdir(parents=True, exist_ok=True)
    found = commands(corner, codes, extracted, only)
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        running = [pool.submit(run_one, deck, found[deck], control, folder) for deck in decks for control in CONTROLS]
        results = [future.result() for future in running]
    failed = [f"{deck} at {control} control (exit {status})" for deck, control, status in results if status]
    if failed:
        raise ConvergeError(f"runs failed: {', '.join(failed)}; see their .txt files in {folder}")


# ------------------------------------------------------------------------
# Figures of each deck
# ------------------------------------------------------------------------

def printed(path):
    """Every 'name = number' line a run printed."""
    if not path.is_file():
        raise ConvergeError(f"no output at {path}")
    return spice.values(path.read_text())


def deskew_codes(log):
    """{code: (rise, fall)} from the deskew bench's 'code k rise r fall f' lines."""
    found = {int(match[1]): (float(match[2]), float(match[3]))
             for match in re.finditer(rf"code ({spice.NUMBER}) rise ({spice.NUMBER}) fall ({spice.NUMBER})", log)}
    if len(found) != 64:
        raise ConvergeError(f"the deskew log holds {len(found)} codes, not 64")
    return found


def measure_crossings(t, v, level):
    return blocks.measure.crossings(t, v, level, "rise")


def run_waves(folder, bench):
    """Waves of one block run from its run folder."""
    _, _, data_name, vectors = blocks.deck_parts(blocks.BENCHES / bench.deck)
    return blocks.read_waves(Path(folder) / bench.name / data_name, vectors, bench.name, Path(folder) / bench.name)


def deck_figures(bench, waves, plan, vdd):
    """(name, value in ps, absolute) of every timing figure of one block run. Absolute figures are
    delays from an edge, so their tolerance scales with them; the rest are differences."""
    found = []
    paths = {name: preamble for preamble, name in blocks.PATH_RUNS.items()}
    if bench.name in paths:
        path = blocks.strobe_path(waves, paths[bench.name])
        for edge in ("rise", "fall"):
            found.append((f"settled_{edge}", path[edge]["settled"] / PS, True))
            found += [(f"first{index + 1}_{edge}", value / PS, False) for index, value in enumerate(path[edge]["first"])]
            found += [(f"pins_first{index + 1}_{edge}", value / PS, False)
                      for index, value in enumerate(path["pins_shift"][edge])]
            found += [(f"node{index}_{edge}", value / PS, True) for index, value in enumerate(path["nodes"][edge])]
        for place in ("high_pad", "high_pins"):
            found += [(f"{place}{index + 1}", value / PS, True) for index, value in enumerate(path[place])]
    elif bench.name == "strobe_codes":
        shifts = blocks.strobe_codes(waves, plan)
        for edge, table in shifts.items():
            found += [(f"{edge}_s{starve}_d{dcd}", value / PS, False) for (starve, dcd), value in table.items()]
    elif bench.name.startswith("deskew_codes"):
        number = int(bench.name.removeprefix("deskew_codes").split("_step")[0])
        codes = blocks.deskew_runs()[number]
        for edge, table in blocks.deskew_delays(waves, codes).items():
            found += [(f"{edge}_c{code}", value / PS, True) for code, value in table.items()]
    elif bench.name.startswith("data_path"):
        data = blocks.data_path(waves)
        for edge in ("rise", "fall"):
            found.append((edge, data[edge] / PS, True))
            found += [(f"node{index}_{edge}", value / PS, True) for index, value in enumerate(data["nodes"][edge])]
            found += [(f"run{run + 1}_{edge}", value / PS, False) for run, value in enumerate(data[f"run_{edge}"])]
        found.append(("first_rise", data["first_rise"] / PS, False))
    elif bench.name == "preamp":
        step = np.asarray(blocks.preamp(waves)["step_mv"])
        t = np.arange(step.size) * blocks.STEP_DT
        for share in (0.1, 0.5, 0.9):
            times = np.asarray(measure_crossings(t, step, share * step.max()))
            if times.size == 0:
                raise ConvergeError(f"the preamp step never reaches {share:.0%} of its peak")
            found.append((f"step_{round(100 * share)}_time", times[0] / PS, False))
    elif bench.name == "slicer":
        slicer = blocks.slicer(waves, vdd)
        found += [(f"{name}_{edge}_ps", slicer[f"{name}_{edge}_ps"], name != "aperture")
                  for name in ("sampling_offset", "aperture", "clk_to_q") for edge in ("rise", "fall")]
        found += [(key, slicer[key], True) for key in ("clock_rise_20_80_ps", "clock_fall_20_80_ps")]
    else:
        raise ConvergeError(f"no figures for block run {bench.name}")
    return found


def composed(blocks, codes):
    """The model's strobe position, eye width and margins in both preamble modes at the codes, in ps."""
    starve, dcd, deskew, step = codes
    position = eye.strobe_position_ps(blocks, starve, dcd, deskew, "static", step=step)
    ui = blocks["ui_ps"]
    found = [("model_strobe_rise", position["rise_ps"]), ("model_strobe_fall", position["fall_ps"]),
             ("model_eye_width", position["width_ps"])]
    for preamble in eye.PREAMBLES:
        margins = eye.margins(blocks, [0.0] * 8, starve, dcd, [deskew] * 8, preamble, step=step)
        mode = "" if preamble == "static" else f"_{preamble}"
        found += [(f"model{mode}_margin_early", margins["margin_early_ui"] * ui),
                  (f"model{mode}_margin_late", margins["margin_late_ui"] * ui)]
    return found


LANE_TIMING = re.compile(r"^(strobe_(pads|pins)_.*_ps|slicer_eye_.*_ps|slicer_first_rise_ps|strobe_high_.*_ps|"
                         r"clock_pin_.*_ps|data_.*_(rise|fall)_ps|strobe_(pad|preamp|converter|pins)_(rise|fall)_ps)$")
LANE_ABSOLUTE = re.compile(r"^(.*_settled_ps|slicer_eye_centre_ps|strobe_high_.*_ps|"
                           r"data_(pad|preamp|converter|slicer)_(rise|fall)_ps|"
                           r"strobe_(pad|preamp|converter|pins)_(rise|fall)_ps)$")
LANE_COMPOSED = ("strobe_position_rise_ps", "strobe_position_fall_ps")


# ------------------------------------------------------------------------
# Judging
# ------------------------------------------------------------------------

def tolerance(reference, absolute, limit=None):
    """Allowed difference of a timing figure from its reference: 1 ps or 0.1% of an absolute
    delay, whichever is larger, and no more than a fifth of the reference's distance to its limit."""
    allowed = max(FLOOR_PS, RELATIVE * abs(reference)) if absolute else FLOOR_PS
    if limit:
        allowed = min(allowed, FIFTH * abs(reference - limit[1]))
    return allowed


def paired(own, reference, deck):
    """Each reference figure's own value; a figure the own run did not print fails."""
    missing = sorted(set(reference) - set(own))
    if missing:
        raise ConvergeError(f"{deck}: the run at its own control printed no {', '.join(missing[:5])}")
    return own


def judge(rows):
    """rows of (deck, name, own, reference, allowed): each with its difference, and the worst
    row of each deck by its share of the allowance."""
    judged = []
    for deck, name, own, reference, allowed in rows:
        difference = own - reference
        judged.append({"deck": deck, "figure": name, "own": float(own), "reference": float(reference),
                       "difference": float(difference), "allowed": float(allowed),
                       "pass": bool(abs(difference) <= allowed)})
    return judged


def compare(folder, codes, corner):
    """Every timing figure of every deck that ran in folder at both controls."""
    rows = []
    values = spice.corner_values(corner)
    benches, plan = blocks.benches(values)
    for bench in benches:
        _, _, data_name, _ = blocks.deck_parts(blocks.BENCHES / bench.deck)
        if not all((folder / f"blocks_{control}" / bench.name / data_name).is_file() for control in CONTROLS):
            continue
        own, reference = (deck_figures(bench, run_waves(folder / f"blocks_{control}", bench), plan, values["vdd"])
                          for control in CONTROLS)
        own = paired({name: value for name, value, _ in own}, {name for name, _, _ in reference}, bench.name)
        for name, value, absolute in reference:
            rows.append((bench.name, name, own[name], value, tolerance(value, absolute)))
    files = [folder / f"blocks_{control}" / "blocks.json" for control in CONTROLS]
    if all(path.is_file() for path in files):
        own, reference = (dict(composed(eye.load_blocks(path), codes)) for path in files)
        rows += [("model", name, own[name], value, COMPOSED) for name, value in reference.items()]

    lane = [folder / f"lane_{control}.txt" for control in CONTROLS]
    if all(path.is_file() for path in lane):
        own, reference = (printed(path) for path in lane)
        own = paired(own, reference, "lane")
        for name, value in reference.items():
            if LANE_TIMING.match(name):
                rows.append(("lane", name, own[name], value, tolerance(value, bool(LANE_ABSOLUTE.match(name)))))
            elif name in LANE_COMPOSED:
                rows.append(("lane", name, own[name], value, COMPOSED))

    logs = [folder / f"deskew_{control}" / "deskew.log" for control in CONTROLS]
    if all(path.is_file() for path in logs):
        own, reference = (deskew_codes(path.read_text()) for path in logs)
        for code in range(64):
            for index, edge in enumerate(("rise", "fall")):
                rows.append(("deskew", f"code{code}_{edge}", own[code][index], reference[code][index],
                             tolerance(reference[code][index], True)))
        own, reference = (printed(folder / f"deskew_{control}.txt") for control in CONTROLS)
        own = paired(own, reference, "deskew")
        for name in ("step_max_ps", "step_min_ps", "range_ps", "rise_fall_max_ps"):
            rows.append(("deskew", name, own[name], reference[name],
                         tolerance(reference[name], name == "range_ps", LIMITS.get(("deskew", name)))))

    outputs = [folder / f"data_memory_{control}.txt" for control in CONTROLS]
    if all(path.is_file() for path in outputs):
        own, reference = (printed(path) for path in outputs)
        own = paired(own, reference, "data_memory")
        for name, value in reference.items():
            if name.endswith("_ps"):
                rows.append(("data_memory", name, own[name], value, tolerance(value, name.endswith("delay_ps"))))
    if not rows:
        raise ConvergeError(f"no deck in {folder} ran at both controls")
    return judge(rows)


def cpu_seconds(folder):
    """{deck: (own, reference)} CPU seconds of each run, as the runs printed them."""
    found = {}
    for control in CONTROLS:
        for path in folder.glob(f"*_{control}.txt"):
            deck = path.name.removesuffix(f"_{control}.txt")
            figures = spice.values(path.read_text())
            if deck == "blocks":
                for name, value in figures.items():
                    if name.endswith("_cpu_seconds") and name != "block_cpu_seconds":
                        found.setdefault(name.removesuffix("_cpu_seconds"), {})[control] = value
            else:
                for key in ("lane_cpu_seconds", "ngspice_cpu_seconds"):
                    if key in figures:
                        found.setdefault(deck, {})[control] = figures[key]
    return found


def report(judged, seconds=None):
    """Worst figure of each deck, every failing figure, each deck's CPU seconds at both controls,
    and the verdict."""
    seconds = seconds or {}
    lines = [f"{'deck':<14} {'figure':<32} {'own':>10} {'reference':>10} {'difference':>10} {'allowed':>8}"]
    decks = sorted({row["deck"] for row in judged})
    for deck in decks:
        rows = [row for row in judged if row["deck"] == deck]
        worst = max(rows, key=lambda row: abs(row["difference"]) / row["allowed"])
        shown = [worst] + [row for row in rows if not row["pass"] and row is not worst]
        for row in shown:
            lines.append(f"{deck:<14} {row['figure']:<32} {row['own']:>10.2f} {row['reference']:>10.2f} "
                         f"{row['difference']:>+10.2f} {row['allowed']:>8.2f}{'' if row['pass'] else '  FAIL'}")
        cpu = seconds.get(deck, {})
        spent = ", CPU s " + " and ".join(f"{cpu[control]:.0f} {control}" for control in CONTROLS if control in cpu) \
            if cpu else ""
        lines.append(f"{deck:<14} {len(rows)} figures, {sum(not row['pass'] for row in rows)} outside their allowance"
                     f"{spent}")
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description="Each timing deck at its own control and at the reference")
    parser.add_argument("--corner", default="slow")
    parser.add_argument("--dir", default=str(ROOT / "build" / "converge"))
    parser.add_argument("--codes", default="9,7,31,0", help="starve,dcd,deskew,step of the lane deck and the model figures")
    parser.add_argument("--extracted", help="extracted preamp netlist")
    parser.add_argument("--decks", default="blocks,lane,deskew,data_memory")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--benches", help="block runs to make, by name, in place of all of them")
    parser.add_argument("--compare-only", action="store_true", help="judge the runs already in --dir")
    args = parser.parse_args(argv)
    folder = Path(args.dir).resolve()
    decks = [deck for deck in args.decks.split(",") if deck]
    unknown = set(decks) - set(commands(args.corner, args.codes, None))
    if unknown:
        raise ConvergeError(f"unknown decks {', '.join(sorted(unknown))}")
    try:
        codes = tuple(int(word) for word in args.codes.split(","))
    except ValueError:
        raise ConvergeError(f"--codes takes whole numbers starve,dcd,deskew,step, not {args.codes!r}") from None
    if len(codes) != 4:
        raise ConvergeError(f"--codes takes four numbers starve,dcd,deskew,step, not {args.codes!r}")
    if not args.compare_only:
        run_all(args.corner, args.codes, args.extracted, folder, decks, args.jobs, args.benches)
    judged = compare(folder, codes, args.corner)
    (folder / "converge.json").write_text(json.dumps(judged, indent=1) + "\n")
    print(report(judged, cpu_seconds(folder)))
    failed = sum(not row["pass"] for row in judged)
    print(f"converged = {int(failed == 0)}")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (ConvergeError, eye.EyeError, eye.BlockFileError, spice.SpiceError) as error:
        sys.exit(f"converge: {error}")
