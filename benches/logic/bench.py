# ------------------------------------------------------------------------
# bench.py: self-checking cases of the read logic
# ------------------------------------------------------------------------

import json
import os
from pathlib import Path

import cocotb
from cocotb.triggers import ClockCycles, ReadOnly, RisingEdge

from benches.logic import checks
from benches.logic.harness import (ADDR_CTRL, ADDR_ERRORS, ADDR_OVR_DESKEW, ADDR_OVR_STROBE, ADDR_STATUS,
                                   ADDR_TRAINED, CTRL_CHECK, CTRL_CLEAR, CTRL_OVERRIDE, preamble_bit, read_register,
                                   reset, run_case, start, train, write_register)
from benches.logic.step_tables import THRESHOLD_WIDTHS, threshold_name
from benches.logic.lane_model import WCLK_PS, LaneModel
from model import capture

BUDGET_WCLK   = 2048
CENTRE_PS     = 10.0
ERR_NO_STROBE = 1
TOP_SLOT      = 31
SKEW_SETS = {
    "zero":        [0] * 8,
    "late_one":    [150] + [-150] * 7,
    "early_one":   [-150] + [150] * 7,
    "four_four":   [150] * 4 + [-150] * 4,
    "alternating": [150, -150] * 4,
    "mixed_a":     [-120, 120, -150, -30, 0, -75, -30, 75],
    "mixed_b":     [30, -75, 75, -150, -120, 150, -120, 30],
}

# The failing cases, the phase sweep and the top slot need only one timing file.
FULL = os.environ.get("LOGIC_FULL") == "1"

# Limits of the step pick in quarter starve codes (rtl/rd_pkg.sv), for the threshold cases
STEP_WIDTHS = (18, 26, 34)
CASES       = Path(__file__).resolve().parents[2] / "tests" / "cases"


def timing():
    return capture.load_timing(os.environ["LOGIC_TIMING"])


def preamble():
    """The DRAM's read preamble mode of this run, which the bench also writes to CTRL."""
    mode = os.environ.get("LOGIC_PREAMBLE")
    preamble_bit(mode)
    return mode


def record(name, checks_passed, figures):
    """One line a case in the report: each named check and the figures behind it."""
    with open(os.environ["LOGIC_REPORT"], "a") as report:
        report.write(json.dumps({"case": name, "checks": checks_passed, "figures": figures}) + "\n")


def judge_trained(table, skews, result):
    if result is None:
        return {"ended": False}, {}
    mode = preamble()
    errors = checks.centring_errors_ps(table, skews, result["starve"], result["dcd"], result["deskew"], result["step"],
                                       mode)
    verdict = {
        "ended": True,
        "mode_set": result["preamble"] == mode and result["preamble_port"] == (mode == "toggle"),
        "no_fail": not result["fail"] and result["error"] == 0,
        "budget": result["word_clocks"] <= BUDGET_WCLK,
        "centred": max(abs(error) for error in errors) <= CENTRE_PS,
        "codes_held": result["code_changes"] == 0,
        "step_fits": result["fail"] or (result["step"] == result["step_port"]
                                        and result["step"] in checks.fitting_steps(table)),
    }
    return verdict, {**result, "centring_errors_ps": [round(error, 1) for error in errors]}


async def trained_case(dut, name, skews, phase_ps=0.0):
    table = timing()
    result, _ = await run_case(dut, table, skews, preamble(), phase_ps)
    verdict, figures = judge_trained(table, skews, result)
    record(name, verdict, figures)


async def checked_reads(dut, spacing=None, control=0, wait=40):
    """One read, or two `spacing` word clocks apart, PRBS checked; returns the gap flag, the bit
    errors and the number of whole bursts the checker compared."""
    await write_register(dut, ADDR_CTRL, control | CTRL_CHECK | CTRL_CLEAR | preamble_bit(preamble()))
    await RisingEdge(dut.clk_i)
    dut.read_i.value = 1
    await RisingEdge(dut.clk_i)
    dut.read_i.value = 0
    if spacing is not None:
        await ClockCycles(dut.clk_i, spacing - 1)
        dut.read_i.value = 1
        await RisingEdge(dut.clk_i)
        dut.read_i.value = 0

    bursts = 0
    for _ in range(wait):
        await RisingEdge(dut.clk_i)
        await ReadOnly()
        bursts += int(dut.u_burst.result_complete_o.value)
    status = await read_register(dut, ADDR_STATUS)
    errors = 0
    for bit in range(8):
        errors += await read_register(dut, ADDR_ERRORS + bit)
    return bool(status & 0x200), errors, bursts


# ------------------------------------------------------------------------
# Skew sets within 150 ps
# ------------------------------------------------------------------------

def skew_test(name):
    @cocotb.test(name=name)
    async def case(dut):
        await trained_case(dut, name, SKEW_SETS[name])
    return case


for _name in SKEW_SETS:
    globals()[f"test_{_name}"] = skew_test(_name)


# ------------------------------------------------------------------------
# Cases that must fail
# ------------------------------------------------------------------------

async def failing_case(dut, name, skews, strobe=True, error=None):
    result, _ = await run_case(dut, timing(), skews, preamble(), 0.0, strobe)
    verdict = {"ended": result is not None}
    if result is not None:
        verdict["fail_flag"] = result["fail"] and result["done"]
        verdict["error_code"] = result["error"] != 0 if error is None else result["error"] == error
        verdict["budget"] = result["word_clocks"] <= BUDGET_WCLK
    record(name, verdict, result or {})


async def beyond_range(dut):
    await failing_case(dut, "beyond_range", [400, -400, 0, 0, 0, 0, 0, 0])


async def no_strobe(dut):
    await failing_case(dut, "no_strobe", [0] * 8, strobe=False, error=ERR_NO_STROBE)


async def full_ui_late(dut):
    await failing_case(dut, "full_ui_late", [500, 0, 0, 0, 0, 0, 0, 0])


# ------------------------------------------------------------------------
# rck phase sweep with read pairs
# ------------------------------------------------------------------------

def phase_test(phase_ps):
    name = f"phase_{phase_ps}"

    @cocotb.test(name=name)
    async def case(dut):
        table = timing()
        skews = SKEW_SETS["four_four"] if phase_ps % 2000 else SKEW_SETS["zero"]
        result, _ = await run_case(dut, table, skews, preamble(), phase_ps)
        verdict, figures = judge_trained(table, skews, result)
        if result is not None:
            gap3_flag, gap3_errors, gap3_bursts = await checked_reads(dut, 2 + 3)
            gap2_flag, gap2_errors, _ = await checked_reads(dut, 2 + 2)
            verdict.update({"gap3_clear": not gap3_flag, "gap3_clean": gap3_errors == 0,
                            "gap3_whole": gap3_bursts == 2, "gap2_flagged": gap2_flag})
            figures.update({"gap3_errors": gap3_errors, "gap2_errors": gap2_errors})
        record(name, verdict, figures)
    return case


# ------------------------------------------------------------------------
# Top override gate slot
# ------------------------------------------------------------------------

async def top_slot(dut):
    table = timing()
    result, model = await run_case(dut, table, SKEW_SETS["zero"], preamble())
    verdict = {"ended": result is not None}
    figures = {}
    if result is not None:
        model.latency_ps += (TOP_SLOT - result["gate_slot"]) * WCLK_PS
        await use_codes(dut, {**result, "gate_slot": TOP_SLOT})
        _, errors, bursts = await checked_reads(dut, control=CTRL_OVERRIDE, wait=TOP_SLOT + 16)
        verdict.update({"burst_compared": bursts == 1, "clean": errors == 0})
        figures = {"gate_slot": TOP_SLOT, "bursts": bursts, "errors": errors}
    record("top_slot", verdict, figures)


# ------------------------------------------------------------------------
# First burst after reset
# ------------------------------------------------------------------------

async def first_words(dut, limit=200):
    """Words the FIFO delivers before the second read command, which is the gate step's first verify."""
    words, commands = 0, 0
    for _ in range(limit):
        await RisingEdge(dut.clk_i)
        await ReadOnly()
        commands += int(dut.rd_cmd_o.value)
        if commands >= 2:
            break
        words += int(dut.u_fifo.valid_o.value)
    return words


async def use_codes(dut, result):
    await write_register(dut, ADDR_OVR_STROBE, result["starve"] | result["dcd"] << 4 | result["gate_slot"] << 8
                         | result["step"] << 13)
    for bit, code in enumerate(result["deskew"]):
        await write_register(dut, ADDR_OVR_DESKEW + bit, code)


async def first_burst(dut):
    """The gate step trains on the first burst after reset, whose two words must both arrive. After a
    second reset, the first read at the trained codes must be compared whole and without error."""
    table = timing()
    await start(dut)
    model = LaneModel(dut, table, SKEW_SETS["zero"], preamble())
    cocotb.start_soon(model.run())
    counter = cocotb.start_soon(first_words(dut))
    result = await train(dut, model)
    verdict, figures = judge_trained(table, SKEW_SETS["zero"], result)
    if result is not None:
        words = await counter
        await reset(dut)
        await use_codes(dut, result)
        _, errors, bursts = await checked_reads(dut, control=CTRL_OVERRIDE)
        verdict.update({"first_words": words == 2, "reset_read_whole": bursts == 1, "reset_read_clean": errors == 0})
        figures.update({"first_words": words, "reset_read_bursts": bursts, "reset_read_errors": errors})
    record("first_burst", verdict, figures)


# ------------------------------------------------------------------------
# Gate one slot late
# ------------------------------------------------------------------------

async def late_gate(dut):
    """With the rck early in its slot, a gate one slot late opens after the first strobe edges,
    so the divider counts from a later edge and the read must fail, where the trained slot
    reads clean."""
    result, _ = await run_case(dut, timing(), SKEW_SETS["zero"], preamble(), LATE_GATE_PHASE_PS)
    verdict = {"ended": result is not None}
    figures = {}
    if result is not None:
        await use_codes(dut, result)
        _, trained_errors, trained_bursts = await checked_reads(dut, control=CTRL_OVERRIDE)
        await use_codes(dut, {**result, "gate_slot": result["gate_slot"] + 1})
        _, late_errors, _ = await checked_reads(dut, control=CTRL_OVERRIDE)
        verdict.update({"trained_clean": trained_errors == 0 and trained_bursts == 1, "late_fails": late_errors > 0})
        figures = {"gate_slot": result["gate_slot"], "trained_errors": trained_errors, "late_errors": late_errors}
    record("late_gate", verdict, figures)


# ------------------------------------------------------------------------
# Step setting
# ------------------------------------------------------------------------

def expected_step(width):
    return sum(width > limit for limit in STEP_WIDTHS)


def threshold_test(width):
    """The zero-skew byte on a trial file whose even strobe step gives a narrowest coarse window of
    `width` quarter starve codes, on one side of a limit of the pick."""
    name = f"step_width{width}"

    @cocotb.test(name=name)
    async def case(dut):
        table = capture.load_timing(CASES / threshold_name(width))
        result, _ = await run_case(dut, table, SKEW_SETS["zero"], preamble())
        verdict, figures = judge_trained(table, SKEW_SETS["zero"], result)
        if result is not None:
            verdict["narrowest"] = result["narrowest"] == width
            verdict["step_picked"] = result["step"] == expected_step(width) == result["step_port"]
        record(name, verdict, figures)
    return case


async def step_override(dut):
    """The override register's step setting reaches dsk_step_o with the override on and leaves
    the trained one in TRAINED; a read at the trained codes through the override is clean."""
    table = timing()
    result, _ = await run_case(dut, table, SKEW_SETS["zero"], preamble())
    verdict = {"ended": result is not None}
    figures = {}
    if result is not None:
        other = (result["step"] + 1) % 4
        await use_codes(dut, {**result, "step": other})
        await write_register(dut, ADDR_CTRL, CTRL_OVERRIDE | preamble_bit(preamble()))
        await RisingEdge(dut.clk_i)
        await ReadOnly()
        port = int(dut.dsk_step_o.value)
        await RisingEdge(dut.clk_i)
        override = (await read_register(dut, ADDR_OVR_STROBE) >> 13) & 0x3
        trained = (await read_register(dut, ADDR_TRAINED) >> 13) & 0x3
        await use_codes(dut, result)
        _, errors, bursts = await checked_reads(dut, control=CTRL_OVERRIDE)
        verdict.update({"port_follows": port == other, "register_holds": override == other,
                        "trained_kept": trained == result["step"], "trained_clean": errors == 0 and bursts == 1})
        figures = {"step": result["step"], "override": other, "port": port, "errors": errors}
    record("step_override", verdict, figures)


# ------------------------------------------------------------------------
# Registration
# ------------------------------------------------------------------------

PHASES = [0, 1000, 1790, 1810, 2000, 3000, 4000, 5000, 6000, 7000]
LATE_GATE_PHASE_PS = 2000   # first rck 0.2 ns into its slot at tt

if FULL:
    test_beyond_range = cocotb.test(beyond_range)
    test_no_strobe = cocotb.test(no_strobe)
    test_full_ui_late = cocotb.test(full_ui_late)
    for _phase in PHASES:
        globals()[f"test_phase_{_phase}"] = phase_test(_phase)
    test_top_slot = cocotb.test(top_slot)
    test_late_gate = cocotb.test(late_gate)
    test_first_burst = cocotb.test(first_burst)
    test_step_override = cocotb.test(step_override)
    # the toggling preamble's first edges widen the windows, so the widths hold in the static mode only
    if os.environ.get("LOGIC_PREAMBLE") == "static":
        for _width in THRESHOLD_WIDTHS:
            globals()[f"test_step_width{_width}"] = threshold_test(_width)
