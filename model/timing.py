#!/usr/bin/env python3
# ------------------------------------------------------------------------
# timing.py: timing file for the capture model from block data
# ------------------------------------------------------------------------

import argparse
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import eye  # noqa: E402


def rounded(values):
    return np.round(np.asarray(values, dtype=float), 3).tolist()


def first_edges(checked, preamble):
    """First-edge table of a read preamble: the shift at the pins plus that at the pads."""
    _, pad_first = eye.strobe_at_pads(checked, preamble)
    return {edge: rounded(checked["first_ps"][preamble][edge] + np.array(pad_first[edge])) for edge in ("rise", "fall")}


def from_blocks(blocks):
    """The timing file of the capture rule: eye_ps from the model eye without noise, relative to
    the mean data crossing at the slicer inputs, and the strobe tables moved into the same frame.

    The capture rule takes DQ and DQS as aligned at the pads, while the block tables start at each
    path's own pad crossing. Each strobe table therefore gains the model's DQS pad crossing against
    the mean DQ table crossing, and each first-edge table gains the first edges' shift at the pads
    after its own read preamble. The
    strobe tables also gain the sampling offset of their own edge's slicer, because the capture rule
    places the instant at which the slicer takes the data, not the clock crossing. The one eye
    serves both edges, so it takes the wider aperture."""
    checked = eye.check_blocks(blocks)
    early, late = eye.timing_eye_ps(blocks)
    if late <= early:
        raise eye.EyeError(f"the slicer-input eye is closed without noise ({early:.1f} to {late:.1f} ps)")
    pad_settled, _ = eye.strobe_at_pads(checked, "static")

    return {
        "corner": checked["corner"],
        "source": f"model/timing.py from the block file ({blocks['source']})",
        "ui_ps": checked["ui_ps"],
        "strobe_rise_ps": rounded(checked["strobe_rise_ps"] + pad_settled["rise"] + checked["sampling_offset_ps"]["rise"]),
        "strobe_fall_ps": rounded(checked["strobe_fall_ps"] + pad_settled["fall"] + checked["sampling_offset_ps"]["fall"]),
        **{f"strobe_first{suffix}_ps": first_edges(checked, preamble) for preamble, suffix in eye.MODE_KEYS.items()},
        "data_rise_ps": rounded(checked["data_rise_ps"]),
        "data_fall_ps": rounded(checked["data_fall_ps"]),
        "eye_ps": [round(early, 3), round(late, 3)],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the timing file of the capture model from a block file.")
    parser.add_argument("--blocks", type=Path, required=True, help="block file (JSON)")
    parser.add_argument("--out", type=Path, required=True, help="timing file to write (JSON)")
    arguments = parser.parse_args(argv)

    timing = from_blocks(eye.load_blocks(arguments.blocks))
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text(json.dumps(timing, indent=1) + "\n")
    print(f"eye_early_ps = {timing['eye_ps'][0]:.2f}")
    print(f"eye_late_ps = {timing['eye_ps'][1]:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (eye.BlockFileError, eye.EyeError) as error:
        sys.exit(f"timing: {error}")
