#!/usr/bin/env python3
# ------------------------------------------------------------------------
# preamp_block.py: DQ preamp eye through the channel
# ------------------------------------------------------------------------

import argparse
import os
import re
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import lane  # noqa: E402
from model import blocks as runs  # noqa: E402
from model import channel, measure, spice, stimulus  # noqa: E402

UI          = stimulus.UI
PS          = 1e-12
BITS        = lane.BITS
BURST_START = lane.BURST_START
EYE_SEARCH  = 600
CELL        = "rx_preamp"
PORTS       = ("inp", "inn", "outp", "outn", "ibias", "vdd", "vss")
SCHEMATIC   = ROOT / "circuits" / f"{CELL}.sp"
VECTORS     = ["v(dq_pp)", "v(dq_pn)", "v(ib_pre_dq)"]

# Run control
# At trtol 9 this deck took longer steps and read the tt eye 5.7 mV low (573.3 against 579.0 mV,
# schematic), and at trtol 1 a 100 ps step limit and a 20 ps one agree within 0.01 mV.
TRTOL       = 1
STEP        = runs.STEP

# Loads as the lane places them
# 100 um of M2 from the pad to the receiver. The converter's outputs carry
# the deskew's first inverters and their wire, taken as 10 fF, as in the
# preamp's AC bench. The neighbour lines end in their receivers' ODT.
PIN_WIRE      = "15f"
LC_LOAD       = "10f"
AGGRESSOR_END = 60


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------
# Preamp netlist
# ------------------------------------------------------------------------

def subckt_ports(text, name):
    """Ports of the named subcircuit, continuation lines joined, or None where it is not defined."""
    joined = re.sub(r"\n[ \t]*\+", " ", text)
    found = re.findall(rf"(?im)^[ \t]*\.subckt[ \t]+{re.escape(name)}[ \t]+([^\n]*)$", joined)
    if not found:
        return None
    return [word.lower() for word in found[0].split() if "=" not in word]


def preamp_netlist(path):
    """The netlist that defines the preamp under test, checked for its subcircuit and ports."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no preamp netlist at {path}")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise BenchError(f"{path} is not a text netlist") from None
    ports = subckt_ports(text, CELL)
    if ports is None:
        raise BenchError(f"{path} defines no subcircuit {CELL}")
    if tuple(ports) != PORTS:
        raise BenchError(f"{path}: {CELL} has ports {' '.join(ports)}, not {' '.join(PORTS)}")
    if not re.search(r"(?im)^[ \t]*\.ends\b", text):
        raise BenchError(f"{path}: the subcircuit {CELL} is never closed with .ends")
    return path.resolve()


def chosen_netlist(option):
    """signoff's netlist where it runs the bench, else --netlist or the schematic."""
    given = os.environ.get("SIGNOFF_NETLIST")
    if given:
        if option:
            raise BenchError("--netlist is for runs outside signoff, which supplies SIGNOFF_NETLIST")
        return preamp_netlist(given)
    return preamp_netlist(option or SCHEMATIC)


# ------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------

def stop_time(count):
    """End of the run, once the last bit's latest sample of the eye search lies inside it."""
    return BURST_START + (count + 1) * UI + EYE_SEARCH * PS


def circuit(values, count):
    """(deck body below the includes, PRBS bits sent)."""
    vdd = values["vdd"]
    bits = stimulus.prbs7(count)
    level, enable = stimulus.dq_pwl(bits, BURST_START)
    agg1, agg1_en = stimulus.aggressor_pwl(count, BURST_START, stimulus.PHASES[0])
    agg2, agg2_en = stimulus.aggressor_pwl(count, BURST_START, stimulus.PHASES[1])
    text = [
        "\n* supplies, reference and power-down\n",
        runs.supply("vdd", vdd),
        f"vvddq vddq 0 {values['vddq']}\n",
        runs.reference(values),
        runs.logic_level("pd", False, vdd),

        "\n* drivers, victim and aggressors\n",
        runs.driver("dq", "tx_dq", level, enable),
        runs.driver("agg1", "tx_agg1", agg1, agg1_en),
        runs.driver("agg2", "tx_agg2", agg2, agg2_en),

        "\n* channel\n",
        "xchan_dq tx_dq dq_pad tx_agg1 agg1_far tx_agg2 agg2_far channel\n",
        f"ragg1 agg1_far 0 {AGGRESSOR_END}\nragg2 agg2_far 0 {AGGRESSOR_END}\n",

        "\n* bias, DQS outputs into diodes\n",
        "xbias ib_pre_dq ib_lc_dq ib_pre_dqs ib_lc_dqs ib_delay pd vdd 0 bias\n",
        "".join(runs.diode_load(node) for node in ("ib_pre_dqs", "ib_lc_dqs", "ib_delay")),

        "\n* receiver\n",
        "xpad_dq dq_pad dq_rx vdd 0 pad_dq\n",
        f"cw_dq_rx dq_rx 0 {PIN_WIRE}\n",
        f"xpre_dq dq_rx vref dq_pp dq_pn ib_pre_dq vdd 0 {CELL}\n",
        "xlc_dq dq_pp dq_pn dq_cm dq_cmb ib_lc_dq pd vdd 0 rx_lc\n",
        f"cl_dq_cm dq_cm 0 {LC_LOAD}\ncl_dq_cmb dq_cmb 0 {LC_LOAD}\n",
    ]
    return "".join(text), bits


def deck_text(values, netlist, channel_path, data_name, count=BITS):
    """(whole deck, PRBS bits). The preamp comes from the netlist, every other block from circuits/
    and benches/include, found by the lane's own lookup."""
    body, bits = circuit(values, count)
    includes = f'.include "{netlist}"\n.include "{channel_path}"\n'
    cells = "".join(f'.include "{path}"\n' for path in spice.cell_files(includes + body))
    deck = (f"* DQ preamp block bench, {values['name']}\n"
            f"{runs.header_text(values['name'])}{includes}{cells}{body}\n"
            f".options method=gear trtol={TRTOL} klu\n"
            f".control\nset num_threads=1\nset wr_singlescale\noption numdgt=10\n"
            f"tran {STEP:.3e} {stop_time(count):.4e}\n"
            f"wrdata {data_name} {' '.join(VECTORS)}\n.endc\n.end\n")
    return deck, bits


# ------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------

def eye_figures(waves, bits):
    """Eye at the preamp output over every bit of the burst, as the lane takes it."""
    runs.need(waves, VECTORS[:2], "preamp block run")
    t = waves["time"]
    output = waves["v(dq_pp)"] - waves["v(dq_pn)"]
    height, offset = measure.eye_height(t, output, bits, UI, BURST_START, EYE_SEARCH)
    return {"eye_mv": height * 1e3, "eye_offset_ps": offset / PS, "eye_bits": len(bits)}


def cpu_seconds():
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# ------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------

def options(argv):
    parser = argparse.ArgumentParser(description="Eye at the DQ preamp output for PRBS7 through the channel")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--netlist", help="preamp netlist in place of the schematic, such as an extracted one")
    return parser.parse_args(argv)


def main(argv):
    args = options(argv)
    netlist = chosen_netlist(args.netlist)
    values = spice.corner_values(args.corner)
    folder = Path(args.dir or ROOT / "build" / "runs" / f"preamp_block_{values['name']}").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    channel_path = folder / "channel.sp"
    channel_path.write_text(channel.ladder(channel.load()))
    data = folder / "preamp_block.data"
    data.unlink(missing_ok=True)
    deck, bits = deck_text(values, netlist, channel_path, data.name)
    _, seconds = spice.execute(deck, folder, "preamp_block")

    waves = runs.read_waves(data, VECTORS, "preamp_block", folder)
    runs.bias_settled(waves["time"], waves, ["ib_pre_dq"], runs.BIAS_SETTLE)
    figures = {**eye_figures(waves, bits), "spice_cpu_seconds": seconds, "cpu_seconds": cpu_seconds()}
    print(f"corner: {values['name']}")
    print(f"preamp netlist: {netlist}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, runs.BlockError, spice.SpiceError, measure.MeasureError, channel.ChannelError,
            stimulus.StimulusError) as error:
        sys.exit(f"preamp_block: {error}")
