#!/usr/bin/env python3
# ------------------------------------------------------------------------
# step_tables.py: step-setting data tables and threshold trial files
# ------------------------------------------------------------------------

import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import capture  # noqa: E402

CASES       = ROOT / "tests" / "cases"
CONVERTED   = ["timing_first_lane_tt.json", "timing_trial_slow.json", "timing_trial_fast.json",
               "timing_fast_blocks.json", "timing_short_table.json", "blocks_ideal.json", "blocks_first_lane.json"]
SCALES      = (0.41, 0.59, 0.77, 1.0)
MID_CODE    = 32
NOTE        = ("Data tables by deskew step setting written by benches/logic/step_tables.py: setting 3 is the "
               "table of the full step, and settings 0, 1 and 2 are that table scaled about code 32 by 0.41, "
               "0.59 and 0.77.")

# Narrowest coarse window of the zero-skew byte, in quarter starve codes, on each side of the
# limits of the step pick
THRESHOLD_BASE   = "timing_first_lane_tt.json"
THRESHOLD_WIDTHS = (16, 20, 24, 28, 32, 36)


def threshold_name(width):
    return f"timing_step_width{width}.json"


# ------------------------------------------------------------------------
# Conversion
# ------------------------------------------------------------------------

def full_step_table(values):
    """The full-step table of a data key, from either format."""
    if isinstance(values, list) and values and isinstance(values[0], list):
        return values[-1]
    return values


def scaled(table, scale):
    middle = table[MID_CODE]
    return [round(middle + scale * (value - middle), 3) for value in table]


def convert(timing):
    """The timing or block file with four data tables a key, the full step as setting 3. A block
    file's memory terms, measured at code 32 only, are marked as taken in setting 3."""
    converted = dict(timing)
    for key in ("data_rise_ps", "data_fall_ps"):
        table = full_step_table(timing[key])
        converted[key] = [scaled(table, scale) for scale in SCALES]
    if "data_memory" in timing:
        if any(entry["code"] != MID_CODE for entry in timing["data_memory"]):
            raise ValueError(f"memory terms away from code {MID_CODE} belong to one setting and cannot be converted")
        converted["data_memory"] = [{"step": len(SCALES) - 1, **entry} for entry in timing["data_memory"]]
    if NOTE not in timing["source"]:
        converted["source"] = f"{timing['source']}. {NOTE}"
    return converted


# ------------------------------------------------------------------------
# Threshold trial files
# ------------------------------------------------------------------------

def pass_mask(timing, parity, preamble="static"):
    """Starve codes at which every bit of one parity of the zero-skew burst lies in the eye."""
    mask = []
    for starve in range(capture.STARVE_CODES):
        inside = True
        for bit in range(parity, 32, 2):
            position = capture.sample_position_ps(timing, 0.0, starve, 4, MID_CODE, 3, bit, preamble=preamble)
            inside = inside and capture.bit_offset(timing, position) == 0
        mask.append(inside)
    return mask


def narrowest(timing):
    """Narrowest whole coarse window of the zero-skew byte in quarter starve codes, or None when a
    window is cut at either end of the starve range or empty."""
    widths = []
    for parity in (0, 1):
        codes = [code for code, inside in enumerate(pass_mask(timing, parity)) if inside]
        if not codes or codes[0] == 0 or codes[-1] == capture.STARVE_CODES - 1:
            return None
        widths.append(4 * (codes[-1] - codes[0]))
    return min(widths)


def with_strobe_step(base, step_ps, centre_ps):
    """The base file with even strobe steps of step_ps, each dcd column keeping its offset from
    dcd 4, and the strobe at starve 7.5 moved to centre_ps."""
    timing = dict(base)
    for key in ("strobe_rise_ps", "strobe_fall_ps"):
        rows = base[key]
        offsets = [value - rows[8][4] for value in rows[8]]
        timing[key] = [[round(centre_ps + step_ps * (starve - 7.5) + offset, 3) for offset in offsets]
                       for starve in range(capture.STARVE_CODES)]
    return timing


def threshold_file(base, width):
    """The base file with the even strobe step that gives the zero-skew byte a narrowest window of
    `width`, taken from the middle of the steps that do, with the window centred in the starve range.
    The full deskew step scales with the strobe step, as both are CMOS delays that follow the corner."""
    early, late = base["eye_ps"]
    data_ps = capture.data_delay_ps(base, MID_CODE, 3)
    centre_ps = data_ps + (early + late) / 2
    steps = [step / 10 for step in range(150, 1000)]
    found = []
    for step in steps:
        timing = with_strobe_step(base, step, centre_ps)
        if narrowest(timing) == width:
            found.append(step)
    if not found:
        raise SystemExit(f"step_tables: no even strobe step gives a narrowest window of {width}")
    step = found[len(found) // 2]
    timing = with_strobe_step(base, step, centre_ps)
    rows = base["strobe_rise_ps"]
    base_step = (rows[-1][4] - rows[0][4]) / (capture.STARVE_CODES - 1)
    for key in ("data_rise_ps", "data_fall_ps"):
        table = scaled(base[key][-1], step / base_step)
        timing[key] = [scaled(table, scale) for scale in SCALES]
    timing["source"] = (f"trial file for the deskew step pick, not a corner run, written by "
                        f"benches/logic/step_tables.py from {THRESHOLD_BASE} with even strobe steps of {step:.1f} ps "
                        f"centred on starve 7.5, so that the zero-skew byte's narrowest coarse window in the static "
                        f"preamble spans {width} quarter starve codes (steps of {found[0]:.1f} to {found[-1]:.1f} ps "
                        f"do), and the full deskew step scaled about code 32 by the same ratio against the base "
                        f"file's {base_step:.2f} ps strobe step. {NOTE} The base file reads: {base['source']}")
    return timing


# ------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------

def write(path, timing, compact=False):
    path.write_text(json.dumps(timing, indent=None if compact else 1) + "\n")
    print(f"wrote {path.relative_to(ROOT)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the step-setting data tables of the committed timing files "
                                                 "and the threshold trial files.")
    parser.add_argument("--dir", type=Path, default=CASES, help="folder of the timing files")
    arguments = parser.parse_args(argv)
    folder = arguments.dir.resolve()

    for name in CONVERTED:
        path = folder / name
        text = path.read_text()
        write(path, convert(json.loads(text)), compact="\n" not in text.strip())

    base = capture.load_timing(folder / THRESHOLD_BASE)
    for width in THRESHOLD_WIDTHS:
        write(folder / threshold_name(width), threshold_file(base, width))


if __name__ == "__main__":
    main()
