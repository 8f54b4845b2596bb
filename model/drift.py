# ------------------------------------------------------------------------
# drift.py: strobe minus data over temperature after training
# ------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import eye, measure, spice  # noqa: E402
from model.blocks import DCD_MID, DESKEW_MID, STARVE_MID, STEP_MID  # noqa: E402

UI_PS = 500.0


class DriftError(RuntimeError):
    pass


def parse_codes(text):
    try:
        starve, dcd, deskew, step = (int(value) for value in text.split(","))
    except ValueError:
        raise DriftError(f"codes must be four integers STARVE,DCD,DESKEW,STEP, not {text!r}") from None
    if not (0 <= starve <= 15 and 0 <= dcd <= 7 and 0 <= deskew <= 63 and 0 <= step <= 3):
        raise DriftError(f"codes {text} lie outside starve 0-15, dcd 0-7, deskew 0-63, step 0-3")
    return starve, dcd, deskew, step


def strobe_minus_data(blocks, starve, dcd, deskew, step):
    """Mean strobe delay at the clock pins less mean data delay at the slicer inputs, both edges."""
    strobe = [blocks[f"strobe_{edge}_ps"][starve][dcd] for edge in measure.EDGES]
    data = [blocks[f"data_{edge}_ps"][step][deskew] for edge in measure.EDGES]
    return sum(strobe) / len(strobe) - sum(data) / len(data)


def drift(files, codes):
    """Strobe minus data at each temperature, sorted by temperature, and the steepest drift between
    neighbouring temperatures in ps per degree."""
    points = []
    for path in files:
        blocks = eye.load_blocks(path)
        try:
            temp = float(spice.corner(blocks["corner"])["temp"])
        except spice.SpiceError as error:
            raise DriftError(f"{path}: {error}") from None
        points.append((temp, strobe_minus_data(blocks, *codes), blocks["corner"]))
    points.sort()
    temps = [point[0] for point in points]
    if len(set(temps)) != len(temps) or len(temps) < 2:
        raise DriftError(f"the block files must hold two or more distinct temperatures, not {temps}")
    slopes = [(b[1] - a[1]) / (b[0] - a[0]) for a, b in zip(points, points[1:])]
    return points, max(slopes, key=abs)


def retrain_step(slope, slack_ps):
    """Temperature change after which the strobe has moved by the margin's slack."""
    if slack_ps <= 0:
        raise DriftError(f"the slack must be positive, not {slack_ps} ps")
    return float("inf") if slope == 0 else slack_ps / abs(slope)


def main(argv):
    parser = argparse.ArgumentParser(description="strobe minus data over temperature from block files")
    parser.add_argument("files", nargs="+", help="block files of one process corner at several temperatures")
    parser.add_argument("--codes", default=None, help="trained codes STARVE,DCD,DESKEW,STEP")
    parser.add_argument("--slack-ps", type=float, default=None, help="margin above 0.25 UI at the training")
    args = parser.parse_args(argv)

    sets = [("mid", (STARVE_MID, DCD_MID, DESKEW_MID, STEP_MID))]
    if args.codes:
        sets.append(("trained", parse_codes(args.codes)))
    for label, codes in sets:
        points, slope = drift(args.files, codes)
        print(f"{label}_codes = {','.join(str(code) for code in codes)}")
        for temp, value, name in points:
            print(f"{label}_strobe_minus_data_{name}_ps = {value:.2f}")
        print(f"{label}_drift_ps = {points[-1][1] - points[0][1]:.2f}")
        print(f"{label}_steepest_ps_per_c = {slope:.4f}")
        if args.slack_ps is not None:
            print(f"{label}_retrain_step_c = {retrain_step(slope, args.slack_ps):.1f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (DriftError, eye.BlockFileError) as error:
        sys.exit(f"drift: {error}")
