# ------------------------------------------------------------------------
# lane_model.py: DRAM, strobe path and demux around the RTL
# ------------------------------------------------------------------------

import bisect
from collections import deque

import cocotb
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.simtime import get_sim_time

from model import capture
from model.stimulus import prbs7

BITS            = 8
BURST_BITS      = 32
WCLK_PS         = 8000
HALF_PS         = WCLK_PS // 2
READ_LATENCY_PS = 16000    # read command to the first data edge of DQS at the pad, before the phase
GATE_DELAY_PS   = 250      # pad to the gate input
GATE_SETUP_PS   = 80       # gate_en ahead of a rising strobe edge at the gate (dqs_gate sizing)
RESET_DELAY_PS  = 2800     # gate closed this long resets the divider (slow corner)
DIVIDER_PS      = 60       # falling edge at the clock pins to rck
RCK_HIGH_PS     = 2000

# strobe edges ahead of the first data edge, and the rising edge of the divider's first load
PREAMBLE_EDGES = {"static": 0, "toggle": 4}
FIRST_LOAD     = {0: 5, 1: 7}


def bit_seed(bit):
    """PRBS7 state after 16 * bit steps from 0x7F, as the RTL seeds each bit."""
    state = 0x7F
    for _ in range(16 * bit):
        state = ((state << 1) | (((state >> 6) ^ (state >> 5)) & 1)) & 0x7F
    return state


SEEDS = [bit_seed(bit) for bit in range(BITS)]


class ModelError(RuntimeError):
    pass


class LaneModel:
    """Closes the RTL's loops through the capture rule. Each read command becomes a BL32 burst of
    PRBS7 a bit, with the DRAM's read preamble and the 1.5 tCK postamble; each strobe edge passes
    the gate or not, counts in the divider and samples every bit, and each load drives q and rck."""

    def __init__(self, dut, timing, skews_ps, preamble, phase_ps=0.0, strobe=True, record=False):
        if len(skews_ps) != BITS:
            raise ModelError(f"a byte needs {BITS} skews, not {len(skews_ps)}")
        if preamble not in PREAMBLE_EDGES:
            raise ModelError(f"the read preamble is one of {', '.join(PREAMBLE_EDGES)}, not {preamble!r}")
        self.dut = dut
        self.preamble = preamble
        self.timing = timing
        self.skews_ps = [float(skew) for skew in skews_ps]
        self.phase_ps = float(phase_ps)
        self.strobe = strobe
        self.record = record
        self.rng = capture.generator()
        self.bits = [prbs7(BURST_BITS, seed) for seed in SEEDS]
        self.ui_ps = timing["ui_ps"]
        self.latency_ps = READ_LATENCY_PS

        self.edges = []               # (latch time, burst start, UI index) still to come
        self.last_edge_ps = None
        self.closed_since = None
        self.open = False
        self.count = 0
        self.history = [deque([0] * 8, maxlen=8) for _ in range(BITS)]
        self.burst_codes = {}
        self.pending_rck = False
        self.code_changes = 0
        self.trace = []

    # --------------------------------------------------------------------
    # Per word clock
    # --------------------------------------------------------------------

    async def run(self):
        dut = self.dut
        previous_command = 0
        while True:
            await RisingEdge(dut.clk_i)
            await ReadOnly()
            now = int(get_sim_time("ps"))
            codes = self._codes()

            if previous_command:
                self._schedule(now)
            previous_command = int(dut.rd_cmd_o.value)

            if self.record:
                self._record(now, codes)
            self._half(now, codes)

            # gate_en_o can change on the falling edge in the toggling mode
            await FallingEdge(dut.clk_i)
            await ReadOnly()
            self._half(int(get_sim_time("ps")), self._codes())

    def _half(self, now, codes):
        gate = int(self.dut.gate_en_o.value)
        if gate:
            if self.closed_since is not None and now - self.closed_since >= RESET_DELAY_PS:
                self.count = 0
            self.closed_since = None
        elif self.closed_since is None:
            self.closed_since = now
        self._edges(now, gate, int(self.dut.preamble_o.value), codes)

    def _record(self, now, codes):
        burst = self.dut.u_burst
        passed = None
        if int(burst.result_valid_o.value):
            passed = bin(int(burst.even_pass_o.value) & int(burst.odd_pass_o.value)).count("1")
        self.trace.append({"wclk": now // WCLK_PS, "step": int(self.dut.u_train.step_o.value),
                           "starve": codes[0], "dcd": codes[1], "deskew": list(codes[2]), "dsk_step": codes[3],
                           "passed": passed})

    def _codes(self):
        dut = self.dut
        deskew = int(dut.deskew_o.value)
        return (int(dut.starve_o.value), int(dut.dcd_o.value),
                tuple((deskew >> (6 * bit)) & 0x3F for bit in range(BITS)), int(dut.dsk_step_o.value))

    def _schedule(self, command_ps):
        if not self.strobe:
            return
        start = command_ps + self.latency_ps + self.phase_ps
        first = start - PREAMBLE_EDGES[self.preamble] * self.ui_ps
        if self.last_edge_ps is not None and first <= self.last_edge_ps:
            raise ModelError(f"the burst at {start} ps overlaps the one before; the bench DRAM sends no seamless reads")
        self.last_edge_ps = start + (BURST_BITS + 1) * self.ui_ps
        for index in range(-PREAMBLE_EDGES[self.preamble], BURST_BITS + 2):
            latch_ps = start + index * self.ui_ps + GATE_DELAY_PS - GATE_SETUP_PS
            bisect.insort(self.edges, (latch_ps, start, index))

    # --------------------------------------------------------------------
    # Strobe edges of this word clock
    # --------------------------------------------------------------------

    def _edges(self, now, gate, toggle, codes):
        while self.edges and self.edges[0][0] < now + HALF_PS:
            _, start, index = self.edges.pop(0)
            if start not in self.burst_codes:
                self.burst_codes[start] = codes
            elif self.burst_codes[start] != codes:
                self.code_changes += 1

            # The gate latches gate_en while the strobe is low, so a falling edge passes only
            # after a rising edge that passed, and a gate opened late loses whole strobe cycles.
            rising = index % 2 == 0
            if rising:
                self.open = bool(gate)
            if not self.open:
                continue

            starve, dcd, deskew, step = codes
            edge = "rise" if rising else "fall"
            pins_ps = start + index * self.ui_ps + self.timing[f"strobe_{edge}_ps"][starve][dcd]
            pins_ps += self._first_ps(edge, index)

            if rising:
                self.count += 1
                first = FIRST_LOAD[toggle]
                if self.count >= first and (self.count - first) % 4 == 0:
                    word = 0
                    for bit in range(BITS):
                        for position, value in enumerate(self.history[bit]):
                            word |= value << (8 * bit + position)
                    cocotb.start_soon(self._drive_q(pins_ps, word))
                    self.pending_rck = True
            elif self.pending_rck:
                self.pending_rck = False
                cocotb.start_soon(self._drive_rck(pins_ps + DIVIDER_PS))

            for bit in range(BITS):
                self.history[bit].append(self._sample(bit, starve, dcd, deskew[bit], step, index))

    def _first_ps(self, edge, index):
        # The toggling preamble's own cycles leave the idle as a static burst's first cycles do.
        if index < 0:
            return self.timing["strobe_first_ps"][edge][(index + PREAMBLE_EDGES[self.preamble]) // 2]
        if index // 2 < capture.FIRST_EDGES:
            return self.timing[capture.first_table(self.preamble)][edge][index // 2]
        return 0.0

    def _sample(self, bit, starve, dcd, deskew, step, index):
        # preamble edges sample whatever the undriven DQ line holds
        if index < 0:
            return self.rng.getrandbits(1)
        position = capture.sample_position_ps(self.timing, self.skews_ps[bit], starve, dcd, deskew, step, index,
                                              preamble=self.preamble)
        offset = capture.bit_offset(self.timing, position)
        if offset is not None and 0 <= index + offset < BURST_BITS:
            return self.bits[bit][index + offset]
        return self.rng.getrandbits(1)

    # --------------------------------------------------------------------
    # Demux outputs
    # --------------------------------------------------------------------

    async def _drive_q(self, at_ps, word):
        await Timer(max(1, round(at_ps - get_sim_time("ps"))), unit="ps")
        self.dut.q_i.value = word

    async def _drive_rck(self, at_ps):
        await Timer(max(1, round(at_ps - get_sim_time("ps"))), unit="ps")
        self.dut.rck_i.value = 1
        await Timer(RCK_HIGH_PS, unit="ps")
        self.dut.rck_i.value = 0
