#!/usr/bin/env python3
# ------------------------------------------------------------------------
# timing.py: timing file for the capture model from block data
# ------------------------------------------------------------------------

import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import eye  # noqa: E402


def from_blocks(blocks):
    """The timing file of the capture rule: the block tables as they are, and eye_ps from the
    model eye without noise, relative to the mean data crossing at the slicer inputs."""
    checked = eye.check_blocks(blocks)
    early, late = eye.timing_eye_ps(blocks)
    if late <= early:
        raise eye.EyeError(f"the slicer-input eye is closed without noise ({early:.1f} to {late:.1f} ps)")
    return {
        "corner": checked["corner"],
        "source": f"model/timing.py from the block file ({blocks['source']})",
        "ui_ps": checked["ui_ps"],
        "strobe_rise_ps": checked["strobe_rise_ps"].tolist(),
        "strobe_fall_ps": checked["strobe_fall_ps"].tolist(),
        "strobe_first_ps": {"rise": checked["first_rise_ps"].tolist(), "fall": checked["first_fall_ps"].tolist()},
        "data_rise_ps": checked["data_rise_ps"].tolist(),
        "data_fall_ps": checked["data_fall_ps"].tolist(),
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
