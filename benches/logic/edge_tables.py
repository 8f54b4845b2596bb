#!/usr/bin/env python3
# ------------------------------------------------------------------------
# edge_tables.py: strobe tables from the slicers' single-ended clock edges
# ------------------------------------------------------------------------

import argparse
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import blocks, capture, measure, spice  # noqa: E402

VECTORS = ["v(dqs_cm)", "v(dqs_cmb)", "v(clk)", "v(clkb)", "v(ib_delay)"]
STARVE_CODES = 16
DCD_CODES    = 8


class EdgeTableError(RuntimeError):
    pass


# ------------------------------------------------------------------------
# Code shifts
# ------------------------------------------------------------------------

def single_ended_shifts(waves, plan, vdd):
    """{edge: {(starve, dcd): shift in s}} of the clock edges that clock each slicer: the rising
    edge of clk for the rising strobe edge (xslice_r) and the rising edge of clkb for the falling
    one (xslice_f), each at half the supply, against mid codes.

    The code run's own measurement pairs edges at the crossing of clk and clkb. Each pin is handed
    to it against a flat half supply, so that the same pairing and checks apply to one pin alone."""
    missing = [name for name in VECTORS + ["time"] if name not in waves]
    if missing:
        raise EdgeTableError(f"the strobe code run has no {', '.join(missing)}")
    if not np.isfinite(vdd) or vdd <= 0:
        raise EdgeTableError(f"the supply must be a positive number of volts, not {vdd}")
    half = np.full_like(waves["v(clk)"], vdd / 2)
    rising_clk = dict(waves, **{"v(clk)": waves["v(clk)"], "v(clkb)": half})
    rising_clkb = dict(waves, **{"v(clk)": half, "v(clkb)": waves["v(clkb)"]})
    try:
        return {"rise": blocks.strobe_codes(rising_clk, plan)["rise"],
                "fall": blocks.strobe_codes(rising_clkb, plan)["fall"]}
    except (blocks.BlockError, measure.MeasureError) as error:
        raise EdgeTableError(f"strobe code run: {error}") from None


def tables(base, shifts):
    """Strobe tables that keep the base file's delay at mid codes and take their code dependence,
    a starve shift at mid dcd plus a dcd shift at mid starve, from shifts."""
    middle = (blocks.STARVE_MID, blocks.DCD_MID)
    found = {}
    for edge in measure.EDGES:
        table = shifts[edge]
        keys = [(starve, blocks.DCD_MID) for starve in range(STARVE_CODES)]
        keys += [(blocks.STARVE_MID, dcd) for dcd in range(DCD_CODES)]
        absent = [key for key in keys if key not in table]
        if absent:
            raise EdgeTableError(f"the {edge} shifts lack codes {absent[:3]}")
        fixed = base[f"strobe_{edge}_ps"][middle[0]][middle[1]]
        found[f"strobe_{edge}_ps"] = [[round(fixed + (table[(starve, blocks.DCD_MID)] + table[(blocks.STARVE_MID, dcd)])
                                             / blocks.PS, 2) for dcd in range(DCD_CODES)]
                                      for starve in range(STARVE_CODES)]
    return found


def timing_file(base, shifts, source):
    """The base timing file with strobe tables from the single-ended edges, source first."""
    timing = {"source": source}
    timing.update({key: value for key, value in base.items() if key != "source"})
    timing.update(tables(base, shifts))
    try:
        return capture.check_timing(timing)
    except capture.TimingError as error:
        raise EdgeTableError(f"the timing file made is refused: {error}") from None


def starve_steps_ps(timing, edge, dcd=blocks.DCD_MID):
    table = timing[f"strobe_{edge}_ps"]
    return [table[starve + 1][dcd] - table[starve][dcd] for starve in range(STARVE_CODES - 1)]


# ------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a timing file whose strobe tables follow the slicers' "
                                                 "single-ended clock edges in a strobe code run.")
    parser.add_argument("--run", type=Path, required=True,
                        help="folder of the strobe code run (model.blocks --only strobe_codes), holding strobe_codes.data")
    parser.add_argument("--corner", required=True, help="corner of the run, for its supply")
    parser.add_argument("--base", type=Path, required=True, help="timing file whose other tables are kept")
    parser.add_argument("--source", required=True, help="how the run was made, for the file's source")
    parser.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args(argv)

    try:
        data = arguments.run / "strobe_codes.data"
        if not data.is_file():
            raise EdgeTableError(f"{data} does not exist")
        waves = blocks.read_waves(data, VECTORS, "strobe_codes", arguments.run)
        vdd = spice.corner_values(arguments.corner)["vdd"]
        shifts = single_ended_shifts(waves, blocks.code_plan(), vdd)
        base = capture.load_timing(arguments.base)
        note = (f"Written by benches/logic/edge_tables.py: the strobe tables of {arguments.base.name} at mid codes, "
                f"with the code dependence of the rising edge of clk (rising strobe edge) and of clkb (falling "
                f"strobe edge) at half the supply in {arguments.source}. Every other table is that file's.")
        timing = timing_file(base, shifts, note)
    except (EdgeTableError, capture.TimingError, blocks.BlockError, measure.MeasureError, spice.SpiceError) as error:
        sys.exit(f"edge_tables: {error}")

    arguments.out.write_text(json.dumps(timing, indent=1) + "\n")
    for edge in measure.EDGES:
        steps = starve_steps_ps(timing, edge)
        print(f"{edge}_starve_step_min_ps = {min(steps):.2f}")
        print(f"{edge}_starve_step_max_ps = {max(steps):.2f}")


if __name__ == "__main__":
    main()
