# ------------------------------------------------------------------------
# blocks.py: block runs that feed the statistical model
# ------------------------------------------------------------------------

import argparse
import concurrent.futures
import json
import os
import re
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import channel, measure, spice, stimulus  # noqa: E402

UI  = stimulus.UI
TCK = stimulus.TCK
PS  = 1e-12
MV  = 1e-3

# Supply ramp and bias start-up
# The receivers' bias pins came within 1% of their final values 21 ns after the start of the ramp
# at typical, 25 ns at slow and 18 ns at fast (bias_settling_ns of the schematic block runs). Every
# run with the bias block checks a bias pin against BIAS_SETTLE and fails if it still moves after
# it. BIAS_SETTLE at 27 ns saved no measurable CPU time in the strobe code run at typical, because
# the quiet start takes long steps, and moved its table by up to 1.9 ps through time-step noise
# alone. A run from the operating point at full supply was tried: its operating point took source
# stepping and cost more than the quiet ramp, and the floating plates of the deskew's open switches
# took values that moved the lane's eye by 20 ps between two solvers, so every run with the bias
# block starts with the ramp.
RAMP_END    = 5e-9
BIAS_SETTLE = 30e-9

# Run control
# The run control of every block run is in its deck, and make converge shows each one converged.
STEP        = 100e-12
JOBS        = 3
CODE_RES    = 1e3
VREF_RES    = 100
EDGE        = 60e-12
LONGEST     = 3.0e-9
BENCHES     = ROOT / "benches"

STARVE_MID  = 8
DCD_MID     = 4
DESKEW_MID  = 32
# deskew step settings, 0 finest; the mid-code data run takes the coarsest, since code 32 sets
# every part of every unit alike in each setting
STEP_SETTINGS = 4
STEP_MID      = 3


class BlockError(RuntimeError):
    pass


# ------------------------------------------------------------------------
# Deck pieces
# ------------------------------------------------------------------------

def header_text(corner):
    path = os.environ.get("SIGNOFF_HEADER")
    if path:
        if not Path(path).is_file():
            raise BlockError(f"SIGNOFF_HEADER names {path}, which does not exist")
        return Path(path).read_text()
    return spice.header(corner)


# An extracted preamp for runs outside signoff (use_extracted)
EXTRACTED = {"rx_preamp": None}


def use_extracted(path):
    """Simulate the preamp from an extracted netlist (signoff extract) in runs outside signoff."""
    if os.environ.get("SIGNOFF_NETLIST"):
        raise BlockError("under signoff the netlist is signoff's own")
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"no extracted preamp at {path}; make extract writes it")
    if "rx_preamp" not in spice.defined(path.read_text()):
        raise BlockError(f"{path} defines no rx_preamp")
    EXTRACTED["rx_preamp"] = path.resolve()


def preamp_netlist():
    """Which preamp the runs of this process simulate."""
    if os.environ.get("SIGNOFF_NETLIST"):
        text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        return "extracted" if re.search(r"(?im)^\*.*rx_preamp.*extracted", text) else "schematic"
    return "extracted" if EXTRACTED["rx_preamp"] else "schematic"


def cells_text(stand_ins=()):
    """Every lane block: signoff's netlist where it runs us, else circuits/ with any stand-ins and
    the extracted preamp if one was chosen. The lane netlist is added unless signoff's netlist
    already defines its subcircuits."""
    lane = ROOT / "circuits" / "lane.sp"
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if netlist:
        if stand_ins:
            raise BlockError("stand-ins are for runs outside signoff")
        if not Path(netlist).is_file():
            raise BlockError(f"SIGNOFF_NETLIST names {netlist}, which does not exist")
        if spice.defined(lane.read_text()) <= spice.defined(Path(netlist).read_text()):
            return f'.include "{netlist}"\n'
        return f'.include "{netlist}"\n.include "{lane}"\n'
    files = spice.cell_files(lane.read_text(), stand_ins)
    extracted = EXTRACTED["rx_preamp"]
    if extracted and "rx_preamp" not in stand_ins:
        files = [extracted if path.stem == "rx_preamp" else path for path in files]
    return "".join(f'.include "{path}"\n' for path in files) + f'.include "{lane}"\n'


def dram_driver_text():
    return f'.include "{ROOT / "benches" / "include" / "dram_driver.sp"}"\n'


def supply(name, vdd):
    return f"v{name} {name} 0 pwl(0 0 {RAMP_END:.4e} {vdd})\n"


def logic_level(node, high, vdd, name=None):
    """A static logic input that follows the supply ramp, through the logic's output impedance."""
    name = name or node
    level = vdd if high else 0.0
    return (f"vsrc_{name} src_{name} 0 pwl(0 0 {RAMP_END:.4e} {level})\n"
            f"rsrc_{name} src_{name} {node} {CODE_RES}\n")


def code_bits(value, width):
    return [(value >> bit) & 1 for bit in range(width)]


def static_code(bus, value, width, vdd):
    return "".join(logic_level(f"{bus}{bit}", level, vdd) for bit, level in enumerate(code_bits(value, width)))


def diode_load(node, vdd_node="vdd"):
    return f"xdiode_{node} {node} {node} {vdd_node} {vdd_node} sg13_lv_pmos w=2u l=0.5u\n"


def reference(values):
    return (f"vvref vref_src 0 {values['vref']}\nrvref vref_src vref {VREF_RES}\ncvref vref 0 10p\n")


def driver(name, pad, level, enable):
    """The bench DRAM driver on one line of the channel."""
    return (f"vlevel_{name} level_{name} 0 {level}\n"
            f"ven_{name} en_{name} 0 {enable}\n"
            f"xdrv_{name} {pad} level_{name} en_{name} vddq dram_driver\n")


# ------------------------------------------------------------------------
# Running decks
# ------------------------------------------------------------------------

def read_waves(data, vectors, name, folder):
    if not data.is_file():
        raise BlockError(f"ngspice wrote no {data.name}; see {name}.log in {folder}")
    found = measure.read_wrdata(data, vectors, singlescale=True)
    waves = {key: wave for key, (_, wave) in found.items()}
    waves["time"] = found[vectors[0]][0]
    return waves


def run_deck(name, body, stop, vectors, folder, corner, control, stand_ins=(), title=None):
    """(waves, CPU seconds) of a deck body written in Python, such as the lane's, at control
    (integration method, truncation limit, largest step)."""
    method, trtol, largest = control
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    data = folder / f"{name}.data"
    data.unlink(missing_ok=True)
    deck = (f"* {title or name} block run\n{header_text(corner)}{cells_text(stand_ins)}{dram_driver_text()}"
            f"{body}\n.options method={method} trtol={trtol} klu\n"
            f".control\nset num_threads=1\nset wr_singlescale\noption numdgt=10\n"
            f"tran {STEP:.3e} {stop:.4e} 0 {largest:.4e}\n"
            f"wrdata {data.name} {' '.join(vectors)}\n.endc\n.end\n")
    _, seconds = spice.execute(deck, folder, name)
    return read_waves(data, vectors, name, folder), seconds


class Bench(NamedTuple):
    """One block run: its name, the deck in benches/ it runs, the .param values of its settings.sp
    and the generated sources of any other file it includes from its run folder, by file name."""
    name: str
    deck: str
    settings: dict
    sources: dict = {}


def deck_parts(path):
    """(title, body, data file, vectors) of a block deck, from its one wrdata line."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"no block deck at {path}")
    title, _, body = path.read_text().partition("\n")
    joined = re.sub(r"\n[ \t]*\+", " ", body)
    found = re.findall(r"(?im)^[ \t]*wrdata[ \t]+(\S+)[ \t]+(.+)$", joined)
    if len(found) != 1 or not found[0][1].split():
        raise BlockError(f"{path.name} must hold exactly one wrdata line with its vectors")
    return title, body, found[0][0], found[0][1].split()


def run_files(body):
    """Files a deck includes from its run folder, by a plain name."""
    return re.findall(r"(?im)^[ \t]*\.include[ \t]+\"?([\w.]+)\"?[ \t]*$", body)


def settings_text(settings):
    width = max(len(key) for key in settings)
    return "".join(f".param {key:<{width}} = {value!r}\n" for key, value in settings.items())


def run_bench(bench, folder, corner, stand_ins=(), channel_text=None):
    """(waves, CPU seconds) of one block run. The corner's header and the lane netlist go after the
    deck's title line, and its settings, stimulus and channel into its run folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    title, body, data_name, vectors = deck_parts(BENCHES / bench.deck)
    files = {"settings.sp": settings_text(bench.settings), **bench.sources}
    if channel_text and "channel.sp" in run_files(body):
        files["channel.sp"] = channel_text
    if sorted(run_files(body)) != sorted(files):
        raise BlockError(f"{bench.name}: {bench.deck} includes {', '.join(sorted(run_files(body)))}, "
                         f"and the run writes {', '.join(sorted(files))}")
    for file, text in files.items():
        (folder / file).write_text(text)
    data = folder / data_name
    data.unlink(missing_ok=True)
    deck = f"{title}\n{header_text(corner)}{cells_text(stand_ins)}{dram_driver_text()}{body}"
    _, seconds = spice.execute(deck, folder, bench.name)
    return read_waves(data, vectors, bench.name, folder), seconds


def run_all(benches, folder, corner, stand_ins=(), channel_text=None):
    """({name: waves}, {name: CPU seconds}) of every block run, at most JOBS at once."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        running = {bench.name: pool.submit(run_bench, bench, Path(folder) / bench.name, corner, stand_ins,
                                           channel_text) for bench in benches}
        found = {name: future.result() for name, future in running.items()}
    return {name: waves for name, (waves, _) in found.items()}, {name: seconds for name, (_, seconds) in found.items()}


def need(waves, names, what):
    """Fail on a run whose waves lack a vector the measurement reads."""
    missing = [name for name in ["time", *names] if name not in waves]
    if missing:
        raise BlockError(f"{what}: the run wrote no {', '.join(missing)}")


# ------------------------------------------------------------------------
# Bias check
# ------------------------------------------------------------------------

def settling_time(t, v):
    """Last time v lies more than 1% from its median over the second half of the run."""
    final = float(np.median(v[t >= t[-1] / 2]))
    outside = np.flatnonzero(np.abs(v - final) > 0.01 * abs(final))
    return float(t[outside[-1]]) if outside.size else float(t[0])


def bias_settled(t, waves, nodes, after):
    """Fail if a bias node lies more than 1% from its median over the rest of the run at any
    time after the given one. The median takes out the ripple of the blocks switching."""
    for node in nodes:
        v = waves[f"v({node})"]
        later = t >= after
        if not later.any():
            raise BlockError(f"the run ends before BIAS_SETTLE ({1e9 * after:.0f} ns)")
        final = float(np.median(v[later]))
        moved = np.flatnonzero(later & (np.abs(v - final) > 0.01 * abs(final)))
        if moved.size:
            raise BlockError(f"bias node {node} is still {1e3 * (v[moved[0]] - final):+.1f} mV from its final "
                             f"value at {1e9 * t[moved[0]]:.1f} ns, after BIAS_SETTLE ({1e9 * after:.0f} ns)")


# ------------------------------------------------------------------------
# Strobe path: whole path at mid codes, then every code side by side
# ------------------------------------------------------------------------

BURST_START  = BIAS_SETTLE + 2 * TCK
FIRST        = 4

# The whole DQS half through the channel at mid codes gives the fixed delay and the first edges
# of a burst. The starve bias is kicked by the first edges of a burst, and the delay at starve 13
# came within 1 ps of its settled value only after seven cycles at typical, so the settled delay is
# the mean over cycles 9 to 12 of a 13-cycle burst, whose last edges see the postamble. The spread
# of those four is printed. Each read preamble gets its own run, because the toggling preamble's
# two cycles reach the pins ahead of the burst and change how its first edges arrive.
PATH_BITS    = 26
SETTLED      = slice(8, 12)
PATH_RUNS    = {"static": "strobe_path", "toggle": "strobe_path_toggle"}
STROBE_NODES = [("v(dqs_pad_t)", "v(dqs_pad_c)"), ("v(xdqs.dqs_pp)", "v(xdqs.dqs_pn)"),
                ("v(xdqs.dqs_cm)", "v(xdqs.dqs_cmb)"), ("v(clk)", "v(clkb)")]


def preamble_cycles(preamble):
    """stimulus.lead_cycles() with the block runs' own error."""
    try:
        return stimulus.lead_cycles(preamble)
    except stimulus.StimulusError as error:
        raise BlockError(str(error)) from None


def strobe_path_bench(preamble):
    """The lane's DQS half with its eighth bit's load, through the channel, at mid codes, the gate
    open from the start and the divider in the preamble's mode, one burst of PATH_BITS after that
    preamble. The run ends once the last measured edge can have reached the pins from the pad."""
    lead = preamble_cycles(preamble)
    dqs_t, dqs_c, dqs_en = stimulus.dqs_pwl(PATH_BITS, BURST_START, preamble=preamble)
    sources = (f"vlevel_dqs_t level_dqs_t 0 {dqs_t}\nvlevel_dqs_c level_dqs_c 0 {dqs_c}\n"
               f"ven_dqs en_dqs 0 {dqs_en}\n")
    settings = {"ramp_end": RAMP_END, "starve": STARVE_MID, "dcd": DCD_MID, "tgl": int(lead > 0),
                "tstop": BURST_START + PATH_BITS * UI + LONGEST}
    return Bench(PATH_RUNS[preamble], "block_strobe_path.sp", settings, {"stimulus.sp": sources})


def paired(t, source, target, edge, after, count, what):
    """(launched, arrived): the first count crossings of source after a time and the crossings of
    target that follow them, paired by count. A lost or extra edge fails, and so does a source
    crossing between the end of the supply ramp and that time, which a preamble of the other mode
    would leave."""
    launched = measure.crossings(t, source, 0.0, edge)
    ahead = np.count_nonzero((launched > RAMP_END) & (launched <= after))
    if ahead:
        raise BlockError(f"{what}: {ahead} strobe {edge} edges at the pads ahead of the burst and its "
                         "preamble, so the run and the preamble mode disagree")
    launched = launched[launched > after][:count]
    arrived = measure.crossings(t, target, 0.0, edge)
    arrived = arrived[arrived > launched[0]][:count] if launched.size else arrived[:0]
    if launched.size != count or arrived.size != count:
        raise BlockError(f"{what}: {launched.size} strobe {edge} edges in and {arrived.size} out, not {count} each")
    delays = arrived - launched
    if np.any(delays <= 0) or np.any(delays > LONGEST) or np.any(np.abs(np.diff(delays)) > TCK / 2):
        raise BlockError(f"{what}: strobe {edge} edges lost or out of order, delays "
                         f"{', '.join(f'{1e12 * d:.0f}' for d in delays)} ps")
    return launched, arrived


def strobe_path(waves, preamble):
    """Settled pad-to-pin delay at mid codes, the first edges' extra delay against it, the first
    high times at the pads and the pins, and the first edges' shift against the settled ones at
    the pads and the pins, each against its driver edge, rise and fall apart. The first edges are
    the burst's, after the preamble's."""
    need(waves, [name for pair in STROBE_NODES for name in pair] + ["v(ib_pre_dqs)"], "strobe path run")
    t = waves["time"]
    bias_settled(t, waves, ["ib_pre_dqs"], BIAS_SETTLE)
    lead = preamble_cycles(preamble)
    cycles = PATH_BITS // 2
    pad = waves["v(dqs_pad_t)"] - waves["v(dqs_pad_c)"]
    pins = waves["v(clk)"] - waves["v(clkb)"]

    # pad and pin crossings of every cycle, the preamble's left out after pairing
    crossing = {}
    found = {"nodes": {edge: [] for edge in measure.EDGES}}
    for edge in measure.EDGES:
        launched, arrived = paired(t, pad, pins, edge, BURST_START - lead * TCK - UI / 2, cycles + lead,
                                   "whole strobe path")
        crossing[edge] = (launched[lead:], arrived[lead:])
        delays = arrived[lead:] - launched[lead:]
        settled = delays[SETTLED]
        found[edge] = {"settled": float(np.mean(settled)), "spread": float(np.ptp(settled)),
                       "first": [float(value - np.mean(settled)) for value in delays[:FIRST]]}

    # first high times, and the first edges against the driver
    for place, index in (("pad", 0), ("pins", 1)):
        high = crossing["fall"][index] - crossing["rise"][index]
        found[f"high_{place}"] = [float(value) for value in high[:FIRST]]
        found[f"{place}_shift"] = {}
        for edge, parity in (("rise", 0), ("fall", 1)):
            offsets = crossing[edge][index] - (BURST_START + (2 * np.arange(cycles) + parity) * UI)
            found[f"{place}_shift"][edge] = [float(value - np.mean(offsets[SETTLED])) for value in offsets[:FIRST]]

    for positive, negative in STROBE_NODES:
        offsets = measure.edge_offsets(t, waves[positive], waves[negative], BURST_START, cycles, UI, LONGEST, lead)
        for edge in measure.EDGES:
            found["nodes"][edge].append(float(np.mean(offsets[edge][SETTLED])))
    return found


# Code dependence: the gate, delay line and tree alone, behind a copy of the converter's output
# inverters, with the strobe running and the codes stepping once a window. The tree drives the
# byte's clock load as the whole-path run does (block_strobe_codes.sp).
CODE_WARMUP  = 8e-9
CODE_WINDOW  = 4e-9
CODE_SETTLE  = 0.3e-9


def code_plan():
    """Mid codes, then every other starve code at mid dcd and every other dcd at mid starve, each
    run of codes moving away from mid in steps of one, then mid codes again."""
    middle = (STARVE_MID, DCD_MID)
    plan = [middle]
    plan += [(starve, DCD_MID) for starve in range(STARVE_MID + 1, 16)]
    plan += [(starve, DCD_MID) for starve in range(STARVE_MID - 1, -1, -1)]
    plan += [(STARVE_MID, dcd) for dcd in range(DCD_MID + 1, 8)]
    plan += [(STARVE_MID, dcd) for dcd in range(DCD_MID - 1, -1, -1)]
    return plan + [middle]


def code_windows(plan):
    """The time each code of the plan is set, and the end of the last window. The codes move half
    a UI after a strobe edge leaves the converter copy."""
    first = BIAS_SETTLE + UI / 2
    starts = [0.0, first + CODE_WARMUP]
    starts += [starts[-1] + CODE_WINDOW * index for index in range(1, len(plan))]
    return starts


def strobe_codes_bench(values, plan, name="strobe_codes"):
    """The code run of a plan: each bit of the codes stepping at the window starts in 50 ps, and
    the strobe from BIAS_SETTLE to the end of the last window."""
    vdd = values["vdd"]
    starts = code_windows(plan)
    sources = []
    for bus, width, column in (("starve", 4, 0), ("dcd", 3, 1)):
        for bit in range(width):
            points = [(0.0, 0.0), (RAMP_END, vdd * ((plan[0][column] >> bit) & 1))]
            for time, before, after in zip(starts[1:], plan, plan[1:]):
                points += [(time, vdd * ((before[column] >> bit) & 1)), (time + 50e-12, vdd * ((after[column] >> bit) & 1))]
            sources.append(f"vsrc_{bus}{bit} src_{bus}{bit} 0 {stimulus.pwl(points)}\n")
    settings = {"ramp_end": RAMP_END, "strobe_start": BIAS_SETTLE, "ui": UI, "tck": TCK, "edge": EDGE,
                "tstop": starts[-1]}
    return Bench(name, "block_strobe_codes.sp", settings, {"stimulus.sp": "".join(sources)})


def strobe_codes(waves, plan):
    """{edge: {key: shift}}: in each window, the delay of the last edge of each sense launched after
    CODE_SETTLE that reaches the pins before the window ends, less that of mid codes at the end of
    the warm-up. Edges are paired by count, which a lost or extra edge would break."""
    need(waves, ["v(dqs_cm)", "v(dqs_cmb)", "v(clk)", "v(clkb)", "v(ib_delay)"], "strobe code run")
    t = waves["time"]
    bias_settled(t, waves, ["ib_delay"], BIAS_SETTLE)
    starts = code_windows(plan)
    found = {edge: {} for edge in measure.EDGES}
    source = waves["v(dqs_cm)"] - waves["v(dqs_cmb)"]
    pins = waves["v(clk)"] - waves["v(clkb)"]
    for edge in measure.EDGES:
        launched = measure.crossings(t, source, 0.0, edge)
        launched = launched[launched > BIAS_SETTLE - UI / 2]
        arrived = measure.crossings(t, pins, 0.0, edge)
        arrived = arrived[arrived > launched[0]] if launched.size else arrived
        count = min(launched.size, arrived.size)
        delays = arrived[:count] - launched[:count]
        # A lost or extra edge moves every later pair by a period; no code step moves the
        # delay by half of one.
        if count < 2 or np.any(delays <= 0) or np.any(delays > LONGEST) or np.any(np.abs(np.diff(delays)) > TCK / 2):
            raise BlockError(f"strobe code run: {launched.size} {edge} edges in and {arrived.size} out, "
                             "and they do not pair in order")
        for index, key in enumerate(plan):
            begin, end = starts[index + 1] - (CODE_WARMUP if index == 0 else CODE_WINDOW), starts[index + 1]
            begin = max(begin, starts[index]) if index else begin
            chosen = np.flatnonzero((launched[:count] >= begin + CODE_SETTLE) & (arrived[:count] < end))
            if chosen.size == 0:
                raise BlockError(f"no strobe {edge} edge at starve {key[0]}, dcd {key[1]} is through the path "
                                 "before the codes move; lengthen CODE_WINDOW")
            value = float(delays[chosen[-1]])
            if index == 0:
                found[edge]["start"] = value
            else:
                found[edge][key] = value
    middle = (STARVE_MID, DCD_MID)
    shifts = {}
    for edge, table in found.items():
        if abs(table[middle] - table["start"]) > 3e-12:
            raise BlockError(f"the {edge} delay at mid codes moved {1e12 * (table[middle] - table['start']):+.1f} ps "
                             "over the code run")
        shifts[edge] = {key: value - table["start"] for key, value in table.items() if key != "start"}
    return shifts


# ------------------------------------------------------------------------
# Deskew codes: one deskew a code, slicer pair load
# ------------------------------------------------------------------------

# The deck starts at zero supply and sends a lone pulse first (DESKEW_TOGGLE edges), so that the
# measured edges follow data rather than the start. With the earlier deskew, whose open switches
# left their plates floating, two pulses moved no delay more than 1.5 ps from one at slow (code 0
# rise) and cost 15% more. Every deck holds DESKEW_SLOTS deskews.
DESKEW_RAMP   = 0.5e-9
DESKEW_START  = 1.5e-9
DESKEW_TOGGLE = 2
DESKEW_SLOTS  = 8
DESKEW_RISE   = DESKEW_START + DESKEW_TOGGLE * UI
DESKEW_HIGH   = 2.8e-9
DESKEW_FALL   = DESKEW_RISE + DESKEW_HIGH
DESKEW_SAMPLE = DESKEW_FALL - 0.25e-9
DESKEW_STOP   = DESKEW_FALL + 2.4e-9
# Each multiple of 8 sets one more thermometer group; codes between take the three binary
# weights, measured at the bottom and the top group and spread linearly between them.
DESKEW_GROUPS = [8 * group for group in range(8)]
DESKEW_LOW    = [1, 2, 4]
DESKEW_HIGHS  = [57, 58, 60]
DESKEW_CHECKS = [31, 63]
DESKEW_CODES  = DESKEW_GROUPS + DESKEW_LOW + DESKEW_HIGHS + DESKEW_CHECKS


def deskew_runs():
    """The measured codes, split into runs of DESKEW_SLOTS, every other code to each."""
    count = -(-len(DESKEW_CODES) // DESKEW_SLOTS)
    return [DESKEW_CODES[number::count] for number in range(count)]


def deskew_run(number, step):
    return f"deskew_codes{number}_step{step}"


def deskew_codes_bench(codes, name, step):
    """One deskew a code at static codes and one step setting, so no settling between codes is needed."""
    if len(codes) != DESKEW_SLOTS:
        raise BlockError(f"{name}: {len(codes)} deskew codes for the deck's {DESKEW_SLOTS} slots")
    if step not in range(STEP_SETTINGS):
        raise BlockError(f"{name}: step setting {step!r} is not one of 0 to {STEP_SETTINGS - 1}")
    settings = {f"code{slot}": code for slot, code in enumerate(codes)}
    settings["setting"] = step
    settings.update({"ramp_end": DESKEW_RAMP, "deskew_lead": DESKEW_START, "deskew_rise": DESKEW_RISE, "deskew_fall": DESKEW_FALL,
                     "deskew_sample": DESKEW_SAMPLE, "ui": UI, "edge": EDGE, "tstop": DESKEW_STOP})
    return Bench(name, "block_deskew_codes.sp", settings)


def deskew_delays(waves, codes):
    """{edge: {code: delay}} from the deskew input pins to its outputs, for the last edge each way.
    The codes are those of the run's slots in order."""
    need(waves, [f"v({node}{slot})" for slot in range(len(codes)) for node in ("in", "inb", "d", "db")],
         "deskew code run")
    t = waves["time"]
    table = {edge: {} for edge in measure.EDGES}
    count = DESKEW_TOGGLE // 2 + 1
    for slot, code in enumerate(codes):
        source = waves[f"v(in{slot})"] - waves[f"v(inb{slot})"]
        output = waves[f"v(d{slot})"] - waves[f"v(db{slot})"]
        for edge in measure.EDGES:
            launched = measure.crossings(t, source, 0.0, edge)
            arrived = measure.crossings(t, output, 0.0, edge)
            launched, arrived = launched[launched > DESKEW_RAMP], arrived[arrived > DESKEW_RAMP]
            if launched.size != count or arrived.size != count or np.any(arrived <= launched):
                raise BlockError(f"deskew code {code}: {launched.size} {edge} edges in and {arrived.size} out, "
                                 f"not {count} each in order")
            table[edge][code] = float(arrived[-1] - launched[-1])
        if not table["rise"][code] + DESKEW_RISE < DESKEW_SAMPLE - 250e-12 < DESKEW_SAMPLE + 100e-12 < \
                table["fall"][code] + DESKEW_FALL:
            raise BlockError(f"deskew code {code}: the rising slicer decides again while the data moves")
    return table


def deskew_table(measured):
    """(all 64 codes, largest error at the check codes) for each edge from the measured codes."""
    full = {}
    worst = 0.0
    for edge, found in measured.items():
        missing = [code for code in DESKEW_GROUPS + DESKEW_LOW + DESKEW_HIGHS if code not in found]
        if missing:
            raise BlockError(f"deskew {edge} table lacks codes {missing}")
        low = [found[code] - found[0] for code in DESKEW_LOW]
        high = [found[code] - found[56] for code in DESKEW_HIGHS]
        values = []
        for code in range(64):
            group, rest = divmod(code, 8)
            share = group / 7
            value = found[8 * group]
            for bit, (bottom, top) in enumerate(zip(low, high)):
                if rest >> bit & 1:
                    value += (1 - share) * bottom + share * top
            values.append(found.get(code, value))
            if code in DESKEW_CHECKS and code in found:
                worst = max(worst, abs(value - found[code]))
        full[edge] = values
    return full, worst


# ------------------------------------------------------------------------
# Whole data path: pad to slicer inputs, runs of every length
# ------------------------------------------------------------------------

# Runs of one to six bits of each value after six zeros, so that a rise follows a run of 6, 1, 2,
# 3, 4, 5 and 6 zeros and a fall a run of 1 to 6 ones and then of 1 again. The fixed delay of each
# edge is taken after runs of six within the burst (the rise at bit 48, the fall at bit 42), and
# the data path's delay after the preamp is measured against the run ahead of each edge. The
# first rise (bit 6) follows the idle, not a run of six, and comes late at slow from the channel's
# and the preamp's recovery after the idle, so it is measured apart.
RUN_BITS   = ([0] * 6 + [1] + [0] + [1] * 2 + [0] * 2 + [1] * 3 + [0] * 3 + [1] * 4 + [0] * 4
              + [1] * 5 + [0] * 5 + [1] * 6 + [0] * 6 + [1] + [0] * 4)
RUNS       = 6
# The crossings node by node are taken after runs of five or more, because in the lane's PRBS7
# burst the only rise after six zeros is the first one after the idle.
NODE_RUNS  = 5

# The data path's memory depends on the deskew code. The block runs take it at mid code, with the
# fixed delay, and a check run after training takes it again at the trained code.
DATA_CODES = (DESKEW_MID,)

# The slicers are clocked through the lane's DQS half at mid codes after the toggling preamble, so
# their clock edges and kickback fall where the lane's do.
DATA_PREAMBLE    = "toggle"
DATA_STROBE_BITS = len(RUN_BITS) + len(RUN_BITS) % 2


def run_lengths(bits):
    """{edge: [(bit, run)]}: every transition of a burst that starts low, with the length of the run
    of equal bits ahead of it."""
    found = {edge: [] for edge in measure.EDGES}
    run = 1
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            found["rise" if bits[index] else "fall"].append((index, run))
            run = 1
        else:
            run += 1
    return found


def settled_edges(bits):
    """{edge: [bit]}: transitions after runs of RUNS or more within a burst that starts low, the
    first transition, which follows the idle, left out."""
    found = run_lengths(bits)
    first = min(bit for edge in found for bit, _ in found[edge])
    return {edge: [bit for bit, run in found[edge] if run >= RUNS and bit != first] for edge in found}


def data_path_bench(code, step, starve=STARVE_MID, dcd=DCD_MID):
    """The DQ bit through the channel at one deskew code, both aggressors low, with the run
    pattern in one deskew step setting, its slicers clocked by the DQS half at the given strobe codes from an edge-aligned
    DQS burst. The run ends once the last transition can have reached the slicer inputs, a UI
    after it leaves the driver."""
    level, _ = stimulus.dq_pwl(RUN_BITS, BURST_START)
    dqs_t, dqs_c, dqs_en = stimulus.dqs_pwl(DATA_STROBE_BITS, BURST_START, preamble=DATA_PREAMBLE)
    sources = (f"vlevel_dq level_dq 0 {level}\nvlevel_dqs_t level_dqs_t 0 {dqs_t}\n"
               f"vlevel_dqs_c level_dqs_c 0 {dqs_c}\nven_dqs en_dqs 0 {dqs_en}\n")
    last = max(bit for found in run_lengths(RUN_BITS).values() for bit, _ in found)
    settings = {"ramp_end": RAMP_END, "burst_start": BURST_START, "burst_end": BURST_START + len(RUN_BITS) * UI,
                "dq_ramp": stimulus.RAMP, "code": code, "setting": step, "starve": starve, "dcd": dcd,
                "tgl": int(preamble_cycles(DATA_PREAMBLE) > 0), "tstop": BURST_START + (last + 1) * UI + LONGEST}
    return Bench(data_run(code, step), "block_data_path.sp", settings, {"stimulus.sp": sources})


def data_path(waves):
    """Pad-to-slicer delay of each edge after runs of six at the run's deskew code, the delay after
    the preamp of each edge after a run of 1 to 6 less that after a run of six, that of the first
    rise after the idle less that after a run of six, and the differential slope at the slicer
    inputs where they cross after runs of six. Crossings at the pad, the preamp output and the
    slicer inputs are paired by count, because the path holds several edges at once at slow."""
    need(waves, ["v(dq_pad)", "v(vref)", "v(xdq.dq_pp)", "v(xdq.dq_pn)", "v(xdq.dq_cm)", "v(xdq.dq_cmb)",
                 "v(xdq.dq_d)", "v(xdq.dq_db)", "v(ib_pre_dq)"], "data path run")
    t = waves["time"]
    bias_settled(t, waves, ["ib_pre_dq"], BIAS_SETTLE)
    pad = waves["v(dq_pad)"] - waves["v(vref)"]
    preamp = waves["v(xdq.dq_pp)"] - waves["v(xdq.dq_pn)"]
    converter = waves["v(xdq.dq_cm)"] - waves["v(xdq.dq_cmb)"]
    slicer = waves["v(xdq.dq_d)"] - waves["v(xdq.dq_db)"]
    found = {"nodes": {}}
    slopes = []
    settled_bits = settled_edges(RUN_BITS)
    for edge, transitions in run_lengths(RUN_BITS).items():
        crossings = []
        for name, wave in (("pad", pad), ("preamp output", preamp), ("converter output", converter),
                           ("slicer inputs", slicer)):
            times = measure.crossings(t, wave, 0.0, edge)
            times = times[times > BURST_START]
            if times.size != len(transitions):
                raise BlockError(f"{times.size} {edge} crossings at the {name}, not {len(transitions)}")
            crossings.append(times)
        launched, middle, _, arrived = crossings
        if np.any(middle <= launched) or np.any(arrived <= middle) or np.any(arrived - launched > LONGEST):
            raise BlockError(f"data {edge} crossings out of order: "
                             f"{', '.join(f'{1e12 * d:.0f}' for d in arrived - launched)} ps from pad to slicer")
        runs = np.array([run for _, run in transitions])
        first = np.array([bit == transitions[0][0] and edge == "rise" for bit, _ in transitions])
        if not set(range(1, RUNS + 1)) <= set(runs[~first].tolist()):
            raise BlockError(f"the data pattern lacks a {edge} after some run of 1 to {RUNS}")
        settled = np.array([bit in settled_bits[edge] for bit, _ in transitions])
        found[edge] = float(np.mean((arrived - launched)[settled]))
        sent = BURST_START + np.array([bit for bit, _ in transitions]) * UI
        long = (runs >= NODE_RUNS) & ~first
        found["nodes"][edge] = [float(np.mean((times - sent)[long])) for times in crossings]
        slopes += list(np.abs(np.interp(arrived[settled], t, np.gradient(slicer, t))))
        after = arrived - middle
        reference = float(np.mean(after[settled]))
        found[f"run_{edge}"] = [float(np.mean(after[(runs == run) & ~first]) - reference)
                                for run in range(1, RUNS + 1)]
        if edge == "rise":
            found["first_rise"] = float(after[first][0] - reference)
    found["slope"] = float(np.mean(slopes))
    return found


def memory_terms(data, code, step):
    """The data path's memory terms of one data run at its deskew code and step setting, in ps, for
    the block file."""
    return {"step": step, "code": code, "run_rise_ps": [value / PS for value in data["run_rise"]],
            "run_fall_ps": [value / PS for value in data["run_fall"]], "first_rise_ps": data["first_rise"] / PS}


# ------------------------------------------------------------------------
# Preamp: step response and static transfer
# ------------------------------------------------------------------------

STEP_MV     = 70.0
STEP_EDGE   = 30e-12
STEP_HOLD   = 2.0e-9
STEP_BEFORE = 100e-12
STEP_DT     = 2e-12
DC_LOW_MV   = -220.0
DC_HIGH_MV  = 240.0
DC_GRID_MV  = 10.0
DC_SPARE_MV = 20.0
DC_RAMP     = 8e-9
PREAMP_EDGE = BIAS_SETTLE + 1e-9


def preamp_times():
    up = PREAMP_EDGE
    down = up + STEP_HOLD
    ramp = down + STEP_HOLD
    return up, down, ramp, ramp + 1e-9 + DC_RAMP, ramp + 1e-9 + 2 * DC_RAMP


def preamp_bench():
    """The DQ bit at mid code behind a 40 ohm bench source with the driver's 200 fF, a step of
    +-STEP_MV around VREF at the pad, then a slow ramp over the pad range up and back down. The
    slicers and the demux sit idle on the lane's DQS half, its gate closed and its strobe undriven."""
    up, down, ramp, top, stop = preamp_times()
    settings = {"ramp_end": RAMP_END, "step_up": up, "step_down": down, "step_mv": STEP_MV, "step_edge": STEP_EDGE,
                "dc_start": ramp, "dc_top": top, "dc_low_mv": DC_LOW_MV - DC_SPARE_MV,
                "dc_high_mv": DC_HIGH_MV + DC_SPARE_MV, "code": DESKEW_MID, "starve": STARVE_MID, "dcd": DCD_MID,
                "tgl": int(preamble_cycles(DATA_PREAMBLE) > 0), "tstop": stop}
    return Bench("preamp", "block_preamp.sp", settings)


def preamp(waves):
    need(waves, ["v(xdq.dq_rx)", "v(vref)", "v(xdq.dq_pp)", "v(xdq.dq_pn)", "v(ib_pre_dq)"], "preamp run")
    t = waves["time"]
    bias_settled(t, waves, ["ib_pre_dq"], BIAS_SETTLE)
    pin = waves["v(xdq.dq_rx)"] - waves["v(vref)"]
    out = waves["v(xdq.dq_pp)"] - waves["v(xdq.dq_pn)"]
    up, down, ramp, top, stop = preamp_times()
    responses = []
    for time in (up, down):
        response, size = measure.step_response(t, pin, out, time - STEP_HOLD / 2, time + STEP_HOLD / 2,
                                               STEP_BEFORE, STEP_DT)
        responses.append(response / (size / MV))
    # The two windows can hold one sample more or less, by where each step crosses.
    count = min(response.size for response in responses)
    step = (responses[0][:count] + responses[1][:count]) / 2 / MV
    grid = np.arange(DC_LOW_MV, DC_HIGH_MV + DC_GRID_MV / 2, DC_GRID_MV)
    rising = measure.transfer(t, pin, out, ramp + 1e-9, top, grid * MV)
    falling = measure.transfer(t, pin, out, top, stop, grid * MV)
    return {"dt_ps": STEP_DT / PS, "step_mv": [float(value) for value in step], "amplitude_mv": STEP_MV,
            "dc_in_mv": [float(value) for value in grid], "dc_out_mv": [float(value) for value in (rising + falling) / 2 / MV]}


# ------------------------------------------------------------------------
# Slicer: aperture, offset, smallest resolved input, clk to q, per edge
# ------------------------------------------------------------------------
# The rising edge is the slicer on clk (xslice_r), the falling edge the
# slicer on clkb (xslice_f), whose clock pin rises as clk falls. Each slot
# sits on one leg of a tree copy, eight slots a leg, and the falling slots
# take the rising slots' stimulus half a period later.

SLICER_START  = 0.5e-9
TREE_LEAD     = 200e-12
SLICER_EDGES  = 4
TEST_EDGE     = 2
APERTURE_GRID = [step * 5e-12 for step in range(-20, 31)]
OFFSET_GRID   = [-4.0, -2.0, -1.0, -0.5, 0.0, 0.5, 1.0, 2.0, 4.0]
RESOLVE_GRID  = [1.0, 2.0, 5.0, 10.0, 20.0]
FULL_SWING    = 600.0
PUSHOUT       = 1.1
SLOTS_PER_LEG = 8
SLICER_SIDES  = {"rise": ("", "clk"), "fall": ("f", "clkb")}


def slicer_clock(index, edge="rise"):
    """Time of clock-pin edge index of the slots on the rising (clk) or falling (clkb) leg."""
    return SLICER_START + index * TCK + (TCK / 2 if edge == "fall" else 0.0)


def slicer_bench():
    """Slicers behind the deskew's output resistance, each loaded by a demux flop, on the legs of
    tree copies at 1 GHz. On each leg one group sees a full-swing data edge at a range of times
    around the test edge, one a static input near zero, and one an input that flips sign every
    cycle."""
    test = slicer_clock(TEST_EDGE)
    settings = {"slicer_start": SLICER_START, "tree_lead": TREE_LEAD, "edge": EDGE, "fall_shift": TCK / 2}
    settings.update({f"aperture{index}": test + offset for index, offset in enumerate(APERTURE_GRID)})
    settings.update({f"offset{index}": millivolts for index, millivolts in enumerate(OFFSET_GRID)})
    settings.update({f"resolve{index}": millivolts for index, millivolts in enumerate(RESOLVE_GRID + [FULL_SWING])})
    settings.update({f"flip{edge}": slicer_clock(edge) - TCK / 4 for edge in range(SLICER_EDGES)})
    settings["tstop"] = slicer_clock(SLICER_EDGES - 1, "fall") + TCK / 2
    return Bench("slicer", "block_slicer.sp", settings)


def slot_names(edge="rise"):
    """Slot names of one edge in deck order (a0, o3, r5 on clk; fa0, fo3, fr5 on clkb)."""
    prefix = SLICER_SIDES[edge][0]
    return ([f"{prefix}a{index}" for index in range(len(APERTURE_GRID))]
            + [f"{prefix}o{index}" for index in range(len(OFFSET_GRID))]
            + [f"{prefix}r{index}" for index in range(len(RESOLVE_GRID) + 1)])


def slicer_copies():
    return -(-len(slot_names()) // SLOTS_PER_LEG)


def slot_vectors(name):
    """Clock pin, latch nodes and output of slot name of the slicer run. The clock pin is the leg
    of tree copy n/8 for the nth slot of its edge."""
    edge = "fall" if name.startswith("f") else "rise"
    copy = slot_names(edge).index(name) // SLOTS_PER_LEG
    return f"v({SLICER_SIDES[edge][1]}{copy})", f"v(x{name}.xs.on)", f"v(x{name}.xs.op)", f"v(q_{name})"


def leg_crossings(t, waves, copy, edge, vdd):
    """(clock-pin rises, differential crossings) of the leg that clocks an edge's slicers on one
    tree copy, inside the run's clock edges. The run's end can come with the next clk rise."""
    true, complement = f"v(clk{copy})", f"v(clkb{copy})"
    if edge == "fall":
        true, complement = complement, true
    last = slicer_clock(SLICER_EDGES - 1, edge) + TCK / 4
    pins = measure.crossings(t, waves[true], vdd / 2, "rise")
    crossing = measure.differential_crossings(t, waves[true], waves[complement], "rise")
    return pins[pins < last], crossing[crossing < last]


def slicer_edge(waves, vdd, edge):
    """Aperture, sampling offset, input offset, smallest resolved input and clk to q of the
    slicer on one clock leg. The sampling instant is referred to the differential crossing of the
    slot's own tree copy, which the lane and the strobe tables take as the clock-pin edge."""
    t = waves["time"]
    half = vdd / 2
    names = slot_names(edge)

    def copy_of(name):
        return names.index(name) // SLOTS_PER_LEG

    legs = {}
    for copy in sorted({copy_of(name) for name in names}):
        pins, crossing = leg_crossings(t, waves, copy, edge, vdd)
        if pins.size != SLICER_EDGES or crossing.size != SLICER_EDGES:
            raise BlockError(f"slicer {edge}: tree copy {copy} gave {pins.size} clock edges and {crossing.size} "
                             f"crossings, not {SLICER_EDGES}")
        legs[copy] = (pins, crossing)

    def decisions(name):
        pins, _ = legs[copy_of(name)]
        _, on, op, _ = slot_vectors(name)
        return pins, measure.decisions(t, pins, waves[on], waves[op], half, TCK / 2)

    # aperture
    prefix = SLICER_SIDES[edge][0]
    offsets, times, sides = [], [], []
    for index, offset in enumerate(APERTURE_GRID):
        name = f"{prefix}a{index}"
        _, found = decisions(name)
        old, new = found[TEST_EDGE - 1][0], found[TEST_EDGE + 1][0]
        if old == new:
            raise BlockError(f"slicer {name} decides the same before and after the data edge")
        side, delay = found[TEST_EDGE]
        offsets.append(offset + slicer_clock(TEST_EDGE, edge) - legs[copy_of(name)][1][TEST_EDGE])
        times.append(delay)
        sides.append(1 if side == new else 0)
    aperture, centre = measure.aperture(offsets, times, sides, PUSHOUT)

    # offset, from the inputs that resolve within half a clock period
    positive = decisions(f"{prefix}o{len(OFFSET_GRID) - 1}")[1][-1][0]
    if positive < 0:
        raise BlockError(f"the {edge} slicer does not resolve {OFFSET_GRID[-1]} mV within half a clock period")
    inputs, sides = [], []
    for index, millivolts in enumerate(OFFSET_GRID):
        side = decisions(f"{prefix}o{index}")[1][-1][0]
        if side >= 0:
            inputs.append(millivolts)
            sides.append(1 if side == positive else 0)
    offset = measure.threshold(inputs, sides)

    # smallest resolved input and clk to q
    resolved = []
    for index, millivolts in enumerate(RESOLVE_GRID + [FULL_SWING]):
        _, found = decisions(f"{prefix}r{index}")
        sides = [side for side, _ in found]
        good = all(delay < TCK / 2 for _, delay in found) and all(a != b for a, b in zip(sides, sides[1:]))
        if good:
            resolved.append(millivolts)
    if FULL_SWING not in resolved:
        raise BlockError(f"the {edge} slicer does not follow a full-swing input that flips every cycle")
    # The latch's state at the start comes from the operating point, so the first decision may
    # or may not move q. Its transition is left out, and q's rises and falls weigh alike.
    name = f"{prefix}r{len(RESOLVE_GRID)}"
    clock = legs[copy_of(name)][0]
    q = waves[slot_vectors(name)[3]]
    delays = {}
    for direction in measure.EDGES:
        times = measure.crossings(t, q, half, direction)
        delays[direction] = [time - clock[clock < time][-1] for time in times[times > clock[1]]]
        if not delays[direction]:
            raise BlockError(f"the {edge} slicer's q did not {direction} after its second clock edge "
                             "with a full-swing input")
    clk_to_q = np.mean([np.mean(values) for values in delays.values()])
    return {"aperture_ps": aperture / PS, "sampling_offset_ps": centre / PS, "offset_mv": offset,
            "resolve_mv": min(resolved), "clk_to_q_ps": float(clk_to_q) / PS}


def worse(values, key):
    """The worse of two edges' values: the larger, or for an offset the larger in size."""
    if key == "offset_mv":
        return max(values, key=abs)
    return max(values)


def slicer(waves, vdd):
    """Each edge's slicer figures, and the worse edge's under the plain keys: aperture_ps,
    offset_mv, resolve_mv and clk_to_q_ps. The sampling offset has no worse edge, so it is
    written per edge only."""
    names = slot_names("rise") + slot_names("fall")
    copies = slicer_copies()
    need(waves, [vector for name in names for vector in slot_vectors(name)[1:3]]
         + [slot_vectors(name)[3] for name in (f"r{len(RESOLVE_GRID)}", f"fr{len(RESOLVE_GRID)}")]
         + [f"v({leg}{copy})" for copy in range(copies) for leg in ("clk", "clkb")], "slicer run")
    t = waves["time"]
    found = {edge: slicer_edge(waves, vdd, edge) for edge in measure.EDGES}
    result = {}
    for key in ("aperture_ps", "offset_mv", "resolve_mv", "clk_to_q_ps"):
        result[key] = worse([found[edge][key] for edge in measure.EDGES], key)
    for edge in measure.EDGES:
        for key, value in found[edge].items():
            name, unit = key.rsplit("_", 1)
            result[f"{name}_{edge}_{unit}"] = value
    edges = {edge: float(np.mean(measure.transition_times(t, waves["v(clk0)"], 0.2 * vdd, 0.8 * vdd, edge)))
             for edge in measure.EDGES}
    result["clock_rise_20_80_ps"] = edges["rise"] / PS
    result["clock_fall_20_80_ps"] = edges["fall"] / PS
    return result


# ------------------------------------------------------------------------
# Block file
# ------------------------------------------------------------------------

def benches(values):
    """Every block run of a corner, and the strobe code plan."""
    plan = code_plan()
    found = [strobe_path_bench(preamble) for preamble in stimulus.PREAMBLES]
    found.append(strobe_codes_bench(values, plan))
    found += [deskew_codes_bench(codes, deskew_run(number, step), step)
              for step in range(STEP_SETTINGS) for number, codes in enumerate(deskew_runs())]
    found += [data_path_bench(code, STEP_MID) for code in DATA_CODES]
    found += [preamp_bench(), slicer_bench()]
    return found, plan


def data_run(code, step):
    return f"data_path{code}" if code in DATA_CODES else f"data_path{code}_step{step}"


def copied(folder, seconds):
    """How many of the runs were copied from a run of the same deck elsewhere (model.spice), whose
    CPU seconds are those of that run."""
    return sum((Path(folder) / name / f"{name}.shared").is_file() for name in seconds)


def cpu_figures(seconds, total):
    """Each run's CPU seconds, and their sum under total."""
    figures = {f"{name}_cpu_seconds": value for name, value in seconds.items()}
    figures[total] = float(sum(seconds.values()))
    return figures


def shortened(bench, stop):
    """The block run cut off at stop, for a start check."""
    if stop <= 0:
        raise BlockError(f"a start check needs a positive stop time, not {stop}")
    return bench._replace(settings={**bench.settings, "tstop": min(stop, bench.settings["tstop"])})


def start_check(corner, folder, stop, stand_ins=()):
    """CPU seconds of every block run of a corner cut off at stop, each of which must reach it."""
    values = spice.corner_values(corner)
    work = [shortened(bench, stop) for bench in benches(values)[0]]
    waves, seconds = run_all(work, Path(folder).resolve(), corner, stand_ins, channel.ladder(channel.load()))
    for bench in work:
        reached = float(waves[bench.name]["time"][-1])
        if reached < bench.settings["tstop"] * (1 - 1e-6):
            raise BlockError(f"{bench.name} stopped at {reached:.4g} s of {bench.settings['tstop']:.4g} s at {corner}")
    return seconds


def run_only(corner, folder, names, stand_ins=()):
    """(waves, CPU seconds) of the named block runs of a corner, whose waves stay in their run folders."""
    work = benches(spice.corner_values(corner))[0]
    unknown = set(names) - {bench.name for bench in work}
    if unknown:
        raise BlockError(f"no block run named {', '.join(sorted(unknown))}")
    chosen = [bench for bench in work if bench.name in names]
    return run_all(chosen, Path(folder).resolve(), corner, stand_ins, channel.ladder(channel.load()))


def run(corner, folder, stand_ins=()):
    """The block file of one corner, from every block run, and the run's own figures."""
    values = spice.corner_values(corner)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    work, plan = benches(values)
    waves, seconds = run_all(work, folder, corner, stand_ins, channel.ladder(channel.load()))
    blocks, figures = assemble(values, folder, waves, plan)
    figures.update(cpu_figures(seconds, "block_cpu_seconds"))
    figures["block_runs_copied"] = copied(folder, seconds)
    return blocks, figures


# ------------------------------------------------------------------------
# Check runs at the trained codes
# ------------------------------------------------------------------------
# The strobe table adds a starve shift taken at mid dcd to a dcd shift taken
# at mid starve. A check run steps the same gate, line and tree through the
# trained starve and dcd pairs, and a data run at a trained deskew code gives
# the memory terms there in place of those spread between DATA_CODES. The
# slicers' kickback moves those terms with the clock's phase against the
# data, so the data run takes the strobe codes trained with its deskew code.

def check_plan(pairs):
    middle = (STARVE_MID, DCD_MID)
    return [middle] + sorted({tuple(pair) for pair in pairs} - {middle}) + [middle]


def checked_codes(deskew_codes):
    """The (deskew code, step setting) pairs that a data check run measures, in block file order."""
    return sorted({(code, step) for code, step in deskew_codes if code not in DATA_CODES},
                  key=lambda pair: (pair[1], pair[0]))


def check_benches(values, pairs, deskew_codes, strobes=None):
    """The check runs; deskew_codes holds (code, step setting) pairs, and strobes gives the
    (starve, dcd) trained with each such pair, mid codes where it has none."""
    plan = check_plan(pairs)
    found = [strobe_codes_bench(values, plan, "strobe_check")]
    found += [data_path_bench(code, step, *(strobes or {}).get((code, step), (STARVE_MID, DCD_MID)))
              for code, step in checked_codes(deskew_codes)]
    return found, plan


def check(blocks, waves, plan, deskew_codes):
    """Strobe table entries and data memory terms at the trained codes from the check runs, in place
    in the block file, and the separable table's and the spread terms' errors there."""
    for key in ("strobe_mid_ps", "data_memory"):
        if key not in blocks:
            raise BlockError(f"the block file has no {key}, which the check runs need; run the blocks again")
    shifts = strobe_codes(waves["strobe_check"], plan)
    worst = 0.0
    for edge in measure.EDGES:
        table = blocks[f"strobe_{edge}_ps"]
        for starve, dcd in plan:
            measured = blocks["strobe_mid_ps"][edge] + shifts[edge][(starve, dcd)] / PS
            worst = max(worst, abs(measured - table[starve][dcd]))
            table[starve][dcd] = measured
    figures = {"strobe_check_error_ps": worst, "strobe_check_pairs": len(plan) - 2}
    for code, step in checked_codes(deskew_codes):
        figures[f"data_check_code{code}_step{step}"] = code
        blocks["data_memory"].append(memory_terms(data_path(waves[data_run(code, step)]), code, step))
    blocks["data_memory"].sort(key=lambda entry: (entry["step"], entry["code"]))
    return figures


def run_checks(values, folder, blocks, pairs, deskew_codes, stand_ins=(), strobes=None):
    """The check runs of one corner, folded into the block file; returns their figures."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    work, plan = check_benches(values, pairs, deskew_codes, strobes)
    waves, seconds = run_all(work, folder, values["name"], stand_ins, channel.ladder(channel.load()))
    figures = check(blocks, waves, plan, deskew_codes)
    figures.update(cpu_figures(seconds, "check_cpu_seconds"))
    figures["check_runs_copied"] = copied(folder, seconds)
    return figures


def about_mid(middle, table):
    """One step setting's deskew table in ps about its own code 32, which takes the data path's
    delay there, so that every setting gives code 32 the same delay. Each code's difference from
    code 32 is taken first, because (a + b) - b need not give a back exactly in floating point."""
    return [(middle + (value - table[DESKEW_MID])) / PS for value in table]


def assemble(values, folder, waves, plan):
    paths = {preamble: strobe_path(waves[name], preamble) for preamble, name in PATH_RUNS.items()}
    path = paths["static"]
    shift = strobe_codes(waves["strobe_codes"], plan)
    deskew, deskew_error = [], 0.0
    for step in range(STEP_SETTINGS):
        measured = {edge: {} for edge in measure.EDGES}
        for number, chosen in enumerate(deskew_runs()):
            table = deskew_delays(waves[deskew_run(number, step)], chosen)
            for edge in measure.EDGES:
                measured[edge].update(table[edge])
        table, error = deskew_table(measured)
        deskew.append(table)
        deskew_error = max(deskew_error, error)
    data = {code: data_path(waves[data_run(code, STEP_MID)]) for code in DATA_CODES}
    middle = data[DESKEW_MID]

    # Code dependence from the code run against mid codes at the end of its warm-up, and the fixed
    # delay from the settled pad-to-pin delay of the whole path at mid codes.
    blocks = {"corner": values["name"],
              "source": f"schematic block runs at {values['name']} (run folder {folder})",
              "ui_ps": UI / PS}
    for edge in measure.EDGES:
        fixed = path[edge]["settled"]
        blocks[f"strobe_{edge}_ps"] = [[(fixed + shift[edge][(starve, DCD_MID)] + shift[edge][(STARVE_MID, dcd)]) / PS
                                        for dcd in range(8)] for starve in range(16)]
    blocks["strobe_mid_ps"] = {edge: path[edge]["settled"] / PS for edge in measure.EDGES}
    blocks["strobe_nodes_ps"] = {edge: [value / PS for value in path["nodes"][edge]] for edge in measure.EDGES}
    blocks["data_nodes_ps"] = {edge: [value / PS for value in middle["nodes"][edge]] for edge in measure.EDGES}
    for preamble, found in paths.items():
        mode = "" if preamble == "static" else f"_{preamble}"
        blocks[f"strobe_first{mode}_ps"] = {edge: [value / PS for value in found[edge]["first"]] for edge in measure.EDGES}
        blocks[f"strobe_high_pad_first{mode}_ps"] = [value / PS for value in found["high_pad"]]
        blocks[f"strobe_high_pins_first{mode}_ps"] = [value / PS for value in found["high_pins"]]
    for edge in measure.EDGES:
        blocks[f"data_{edge}_ps"] = [about_mid(middle[edge], table[edge]) for table in deskew]
    blocks["preamp"] = preamp(waves["preamp"])
    blocks["data_memory"] = [memory_terms(data[code], code, STEP_MID) for code in DATA_CODES]
    found = slicer(waves["slicer"], values["vdd"])
    found["input_slope_mv_per_ps"] = middle["slope"] / MV * PS
    blocks["slicer"] = found

    steps = [shift["rise"][(starve + 1, DCD_MID)] - shift["rise"][(starve, DCD_MID)] for starve in range(15)]
    monitors = {PATH_RUNS["static"]: "ib_pre_dqs", PATH_RUNS["toggle"]: "ib_pre_dqs", "strobe_codes": "ib_delay", data_run(DESKEW_MID, STEP_MID): "ib_pre_dq",
                "preamp": "ib_pre_dq"}
    settle = max(settling_time(waves[name]["time"], waves[name][f"v({node})"]) for name, node in monitors.items())
    figures = {"bias_settling_ns": settle * 1e9,
               "deskew_superposition_error_ps": deskew_error / PS,
               "slicer_sampling_offset_rise_ps": found["sampling_offset_rise_ps"],
               "slicer_sampling_offset_fall_ps": found["sampling_offset_fall_ps"],
               "slicer_aperture_rise_ps": found["aperture_rise_ps"],
               "slicer_aperture_fall_ps": found["aperture_fall_ps"],
               "slicer_aperture_ps": found["aperture_ps"],
               "slicer_clock_rise_20_80_ps": found["clock_rise_20_80_ps"],
               "slicer_clock_fall_20_80_ps": found["clock_fall_20_80_ps"],
               "slicer_input_slope_mv_per_ps": found["input_slope_mv_per_ps"],
               "strobe_settled_rise_ps": path["rise"]["settled"] / PS,
               "strobe_settled_fall_ps": path["fall"]["settled"] / PS,
               "strobe_settled_spread_ps": max(path[edge]["spread"] for edge in measure.EDGES) / PS,
               "strobe_starve_step_min_ps": min(steps) / PS,
               "strobe_starve_step_max_ps": max(steps) / PS,
               "strobe_starve_range_ps": (shift["rise"][(15, DCD_MID)] - shift["rise"][(0, DCD_MID)]) / PS,
               "data_rise_mid_ps": middle["rise"] / PS,
               "data_fall_mid_ps": middle["fall"] / PS}
    # first edges of each preamble against their settled ones, as the lane prints them
    for preamble, found in paths.items():
        for place, key in (("pads", "pad_shift"), ("pins", "pins_shift")):
            for edge in measure.EDGES:
                for index, value in enumerate(found[key][edge]):
                    figures[f"{preamble}_block_strobe_{place}_{edge}{index + 1}_shift_ps"] = value / PS
        for index, value in enumerate(found["high_pins"]):
            figures[f"{preamble}_block_strobe_high_pins_first{index + 1}_ps"] = value / PS
    for edge in measure.EDGES:
        figures[f"toggle_strobe_settled_{edge}_ps"] = paths["toggle"][edge]["settled"] / PS
    for code in DATA_CODES:
        figures.update({f"run1_rise_shift_code{code}_ps": data[code]["run_rise"][0] / PS,
                        f"run1_fall_shift_code{code}_ps": data[code]["run_fall"][0] / PS,
                        f"first_rise_shift_code{code}_ps": data[code]["first_rise"] / PS})
    return blocks, figures


def write(blocks, path):
    Path(path).write_text(json.dumps(blocks, indent=1) + "\n")


def main(argv):
    parser = argparse.ArgumentParser(description="block runs of one corner into a block file")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=None)
    parser.add_argument("--out", default=None)
    parser.add_argument("--extracted", help="extracted preamp netlist, for runs outside signoff")
    parser.add_argument("--start-check", type=float, metavar="NS",
                        help="run every block deck only to NS ns and check that each gets there")
    parser.add_argument("--only", help="make only these block runs (names such as strobe_codes,data_path32), "
                                       "and write no block file; with slicer among them, --out takes its figures")
    args = parser.parse_args(argv)
    if args.extracted:
        use_extracted(args.extracted)
    print(f"preamp_netlist = {preamp_netlist()}")
    folder = Path(args.dir or ROOT / "build" / "runs" / f"blocks_{args.corner}")
    if args.start_check is not None:
        seconds = start_check(args.corner, folder, args.start_check * 1e-9)
        for name, value in seconds.items():
            print(f"{name}_start_cpu_seconds = {value:.6g}")
        return
    if args.only:
        waves, seconds = run_only(args.corner, folder, args.only.split(","))
        figures = cpu_figures(seconds, "block_cpu_seconds")
        # the slicer run needs no other run to be measured
        if "slicer" in waves:
            found = slicer(waves["slicer"], spice.corner_values(args.corner)["vdd"])
            figures.update({f"slicer_{key}": value for key, value in found.items()})
            if args.out:
                write({"corner": args.corner, "source": f"slicer block run at {args.corner} (run folder {folder})",
                       "slicer": found}, args.out)
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        return
    blocks, figures = run(args.corner, folder)
    write(blocks, args.out or folder / "blocks.json")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BlockError, spice.SpiceError, measure.MeasureError, channel.ChannelError) as error:
        sys.exit(f"blocks: {error}")
