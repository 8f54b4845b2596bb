# ------------------------------------------------------------------------
# harness.py: reset, register access and one training run
# ------------------------------------------------------------------------

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, ReadOnly, RisingEdge, Timer

from benches.logic.lane_model import BITS, WCLK_PS, LaneModel

ADDR_CTRL        = 0x00
ADDR_STATUS      = 0x01
ADDR_TRAINED     = 0x02
ADDR_OVR_STROBE  = 0x0B
ADDR_OVR_DESKEW  = 0x0C
ADDR_ERRORS      = 0x14
ADDR_WORD_CLOCKS = 0x1C
CTRL_START       = 0x01
CTRL_OVERRIDE    = 0x02
CTRL_CHECK       = 0x04
CTRL_CLEAR       = 0x18
CTRL_TOGGLE      = 0x20
CYCLE_LIMIT      = 4096
PREAMBLE_BITS    = {"static": 0, "toggle": CTRL_TOGGLE}


def preamble_bit(preamble):
    """CTRL bit 5 for a read preamble mode."""
    if preamble not in PREAMBLE_BITS:
        raise ValueError(f"the read preamble is one of {', '.join(PREAMBLE_BITS)}, not {preamble!r}")
    return PREAMBLE_BITS[preamble]


async def start(dut):
    """Clock, idle inputs and reset; returns after the reset is released."""
    cocotb.start_soon(Clock(dut.clk_i, WCLK_PS, unit="ps").start())
    dut.rst_ni.value = 0
    dut.rck_i.value = 0
    dut.q_i.value = 0
    dut.read_i.value = 0
    dut.reg_addr_i.value = 0
    dut.reg_wdata_i.value = 0
    dut.reg_we_i.value = 0
    await ClockCycles(dut.clk_i, 4)
    await Timer(1, unit="ns")
    dut.rst_ni.value = 1
    await ClockCycles(dut.clk_i, 2)


async def reset(dut):
    """Asserts rst_ni for four word clocks with the clock running; returns after the release."""
    await RisingEdge(dut.clk_i)
    dut.rst_ni.value = 0
    await ClockCycles(dut.clk_i, 4)
    await Timer(1, unit="ns")
    dut.rst_ni.value = 1
    await ClockCycles(dut.clk_i, 2)


async def write_register(dut, address, data):
    await RisingEdge(dut.clk_i)
    dut.reg_addr_i.value = address
    dut.reg_wdata_i.value = data
    dut.reg_we_i.value = 1
    await RisingEdge(dut.clk_i)
    dut.reg_we_i.value = 0


async def read_register(dut, address):
    await RisingEdge(dut.clk_i)
    dut.reg_addr_i.value = address
    await ReadOnly()
    value = int(dut.reg_rdata_o.value)
    await RisingEdge(dut.clk_i)
    return value


async def train(dut, model, limit=CYCLE_LIMIT):
    """Sets the model's preamble mode, starts training and waits for done; returns the figures of
    the run, or None past limit."""
    mode = preamble_bit(model.preamble)
    await write_register(dut, ADDR_CTRL, mode)
    await write_register(dut, ADDR_CTRL, mode | CTRL_START)
    for _ in range(limit):
        await RisingEdge(dut.clk_i)
        await ReadOnly()
        if int(dut.done_o.value):
            break
    else:
        return None

    await RisingEdge(dut.clk_i)
    status = await read_register(dut, ADDR_STATUS)
    trained = await read_register(dut, ADDR_TRAINED)
    clocks = await read_register(dut, ADDR_WORD_CLOCKS)
    control = await read_register(dut, ADDR_CTRL)
    deskew = int(dut.deskew_o.value)
    return {
        "preamble": "toggle" if control & CTRL_TOGGLE else "static",
        "preamble_port": int(dut.preamble_o.value),
        "done": bool(status & 0x2),
        "fail": bool(status & 0x4),
        "error": (status >> 5) & 0xF,
        "split": bool(status & 0x400),
        "word_clocks": clocks,
        "starve": trained & 0xF,
        "dcd": (trained >> 4) & 0x7,
        "deskew": [(deskew >> (6 * bit)) & 0x3F for bit in range(BITS)],
        "step": (trained >> 13) & 0x3,
        "step_port": int(dut.dsk_step_o.value),
        "narrowest": int(dut.u_train.u_coarse.width_min_q.value),
        "gate_slot": (trained >> 8) & 0x1F,
        "code_changes": model.code_changes,
    }


async def run_case(dut, timing, skews_ps, preamble, phase_ps=0.0, strobe=True, limit=CYCLE_LIMIT, record=False):
    await start(dut)
    model = LaneModel(dut, timing, skews_ps, preamble, phase_ps, strobe, record)
    cocotb.start_soon(model.run())
    result = await train(dut, model, limit)
    return result, model
