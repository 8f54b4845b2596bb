#!/usr/bin/env python3
# ------------------------------------------------------------------------
# plot_eye.py: preamp output eye of a lane run
# ------------------------------------------------------------------------

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import lane  # noqa: E402
from model import measure  # noqa: E402


def main(argv):
    if len(argv) not in (2, 4):
        sys.exit("usage: plot_eye.py RUN_FOLDER OUT.png [FIGURES RUN_NAME]")
    folder, out = Path(argv[0]), Path(argv[1])
    data = folder / "lane.data"
    figures = Path(argv[2]) if len(argv) == 4 else folder.parent / f"{folder.name}.txt"
    run = argv[3] if len(argv) == 4 else None
    if not data.is_file() or not figures.is_file():
        sys.exit(f"plot_eye: no lane run in {folder} (needs lane.data and {figures.name})")
    printed = dict(line.split(" = ", 1) for line in figures.read_text().split("\n") if " = " in line)
    if "preamp_eye_mv" not in printed:
        sys.exit(f"plot_eye: {figures} holds no preamp_eye_mv")

    vectors = lane.lane_vectors()
    waves = measure.read_wrdata(data, vectors, singlescale=True)
    t = waves["v(xlane.xdq.dq_pp)"][0]
    eye = waves["v(xlane.xdq.dq_pp)"][1] - waves["v(xlane.xdq.dq_pn)"][1]
    offset = float(printed["preamp_eye_offset_ps"]) * 1e-12
    start = lane.BURST_START + offset

    figure, axes = plt.subplots(figsize=(7, 4.5), dpi=100)
    grid = np.linspace(-lane.UI, lane.UI, 201)
    for index in range(2, lane.BITS - 1):
        centre = start + (index + 0.5) * lane.UI
        axes.plot(grid * 1e12, np.interp(centre + grid, t, eye) * 1e3, color="tab:blue", alpha=0.25, linewidth=0.8)
    axes.axvline(0, color="gray", linewidth=0.6)
    axes.set_xlabel("time from the sampling point (ps)")
    axes.set_ylabel("differential preamp output (mV)")
    corner = printed.get("corner", "?").strip()
    axes.set_title(f"DQ preamp output eye, {lane.BITS} bits of PRBS7, inner eye {float(printed['preamp_eye_mv']):.0f} mV")
    figure.text(0.01, 0.01, f"{run or f'benches/lane.py --corner {corner}'}, transistor lane from the schematic", fontsize=8)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out)


if __name__ == "__main__":
    main(sys.argv[1:])
