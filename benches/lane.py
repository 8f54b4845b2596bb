#!/usr/bin/env python3
# ------------------------------------------------------------------------
# lane.py: PRBS7 through channel and transistor lane at one corner
# ------------------------------------------------------------------------

import argparse
import concurrent.futures
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import channel, measure, spice, stimulus  # noqa: E402

UI          = stimulus.UI
TCK         = stimulus.TCK
BITS        = 128
TARGET      = 0.5 * UI
RAMP_END    = 5e-9
GATE_OPEN   = 56e-9
BURST_START = 60e-9
DATA_WINDOW = 6e-9
DATA_HIGH   = 1e-9
DQS_WINDOW  = 6e-9
DQS_EARLY   = 0.5e-9
DQS_LATE    = 3.0e-9
LONGEST     = 4.5e-9
SWITCH_LEAD = 0.4e-9
TABLE_JOBS  = int(os.environ.get("LANE_TABLE_JOBS", "3"))
CODE_RES    = 1e3
LOGIC_RES   = 1e3
VREF_RES    = 100

STARVE_MID  = 8
DCD_MID     = 4


class LaneError(RuntimeError):
    pass


# ------------------------------------------------------------------------
# Deck pieces
# ------------------------------------------------------------------------

def cells_text(folder, stand_ins):
    """The blocks: signoff's netlist where it runs us, else circuits/ with any stand-ins."""
    lane = ROOT / "circuits" / "lane.sp"
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if netlist:
        if stand_ins:
            raise LaneError("stand-ins are for runs outside signoff")
        return f'.include "{netlist}"\n.include "{lane}"\n'
    files = spice.cell_files(lane.read_text(), stand_ins)
    return "".join(f'.include "{path}"\n' for path in files) + f'.include "{lane}"\n'


def header_text(corner):
    path = os.environ.get("SIGNOFF_HEADER")
    text = Path(path).read_text() if path else spice.header(corner)
    return text


def supply(name, vdd):
    return f"{name} {name} 0 pwl(0 0 {RAMP_END:.4e} {vdd})\n"


def logic_level(node, high, vdd, name=None):
    """A static logic input that follows the supply ramp, through the logic's output impedance."""
    name = name or node
    level = vdd if high else 0.0
    return (f"vsrc_{name} src_{name} 0 pwl(0 0 {RAMP_END:.4e} {level})\n"
            f"rsrc_{name} src_{name} {node} {CODE_RES}\n")


def code_bits(value, width):
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def stepped_code(node, values, vdd, start, window):
    """A code input that steps once a window, between the bursts of a table run."""
    points = [(0.0, 0.0), (RAMP_END, vdd * values[0])]
    for index, value in enumerate(values[1:], 1):
        time = start + index * window - SWITCH_LEAD
        previous = vdd * values[index - 1]
        points += [(time, previous), (time + 100e-12, vdd * value)]
    return (f"vsrc_{node} src_{node} 0 {stimulus.pwl(points)}\n"
            f"rsrc_{node} src_{node} {node} {CODE_RES}\n")


def sources(corner_values):
    """Supplies ramped from zero, VREF through its source resistance, power-down held low."""
    vdd = corner_values["vdd"]
    text = [supply(name, vdd) for name in ("vdd_dq", "vdd_dqs", "vdd_bias", "vdd_load")]
    text += [f"vvref vref_src 0 {corner_values['vref']}\n",
             f"rvref vref_src vref {VREF_RES}\n",
             "cvref vref 0 10p\n",
             logic_level("pd", False, vdd),
             "vvddq vddq 0 {vddq}\n"]
    return "".join(text)


def dq_channel(channel_path):
    return (f'.include "{channel_path}"\n'
            "xchan_dq tx_dq dq_pad tx_agg1 agg1_far tx_agg2 agg2_far channel\n"
            "ragg1 agg1_far 0 60\nragg2 agg2_far 0 60\n")


def dqs_channel():
    """DQS_t and DQS_c on one coupled channel, with a quiet third line."""
    return ("xchan_dqs tx_dqs_t dqs_pad_t tx_dqs_c dqs_pad_c quiet_near quiet_far channel\n"
            "rquiet_near quiet_near 0 40\nrquiet_far quiet_far 0 40\n")


def fixture(corner_values, channel_path):
    """Sources, both channels and the whole lane."""
    return (sources(corner_values) + dq_channel(channel_path) + dqs_channel()
            + "xlane dq_pad dqs_pad_t dqs_pad_c vref gate_en starve3 starve2 starve1 starve0 dcd2 dcd1 dcd0\n"
            "+ code5 code4 code3 code2 code1 code0 pd q7 q6 q5 q4 q3 q2 q1 q0 rck\n"
            "+ vdd_dq vdd_dqs vdd_bias vdd_load 0 lane\n")


BIAS = "xbias ib_pre_dq ib_lc_dq ib_pre_dqs ib_lc_dqs ib_delay pd vdd_bias 0 bias\n"

# The DQ half is left out of the strobe table, so its bit loads the spine as the other seven do.
EIGHTH_BIT = "xload8 clk clkb load vdd_load 0 bit_clock_load\n"


def driver(name, pad, level, enable):
    return (f"vlevel_{name} level_{name} 0 {level}\n"
            f"ven_{name} en_{name} 0 {enable}\n"
            f"xdrv_{name} {pad} level_{name} en_{name} vddq dram_driver\n")


def dram_driver_text():
    return f'.include "{ROOT / "benches" / "include" / "dram_driver.sp"}"\n'


# ------------------------------------------------------------------------
# Running a deck
# ------------------------------------------------------------------------

def run_deck(name, body, stop, vectors, folder, corner, stand_ins, step=100e-12):
    folder.mkdir(parents=True, exist_ok=True)
    data = folder / f"{name}.data"
    data.unlink(missing_ok=True)
    deck = (f"* lane bench: {name}\n{header_text(corner)}{cells_text(folder, stand_ins)}{dram_driver_text()}"
            f"{body}\n.options method=gear\n"
            f".control\nset wr_singlescale\noption numdgt=10\n"
            f"tran {step:.3e} {stop:.4e}\n"
            f"wrdata {data.name} {' '.join(vectors)}\n.endc\n.end\n")
    spice.run(deck, folder, name)
    if not data.is_file():
        raise LaneError(f"ngspice wrote no {data.name}; see {name}.log in {folder}")
    found = measure.read_wrdata(data, vectors, singlescale=True)
    waves = {name: wave for name, (_, wave) in found.items()}
    waves["time"] = found[vectors[0]][0]
    return waves


# ------------------------------------------------------------------------
# Whole-path tables
# ------------------------------------------------------------------------

def strobe_plan():
    """(starve, dcd) of each window: every starve code at mid dcd, then every dcd at mid starve."""
    return [(starve, DCD_MID) for starve in range(16)] + [(STARVE_MID, dcd) for dcd in range(8)]


def code_sources(columns, vdd, window):
    text = []
    widths = {"starve": 4, "dcd": 3, "code": 6}
    for bus, values in columns.items():
        for bit in reversed(range(widths[bus])):
            text.append(stepped_code(f"{bus}{bit}", [(value >> bit) & 1 for value in values], vdd, BURST_START, window))
    return "".join(text)


def strobe_deck(corner_values, channel_path, plan):
    """The DQS half of the lane with its byte load, a 1 GHz strobe and the codes stepping once a window."""
    vdd = corner_values["vdd"]
    count = len(plan) * int(round(DQS_WINDOW / UI))
    dqs_t, dqs_c, dqs_en = stimulus.dqs_pwl(count, BURST_START)
    text = [sources(corner_values), f'.include "{channel_path}"\n', dqs_channel(), BIAS,
            "xdqs dqs_pad_t dqs_pad_c gate_en starve3 starve2 starve1 starve0 dcd2 dcd1 dcd0\n"
            "+ clk clkb load rck ib_pre_dqs ib_lc_dqs ib_delay vdd_dqs vdd_load 0 lane_dqs\n",
            EIGHTH_BIT,
            driver("dqs_t", "tx_dqs_t", dqs_t, dqs_en), driver("dqs_c", "tx_dqs_c", dqs_c, dqs_en),
            logic_level("gate_en", True, vdd),
            code_sources({"starve": [row[0] for row in plan], "dcd": [row[1] for row in plan]}, vdd, DQS_WINDOW)]
    return "".join(text), BURST_START + len(plan) * DQS_WINDOW + LONGEST


def data_deck(corner_values, channel_path, codes):
    """The DQ half of the lane, a 1 ns pulse once a window, the slicers clocked from the bench."""
    vdd = corner_values["vdd"]
    per_window = int(round(DATA_WINDOW / UI))
    high = int(round(DATA_HIGH / UI))
    bits = [1 if index % per_window < high else 0 for index in range(len(codes) * per_window)]
    level, enable = stimulus.dq_pwl(bits, BURST_START)
    quiet, quiet_en = stimulus.dq_pwl([0] * len(bits), BURST_START)
    clock = (f"vsrc_clk src_clk 0 pulse(0 {vdd} {BURST_START:.4e} 50p 50p 450p 1n)\n"
             f"vsrc_clkb src_clkb 0 pulse({vdd} 0 {BURST_START:.4e} 50p 50p 450p 1n)\n"
             f"rsrc_clk src_clk clk 100\nrsrc_clkb src_clkb clkb 100\n")
    text = [sources(corner_values), dq_channel(channel_path), BIAS,
            "xdq dq_pad vref code5 code4 code3 code2 code1 code0 clk clkb load\n"
            "+ q7 q6 q5 q4 q3 q2 q1 q0 ib_pre_dq ib_lc_dq vdd_dq 0 lane_dq\n",
            driver("dq", "tx_dq", level, enable), driver("agg1", "tx_agg1", quiet, quiet_en),
            driver("agg2", "tx_agg2", quiet, quiet_en), clock, logic_level("load", False, vdd),
            code_sources({"code": list(codes)}, vdd, DATA_WINDOW)]
    return "".join(text), BURST_START + len(codes) * DATA_WINDOW


def window_delays(t, sent, seen, begin, end, edge):
    """Delay from each sent edge inside [begin, end) to the next seen edge of the same sense."""
    launched = [time for time in measure.differential_crossings(t, sent, 0 * sent, edge) if begin <= time < end]
    arrived = measure.differential_crossings(t, seen, 0 * seen, edge)
    return [following(arrived, time) - time for time in launched]


def strobe_table(waves, plan):
    """Pad to slicer clock pins. The strobe runs without a break, so the delay is ambiguous by whole
    periods. The run ends with every edge arrived, so edges are paired counting back from the last
    one: a short first pulse that a starved line swallows after the preamble cannot shift the pairs."""
    t = waves["time"]
    pad = waves["v(dqs_pad_t)"] - waves["v(dqs_pad_c)"]
    clock = waves["v(clk)"] - waves["v(clkb)"]
    table = {"rise": {}, "fall": {}}
    for edge in ("rise", "fall"):
        launched = measure.differential_crossings(t, pad, 0 * pad, edge)
        arrived = measure.differential_crossings(t, clock, 0 * clock, edge)
        launched = launched[launched > BURST_START - TCK]
        arrived = arrived[arrived > BURST_START - TCK]
        lost = len(launched) - len(arrived)
        if not 0 <= lost <= 2 or not 0 < arrived[-1] - launched[-1] < LONGEST:
            raise LaneError(f"{len(launched)} strobe {edge} edges at the pad but {len(arrived)} at the clock pins")
        for index, key in enumerate(plan):
            begin = BURST_START + index * DQS_WINDOW
            chosen = [number for number, time in enumerate(launched)
                      if begin + DQS_EARLY <= time < begin + DQS_LATE and number >= lost]
            if not chosen:
                raise LaneError(f"no strobe {edge} edge in table window {index} (starve {key[0]}, dcd {key[1]})")
            delays = [arrived[number - lost] - launched[number] for number in chosen]
            if min(delays) <= 0 or max(delays) > LONGEST or max(delays) - min(delays) > 50e-12:
                raise LaneError(f"strobe {edge} delays in table window {index} are out of order: "
                                f"{', '.join(f'{delay * 1e12:.0f}' for delay in delays)} ps")
            table[edge][key] = float(np.mean(delays))
    for key in plan:
        if abs(table["rise"][key] - table["fall"][key]) > UI / 2:
            raise LaneError(f"rise and fall strobe delays differ by more than half a UI at starve {key[0]}, dcd {key[1]}: "
                            "a strobe edge was lost or added on the way")
    return table


def data_table(waves, codes):
    t = waves["time"]
    pad = waves["v(dq_pad)"] - waves["v(vref)"]
    data = waves["v(xdq.dq_d)"] - waves["v(xdq.dq_db)"]
    table = {"rise": {}, "fall": {}}
    for index, code in enumerate(codes):
        begin = BURST_START + index * DATA_WINDOW
        for edge in ("rise", "fall"):
            delays = window_delays(t, pad, data, begin, begin + DATA_WINDOW - SWITCH_LEAD, edge)
            if len(delays) != 1:
                raise LaneError(f"table window {index} (deskew {code}) holds {len(delays)} data {edge} edges, not one")
            table[edge][code] = delays[0]
    return table


def path_tables(values, channel_path, folder, corner, stand_ins):
    """Both tables, the data table split over several ngspice runs that go at once."""
    plan = strobe_plan()
    chunks = [list(range(64))[index::TABLE_JOBS] for index in range(TABLE_JOBS)]
    chunks = [sorted(chunk) for chunk in chunks]
    halves = [plan[:len(plan) // 2], plan[len(plan) // 2:]]
    jobs = [(f"strobe{number}", strobe_deck(values, channel_path, half), ["v(dqs_pad_t)", "v(dqs_pad_c)", "v(clk)", "v(clkb)"])
            for number, half in enumerate(halves)]
    for number, chunk in enumerate(chunks):
        jobs.append((f"data{number}", data_deck(values, channel_path, chunk),
                     ["v(dq_pad)", "v(vref)", "v(xdq.dq_d)", "v(xdq.dq_db)"]))
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        running = {name: pool.submit(run_deck, name, body, stop, vectors, folder / name, corner, stand_ins)
                   for name, (body, stop), vectors in jobs}
        waves = {name: future.result() for name, future in running.items()}
    strobe = {"rise": {}, "fall": {}}
    for number, half in enumerate(halves):
        part = strobe_table(waves[f"strobe{number}"], half)
        for edge in strobe:
            strobe[edge].update(part[edge])
    data = {"rise": {}, "fall": {}}
    for number, chunk in enumerate(chunks):
        part = data_table(waves[f"data{number}"], chunk)
        for edge in data:
            data[edge].update(part[edge])
    return strobe, data


def following(times, after):
    later = [time for time in times if time > after]
    if not later:
        raise LaneError(f"no edge follows {after * 1e9:.3f} ns")
    if later[0] - after > LONGEST:
        raise LaneError(f"the edge after {after * 1e9:.3f} ns comes {1e9 * (later[0] - after):.2f} ns later")
    return later[0]


def pick_codes(strobe, data):
    """dcd that evens rising and falling strobe delay, then starve and deskew for the 250 ps target."""
    dcd = min(range(8), key=lambda code: abs(strobe["rise"][(STARVE_MID, code)] - strobe["fall"][(STARVE_MID, code)]))
    skew = strobe["rise"][(STARVE_MID, dcd)] - strobe["fall"][(STARVE_MID, dcd)]
    best = None
    for starve in sorted(range(16), key=lambda code: abs(code - STARVE_MID)):
        mid = 0.5 * (strobe["rise"][(starve, DCD_MID)] + strobe["fall"][(starve, DCD_MID)])
        for code in range(64):
            data_mid = 0.5 * (data["rise"][code] + data["fall"][code])
            error = abs(mid - data_mid - TARGET)
            rank = (round(error / 10e-12), abs(starve - STARVE_MID), abs(code - 32))
            if best is None or rank < best[0]:
                best = (rank, starve, code, mid - data_mid)
    _, starve, code, offset = best
    return {"starve": starve, "dcd": dcd, "deskew": code, "predicted_ps": offset * 1e12, "dcd_skew_ps": skew * 1e12}


# ------------------------------------------------------------------------
# Lane run
# ------------------------------------------------------------------------

def lane_deck(corner_values, codes, count=BITS):
    vdd = corner_values["vdd"]
    bits = stimulus.prbs7(count)
    level, enable = stimulus.dq_pwl(bits, BURST_START)
    agg1, agg1_en = stimulus.aggressor_pwl(count, BURST_START, stimulus.PHASES[0])
    agg2, agg2_en = stimulus.aggressor_pwl(count, BURST_START, stimulus.PHASES[1])
    dqs_t, dqs_c, dqs_en = stimulus.dqs_pwl(count, BURST_START)
    text = [driver("dq", "tx_dq", level, enable),
            driver("agg1", "tx_agg1", agg1, agg1_en),
            driver("agg2", "tx_agg2", agg2, agg2_en),
            driver("dqs_t", "tx_dqs_t", dqs_t, dqs_en),
            driver("dqs_c", "tx_dqs_c", dqs_c, dqs_en)]
    burst_end = BURST_START + (count + 2) * UI + TCK / 2
    gate_close = burst_end + 4e-9
    points = [(0.0, 0.0), (GATE_OPEN - 50e-12, 0.0), (GATE_OPEN + 50e-12, vdd),
              (gate_close - 50e-12, vdd), (gate_close + 50e-12, 0.0)]
    text.append(f"vsrc_gate_en src_gate_en 0 {stimulus.pwl(points)}\nrsrc_gate_en src_gate_en gate_en {LOGIC_RES}\n")
    for bus, value, width in (("starve", codes["starve"], 4), ("dcd", codes["dcd"], 3), ("code", codes["deskew"], 6)):
        for position, bit in enumerate(code_bits(value, width)):
            text.append(logic_level(f"{bus}{width - 1 - position}", bit, vdd))
    return "".join(text), gate_close + 2e-9, bits


# ------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------

def lane_vectors():
    return ([f"v(q{index})" for index in range(8)] + ["v(rck)", "v(xlane.xdq.dq_pp)", "v(xlane.xdq.dq_pn)",
            "v(xlane.clk)", "v(xlane.clkb)"] + [f"i({name})" for name in SUPPLIES] + [f"v({name})" for name in SUPPLIES])


SUPPLIES = ("vdd_dq", "vdd_dqs", "vdd_bias")
WEIGHTS  = {"vdd_dq": 1.0, "vdd_dqs": 1 / 8, "vdd_bias": 1.0}


def lane_figures(waves, bits, vdd):
    count = len(bits)
    t = waves["time"]
    figures = {}

    qs = [waves[f"v(q{index})"] for index in range(8)]
    words = measure.sample_words(t, waves["v(rck)"], qs, vdd)
    errors, compared = measure.compare_bits(words, bits)
    figures["prbs_errors"] = errors
    figures["bits_compared"] = compared
    figures["words_written"] = len(words)

    preamp = waves["v(xlane.xdq.dq_pp)"] - waves["v(xlane.xdq.dq_pn)"]
    height, offset = measure.eye_height(t, preamp, bits, UI, BURST_START, 600)
    figures["preamp_eye_mv"] = height * 1e3
    figures["preamp_eye_offset_ps"] = offset * 1e12

    start, stop = BURST_START, BURST_START + count * UI
    currents = [-waves[f"i({name})"] for name in SUPPLIES]
    voltages = [waves[f"v({name})"] for name in SUPPLIES]
    energy = measure.energy_per_bit(t, currents, voltages, start, stop, count, [WEIGHTS[name] for name in SUPPLIES])
    figures["energy_pj_per_bit"] = energy * 1e12
    for name, current, voltage in zip(SUPPLIES, currents, voltages):
        part = measure.energy_per_bit(t, [current], [voltage], start, stop, count, [WEIGHTS[name]])
        figures[f"energy_{name}_pj_per_bit"] = part * 1e12

    # strobe at the slicer clock pins, from the preamble to the end of the postamble
    burst = (t >= BURST_START - 2 * TCK) & (t <= BURST_START + (count + 2) * UI + 3e-9)
    tb, clk, clkb = t[burst], waves["v(xlane.clk)"][burst], waves["v(xlane.clkb)"][burst]
    for edge in ("rise", "fall"):
        times = measure.differential_crossings(tb, clk, clkb, edge)
        figures[f"strobe_{edge}_edges"] = len(times)
        if len(times) < 8:
            raise LaneError(f"only {len(times)} strobe {edge} edges reached the slicer clock pins")
        for index, time in enumerate(times[:4], 1):
            figures[f"strobe_{edge}_first{index}_ns"] = time * 1e9
        for index, time in enumerate(times[-4:], 1):
            figures[f"strobe_{edge}_last{index}_ns"] = time * 1e9
    high, period = measure.high_times(tb, clk, clkb)
    for index, value in enumerate(high[:4], 1):
        figures[f"strobe_high_first{index}_ps"] = float(value) * 1e12
    figures["strobe_high_error_ps"] = float(np.max(np.abs(high - TCK / 2))) * 1e12
    return figures


# ------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------

def options(argv):
    parser = argparse.ArgumentParser(description="PRBS7 through the channel and the transistor lane")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--stand-in", default="", help="blocks taken from benches/behavioural, with commas")
    parser.add_argument("--codes", help="starve,dcd,deskew; skips the tables")
    parser.add_argument("--bits", type=int, default=BITS, help="burst length, a multiple of 16")
    parser.add_argument("--tables-only", action="store_true", help="stop after the tables and the code choice")
    return parser.parse_args(argv)


def main(argv):
    args = options(argv)
    values = spice.corner_values(args.corner)
    folder = Path(args.dir or ROOT / "build" / "runs" / f"lane_{args.corner}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    stand_ins = [name for name in args.stand_in.split(",") if name]
    channel_path = folder / "channel.sp"
    channel_path.write_text(channel.ladder(channel.load()))
    print(f"corner = {args.corner}")
    print(f"stand_in_blocks = {len(stand_ins)}")

    if args.codes:
        try:
            starve, dcd, deskew = (int(word) for word in args.codes.split(","))
        except ValueError:
            raise LaneError(f"--codes takes three whole numbers, starve,dcd,deskew, not {args.codes!r}") from None
        if not (0 <= starve < 16 and 0 <= dcd < 8 and 0 <= deskew < 64):
            raise LaneError(f"codes out of range: {args.codes}")
        codes = {"starve": starve, "dcd": dcd, "deskew": deskew, "predicted_ps": float("nan"), "dcd_skew_ps": float("nan")}
    else:
        strobe, data = path_tables(values, channel_path, folder, args.corner, stand_ins)
        for starve in range(16):
            for edge in ("rise", "fall"):
                print(f"table_strobe_{edge}_starve{starve}_ps = {strobe[edge][(starve, DCD_MID)] * 1e12:.2f}")
        for dcd in range(8):
            print(f"table_strobe_high_skew_dcd{dcd}_ps = "
                  f"{(strobe['rise'][(STARVE_MID, dcd)] - strobe['fall'][(STARVE_MID, dcd)]) * 1e12:.2f}")
        for code in range(64):
            for edge in ("rise", "fall"):
                print(f"table_data_{edge}_code{code}_ps = {data[edge][code] * 1e12:.2f}")
        codes = pick_codes(strobe, data)

    for key in ("starve", "dcd", "deskew"):
        print(f"code_{key} = {codes[key]}")
    print(f"strobe_minus_data_predicted_ps = {codes['predicted_ps']:.2f}")
    print(f"strobe_dcd_skew_ps = {codes['dcd_skew_ps']:.2f}")
    if args.tables_only:
        return

    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    if args.bits < 16 or args.bits % 16:
        raise LaneError(f"--bits must be a multiple of 16, not {args.bits}")
    body, stop, bits = lane_deck(values, codes, args.bits)
    vectors = lane_vectors()
    waves = run_deck("lane", fixture(values, channel_path) + body, stop, vectors, folder, args.corner, stand_ins)
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    figures = lane_figures(waves, bits, values["vdd"])
    figures["cpu_seconds_per_bit"] = seconds / (stop / UI)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (LaneError, spice.SpiceError, measure.MeasureError, channel.ChannelError, stimulus.StimulusError) as error:
        sys.exit(f"lane: {error}")
