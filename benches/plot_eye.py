#!/usr/bin/env python3
# ------------------------------------------------------------------------
# plot_eye.py: eyes of a finished lane run
# ------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import lane  # noqa: E402
from model import eye, measure, plots  # noqa: E402

PS = 1e-12


class PlotError(RuntimeError):
    pass


def printed_figures(path):
    """The 'name = value' lines a lane run printed, as text."""
    if not path.is_file():
        raise PlotError(f"no printed figures at {path}")
    found = dict(line.split(" = ", 1) for line in path.read_text().split("\n") if " = " in line)
    for key in ("corner", "preamp_eye_mv", "preamp_eye_offset_ps", "slicer_eye_centre_ps", "slicer_eye_width_ps",
                "code_deskew"):
        if key not in found:
            raise PlotError(f"{path} holds no {key}")
    return found


def lane_waves(folder):
    data = folder / "lane.data"
    if not data.is_file():
        raise PlotError(f"no lane run in {folder} (needs lane.data)")
    found = measure.read_wrdata(data, lane.lane_vectors(), singlescale=True)
    return found["v(xlane.xdq.dq_pp)"][0], {key: wave for key, (_, wave) in found.items()}


def preamp_eye(folder, out, printed, run):
    t, waves = lane_waves(folder)
    eye_v = waves["v(xlane.xdq.dq_pp)"] - waves["v(xlane.xdq.dq_pn)"]
    start = lane.BURST_START + float(printed["preamp_eye_offset_ps"]) * PS
    figure, axes = plt.subplots(figsize=(7, 4.5), dpi=100)
    grid = np.linspace(-lane.UI, lane.UI, 201)
    for index in range(2, lane.BITS - 1):
        centre = start + (index + 0.5) * lane.UI
        axes.plot(grid / PS, np.interp(centre + grid, t, eye_v) * 1e3, color="tab:blue", alpha=0.25, linewidth=0.8)
    axes.axvline(0, color="gray", linewidth=0.6)
    axes.set_xlabel("time from the sampling point (ps)")
    axes.set_ylabel("differential preamp output (mV)")
    axes.set_title(f"DQ preamp output eye at {printed['corner'].strip()}, {lane.BITS} bits of PRBS7, "
                   f"inner eye {float(printed['preamp_eye_mv']):.0f} mV")
    netlist = printed.get("preamp_netlist", "schematic").strip()
    figure.text(0.01, 0.01, f"{run}, transistor lane with the {netlist} DQ preamp", fontsize=8)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out)
    plt.close(figure)


def slicer_eye(folder, out, printed, run, blocks_path):
    """The slicer-input eye of the run, folded on its own eye centre, beside the model's."""
    t, waves = lane_waves(folder)
    blocks = eye.load_blocks(blocks_path)
    width = float(printed["slicer_eye_width_ps"])
    centre = lane.BURST_START + float(printed["slicer_eye_centre_ps"]) * PS
    inside = (t >= centre - lane.UI) & (t <= centre + (lane.BITS - 0.5) * lane.UI)
    eye_mv = (waves["v(xlane.xdq.dq_d)"] - waves["v(xlane.xdq.dq_db)"])[inside] * 1e3
    plots.slow_eye(t[inside] / PS, eye_mv, blocks, out, int(printed["code_deskew"]), int(printed["code_step"]), centre / PS, width,
                   label=f"{run}")


def main(argv):
    parser = argparse.ArgumentParser(description="Preamp output or slicer-input eye of a finished lane run")
    parser.add_argument("folder", type=Path, help="the lane run's folder, holding lane.data")
    parser.add_argument("out", type=Path, help="PNG to write")
    parser.add_argument("--figures", type=Path, help="the run's printed figures (default FOLDER.txt beside it)")
    parser.add_argument("--run", required=True, help="the run, as the caption names it")
    parser.add_argument("--slicer", type=Path, help="block file of the run: plot the slicer-input eye beside the model's")
    args = parser.parse_args(argv)
    printed = printed_figures(args.figures or args.folder.parent / f"{args.folder.name}.txt")
    if args.slicer:
        slicer_eye(args.folder, args.out, printed, args.run, args.slicer)
    else:
        preamp_eye(args.folder, args.out, printed, args.run)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (PlotError, measure.MeasureError, eye.EyeError, eye.BlockFileError) as error:
        sys.exit(f"plot_eye: {error}")
