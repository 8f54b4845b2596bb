#!/usr/bin/env python3
# ------------------------------------------------------------------------
# strobe_start.py: first strobe cycles after the read preamble
# ------------------------------------------------------------------------

import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import blocks, channel, measure, spice, stimulus  # noqa: E402

UI          = stimulus.UI
TCK         = stimulus.TCK
GATE_OPEN   = 28e-9
BURST_START = 32e-9
BITS        = 32
TAIL        = 4e-9
FIRST       = 4
SETTLED     = 4

# Differential probes from the pad to the slicer clock pins, in path order
PROBES = {
    "pad":    ("dqs_pad_t", "dqs_pad_c"),
    "preamp": ("xdqs.dqs_pp", "xdqs.dqs_pn"),
    "lc":     ("xdqs.dqs_cm", "xdqs.dqs_cmb"),
    "gate":   ("xdqs.dqs_g", "xdqs.dqs_gb"),
    "delay":  ("xdqs.dqs_dl", "xdqs.dqs_dlb"),
    "clk":    ("clk", "clkb"),
}
BIAS_NODES = ("xdqs.xdelay.pbias", "xdqs.xdelay.nbias")


class StrobeError(RuntimeError):
    pass


# ------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------

def deck(values, channel_path, starve, dcd, preamble, bits=BITS):
    vdd = values["vdd"]
    dqs_t, dqs_c, dqs_en = stimulus.dqs_pwl(bits, BURST_START, preamble=preamble)
    text = [blocks.supply(f"vdd_{name}", vdd) for name in ("dqs", "bias", "load")]
    text += ["vvddq vddq 0 {vddq}\n", blocks.logic_level("pd", False, vdd), f'.include "{channel_path}"\n',
             "xchan_dqs tx_dqs_t dqs_pad_t tx_dqs_c dqs_pad_c quiet_near quiet_far channel\n",
             "rquiet_near quiet_near 0 40\nrquiet_far quiet_far 0 40\n",
             "xbias ib_pre_dq ib_lc_dq ib_pre_dqs ib_lc_dqs ib_delay pd vdd_bias 0 bias\n",
             "xdqs dqs_pad_t dqs_pad_c gate_en tgl starve3 starve2 starve1 starve0 dcd2 dcd1 dcd0\n"
             "+ clk clkb load rck ib_pre_dqs ib_lc_dqs ib_delay pd vdd_dqs vdd_load 0 lane_dqs\n",
             "xload8 clk clkb load vdd_load 0 bit_clock_load\n"]

    # DQ bias outputs into their receivers' diodes
    text += [blocks.diode_load("ib_pre_dq", "vdd_bias"), blocks.diode_load("ib_lc_dq", "vdd_bias")]

    # bench DRAM driver
    for leg, wave in (("t", dqs_t), ("c", dqs_c)):
        text.append(blocks.driver(leg, f"tx_dqs_{leg}", wave, dqs_en))

    # gate and codes
    points = [(0.0, 0.0), (GATE_OPEN - 50e-12, 0.0), (GATE_OPEN + 50e-12, vdd)]
    text.append(f"vsrc_gate_en src_gate_en 0 {stimulus.pwl(points)}\nrsrc_gate_en src_gate_en gate_en {blocks.CODE_RES:g}\n")
    text.append(blocks.logic_level("tgl", preamble == "toggle", vdd))
    for bus, value, width in (("starve", starve, 4), ("dcd", dcd, 3)):
        text.append(blocks.static_code(bus, value, width, vdd))
    stop = BURST_START + (bits + 2) * UI + TAIL
    return "".join(text), stop


# ------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------

def cycle_figures(t, vp, vn, bits, name, lead=0):
    """High times of the first cycles and the mean of the last whole cycles of the burst, in s.

    The burst has bits / 2 whole cycles. The postamble's extra cycle and the idle pull-up
    follow them, so only the first bits / 2 rising edges after the preamble are used. The lead
    cycles of a toggling preamble come first and are left out."""
    high, period = measure.high_times(t, vp, vn)
    high = high[lead:]
    cycles = bits // 2
    if high.size < cycles:
        raise StrobeError(f"{name}: {high.size} whole strobe cycles, expected at least {cycles}")
    if cycles < FIRST + SETTLED + 2:
        raise StrobeError(f"a burst of {bits} bits is too short to tell the first cycles from settled ones")
    high = high[:cycles]
    return {"first": [float(value) for value in high[:FIRST]],
            "settled": float(np.mean(high[cycles - SETTLED - 1:cycles - 1]))}


def edge_shifts(t, vp, vn, bits, lead):
    """{edge: shifts} of the first FIRST crossings of each sense against the mean of the rest of
    the burst, each crossing taken against its driver edge, in s."""
    offsets = measure.edge_offsets(t, vp, vn, BURST_START, bits // 2, UI, blocks.LONGEST, lead)
    return {edge: [float(value - np.mean(offsets[edge][FIRST:])) for value in offsets[edge][:FIRST]]
            for edge in measure.EDGES}


def bias_shift(t, v, start, stop):
    """Largest excursion of a bias node during the burst from its value just before the burst, in V."""
    before = (t > start - 2e-9) & (t < start)
    during = (t >= start) & (t <= stop)
    if not before.any() or not during.any():
        raise StrobeError("the run does not cover the burst and the time before it")
    rest = float(np.mean(v[before]))
    return float(np.max(np.abs(v[during] - rest)))


def options(argv):
    parser = argparse.ArgumentParser(description="DQS half of the lane: the first strobe cycles after the preamble")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--codes", default="8,4", help="starve,dcd")
    parser.add_argument("--preamble", choices=stimulus.PREAMBLES, required=True)
    return parser.parse_args(argv)


def main(argv):
    args = options(argv)
    try:
        starve, dcd = (int(word) for word in args.codes.split(","))
    except ValueError:
        raise StrobeError(f"--codes takes two whole numbers, starve,dcd, not {args.codes!r}") from None
    if not (0 <= starve < 16 and 0 <= dcd < 8):
        raise StrobeError(f"codes out of range: {args.codes}")
    values = spice.corner_values(args.corner)
    folder = Path(args.dir or ROOT / "build" / "runs" / "strobe" / f"strobe_start_{args.preamble}_{args.corner}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    channel_path = folder / "channel.sp"
    channel_path.write_text(channel.ladder(channel.load()))

    body, stop = deck(values, channel_path, starve, dcd, args.preamble)
    nodes = sorted({node for pair in PROBES.values() for node in pair} | set(BIAS_NODES))
    vectors = [f"v({node})" for node in nodes] + ["i(vvdd_dqs)"]
    data = folder / "strobe_start.data"
    data.unlink(missing_ok=True)
    text = (f"* strobe start bench\n{blocks.header_text(args.corner)}{blocks.cells_text()}"
            f"{blocks.dram_driver_text()}{body}\n.options method=trap trtol=1 klu\n"
            f".control\nset wr_singlescale\noption numdgt=10\ntran 100p {stop:.4e} 0 10p\n"
            f"wrdata {data.name} {' '.join(vectors)}\n.endc\n.end\n")
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    spice.run(text, folder, "strobe_start")
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    if not data.is_file():
        raise StrobeError(f"ngspice wrote no {data.name}; see strobe_start.log in {folder}")
    found = measure.read_wrdata(data, vectors, singlescale=True)
    t = found[vectors[0]][0]
    wave = {name: found[name][1] for name in vectors}

    print(f"corner = {values['name']}")
    print(f"starve = {starve}")
    print(f"dcd = {dcd}")
    print(f"preamble = {args.preamble}")
    window = t > GATE_OPEN
    for name, (plus, minus) in PROBES.items():
        figures = cycle_figures(t[window], wave[f"v({plus})"][window], wave[f"v({minus})"][window], BITS, name,
                                stimulus.lead_cycles(args.preamble))
        for index, value in enumerate(figures["first"], 1):
            print(f"{name}_high_first{index}_ps = {value * 1e12:.2f}")
        print(f"{name}_high_settled_ps = {figures['settled'] * 1e12:.2f}")
        print(f"{name}_high_first1_short_ps = {(figures['settled'] - figures['first'][0]) * 1e12:.2f}")
    pad = None
    for name, (plus, minus) in PROBES.items():
        shifts = edge_shifts(t[window], wave[f"v({plus})"][window], wave[f"v({minus})"][window], BITS,
                             stimulus.lead_cycles(args.preamble))
        pad = pad or shifts
        for edge in measure.EDGES:
            for index, value in enumerate(shifts[edge], 1):
                print(f"{name}_{edge}{index}_shift_ps = {value * 1e12:.2f}")
            if name != "pad":
                own = max(abs(value - before) for value, before in zip(shifts[edge], pad[edge]))
                print(f"{name}_{edge}_receiver_share_ps = {own * 1e12:.2f}")
    burst_end = BURST_START + BITS * UI
    for node in BIAS_NODES:
        label = node.split(".")[-1]
        print(f"delay_{label}_shift_mv = {bias_shift(t, wave[f'v({node})'], BURST_START, burst_end) * 1e3:.3f}")

    vdd = wave["v(xdqs.dqs_cm)"] * 0 + values["vdd"]
    energy = measure.energy_per_bit(t, [-wave["i(vvdd_dqs)"]], [vdd], BURST_START, burst_end, BITS, [1.0])
    print(f"dqs_supply_energy_pj_per_bit = {energy * 1e12:.4f}")
    print(f"dqs_supply_energy_eighth_pj_per_bit = {energy * 1e12 / 8:.4f}")
    print(f"cpu_seconds = {seconds:.1f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (StrobeError, spice.SpiceError, measure.MeasureError, channel.ChannelError, stimulus.StimulusError) as error:
        sys.exit(f"strobe_start: {error}")
