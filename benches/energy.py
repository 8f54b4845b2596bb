#!/usr/bin/env python3
# ------------------------------------------------------------------------
# energy.py: lane energy per bit, block by block
# ------------------------------------------------------------------------

import argparse
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import lane  # noqa: E402
from model import blocks as runs  # noqa: E402
from model import budget, channel, measure, spice, stimulus  # noqa: E402

LANE_NETLIST = ROOT / "circuits" / "lane.sp"

# Halves whose leaf blocks get an ammeter each, and the supply they share
SPLIT   = {"lane_dq": "vdd_dq", "lane_dqs": "vdd_dqs"}
WEIGHTS = lane.WEIGHTS


class EnergyError(RuntimeError):
    pass


# ------------------------------------------------------------------------
# Netlist with one ammeter a block
# ------------------------------------------------------------------------

def split_supplies(text, split=SPLIT):
    """The lane netlist with every leaf instance of each split half fed from its own net through a
    0 V source, and the list of (half, instance, block, supply) in netlist order."""
    lines = text.splitlines()
    out, ammeters, found = [], [], set()
    half, previous = None, ""
    for line in lines:
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            half = words[1] if words[1] in split else None
            found |= {half} if half else set()
        elif head == ".ends":
            half = None

        if half and head.startswith("+") and previous.startswith("x") and split[half] in words:
            raise EnergyError(f"{half}: the supply of an instance lies on a continuation line, which is not split")
        if half and head.startswith("x") and split[half] in words:
            supply = split[half]
            instance = words[0]
            cell = [word for word in words[1:] if "=" not in word][-1]
            local = f"vdd_{instance}"
            if local in text:
                raise EnergyError(f"{half}: net {local} is already in the netlist")
            words = [local if word == supply else word for word in words]
            out.append(f"vam_{instance} {supply} {local} 0")
            out.append(" ".join(words))
            ammeters.append((half, instance, cell, supply))
        else:
            out.append(line)
        if head and not head.startswith("+"):
            previous = head

    missing = sorted(set(split) - found)
    if missing:
        raise EnergyError(f"the lane netlist defines no {', '.join(missing)}")
    for name in split:
        if not any(entry[0] == name for entry in ammeters):
            raise EnergyError(f"{name} has no instance on {split[name]}")
    return "\n".join(out) + "\n", ammeters


def ammeter_vector(half, instance):
    """The branch current of an ammeter inside the lane's half, as ngspice names it."""
    path = {"lane_dq": "xdq", "lane_dqs": "xdqs"}[half]
    return f"i(v.xlane.{path}.vam_{instance})"


# ------------------------------------------------------------------------
# Energy figures
# ------------------------------------------------------------------------

def block_energy(t, waves, ammeters, start, stop, bits):
    """Energy per bit of each block in J, unweighted, keyed by instance, and the per-supply sums of
    the blocks against the supply's own current."""
    parts, residual = {}, {}
    for half, instance, _, supply in ammeters:
        vector = ammeter_vector(half, instance)
        if vector not in waves:
            raise EnergyError(f"the run holds no {vector}")
        parts[instance] = measure.energy_per_bit(t, [waves[vector]], [waves[f"v({supply})"]], start, stop, bits, [1.0])
    for supply in sorted({entry[3] for entry in ammeters}):
        whole = measure.energy_per_bit(t, [-waves[f"i(v{supply})"]], [waves[f"v({supply})"]], start, stop, bits, [1.0])
        summed = sum(parts[instance] for _, instance, _, own in ammeters if own == supply)
        residual[supply] = whole - summed
    return parts, residual


def breakdown(parts, ammeters, bias):
    """Figures in pJ per bit: each block unweighted and weighted, the weighted total, and the DQS
    half's clock buffers (delay line, tree and divider) apart."""
    figures = {}
    total = bias * WEIGHTS["vdd_bias"]
    for _, instance, cell, supply in ammeters:
        weight = WEIGHTS[supply]
        figures[f"energy_{instance}_{cell}_pj_per_bit"] = parts[instance] * 1e12
        figures[f"energy_{instance}_{cell}_weighted_pj_per_bit"] = parts[instance] * weight * 1e12
        total += parts[instance] * weight
    figures["energy_bias_pj_per_bit"] = bias * WEIGHTS["vdd_bias"] * 1e12
    clock = [instance for _, instance, cell, _ in ammeters if cell in ("dqs_delay", "dqs_tree", "divider")]
    figures["energy_clock_buffers_weighted_pj_per_bit"] = sum(parts[instance] * WEIGHTS["vdd_dqs"]
                                                              for instance in clock) * 1e12
    figures["energy_blocks_total_pj_per_bit"] = total * 1e12
    return figures


# ------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------

def run(args, values, folder):
    codes = lane.parse_codes(args.codes)
    for key in ("starve", "dcd", "deskew", "step"):
        print(f"code_{key} = {codes[key]}")

    split_text, ammeters = split_supplies(LANE_NETLIST.read_text())
    split_path = folder / "lane_split.sp"
    split_path.write_text(split_text)
    include = f'.include "{LANE_NETLIST}"\n'
    cells = runs.cells_text()
    if include not in cells:
        raise EnergyError("the cell list does not include the lane netlist, so it cannot be split")
    cells = cells.replace(include, f'.include "{split_path}"\n')

    channel_path = folder / "channel.sp"
    channel_path.write_text(channel.ladder(channel.load()))
    body, stop, bits = lane.lane_deck(values, codes, args.preamble, args.bits)
    vectors = lane.lane_vectors() + [ammeter_vector(half, instance) for half, instance, _, _ in ammeters] \
        + ["i(vvdd_load)", "v(vdd_load)"]
    method, trtol, largest = lane.LANE_CONTROL
    deck = (f"* lane energy block by block\n{runs.header_text(args.corner)}{cells}{runs.dram_driver_text()}"
            f"{lane.fixture(values, channel_path)}{body}\n.options method={method} trtol={trtol} klu\n"
            f".control\nset num_threads=1\nset wr_singlescale\noption numdgt=10\n"
            f"tran {runs.STEP:.3e} {stop:.4e} 0 {largest:.4e}\n"
            f"wrdata energy.data {' '.join(vectors)}\n.endc\n.end\n")
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    if not (args.reuse and (folder / "energy.data").is_file()):
        spice.run(deck, folder, "energy")
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    waves = runs.read_waves(folder / "energy.data", vectors, "energy", folder)

    figures = lane.lane_figures(waves, bits, values["vdd"], args.preamble)
    t = waves["time"]
    start, end = lane.BURST_START, lane.BURST_START + len(bits) * lane.UI
    parts, residual = block_energy(t, waves, ammeters, start, end, len(bits))
    bias = measure.energy_per_bit(t, [-waves["i(vvdd_bias)"]], [waves["v(vdd_bias)"]], start, end, len(bits), [1.0])
    kept = ("prbs_errors", "bits_compared", "preamp_eye_mv", "slicer_eye_width_ps", "slicer_first_rise_ps",
            "strobe_high_error_ps", "energy_pj_per_bit", "energy_vdd_dq_pj_per_bit", "energy_vdd_dqs_pj_per_bit",
            "energy_vdd_bias_pj_per_bit")
    found = {key: figures[key] for key in kept}
    found.update(breakdown(parts, ammeters, bias))
    for supply, value in residual.items():
        found[f"split_residual_{supply}_pj_per_bit"] = value * 1e12
    found["energy_vdd_load_pj_per_bit"] = measure.energy_per_bit(
        t, [-waves["i(vvdd_load)"]], [waves["v(vdd_load)"]], start, end, len(bits), [1.0]) * 1e12
    height, middle = budget.inner_eye(t, waves["v(dq_pad)"] - waves["v(vref)"], bits, lane.UI, start, 600)
    found["pad_eye_mv"] = height * 1e3
    found["pad_eye_middle_above_vref_mv"] = middle * 1e3
    found["blocks_minus_lane_pj_per_bit"] = found["energy_blocks_total_pj_per_bit"] - found["energy_pj_per_bit"]
    found["energy_cpu_seconds"] = seconds
    lane.show(found)

    # Every block's share must add up to the lane's own figure, or the split has lost a current.
    if abs(found["blocks_minus_lane_pj_per_bit"]) > 1e-3 * found["energy_pj_per_bit"]:
        raise EnergyError(f"the blocks add to {found['energy_blocks_total_pj_per_bit']:.4f} pJ/bit against the "
                          f"lane's {found['energy_pj_per_bit']:.4f}")
    return found


def options(argv):
    parser = argparse.ArgumentParser(description="The transistor lane with one ammeter a block, energy per bit")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--codes", required=True, help="starve,dcd,deskew,step")
    parser.add_argument("--preamble", choices=stimulus.PREAMBLES, default="toggle")
    parser.add_argument("--bits", type=int, default=lane.BITS)
    parser.add_argument("--extracted", help="extracted preamp netlist (make extract)")
    parser.add_argument("--dir", required=True)
    parser.add_argument("--reuse", action="store_true", help="read the waves of an earlier run in the folder")
    return parser.parse_args(argv)


def main(argv):
    args = options(argv)
    if args.bits < 16 or args.bits % 16:
        raise EnergyError(f"--bits must be a multiple of 16, not {args.bits}")
    values = spice.corner_values(args.corner)
    folder = Path(args.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if args.extracted:
        runs.use_extracted(args.extracted)
    print(f"corner = {values['name']}")
    print(f"preamble = {args.preamble}")
    print(f"preamp_netlist = {runs.preamp_netlist()}")
    run(args, values, folder)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (EnergyError, lane.LaneError, runs.BlockError, spice.SpiceError, measure.MeasureError,
            channel.ChannelError) as error:
        sys.exit(f"energy: {error}")
