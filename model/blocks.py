# ------------------------------------------------------------------------
# blocks.py: block runs that feed the statistical model
# ------------------------------------------------------------------------

import argparse
import concurrent.futures
import json
import os
import resource
import sys
from pathlib import Path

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
# The bias pin of the DQ preamp, behind the preamp's own bias network, came within 1% of its
# final value 22 ns after the start of the ramp at typical and 27 ns at slow, later than the bias
# block's outputs (15 ns at typical). Every run checks the bias pin of a receiver against this
# time and fails if it still moves after it. A run from the operating point at full supply was
# tried: its operating point took source stepping and cost more than the quiet ramp, and the
# floating plates of the deskew's open switches took values that moved the lane's eye by 20 ps
# between two solvers, so every run starts with the ramp.
RAMP_END    = 5e-9
BIAS_SETTLE = 30e-9

# Run control
# The strobe path and the whole data path keep ngspice's own truncation-error limit, as the lane
# run does, so that the fixed delays of both paths carry the same time-step error as the lane.
# The code and block runs take a tight limit (TRTOL), which keeps their crossing times within a
# few ps of a 2 ps fixed step and still lets quiet stretches take long steps. With the default
# limit the deskew delays came out 45 ps long. The strobe code run takes CODE_TRTOL: at typical
# it moved no code's shift more than 6 ps from TRTOL and cost 35% less, where the default limit
# moved them up to 23 ps. Every run uses KLU, which left the lane's figures as they were and cut
# its CPU time by 15%.
STEP        = 100e-12
TRTOL       = 1
CODE_TRTOL  = 3
DENSE_TRTOL = 7
JOBS        = 3
CODE_RES    = 1e3
LOGIC_RES   = 1e3
VREF_RES    = 100
DRIVER_RES  = 40
DRIVER_CAP  = 200e-15
EDGE        = 60e-12
LONGEST     = 3.0e-9

STARVE_MID  = 8
DCD_MID     = 4
DESKEW_MID  = 32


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


def cells_text(stand_ins=()):
    """Every lane block: signoff's netlist where it runs us, else circuits/ with any stand-ins."""
    lane = ROOT / "circuits" / "lane.sp"
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if netlist:
        if stand_ins:
            raise BlockError("stand-ins are for runs outside signoff")
        if not Path(netlist).is_file():
            raise BlockError(f"SIGNOFF_NETLIST names {netlist}, which does not exist")
        return f'.include "{netlist}"\n.include "{lane}"\n'
    files = spice.cell_files(lane.read_text(), stand_ins)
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


def bias_block(vdd_node="vdd"):
    """The bias block with the power-down held low. Outputs a deck does not use sink into
    diode loads, so the reference runs at its lane currents."""
    return (f"xbias ib_pre_dq ib_lc_dq ib_pre_dqs ib_lc_dqs ib_delay pd {vdd_node} 0 bias\n"
            f"vsrc_pd src_pd 0 0\nrsrc_pd src_pd pd {LOGIC_RES}\n")


BIAS_LOADS = ("ib_pre_dq", "ib_lc_dq", "ib_pre_dqs", "ib_lc_dqs", "ib_delay")


def diode_load(node, vdd_node="vdd"):
    return f"xdiode_{node} {node} {node} {vdd_node} {vdd_node} sg13_lv_pmos w=2u l=0.5u\n"


def reference(values):
    return (f"vvref vref_src 0 {values['vref']}\nrvref vref_src vref {VREF_RES}\ncvref vref 0 10p\n")


def rails(values):
    return supply("vdd", values["vdd"]) + f"vvddq vddq 0 {values['vddq']}\n" + reference(values)


def driver(name, pad, level, enable):
    """The bench DRAM driver on one line of the channel."""
    return (f"vlevel_{name} level_{name} 0 {level}\n"
            f"ven_{name} en_{name} 0 {enable}\n"
            f"xdrv_{name} {pad} level_{name} en_{name} vddq dram_driver\n")


def converter_driver(name, node, source, vdd_node="vdd"):
    """The converter's output inverter (1 um and 2 um), which drives the gate and the deskew."""
    return (f"xdrvn_{name} {node} {source} 0 0 sg13_lv_nmos w=1u l=0.13u\n"
            f"xdrvp_{name} {node} {source} {vdd_node} {vdd_node} sg13_lv_pmos w=2u l=0.13u\n")


# ------------------------------------------------------------------------
# Running decks
# ------------------------------------------------------------------------

def run_deck(name, body, stop, vectors, folder, corner, stand_ins=(), step=STEP, title=None, trtol=TRTOL):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    data = folder / f"{name}.data"
    data.unlink(missing_ok=True)
    deck = (f"* {title or name} block run\n{header_text(corner)}{cells_text(stand_ins)}{dram_driver_text()}"
            f"{body}\n.options method=gear trtol={trtol} klu\n"
            f".control\nset wr_singlescale\noption numdgt=10\n"
            f"tran {step:.3e} {stop:.4e}\n"
            f"wrdata {data.name} {' '.join(vectors)}\n.endc\n.end\n")
    spice.run(deck, folder, name)
    if not data.is_file():
        raise BlockError(f"ngspice wrote no {data.name}; see {name}.log in {folder}")
    found = measure.read_wrdata(data, vectors, singlescale=True)
    waves = {key: wave for key, (_, wave) in found.items()}
    waves["time"] = found[vectors[0]][0]
    return waves


def run_all(jobs, folder, corner, stand_ins=()):
    """{name: waves} of every (name, body, stop, vectors, trtol) job, at most JOBS at once."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        running = {job[0]: pool.submit(run_deck, job[0], job[1], job[2], job[3], Path(folder) / job[0],
                                       corner, stand_ins, STEP, None, job[4]) for job in jobs}
        return {name: future.result() for name, future in running.items()}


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
# of those four is printed.
PATH_BITS    = 26
SETTLED      = slice(8, 12)


def byte_load():
    """The eighth bit's clock load, which the lane's DQS half leaves to the DQ half."""
    return "xload8 clk clkb load vdd 0 bit_clock_load\n"


def strobe_path_deck(values, channel_path):
    """The lane's DQS half with its eighth bit, through the channel, at mid codes, the gate open
    from the start, one burst of PATH_BITS after the static preamble."""
    vdd = values["vdd"]
    dqs_t, dqs_c, dqs_en = stimulus.dqs_pwl(PATH_BITS, BURST_START)
    text = [rails(values), bias_block(), "".join(diode_load(node) for node in ("ib_pre_dq", "ib_lc_dq")),
            f'.include "{channel_path}"\n',
            "xchan_dqs tx_dqs_t dqs_pad_t tx_dqs_c dqs_pad_c quiet_near quiet_far channel\n"
            "rquiet_near quiet_near 0 40\nrquiet_far quiet_far 0 40\n",
            driver("dqs_t", "tx_dqs_t", dqs_t, dqs_en), driver("dqs_c", "tx_dqs_c", dqs_c, dqs_en),
            logic_level("gate_en", True, vdd), static_code("starve", STARVE_MID, 4, vdd),
            static_code("dcd", DCD_MID, 3, vdd),
            "xdqs dqs_pad_t dqs_pad_c gate_en starve3 starve2 starve1 starve0 dcd2 dcd1 dcd0\n"
            "+ clk clkb load rck ib_pre_dqs ib_lc_dqs ib_delay pd vdd vdd 0 lane_dqs\n", byte_load()]
    stop = BURST_START + (PATH_BITS + 2) * UI + LONGEST
    vectors = ["v(dqs_pad_t)", "v(dqs_pad_c)", "v(clk)", "v(clkb)", "v(ib_pre_dqs)"]
    return "".join(text), stop, vectors


def paired(t, source, target, edge, after, count, what):
    """Delays from the first count crossings of source after a time to the crossings of target
    that follow them, paired by count. A lost or extra edge fails."""
    launched = measure.crossings(t, source, 0.0, edge)
    launched = launched[launched > after][:count]
    arrived = measure.crossings(t, target, 0.0, edge)
    arrived = arrived[arrived > launched[0]][:count] if launched.size else arrived[:0]
    if launched.size != count or arrived.size != count:
        raise BlockError(f"{what}: {launched.size} strobe {edge} edges in and {arrived.size} out, not {count} each")
    delays = arrived - launched
    if np.any(delays <= 0) or np.any(delays > LONGEST) or np.any(np.abs(np.diff(delays)) > TCK / 2):
        raise BlockError(f"{what}: strobe {edge} edges lost or out of order, delays "
                         f"{', '.join(f'{1e12 * d:.0f}' for d in delays)} ps")
    return delays


def strobe_path(waves):
    """Settled pad-to-pin delay at mid codes, the first edges' extra delay against it and the
    first high times at the pads and the pins, rise and fall apart."""
    t = waves["time"]
    bias_settled(t, waves, ["ib_pre_dqs"], BIAS_SETTLE)
    pad = waves["v(dqs_pad_t)"] - waves["v(dqs_pad_c)"]
    pins = waves["v(clk)"] - waves["v(clkb)"]
    found = {}
    for edge in measure.EDGES:
        delays = paired(t, pad, pins, edge, BURST_START - UI / 2, PATH_BITS // 2, "whole strobe path")
        settled = delays[SETTLED]
        found[edge] = {"settled": float(np.mean(settled)), "spread": float(np.ptp(settled)),
                       "first": [float(value - np.mean(settled)) for value in delays[:FIRST]]}
    burst = t >= BURST_START - UI
    for name, positive, negative in (("high_pad", "v(dqs_pad_t)", "v(dqs_pad_c)"), ("high_pins", "v(clk)", "v(clkb)")):
        high, _ = measure.high_times(t[burst], waves[positive][burst], waves[negative][burst])
        found[name] = [float(value) for value in high[:FIRST]]
    return found


# Code dependence: the gate, delay line and tree alone, behind a copy of the converter's output
# inverters, with the strobe running and the codes stepping once a window. The tree drives the
# byte's clock pins as capacitance: eight bits of 11 um of clocked gate (a slicer's 8 um and its
# demux inverter's 3 um) at about 1.4 fF/um, and the 300 um spine of lane.sp. The code shift comes
# from the delay line and the tree's first stage, which this load does not reach; the whole-path
# run carries the real byte load.
CODE_WARMUP  = 8e-9
CODE_WINDOW  = 4e-9
CODE_SETTLE  = 0.3e-9
BYTE_PINS    = 125e-15
SPINE        = 60e-15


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


def strobe_codes_deck(values, plan):
    vdd = values["vdd"]
    starts = code_windows(plan)
    stop = starts[-1]
    count = int((stop - BIAS_SETTLE) / UI) + 1
    pulse = [(0.0, 0.0)]
    for index in range(count):
        time = BIAS_SETTLE + index * UI
        before, after = (0.0, vdd) if index % 2 == 0 else (vdd, 0.0)
        pulse += [(time - EDGE / 2, before), (time + EDGE / 2, after)]
    text = [supply("vdd", vdd), bias_block(), "".join(diode_load(node) for node in BIAS_LOADS[:4]),
            f"vsrc_t src_t 0 {stimulus.pwl([(time, vdd - level) for time, level in pulse])}\n",
            f"vsrc_c src_c 0 {stimulus.pwl(pulse)}\n",
            converter_driver("t", "dqs_cm", "src_t"), converter_driver("c", "dqs_cmb", "src_c"),
            logic_level("gate_en", True, vdd),
            "xgate dqs_cm dqs_cmb gate_en dqs_g dqs_gb dqs_open vdd 0 dqs_gate\n"
            "xdelay dqs_g dqs_gb starve3 starve2 starve1 starve0 dcd2 dcd1 dcd0 dqs_dl dqs_dlb ib_delay vdd 0 dqs_delay\n"
            "xtree dqs_dl dqs_dlb clk clkb vdd 0 dqs_tree\n",
            f"cpins clk 0 {BYTE_PINS + SPINE:.3e}\ncpinsb clkb 0 {BYTE_PINS + SPINE:.3e}\n"]
    for bus, width, column in (("starve", 4, 0), ("dcd", 3, 1)):
        for bit in range(width):
            points = [(0.0, 0.0), (RAMP_END, vdd * ((plan[0][column] >> bit) & 1))]
            for time, before, after in zip(starts[1:], plan, plan[1:]):
                points += [(time, vdd * ((before[column] >> bit) & 1)), (time + 50e-12, vdd * ((after[column] >> bit) & 1))]
            text.append(f"vsrc_{bus}{bit} src_{bus}{bit} 0 {stimulus.pwl(points)}\nrsrc_{bus}{bit} src_{bus}{bit} {bus}{bit} {CODE_RES}\n")
    vectors = ["v(dqs_cm)", "v(dqs_cmb)", "v(clk)", "v(clkb)", "v(ib_delay)"]
    return "".join(text), stop, vectors


def strobe_codes(waves, plan):
    """{edge: {key: shift}}: in each window, the delay of the last edge of each sense launched after
    CODE_SETTLE that reaches the pins before the window ends, less that of mid codes at the end of
    the warm-up. Edges are paired by count, which a lost or extra edge would break."""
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

# A lone pulse comes first, because a switch that is open leaves its plate floating and the first
# edge after the operating point sees a plate that data would have settled. Two pulses moved no
# delay more than 1.5 ps from one at slow (code 0 rise) and cost 15% more.
DESKEW_START  = 0.3e-9
DESKEW_TOGGLE = 2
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


def deskew_codes_deck(values, codes):
    """One deskew a code, each driven by its own converter inverter from one pulse and loaded by a
    slicer pair. The codes are static, so no settling between codes is needed. The rising slicer's
    clock is high and the falling one's low whenever data crosses, as in the lane, and the rising
    one decides again while the data is high, so that it holds the bit before each edge."""
    vdd = values["vdd"]
    times = [DESKEW_START + index * UI for index in range(DESKEW_TOGGLE)] + [DESKEW_RISE, DESKEW_FALL]
    pulse = [(0.0, 0.0)]
    for index, time in enumerate(times):
        before, after = (0.0, vdd) if index % 2 == 0 else (vdd, 0.0)
        pulse += [(time - EDGE / 2, before), (time + EDGE / 2, after)]
    text = [f"vvdd vdd 0 {vdd}\nvhi hi 0 {vdd}\nvlo lo 0 0\n",
            f"vsrc_t src_t 0 {stimulus.pwl([(time, vdd - level) for time, level in pulse])}\n",
            f"vsrc_c src_c 0 {stimulus.pwl(pulse)}\n",
            f"vsrc_sample src_sample 0 pwl(0 {vdd} {DESKEW_SAMPLE - 250e-12:.4e} {vdd} {DESKEW_SAMPLE - 200e-12:.4e} 0"
            f" {DESKEW_SAMPLE - 25e-12:.4e} 0 {DESKEW_SAMPLE + 25e-12:.4e} {vdd})\n",
            f"rclk_hi src_sample clk_hi {LOGIC_RES}\nrclk_lo lo clk_lo {LOGIC_RES}\n"]
    vectors = []
    for code in codes:
        pins = " ".join("hi" if (code >> bit) & 1 else "lo" for bit in reversed(range(6)))
        text += [converter_driver(f"t{code}", f"in{code}", "src_t"), converter_driver(f"c{code}", f"inb{code}", "src_c"),
                 f"xdeskew{code} in{code} inb{code} {pins} d{code} db{code} vdd 0 deskew\n",
                 f"cw_d{code} d{code} 0 4f\ncw_db{code} db{code} 0 4f\n",
                 f"xsr{code} d{code} db{code} clk_hi qr{code} qrb{code} vdd 0 slicer\n",
                 f"xsf{code} d{code} db{code} clk_lo qf{code} qfb{code} vdd 0 slicer\n"]
        vectors += [f"v(in{code})", f"v(inb{code})", f"v(d{code})", f"v(db{code})"]
    return "".join(text), DESKEW_STOP, vectors


def deskew_delays(waves, codes):
    """{edge: {code: delay}} from the deskew input pins to its outputs, for the last edge each way."""
    t = waves["time"]
    table = {edge: {} for edge in measure.EDGES}
    count = DESKEW_TOGGLE // 2 + 1
    for code in codes:
        source = waves[f"v(in{code})"] - waves[f"v(inb{code})"]
        output = waves[f"v(d{code})"] - waves[f"v(db{code})"]
        for edge in measure.EDGES:
            launched = measure.crossings(t, source, 0.0, edge)
            arrived = measure.crossings(t, output, 0.0, edge)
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
# first rise (bit 6) follows the idle, not a run of six, and comes late at slow because the
# deskew's open switches leave their plates floating, so it is measured apart.
RUN_BITS   = ([0] * 6 + [1] + [0] + [1] * 2 + [0] * 2 + [1] * 3 + [0] * 3 + [1] * 4 + [0] * 4
              + [1] * 5 + [0] * 5 + [1] * 6 + [0] * 6 + [1] + [0] * 4)
RUNS       = 6

# The data path's memory depends on the deskew code, because the open units' plates float. The
# block runs take it at mid code, with the fixed delay, and a check run after training takes it
# again at the trained code.
DATA_CODES = (DESKEW_MID,)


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


def data_path_deck(values, channel_path, code=DESKEW_MID):
    vdd = values["vdd"]
    level, enable = stimulus.dq_pwl(RUN_BITS, BURST_START)
    quiet, quiet_en = stimulus.dq_pwl([0] * len(RUN_BITS), BURST_START)
    clock = (f"vsrc_clk src_clk 0 pulse(0 {vdd} {BURST_START:.4e} 50p 50p 450p 1n)\n"
             f"vsrc_clkb src_clkb 0 pulse({vdd} 0 {BURST_START:.4e} 50p 50p 450p 1n)\n"
             "rsrc_clk src_clk clk 100\nrsrc_clkb src_clkb clkb 100\n")
    text = [rails(values), bias_block(), "".join(diode_load(node) for node in BIAS_LOADS[2:]),
            f'.include "{channel_path}"\n',
            "xchan_dq tx_dq dq_pad tx_agg1 agg1_far tx_agg2 agg2_far channel\n"
            "ragg1 agg1_far 0 60\nragg2 agg2_far 0 60\n",
            driver("dq", "tx_dq", level, enable), driver("agg1", "tx_agg1", quiet, quiet_en),
            driver("agg2", "tx_agg2", quiet, quiet_en), clock, logic_level("load", False, vdd),
            static_code("code", code, 6, vdd),
            "xdq dq_pad vref code5 code4 code3 code2 code1 code0 clk clkb load\n"
            "+ q7 q6 q5 q4 q3 q2 q1 q0 ib_pre_dq ib_lc_dq pd vdd 0 lane_dq\n"]
    stop = BURST_START + len(RUN_BITS) * UI + LONGEST
    vectors = ["v(dq_pad)", "v(vref)", "v(xdq.dq_pp)", "v(xdq.dq_pn)", "v(xdq.dq_d)", "v(xdq.dq_db)", "v(ib_pre_dq)"]
    return "".join(text), stop, vectors


def data_path(waves):
    """Pad-to-slicer delay of each edge after runs of six at the run's deskew code, the delay after
    the preamp of each edge after a run of 1 to 6 less that after a run of six, that of the first
    rise after the idle less that after a run of six, and the differential slope at the slicer
    inputs where they cross after runs of six. Crossings at the pad, the preamp output and the
    slicer inputs are paired by count, because the path holds several edges at once at slow."""
    t = waves["time"]
    bias_settled(t, waves, ["ib_pre_dq"], BIAS_SETTLE)
    pad = waves["v(dq_pad)"] - waves["v(vref)"]
    preamp = waves["v(xdq.dq_pp)"] - waves["v(xdq.dq_pn)"]
    slicer = waves["v(xdq.dq_d)"] - waves["v(xdq.dq_db)"]
    found = {}
    slopes = []
    settled_bits = settled_edges(RUN_BITS)
    for edge, transitions in run_lengths(RUN_BITS).items():
        crossings = []
        for name, wave in (("pad", pad), ("preamp output", preamp), ("slicer inputs", slicer)):
            times = measure.crossings(t, wave, 0.0, edge)
            times = times[times > BURST_START]
            if times.size != len(transitions):
                raise BlockError(f"{times.size} {edge} crossings at the {name}, not {len(transitions)}")
            crossings.append(times)
        launched, middle, arrived = crossings
        if np.any(middle <= launched) or np.any(arrived <= middle) or np.any(arrived - launched > LONGEST):
            raise BlockError(f"data {edge} crossings out of order: "
                             f"{', '.join(f'{1e12 * d:.0f}' for d in arrived - launched)} ps from pad to slicer")
        runs = np.array([run for _, run in transitions])
        first = np.array([bit == transitions[0][0] and edge == "rise" for bit, _ in transitions])
        if not set(range(1, RUNS + 1)) <= set(runs[~first].tolist()):
            raise BlockError(f"the data pattern lacks a {edge} after some run of 1 to {RUNS}")
        settled = np.array([bit in settled_bits[edge] for bit, _ in transitions])
        found[edge] = float(np.mean((arrived - launched)[settled]))
        slopes += list(np.abs(np.interp(arrived[settled], t, np.gradient(slicer, t))))
        after = arrived - middle
        reference = float(np.mean(after[settled]))
        found[f"run_{edge}"] = [float(np.mean(after[(runs == run) & ~first]) - reference)
                                for run in range(1, RUNS + 1)]
        if edge == "rise":
            found["first_rise"] = float(after[first][0] - reference)
    found["slope"] = float(np.mean(slopes))
    return found


def memory_terms(data, code):
    """The data path's memory terms of one data run at its deskew code, in ps, for the block file."""
    return {"code": code, "run_rise_ps": [value / PS for value in data["run_rise"]],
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


def preamp_deck(values):
    """The DQ bit behind a 40 ohm bench source with the driver's 200 fF, a step of +-70 mV around
    VREF at the pad, then a slow ramp over the pad range up and back down. The slicers are idle."""
    vdd, vref = values["vdd"], values["vref"]
    # The 60 ohm ODT divides the 40 ohm source, so the source swings the pad level / 0.6.
    share = 0.6

    def source(millivolts):
        return (vref + millivolts * MV) / share
    up, down, ramp, top, stop = preamp_times()
    points = [(0.0, 0.0), (RAMP_END, source(-STEP_MV)), (up - STEP_EDGE / 2, source(-STEP_MV)),
              (up + STEP_EDGE / 2, source(STEP_MV)), (down - STEP_EDGE / 2, source(STEP_MV)),
              (down + STEP_EDGE / 2, source(-STEP_MV)), (ramp, source(-STEP_MV)), (ramp + 100e-12, source(DC_LOW_MV - DC_SPARE_MV)),
              (ramp + 1e-9, source(DC_LOW_MV - DC_SPARE_MV)), (top, source(DC_HIGH_MV + DC_SPARE_MV)),
              (stop, source(DC_LOW_MV - DC_SPARE_MV))]
    text = [supply("vdd", vdd), reference(values), bias_block(), "".join(diode_load(node) for node in BIAS_LOADS[2:]),
            f"vsrc_pad src_pad 0 {stimulus.pwl(points)}\nrsrc_pad src_pad dq_pad {DRIVER_RES}\n",
            f"cdrv_pad dq_pad 0 {DRIVER_CAP:.3e}\n",
            logic_level("clk", False, vdd), logic_level("clkb", True, vdd), logic_level("load", False, vdd),
            static_code("code", DESKEW_MID, 6, vdd),
            "xdq dq_pad vref code5 code4 code3 code2 code1 code0 clk clkb load\n"
            "+ q7 q6 q5 q4 q3 q2 q1 q0 ib_pre_dq ib_lc_dq pd vdd 0 lane_dq\n"]
    vectors = ["v(xdq.dq_rx)", "v(vref)", "v(xdq.dq_pp)", "v(xdq.dq_pn)", "v(ib_pre_dq)"]
    return "".join(text), stop, vectors


def preamp(waves):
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
    step = (responses[0] + responses[1]) / 2 / MV
    grid = np.arange(DC_LOW_MV, DC_HIGH_MV + DC_GRID_MV / 2, DC_GRID_MV)
    rising = measure.transfer(t, pin, out, ramp + 1e-9, top, grid * MV)
    falling = measure.transfer(t, pin, out, top, stop, grid * MV)
    return {"dt_ps": STEP_DT / PS, "step_mv": [float(value) for value in step], "amplitude_mv": STEP_MV,
            "dc_in_mv": [float(value) for value in grid], "dc_out_mv": [float(value) for value in (rising + falling) / 2 / MV]}


# ------------------------------------------------------------------------
# Slicer: aperture, offset, smallest resolved input, clk to q
# ------------------------------------------------------------------------

SLICER_START  = 0.5e-9
SLICER_EDGES  = 4
TEST_EDGE     = 2
SLICER_SOURCE = 1.5e3
CLOCK_RES     = 100
APERTURE_GRID = [step * 4e-12 for step in range(-10, 31)]
OFFSET_GRID   = [-4.0, -2.0, -1.0, -0.5, 0.0, 0.5, 1.0, 2.0, 4.0]
RESOLVE_GRID  = [1.0, 2.0, 5.0, 10.0, 20.0]
FULL_SWING    = 600.0
PUSHOUT       = 1.1


def slicer_clock(index):
    return SLICER_START + index * TCK


def slicer_deck(values):
    """Slicers behind the deskew's output resistance, each loaded by a demux flop, on one 1 GHz
    clock. One group sees a full-swing data edge at a range of times around the test edge, one a
    static input near zero, and one an input that flips sign every cycle."""
    vdd = values["vdd"]
    middle = vdd / 2
    clock = (f"vsrc_clk src_clk 0 pulse(0 {vdd} {SLICER_START - 25e-12:.4e} 50p 50p 450p 1n)\n"
             f"vflop_c flop_c 0 0\nvflop_cb flop_cb 0 {vdd}\n")
    text = [f"vvdd vdd 0 {vdd}\n", clock]
    vectors = []
    names = []

    def instance(name, positive, negative):
        text.append(f"vsrc_p{name} src_p{name} 0 {positive}\nrsrc_p{name} src_p{name} p{name} {SLICER_SOURCE}\n"
                    f"vsrc_n{name} src_n{name} 0 {negative}\nrsrc_n{name} src_n{name} n{name} {SLICER_SOURCE}\n"
                    f"rclk{name} src_clk clk{name} {CLOCK_RES}\n"
                    f"xs{name} p{name} n{name} clk{name} q{name} qb{name} vdd 0 slicer\n"
                    f"xflop{name} q{name} flop_c flop_cb m{name} vdd 0 demux_flop\n")
        vectors.extend([f"v(clk{name})", f"v(xs{name}.on)", f"v(xs{name}.op)", f"v(q{name})"])
        names.append(name)

    test = slicer_clock(TEST_EDGE)
    for index, offset in enumerate(APERTURE_GRID):
        time = test + offset
        rising = [(0.0, 0.0), (time - EDGE / 2, 0.0), (time + EDGE / 2, vdd)]
        instance(f"a{index}", stimulus.pwl(rising), stimulus.pwl([(when, vdd - level) for when, level in rising]))
    for index, millivolts in enumerate(OFFSET_GRID):
        instance(f"o{index}", f"{middle + millivolts * MV / 2}", f"{middle - millivolts * MV / 2}")
    for index, millivolts in enumerate(RESOLVE_GRID + [FULL_SWING]):
        half = min(millivolts * MV / 2, middle)
        points = [(0.0, middle - half)]
        for edge in range(SLICER_EDGES):
            sign = 1 if edge % 2 == 0 else -1
            change = slicer_clock(edge) - TCK / 4
            points += [(change - EDGE / 2, middle - sign * half), (change + EDGE / 2, middle + sign * half)]
        instance(f"r{index}", stimulus.pwl(points), stimulus.pwl([(when, vdd - level) for when, level in points]))
    stop = slicer_clock(SLICER_EDGES - 1) + TCK / 2
    return "".join(text), stop, vectors


def slicer(waves, vdd):
    t = waves["time"]
    half = vdd / 2

    def decisions(name):
        clock = measure.crossings(t, waves[f"v(clk{name})"], half, "rise")
        if clock.size != SLICER_EDGES:
            raise BlockError(f"slicer {name}: {clock.size} clock edges, expected {SLICER_EDGES}")
        return clock, measure.decisions(t, clock, waves[f"v(xs{name}.on)"], waves[f"v(xs{name}.op)"], half, TCK / 2)

    # aperture
    offsets, times, sides = [], [], []
    for index, offset in enumerate(APERTURE_GRID):
        clock, found = decisions(f"a{index}")
        old, new = found[TEST_EDGE - 1][0], found[TEST_EDGE + 1][0]
        if old == new:
            raise BlockError(f"slicer a{index} decides the same before and after the data edge")
        side, delay = found[TEST_EDGE]
        offsets.append(offset + slicer_clock(TEST_EDGE) - clock[TEST_EDGE])
        times.append(delay)
        sides.append(1 if side == new else 0)
    aperture, centre = measure.aperture(offsets, times, sides, PUSHOUT)

    # offset, from the inputs that resolve within half a clock period
    positive = decisions("o" + str(len(OFFSET_GRID) - 1))[1][-1][0]
    if positive < 0:
        raise BlockError(f"the slicer does not resolve {OFFSET_GRID[-1]} mV within half a clock period")
    inputs, sides = [], []
    for index, millivolts in enumerate(OFFSET_GRID):
        side = decisions(f"o{index}")[1][-1][0]
        if side >= 0:
            inputs.append(millivolts)
            sides.append(1 if side == positive else 0)
    offset = measure.threshold(inputs, sides)

    # smallest resolved input and clk to q
    resolved = []
    for index, millivolts in enumerate(RESOLVE_GRID + [FULL_SWING]):
        clock, found = decisions(f"r{index}")
        sides = [side for side, _ in found]
        good = all(delay < TCK / 2 for _, delay in found) and all(a != b for a, b in zip(sides, sides[1:]))
        if good:
            resolved.append(millivolts)
    if FULL_SWING not in resolved:
        raise BlockError("the slicer does not follow a full-swing input that flips every cycle")
    resolve = min(resolved)
    name = f"r{len(RESOLVE_GRID)}"
    clock = measure.crossings(t, waves[f"v(clk{name})"], half, "rise")
    q = waves[f"v(q{name})"]
    delays = []
    for edge in measure.EDGES:
        for time in measure.crossings(t, q, half, edge):
            earlier = clock[clock < time]
            if earlier.size:
                delays.append(time - earlier[-1])
    if len(delays) < 2:
        raise BlockError("the slicer's q did not toggle with a full-swing input")
    return {"aperture_ps": aperture / PS, "offset_mv": offset, "resolve_mv": resolve,
            "clk_to_q_ps": float(np.mean(delays)) / PS, "sampling_offset_ps": centre / PS}


# ------------------------------------------------------------------------
# Block file
# ------------------------------------------------------------------------

def jobs(values, channel_path):
    plan = code_plan()
    found = [("strobe_path", *strobe_path_deck(values, channel_path)), ("strobe_codes", *strobe_codes_deck(values, plan))]
    for number, codes in enumerate((DESKEW_CODES[0::2], DESKEW_CODES[1::2])):
        found.append((f"deskew_codes{number}", *deskew_codes_deck(values, codes)))
    for code in DATA_CODES:
        found.append((data_run(code), *data_path_deck(values, channel_path, code)))
    found.append(("preamp", *preamp_deck(values)))
    found.append(("slicer", *slicer_deck(values)))
    return [(name, body, stop, vectors, trtol(name)) for name, body, stop, vectors in found], plan


def data_run(code):
    return f"data_path{code}"


def trtol(name):
    if name == "strobe_path" or name.startswith("data_path"):
        return DENSE_TRTOL
    return CODE_TRTOL if name.startswith("strobe_codes") else TRTOL


def run(corner, folder, stand_ins=()):
    """The block file of one corner, from every block run, and the run's own figures."""
    values = spice.corner_values(corner)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    channel_path = folder / "channel.sp"
    channel_path.write_text(channel.ladder(channel.load()))
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    work, plan = jobs(values, channel_path)
    waves = run_all(work, folder, corner, stand_ins)
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    blocks, figures = assemble(values, folder, waves, plan)
    figures["block_cpu_seconds"] = seconds
    return blocks, figures


# ------------------------------------------------------------------------
# Check runs at the trained codes
# ------------------------------------------------------------------------
# The strobe table adds a starve shift taken at mid dcd to a dcd shift taken
# at mid starve. A check run steps the same gate, line and tree through the
# trained starve and dcd pairs, and a data run at a trained deskew code gives
# the memory terms there in place of those spread between DATA_CODES.

def check_plan(pairs):
    middle = (STARVE_MID, DCD_MID)
    return [middle] + sorted({tuple(pair) for pair in pairs} - {middle}) + [middle]


def check_jobs(values, channel_path, pairs, deskew_codes):
    plan = check_plan(pairs)
    found = [("strobe_check", *strobe_codes_deck(values, plan), CODE_TRTOL)]
    for code in sorted(set(deskew_codes) - set(DATA_CODES)):
        found.append((data_run(code), *data_path_deck(values, channel_path, code), DENSE_TRTOL))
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
    for code in sorted(set(deskew_codes) - set(DATA_CODES)):
        figures[f"data_check_code{code}"] = code
        blocks["data_memory"].append(memory_terms(data_path(waves[data_run(code)]), code))
    blocks["data_memory"].sort(key=lambda entry: entry["code"])
    return figures


def run_checks(values, folder, blocks, pairs, deskew_codes, stand_ins=()):
    """The check runs of one corner, folded into the block file; returns their figures."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    channel_path = folder / "channel.sp"
    channel_path.write_text(channel.ladder(channel.load()))
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    work, plan = check_jobs(values, channel_path, pairs, deskew_codes)
    waves = run_all(work, folder, values["name"], stand_ins)
    figures = check(blocks, waves, plan, deskew_codes)
    figures["check_cpu_seconds"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    return figures


def assemble(values, folder, waves, plan):
    path = strobe_path(waves["strobe_path"])
    shift = strobe_codes(waves["strobe_codes"], plan)
    measured = {edge: {} for edge in measure.EDGES}
    for number, chosen in enumerate((DESKEW_CODES[0::2], DESKEW_CODES[1::2])):
        table = deskew_delays(waves[f"deskew_codes{number}"], chosen)
        for edge in measure.EDGES:
            measured[edge].update(table[edge])
    deskew, deskew_error = deskew_table(measured)
    data = {code: data_path(waves[data_run(code)]) for code in DATA_CODES}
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
    blocks["strobe_first_ps"] = {edge: [value / PS for value in path[edge]["first"]] for edge in measure.EDGES}
    blocks["strobe_high_pad_first_ps"] = [value / PS for value in path["high_pad"]]
    blocks["strobe_high_pins_first_ps"] = [value / PS for value in path["high_pins"]]
    for edge in measure.EDGES:
        middle_code = deskew[edge][DESKEW_MID]
        blocks[f"data_{edge}_ps"] = [(middle[edge] + value - middle_code) / PS for value in deskew[edge]]
    blocks["preamp"] = preamp(waves["preamp"])
    blocks["data_memory"] = [memory_terms(data[code], code) for code in DATA_CODES]
    found = slicer(waves["slicer"], values["vdd"])
    found["input_slope_mv_per_ps"] = middle["slope"] / MV * PS
    blocks["slicer"] = found

    steps = [shift["rise"][(starve + 1, DCD_MID)] - shift["rise"][(starve, DCD_MID)] for starve in range(15)]
    monitors = {"strobe_path": "ib_pre_dqs", "strobe_codes": "ib_delay", data_run(DESKEW_MID): "ib_pre_dq",
                "preamp": "ib_pre_dq"}
    settle = max(settling_time(waves[name]["time"], waves[name][f"v({node})"]) for name, node in monitors.items())
    figures = {"bias_settling_ns": settle * 1e9,
               "deskew_superposition_error_ps": deskew_error / PS,
               "slicer_sampling_offset_ps": found["sampling_offset_ps"],
               "slicer_input_slope_mv_per_ps": found["input_slope_mv_per_ps"],
               "strobe_settled_rise_ps": path["rise"]["settled"] / PS,
               "strobe_settled_fall_ps": path["fall"]["settled"] / PS,
               "strobe_settled_spread_ps": max(path[edge]["spread"] for edge in measure.EDGES) / PS,
               "strobe_starve_step_min_ps": min(steps) / PS,
               "strobe_starve_step_max_ps": max(steps) / PS,
               "strobe_starve_range_ps": (shift["rise"][(15, DCD_MID)] - shift["rise"][(0, DCD_MID)]) / PS,
               "data_rise_mid_ps": middle["rise"] / PS,
               "data_fall_mid_ps": middle["fall"] / PS}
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
    args = parser.parse_args(argv)
    folder = Path(args.dir or ROOT / "build" / "runs" / f"blocks_{args.corner}")
    blocks, figures = run(args.corner, folder)
    write(blocks, args.out or folder / "blocks.json")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BlockError, spice.SpiceError, measure.MeasureError, channel.ChannelError) as error:
        sys.exit(f"blocks: {error}")
