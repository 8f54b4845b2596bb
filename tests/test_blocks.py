# ------------------------------------------------------------------------
# test_blocks.py: tables and checks of the block runs
# ------------------------------------------------------------------------

import numpy as np
import pytest

from model import blocks

PS = 1e-12
NS = 1e-9
STEP = 1e-12
RAMP = 50e-12


def square(edges, stop, start_level=-1.0):
    """A +-1 waveform with linear ramps centred on the given edge times, on a 1 ps grid."""
    times, levels = [0.0], [start_level]
    level = start_level
    for edge in edges:
        times += [edge - RAMP / 2, edge + RAMP / 2]
        levels += [level, -level]
        level = -level
    times.append(stop)
    levels.append(level)
    grid = np.arange(0.0, stop, STEP)
    return grid, np.interp(grid, times, levels)


def edge_waves(source, output, stop, nodes, lost=None):
    """A source and an output square wave on their edges, the negative legs at zero and a steady
    bias node, as a run would give them: nodes names the source pair, the output pair and the bias
    node. lost drops one output edge pair."""
    output = list(output)
    if lost is not None:
        del output[lost:lost + 2]
    t, source_wave = square(source, stop)
    _, output_wave = square(output, stop)
    zero = np.zeros_like(t)
    source_p, source_n, output_p, output_n, bias = nodes
    return {"time": t, f"v({source_p})": source_wave, f"v({source_n})": zero, f"v({output_p})": output_wave,
            f"v({output_n})": zero, f"v({bias})": np.full_like(t, 0.5)}


# ------------------------------------------------------------------------
# Bias check
# ------------------------------------------------------------------------

def test_bias_check_passes_a_settled_node_and_fails_a_late_one():
    t = np.linspace(0, 40 * NS, 4001)
    settled = {"v(ib)": 0.5 * (1 - np.exp(-t / (2 * NS)))}
    blocks.bias_settled(t, settled, ["ib"], 20 * NS)
    late = {"v(ib)": 0.5 * (1 - np.exp(-t / (8 * NS)))}
    with pytest.raises(blocks.BlockError, match="BIAS_SETTLE"):
        blocks.bias_settled(t, late, ["ib"], 20 * NS)


# ------------------------------------------------------------------------
# Strobe path and strobe codes
# ------------------------------------------------------------------------

EXTRA = {"rise": [150 * PS, 60 * PS, 25 * PS, 10 * PS], "fall": [100 * PS, 40 * PS, 20 * PS, 5 * PS]}
PATH_DELAY = {"rise": 1.50 * NS, "fall": 1.46 * NS}


def path_waves(lost=None):
    """Pad edges of one burst and pin edges a fixed delay later, with extra delay on the first
    four of each sense; lost drops one pin edge."""
    pad = [blocks.BURST_START + index * blocks.UI for index in range(blocks.PATH_BITS)]
    pins = []
    for number, time in enumerate(pad):
        edge = "rise" if number % 2 == 0 else "fall"
        extra = EXTRA[edge][number // 2] if number < 8 else 0.0
        pins.append(time + PATH_DELAY[edge] + extra)
    return edge_waves(pad, pins, pad[-1] + 4 * NS, ("dqs_pad_t", "dqs_pad_c", "clk", "clkb", "ib_pre_dqs"), lost)


def test_strobe_path_reads_the_settled_delay_and_the_first_edges():
    found = blocks.strobe_path(path_waves())
    for edge in ("rise", "fall"):
        assert found[edge]["settled"] == pytest.approx(PATH_DELAY[edge], abs=1 * PS)
        assert found[edge]["spread"] == pytest.approx(0.0, abs=1 * PS)
        assert found[edge]["first"] == pytest.approx(EXTRA[edge], abs=1 * PS)
    assert found["high_pad"] == pytest.approx([500 * PS] * 4, abs=1 * PS)
    # falls take 40 ps less than rises; the first rise comes 150 ps late and the first fall
    # 100 ps late, so the first pulse is 500 - 40 - 50 = 410 ps high and the second 440 ps
    assert found["high_pins"][0] == pytest.approx(410 * PS, abs=1 * PS)
    assert found["high_pins"][1] == pytest.approx(440 * PS, abs=1 * PS)


def test_strobe_path_fails_on_a_lost_edge_pair():
    with pytest.raises(blocks.BlockError, match="whole strobe path"):
        blocks.strobe_path(path_waves(lost=10))


def code_delay(key, edge):
    starve, dcd = key
    return 1.1 * NS + 45 * PS * starve + ((dcd - 4) * 6 * PS if edge == "rise" else -(dcd - 4) * 3 * PS)


def code_waves(plan, drift=0.0, lost=None, delay=code_delay):
    """The converter copy toggling from BIAS_SETTLE and the pins a code's delay later, the code
    being the one set when the edge is launched; drift adds to the last window's delay and lost
    drops one pin edge pair."""
    starts = blocks.code_windows(plan)
    launches = list(np.arange(blocks.BIAS_SETTLE, starts[-1], blocks.UI))
    pins = []
    for number, time in enumerate(launches):
        index = max(index for index, start in enumerate(starts[:-1]) if start <= time)
        extra = drift if index == len(plan) - 1 else 0.0
        pins.append(time + delay(plan[index], "rise" if number % 2 == 0 else "fall") + extra)
    return edge_waves(launches, pins, starts[-1] + 4 * NS, ("dqs_cm", "dqs_cmb", "clk", "clkb", "ib_delay"), lost)


def test_strobe_codes_give_each_code_against_mid_codes_with_its_sign():
    plan = blocks.code_plan()
    found = blocks.strobe_codes(code_waves(plan), plan)
    assert found["rise"][(12, 4)] == pytest.approx(180 * PS, abs=1 * PS)
    assert found["rise"][(3, 4)] == pytest.approx(-225 * PS, abs=1 * PS)
    assert found["rise"][(8, 7)] == pytest.approx(18 * PS, abs=1 * PS)
    assert found["fall"][(8, 7)] == pytest.approx(-9 * PS, abs=1 * PS)
    assert found["fall"][(8, 0)] == pytest.approx(12 * PS, abs=1 * PS)
    assert found["rise"][(8, 4)] == pytest.approx(0.0, abs=1e-3 * PS)


def test_strobe_codes_fail_when_mid_codes_move_over_the_run():
    plan = blocks.code_plan()
    with pytest.raises(blocks.BlockError, match="moved"):
        blocks.strobe_codes(code_waves(plan, drift=5 * PS), plan)


def test_strobe_codes_fail_on_a_lost_edge_pair():
    plan = blocks.code_plan()
    with pytest.raises(blocks.BlockError, match="pair"):
        blocks.strobe_codes(code_waves(plan, lost=40), plan)


def test_strobe_codes_fail_when_a_window_is_too_short(monkeypatch):
    plan = blocks.code_plan()
    waves = code_waves(plan)
    monkeypatch.setattr(blocks, "CODE_WINDOW", 1.0 * NS)
    with pytest.raises(blocks.BlockError, match="CODE_WINDOW"):
        blocks.strobe_codes(waves, plan)


def test_code_plan_covers_every_code_and_ends_at_mid_codes():
    plan = blocks.code_plan()
    middle = (blocks.STARVE_MID, blocks.DCD_MID)
    assert plan[0] == plan[-1] == middle
    assert len(plan) == len(set(plan)) + 1 == 24
    assert {starve for starve, dcd in plan if dcd == blocks.DCD_MID} == set(range(16))
    assert {dcd for starve, dcd in plan if starve == blocks.STARVE_MID} == set(range(8))
    steps = [abs(b[0] - a[0]) * 45 + abs(b[1] - a[1]) * 6 for a, b in zip(plan, plan[1:])]
    assert max(steps) < 500


# ------------------------------------------------------------------------
# Deskew table
# ------------------------------------------------------------------------

def deskew_delay(code, edge):
    group, rest = divmod(code, 8)
    weights = [11, 22, 44]
    return (1.2 * NS + group * 90 * PS + sum(w * PS for bit, w in enumerate(weights) if rest >> bit & 1)
            + (2 * PS if edge == "fall" else 0.0))


def measured(codes):
    return {edge: {code: deskew_delay(code, edge) for code in codes} for edge in ("rise", "fall")}


def test_deskew_table_fills_every_code_from_groups_and_weights():
    table, error = blocks.deskew_table(measured(blocks.DESKEW_CODES))
    for edge in ("rise", "fall"):
        assert len(table[edge]) == 64
        for code in range(64):
            assert table[edge][code] == pytest.approx(deskew_delay(code, edge), abs=1e-3 * PS)
    assert error == pytest.approx(0.0, abs=1e-3 * PS)


def test_deskew_table_reports_the_worse_check_code_either_way():
    for late, early in ((31, 63), (63, 31)):
        found = measured(blocks.DESKEW_CODES)
        found["rise"][late] += 7 * PS
        found["fall"][early] -= 3 * PS
        table, error = blocks.deskew_table(found)
        assert error == pytest.approx(7 * PS, abs=1e-3 * PS)
        assert table["rise"][late] == pytest.approx(deskew_delay(late, "rise") + 7 * PS)


def test_deskew_table_fails_on_a_missing_code():
    found = measured([code for code in blocks.DESKEW_CODES if code != 40])
    with pytest.raises(blocks.BlockError, match="40"):
        blocks.deskew_table(found)


def test_deskew_delays_take_the_last_edge_each_way():
    lead = [blocks.DESKEW_START + index * blocks.UI for index in range(blocks.DESKEW_TOGGLE)]
    inputs = lead + [blocks.DESKEW_RISE, blocks.DESKEW_FALL]
    outputs = [time + 1.0 * NS for time in lead] + [blocks.DESKEW_RISE + 1.2 * NS, blocks.DESKEW_FALL + 1.25 * NS]
    t, source = square(inputs, 9 * NS)
    _, output = square(outputs, 9 * NS)
    zero = np.zeros_like(t)
    waves = {"time": t, "v(in5)": source, "v(inb5)": zero, "v(d5)": output, "v(db5)": zero}
    table = blocks.deskew_delays(waves, [5])
    assert table["rise"][5] == pytest.approx(1.2 * NS, abs=1 * PS)
    assert table["fall"][5] == pytest.approx(1.25 * NS, abs=1 * PS)
    waves["v(d5)"] = zero - 1
    with pytest.raises(blocks.BlockError):
        blocks.deskew_delays(waves, [5])


# ------------------------------------------------------------------------
# Plans and decks
# ------------------------------------------------------------------------

def test_decks_carry_their_codes():
    values = {"name": "tt", "vdd": 1.2, "vddq": 0.6, "vref": 0.18}
    body, stop, vectors = blocks.deskew_codes_deck(values, [0, 37])
    assert "xdeskew37 in37 inb37 hi lo lo hi lo hi d37 db37" in body
    assert stop > blocks.DESKEW_START + blocks.DESKEW_HIGH
    body, stop, vectors = blocks.strobe_path_deck(values, "channel.sp")
    assert body.count("bit_clock_load") == 1 and "lane_dqs" in body
    assert "v(clk)" in vectors
    body, stop, vectors = blocks.strobe_codes_deck(values, [(8, 4), (3, 6), (8, 4)])
    assert "xdelay dqs_g dqs_gb starve3 starve2 starve1 starve0 dcd2 dcd1 dcd0" in body
    assert stop == pytest.approx(blocks.code_windows([(8, 4), (3, 6), (8, 4)])[-1])
    assert "v(clk)" in vectors


def test_settling_time_is_the_last_time_outside_one_percent():
    t = np.linspace(0, 60 * NS, 6001)
    v = 0.5 * (1 - np.exp(-t / (4 * NS)))
    # 0.5 * exp(-t / 4 ns) falls to 5 mV at t = 4 ns * ln(100)
    assert blocks.settling_time(t, v) == pytest.approx(4 * NS * np.log(100), abs=0.02 * NS)


# ------------------------------------------------------------------------
# Whole data path
# ------------------------------------------------------------------------

FIRST_RISE = 70 * PS


def run_shift(edge, run, bit=None):
    """Known delay after the preamp against a run of six: rises 10 ps earlier for each bit short of
    six, a fall after a lone one 20 ps early, and the first rise after the idle 70 ps late."""
    if edge == "rise" and bit == blocks.run_lengths(blocks.RUN_BITS)["rise"][0][0]:
        return FIRST_RISE
    if edge == "rise":
        return -10 * PS * (6 - min(run, 6))
    return -20 * PS if run == 1 else 0.0


def data_waves(lose=None):
    """Pad, preamp and slicer-input waves of the run pattern, 600 ps and then 1900 ps plus the run
    shift apart; lose drops the preamp crossing of one transition (and its slicer crossing)."""
    transitions = sorted((bit, edge, run) for edge, found in blocks.run_lengths(blocks.RUN_BITS).items()
                         for bit, run in found)
    pad = [blocks.BIAS_SETTLE + 2 * blocks.TCK + bit * blocks.UI for bit, _, _ in transitions]
    preamp = [time + 600 * PS for time in pad]
    slicer = [time + 1900 * PS + run_shift(edge, run, bit) for time, (bit, edge, run) in zip(preamp, transitions)]
    if lose is not None:
        del preamp[lose:lose + 2]
        del slicer[lose:lose + 2]
    stop = pad[-1] + 5 * NS
    t, pad_wave = square(pad, stop)
    _, preamp_wave = square(preamp, stop)
    _, slicer_wave = square(slicer, stop)
    zero = np.zeros_like(t)
    return {"time": t, "v(dq_pad)": pad_wave, "v(vref)": zero, "v(xdq.dq_pp)": preamp_wave, "v(xdq.dq_pn)": zero,
            "v(xdq.dq_d)": slicer_wave, "v(xdq.dq_db)": zero, "v(ib_pre_dq)": np.full_like(t, 0.5)}


def test_run_pattern_holds_every_run_of_one_to_six_each_way():
    found = blocks.run_lengths(blocks.RUN_BITS)
    for edge in ("rise", "fall"):
        assert {run for _, run in found[edge]} == set(range(1, 7))
    assert found["rise"][0] == (6, 6) and found["fall"][0] == (7, 1)
    assert blocks.settled_edges(blocks.RUN_BITS) == {"rise": [48], "fall": [42]}


def test_data_path_gives_the_settled_delays_and_the_run_shifts():
    found = blocks.data_path(data_waves())
    assert found["rise"] == pytest.approx(2500 * PS, abs=1 * PS)
    assert found["fall"] == pytest.approx(2500 * PS, abs=1 * PS)
    assert found["run_rise"] == pytest.approx([-50 * PS, -40 * PS, -30 * PS, -20 * PS, -10 * PS, 0.0], abs=1 * PS)
    assert found["run_fall"] == pytest.approx([-20 * PS, 0.0, 0.0, 0.0, 0.0, 0.0], abs=1 * PS)
    assert found["first_rise"] == pytest.approx(FIRST_RISE, abs=1 * PS)


def test_data_path_gives_the_slope_at_the_slicer_inputs():
    # a swing of 2 over each 50 ps ramp
    assert blocks.data_path(data_waves())["slope"] == pytest.approx(2 / RAMP, rel=0.01)


def test_data_path_fails_on_a_lost_transition():
    with pytest.raises(blocks.BlockError, match="crossings at the preamp output"):
        blocks.data_path(data_waves(lose=5))


# ------------------------------------------------------------------------
# Check runs at the trained codes
# ------------------------------------------------------------------------

def crossed_delay(key, edge):
    """code_delay with a starve-dcd cross term, which a separable table cannot hold."""
    starve, dcd = key
    return code_delay(key, edge) + 2 * PS * (starve - 8) * (dcd - 4)


def separable_blocks(fixed_ps=1400.0):
    """Strobe tables of the separable sum fixed + shift(S, 4) + shift(8, D) of code_delay, in ps."""
    table = {edge: [[fixed_ps + (code_delay((starve, 4), edge) + code_delay((8, dcd), edge) - 2 * code_delay((8, 4), edge)) / PS
                     for dcd in range(8)] for starve in range(16)] for edge in ("rise", "fall")}
    quiet = [0.0] * 6
    return {"strobe_rise_ps": table["rise"], "strobe_fall_ps": table["fall"],
            "strobe_mid_ps": {"rise": fixed_ps, "fall": fixed_ps},
            "data_memory": [{"code": code, "run_rise_ps": quiet, "run_fall_ps": quiet, "first_rise_ps": 0.0}
                            for code in blocks.DATA_CODES]}


def test_check_plan_runs_each_pair_once_between_mid_codes():
    assert blocks.check_plan([(12, 6), (8, 4), (12, 6), (3, 1)]) == [(8, 4), (3, 1), (12, 6), (8, 4)]


@pytest.mark.parametrize("pairs, error_ps", [([(12, 6)], 16.0), ([(3, 1), (12, 6)], 30.0)])
def test_check_replaces_the_separable_entries_at_the_trained_codes(pairs, error_ps):
    # the cross term is 2 ps x (S - 8) x (D - 4): 16 ps at (12, 6) and 30 ps at (3, 1)
    plan = blocks.check_plan(pairs)
    found = separable_blocks()
    figures = blocks.check(found, {"strobe_check": code_waves(plan, delay=crossed_delay)}, plan, [])
    assert figures["strobe_check_error_ps"] == pytest.approx(error_ps, abs=1.0)
    assert figures["strobe_check_pairs"] == len(pairs)
    for starve, dcd in pairs:
        for edge in ("rise", "fall"):
            shift = (crossed_delay((starve, dcd), edge) - crossed_delay((8, 4), edge)) / PS
            assert found[f"strobe_{edge}_ps"][starve][dcd] == pytest.approx(1400.0 + shift, abs=1.0)
    assert found["strobe_rise_ps"][5][2] == separable_blocks()["strobe_rise_ps"][5][2]


def test_check_adds_the_memory_terms_at_a_trained_code_in_order():
    plan = blocks.check_plan([(8, 4)])
    found = separable_blocks()
    waves = {"strobe_check": code_waves(plan), blocks.data_run(17): data_waves()}
    figures = blocks.check(found, waves, plan, [17, 32])
    assert [entry["code"] for entry in found["data_memory"]] == [17, 32]
    assert found["data_memory"][0]["first_rise_ps"] == pytest.approx(FIRST_RISE / PS, abs=1.0)
    assert found["data_memory"][0]["run_fall_ps"][0] == pytest.approx(-20.0, abs=1.0)
    assert figures["data_check_code17"] == 17


def test_check_fails_clearly_on_an_old_block_file():
    plan = blocks.check_plan([(8, 4)])
    old = separable_blocks()
    old.pop("strobe_mid_ps")
    with pytest.raises(blocks.BlockError, match="no strobe_mid_ps"):
        blocks.check(old, {"strobe_check": code_waves(plan)}, plan, [])
