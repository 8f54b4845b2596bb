# ------------------------------------------------------------------------
# test_blocks.py: tables and checks of the block runs
# ------------------------------------------------------------------------

import re

import numpy as np
import pytest

from model import blocks, spice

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
NODE_DELAY = {"preamp": 180 * PS, "converter": 420 * PS}
PAD_DELAY  = 40 * PS
PAD_FIRST  = {"rise": [12 * PS, 0.0, 0.0, 0.0], "fall": [-8 * PS, 0.0, 0.0, 0.0]}
LEAD_EXTRA = 300 * PS


def path_waves(lost=None, preamble="static"):
    """Pad edges of one burst and pin edges a fixed delay later, with extra delay on the first
    four of each sense and a shift at the pads on the first of each; lost drops one pin edge. The
    toggling preamble's four edges go ahead of the burst with LEAD_EXTRA more delay to the pins,
    and the path is longer than the preamble, so those edges reach the pins after the burst starts."""
    lead = 4 if preamble == "toggle" else 0
    pad, pins = [], []
    for number in range(-lead, blocks.PATH_BITS):
        edge = "rise" if number % 2 == 0 else "fall"
        time = blocks.BURST_START + PAD_DELAY + number * blocks.UI
        if 0 <= number < 8:
            time += PAD_FIRST[edge][number // 2]
        extra = EXTRA[edge][number // 2] if 0 <= number < 8 else LEAD_EXTRA if number < 0 else 0.0
        pad.append(time)
        pins.append(time + PATH_DELAY[edge] + extra)
    waves = edge_waves(pad, pins, pad[-1] + 4 * NS, ("dqs_pad_t", "dqs_pad_c", "clk", "clkb", "ib_pre_dqs"), lost)
    for positive, negative, delay in (("dqs_pp", "dqs_pn", NODE_DELAY["preamp"]),
                                      ("dqs_cm", "dqs_cmb", NODE_DELAY["converter"])):
        t, wave = square([time + delay for time in pad], pad[-1] + 4 * NS)
        waves[f"v(xdqs.{positive})"] = wave
        waves[f"v(xdqs.{negative})"] = np.zeros_like(t)
    return waves


@pytest.mark.parametrize("preamble", ["static", "toggle"])
def test_strobe_path_reads_the_settled_delay_and_the_first_edges(preamble):
    found = blocks.strobe_path(path_waves(preamble=preamble), preamble)
    for edge in ("rise", "fall"):
        assert found[edge]["settled"] == pytest.approx(PATH_DELAY[edge], abs=1 * PS)
        assert found[edge]["spread"] == pytest.approx(0.0, abs=1 * PS)
        assert found[edge]["first"] == pytest.approx(EXTRA[edge], abs=1 * PS)
        assert found["pad_shift"][edge] == pytest.approx(PAD_FIRST[edge], abs=1 * PS)
        moved = [shift + extra for shift, extra in zip(PAD_FIRST[edge], EXTRA[edge])]
        assert found["pins_shift"][edge] == pytest.approx(moved, abs=1 * PS)
    # the first pad pulse starts 12 ps late and ends 8 ps early
    assert found["high_pad"] == pytest.approx([480 * PS] + [500 * PS] * 3, abs=1 * PS)
    # falls take 40 ps less than rises; the first rise comes 150 + 12 ps late and the first fall
    # 100 - 8 ps late, so the first pulse is 500 - 40 - 70 = 390 ps high and the second 440 ps
    assert found["high_pins"][0] == pytest.approx(390 * PS, abs=1 * PS)
    assert found["high_pins"][1] == pytest.approx(440 * PS, abs=1 * PS)
    for edge in ("rise", "fall"):
        assert found["nodes"][edge] == pytest.approx([PAD_DELAY, PAD_DELAY + NODE_DELAY["preamp"],
                                                      PAD_DELAY + NODE_DELAY["converter"], PAD_DELAY + PATH_DELAY[edge]],
                                                     abs=1 * PS)


def test_strobe_path_fails_on_a_lost_edge_pair():
    with pytest.raises(blocks.BlockError, match="whole strobe path"):
        blocks.strobe_path(path_waves(lost=10), "static")


def test_strobe_path_of_the_wrong_mode_fails():
    # read as static, the toggling run's preamble edges would be taken for the burst's
    with pytest.raises(blocks.BlockError, match="whole strobe path"):
        blocks.strobe_path(path_waves(preamble="toggle"), "static")
    with pytest.raises(blocks.BlockError, match="read preamble"):
        blocks.strobe_path(path_waves(), "toggling")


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
    # slot 1 holds code 5, and slot 0 a code 0.1 ns faster each way
    _, quick = square([time - 0.1 * NS for time in outputs], 9 * NS)
    waves = {"time": t, "v(in0)": source, "v(inb0)": zero, "v(d0)": quick, "v(db0)": zero,
             "v(in1)": source, "v(inb1)": zero, "v(d1)": output, "v(db1)": zero}
    table = blocks.deskew_delays(waves, [0, 5])
    assert table["rise"][5] == pytest.approx(1.2 * NS, abs=1 * PS)
    assert table["fall"][5] == pytest.approx(1.25 * NS, abs=1 * PS)
    assert table["rise"][0] == pytest.approx(1.1 * NS, abs=1 * PS)
    waves["v(d1)"] = zero - 1
    with pytest.raises(blocks.BlockError, match="code 5"):
        blocks.deskew_delays(waves, [0, 5])
    del waves["v(db1)"]
    with pytest.raises(blocks.BlockError, match=r"no v\(db1\)"):
        blocks.deskew_delays(waves, [0, 5])


def test_deskew_runs_fill_every_slot_and_cover_every_code():
    runs = blocks.deskew_runs()
    assert all(len(codes) == blocks.DESKEW_SLOTS for codes in runs)
    assert sorted(code for codes in runs for code in codes) == sorted(blocks.DESKEW_CODES)
    with pytest.raises(blocks.BlockError, match="7 deskew codes"):
        blocks.deskew_codes_bench(runs[0][:7], "short", 3)
    with pytest.raises(blocks.BlockError, match="step setting 4"):
        blocks.deskew_codes_bench(runs[0], "coarse", 4)


# ------------------------------------------------------------------------
# Plans and decks
# ------------------------------------------------------------------------

VALUES = {"name": "tt", "vdd": 1.2, "vddq": 0.6, "vref": 0.18}


def test_benches_carry_their_codes_and_run_ends():
    bench = blocks.deskew_codes_bench([0, 37, 1, 2, 4, 8, 16, 63], "deskew_codes0_step1", 1)
    assert bench.settings["code1"] == 37 and bench.settings["code7"] == 63 and bench.settings["setting"] == 1
    assert bench.settings["tstop"] == pytest.approx(blocks.DESKEW_STOP)
    path = blocks.strobe_path_bench("static")
    assert (path.settings["starve"], path.settings["dcd"]) == (blocks.STARVE_MID, blocks.DCD_MID)
    assert "ven_dqs en_dqs" in path.sources["stimulus.sp"] and "vlevel_dqs_c" in path.sources["stimulus.sp"]
    # the last measured fall leaves the driver 25 UI into the burst, a UI of flight and LONGEST after
    assert path.settings["tstop"] == pytest.approx(blocks.BURST_START + 26 * blocks.UI + blocks.LONGEST)
    toggle = blocks.strobe_path_bench("toggle")
    assert (path.name, path.settings["tgl"]) == ("strobe_path", 0)
    assert (toggle.name, toggle.settings["tgl"]) == ("strobe_path_toggle", 1)
    assert toggle.settings["tstop"] == path.settings["tstop"]
    assert toggle.sources["stimulus.sp"] != path.sources["stimulus.sp"]
    with pytest.raises(blocks.BlockError, match="read preamble"):
        blocks.strobe_path_bench("none")
    data = blocks.data_path_bench(17, 2)
    assert data.name == "data_path17_step2" and data.settings["code"] == 17 and data.settings["setting"] == 2
    assert blocks.data_path_bench(blocks.DESKEW_MID, blocks.STEP_MID).name == "data_path32"
    assert (data.settings["starve"], data.settings["dcd"], data.settings["tgl"]) == (blocks.STARVE_MID, blocks.DCD_MID, 1)
    checked = blocks.check_benches(VALUES, [(8, 4)], [(17, 2), (32, 3), (17, 0)], {(17, 2): (6, 5)})[0]
    assert [(bench.name, bench.settings["starve"], bench.settings["dcd"]) for bench in checked[1:]] == \
           [("data_path17_step0", 8, 4), ("data_path17_step2", 6, 5)]
    names = {line.split()[0] for line in data.sources["stimulus.sp"].replace("\n+", " ").splitlines()}
    assert names == {"vlevel_dq", "vlevel_dqs_t", "vlevel_dqs_c", "ven_dqs"}
    # the last transition of the run pattern is the fall at bit 49
    assert data.settings["tstop"] == pytest.approx(blocks.BURST_START + 50 * blocks.UI + blocks.LONGEST)


def test_strobe_code_stimulus_steps_each_bit_at_the_window_starts():
    plan = [(8, 4), (3, 6), (8, 4)]
    bench = blocks.strobe_codes_bench(VALUES, plan, "strobe_check")
    starts = blocks.code_windows(plan)
    assert bench.name == "strobe_check" and bench.settings["tstop"] == pytest.approx(starts[-1])
    assert bench.settings["strobe_start"] == blocks.BIAS_SETTLE
    lines = {line.split()[0]: line for line in bench.sources["stimulus.sp"].replace("\n+", " ").splitlines()}
    assert set(lines) == {f"vsrc_starve{bit}" for bit in range(4)} | {f"vsrc_dcd{bit}" for bit in range(3)}
    # starve bit 0 is low at 8 and high at 3; dcd bit 1 is low at 4 and high at 6
    for name, levels, times in (("vsrc_starve0", [0.0, 1.2, 0.0], starts[1:]), ("vsrc_dcd1", [0.0, 1.2, 0.0], starts[1:])):
        values = [float(word) for word in lines[name].split("pwl(")[1].rstrip(")").split()]
        for time, before, after in zip(times, levels, levels[1:]):
            assert np.interp(time - 31e-12, values[0::2], values[1::2]) == pytest.approx(before)
            assert np.interp(time + 51e-12, values[0::2], values[1::2]) == pytest.approx(after)


def test_deck_parts_read_the_one_wrdata_line_and_its_continuations(tmp_path):
    deck = tmp_path / "block_test.sp"
    deck.write_text("test deck\nr1 a 0 1k\n.control\ntran 1n 2n\nwrdata test.data v(a)\n+ v(b)\n.endc\n.end\n")
    title, body, data, vectors = blocks.deck_parts(deck)
    assert title == "test deck" and data == "test.data" and vectors == ["v(a)", "v(b)"]
    deck.write_text("test deck\nr1 a 0 1k\n.control\ntran 1n 2n\n.endc\n.end\n")
    with pytest.raises(blocks.BlockError, match="one wrdata line"):
        blocks.deck_parts(deck)
    with pytest.raises(blocks.BlockError, match="no block deck"):
        blocks.deck_parts(tmp_path / "nodeck.sp")


@pytest.mark.parametrize("bench", blocks.benches(VALUES)[0], ids=lambda bench: bench.name)
def test_every_block_deck_takes_what_its_run_writes(bench):
    _, body, _, vectors = blocks.deck_parts(blocks.BENCHES / bench.deck)
    assert set(blocks.run_files(body)) - {"channel.sp"} == {"settings.sp"} | set(bench.sources)
    assert len(vectors) == len(set(vectors)) >= 5
    words = set(re.findall(r"\{([^}]*)\}", body))
    used = {name for name in bench.settings if any(re.search(rf"\b{name}\b", word) for word in words)}
    assert used == set(bench.settings)


def test_a_run_fails_when_its_deck_and_its_files_disagree(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "BENCHES", tmp_path)
    (tmp_path / "block_test.sp").write_text("test deck\n.include settings.sp\n.control\nwrdata t.data v(a)\n.endc\n.end\n")
    bench = blocks.Bench("test", "block_test.sp", {"tstop": 1e-9}, {"stimulus.sp": "vsrc a 0 1\n"})
    with pytest.raises(blocks.BlockError, match="includes settings.sp, and the run writes settings.sp, stimulus.sp"):
        blocks.run_bench(bench, tmp_path / "run", "tt")
    (tmp_path / "block_test.sp").write_text("test deck\n.include settings.sp\n.include channel.sp\n"
                                            ".control\nwrdata t.data v(a)\n.endc\n.end\n")
    with pytest.raises(blocks.BlockError, match="includes channel.sp, settings.sp, and the run writes settings.sp$"):
        blocks.run_bench(blocks.Bench("test", "block_test.sp", {"tstop": 1e-9}), tmp_path / "run", "tt")


def test_settings_are_written_as_exact_parameters():
    text = blocks.settings_text({"tstop": 3.1e-08, "code": 32, "edge": 0.1 + 0.2})
    assert ".param tstop = 3.1e-08\n" in text and ".param code  = 32\n" in text
    assert float(text.split("edge  = ")[1]) == 0.1 + 0.2


def test_cpu_figures_name_each_run_and_sum_them():
    figures = blocks.cpu_figures({"preamp": 12.5, "slicer": 30.0}, "block_cpu_seconds")
    assert figures == {"preamp_cpu_seconds": 12.5, "slicer_cpu_seconds": 30.0, "block_cpu_seconds": 42.5}


def test_a_netlist_with_the_lane_in_it_is_taken_alone(tmp_path, monkeypatch):
    lane = (blocks.ROOT / "circuits" / "lane.sp").read_text()
    whole = tmp_path / "whole.sp"
    whole.write_text(".subckt slicer inp inn clk q qb vdd vss\n.ends\n" + lane)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(whole))
    assert blocks.cells_text() == f'.include "{whole}"\n'
    leaves = tmp_path / "leaves.sp"
    leaves.write_text(".subckt slicer inp inn clk q qb vdd vss\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(leaves))
    assert blocks.cells_text().count(".include") == 2 and "circuits/lane.sp" in blocks.cells_text()


def test_a_missing_vector_fails_by_name():
    with pytest.raises(blocks.BlockError, match=r"preamp run: the run wrote no v\(vref\)"):
        blocks.preamp({"time": np.arange(3.0), "v(xdq.dq_rx)": np.zeros(3)})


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
    _, converter_wave = square([time + 300 * PS for time in preamp], stop)
    zero = np.zeros_like(t)
    return {"time": t, "v(dq_pad)": pad_wave, "v(vref)": zero, "v(xdq.dq_pp)": preamp_wave, "v(xdq.dq_pn)": zero,
            "v(xdq.dq_cm)": converter_wave, "v(xdq.dq_cmb)": zero,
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
    # nodes after runs of five and six: a rise after five zeros comes 10 ps early
    assert found["nodes"]["rise"] == pytest.approx([0.0, 600 * PS, 900 * PS, 2495 * PS], abs=1 * PS)
    assert found["nodes"]["fall"] == pytest.approx([0.0, 600 * PS, 900 * PS, 2500 * PS], abs=1 * PS)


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
            "data_memory": [{"step": blocks.STEP_MID, "code": code, "run_rise_ps": quiet, "run_fall_ps": quiet, "first_rise_ps": 0.0}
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
    waves = {"strobe_check": code_waves(plan), blocks.data_run(17, 0): data_waves()}
    figures = blocks.check(found, waves, plan, [(17, 0), (32, 3)])
    assert [(entry["step"], entry["code"]) for entry in found["data_memory"]] == [(0, 17), (3, 32)]
    assert found["data_memory"][0]["first_rise_ps"] == pytest.approx(FIRST_RISE / PS, abs=1.0)
    assert found["data_memory"][0]["run_fall_ps"][0] == pytest.approx(-20.0, abs=1.0)
    assert figures["data_check_code17_step0"] == 17


def test_check_fails_clearly_on_an_old_block_file():
    plan = blocks.check_plan([(8, 4)])
    old = separable_blocks()
    old.pop("strobe_mid_ps")
    with pytest.raises(blocks.BlockError, match="no strobe_mid_ps"):
        blocks.check(old, {"strobe_check": code_waves(plan)}, plan, [])


# ------------------------------------------------------------------------
# CPU time of a run
# ------------------------------------------------------------------------

def test_execute_gives_the_log_and_the_cpu_time_of_its_own_run(tmp_path):
    deck = ("ladder\nv1 in 0 pulse(0 1 1n 1n 1n 5n 20n)\nr1 in a 1k\nc1 a 0 1p\nr2 a b 1k\nc2 b 0 1p\n"
            ".control\ntran 1p 400n\nmeas tran top max v(b)\n.endc\n.end\n")
    short = deck.replace("tran 1p 400n", "tran 1p 20n")
    log, seconds = spice.execute(deck, tmp_path / "long")
    _, quick = spice.execute(short, tmp_path / "short")
    assert "top" in log and 0 < quick < seconds < 60


def test_preamp_averages_step_windows_of_unequal_length():
    # a gain of 3 and a 40 ps lag; the fall crosses 0.7 ps later in its window than the rise
    up, down, ramp, top, stop = blocks.preamp_times()
    t = np.arange(0.0, stop, 0.5 * PS)
    step = blocks.STEP_MV * 1e-3
    pin = np.where((t >= up) & (t < down + 0.7 * PS), step, -step)
    low, high = (blocks.DC_LOW_MV - blocks.DC_SPARE_MV) * 1e-3, (blocks.DC_HIGH_MV + blocks.DC_SPARE_MV) * 1e-3
    pin = np.where(t >= ramp, np.interp(t, [ramp, ramp + 1e-9, top, stop], [low, low, high, low]), pin)
    out = np.empty_like(t)
    out[0] = 3 * pin[0]
    decay = np.exp(-0.5 * PS / (40 * PS))
    for index in range(1, t.size):
        out[index] = decay * out[index - 1] + (1 - decay) * 3 * pin[index]
    waves = {"time": t, "v(xdq.dq_rx)": pin, "v(vref)": np.zeros_like(t), "v(xdq.dq_pp)": out,
             "v(xdq.dq_pn)": np.zeros_like(t), "v(ib_pre_dq)": np.full_like(t, 0.5)}
    found = blocks.preamp(waves)
    # the response per mV of input step settles at the gain
    assert found["step_mv"][-1] == pytest.approx(3.0, rel=0.01)
    assert found["step_mv"][0] == pytest.approx(0.0, abs=0.05)


def test_a_start_check_cuts_every_block_run_short_and_no_longer():
    values = spice.corner_values("tt")
    for bench in blocks.benches(values)[0]:
        short = blocks.shortened(bench, 40e-9)
        assert short.settings["tstop"] == pytest.approx(min(40e-9, bench.settings["tstop"]))
        assert {key: value for key, value in short.settings.items() if key != "tstop"} == \
               {key: value for key, value in bench.settings.items() if key != "tstop"}
    with pytest.raises(blocks.BlockError, match="positive"):
        blocks.shortened(bench, 0.0)


# ------------------------------------------------------------------------
# Slicer run, per edge
# ------------------------------------------------------------------------

VDD        = 1.2
NOMINAL    = 100e-12
CLOCK_RAMP = 50e-12


def ramp_wave(t, edges, high_first=False):
    """0 to VDD square wave with linear ramps centred on the edge times."""
    level = VDD if high_first else 0.0
    times, levels = [0.0], [level]
    for edge in edges:
        times += [edge - CLOCK_RAMP / 2, edge + CLOCK_RAMP / 2]
        levels += [level, VDD - level]
        level = VDD - level
    times.append(t[-1])
    levels.append(level)
    return np.interp(t, times, levels)


def latch_nodes(t, clocks, found):
    """on and op of a slicer deciding (side, delay) at each clock edge; side 0 pulls on low,
    side 1 op, and both recharge half a period after the edge."""
    nodes = [np.full_like(t, VDD), np.full_like(t, VDD)]
    for clock, (side, delay) in zip(clocks, found):
        if side >= 0:
            inside = (t > clock + delay - 5 * PS) & (t < clock + blocks.TCK / 2)
            fall = np.clip((t - clock - delay) / (10 * PS) + 0.5, 0, 1)
            nodes[side] = np.where(inside, VDD * (1 - fall), nodes[side])
    return nodes


def slicer_waves(edges, skew=0.0, first_toggles=True):
    """Waves of a slicer run whose slicers on each edge have the aperture, sampling offset, input
    offset, smallest resolved input and clk to q given in edges, by edge. clkb comes skew late,
    which moves the differential crossing by half of it. Without first_toggles the full-swing
    slots' latches start in the state of their first decision, so q first moves at the second
    clock edge."""
    stop = blocks.slicer_bench().settings["tstop"]
    t = np.arange(0.0, stop, STEP)
    rises = [blocks.slicer_clock(index) for index in range(blocks.SLICER_EDGES + 1)]
    falls = [time + blocks.TCK / 2 for time in rises]
    clock = sorted(rises + falls)
    waves = {"time": t}
    for copy in range(blocks.slicer_copies()):
        waves[f"v(clk{copy})"] = ramp_wave(t, clock)
        waves[f"v(clkb{copy})"] = ramp_wave(t, [time + skew for time in clock], high_first=True)
    for edge, figures in edges.items():
        pins = np.array([time + (skew if edge == "fall" else 0.0) for time in (rises if edge == "rise" else falls)])
        pins = pins[:blocks.SLICER_EDGES]
        prefix = "f" if edge == "fall" else ""
        aperture, sampling = figures["aperture"] * PS, figures["sampling"] * PS
        for index, offset in enumerate(blocks.APERTURE_GRID):
            data = blocks.slicer_clock(blocks.TEST_EDGE, edge) + offset
            found = []
            for pin in pins:
                distance = data - pin - sampling
                # the delay passes 1.1 times nominal a quarter of 2 apertures from the instant
                stretch = 0.2 * max(0.0, 1 - abs(distance) / aperture)
                found.append((1 if distance < 0 else 0, NOMINAL * (1 + stretch)))
            waves[f"v(x{prefix}a{index}.xs.on)"], waves[f"v(x{prefix}a{index}.xs.op)"] = latch_nodes(t, pins, found)
        for index, millivolts in enumerate(blocks.OFFSET_GRID):
            found = [(1 if millivolts > figures["offset"] else 0, NOMINAL)] * pins.size
            waves[f"v(x{prefix}o{index}.xs.on)"], waves[f"v(x{prefix}o{index}.xs.op)"] = latch_nodes(t, pins, found)
        for index, millivolts in enumerate(blocks.RESOLVE_GRID + [blocks.FULL_SWING]):
            side = millivolts >= figures["resolve"]
            found = [(number % 2 if side else -1, NOMINAL) for number in range(pins.size)]
            waves[f"v(x{prefix}r{index}.xs.on)"], waves[f"v(x{prefix}r{index}.xs.op)"] = latch_nodes(t, pins, found)
        # q rises 20 ps later than it falls about the nominal clk to q
        toggles = [pin + (figures["clk_to_q"] + (10 if number % 2 == 0 else -10)) * PS
                   for number, pin in enumerate(pins)]
        if first_toggles:
            waves[f"v(q_{prefix}r{len(blocks.RESOLVE_GRID)})"] = ramp_wave(t, toggles)
        else:
            waves[f"v(q_{prefix}r{len(blocks.RESOLVE_GRID)})"] = ramp_wave(t, toggles[1:], high_first=True)
    return waves


RISE = {"aperture": 40.0, "sampling": 32.5, "offset": 0.75, "resolve": 5.0, "clk_to_q": 150.0}
FALL = {"aperture": 20.0, "sampling": 47.5, "offset": -1.5, "resolve": 2.0, "clk_to_q": 180.0}


@pytest.mark.parametrize("rise, fall", [(RISE, FALL), (FALL, RISE)])
def test_slicer_gives_each_edge_its_own_figures_and_the_worse_one(rise, fall):
    found = blocks.slicer(slicer_waves({"rise": rise, "fall": fall}), VDD)
    for edge, figures in (("rise", rise), ("fall", fall)):
        assert found[f"aperture_{edge}_ps"] == pytest.approx(figures["aperture"], abs=0.05)
        assert found[f"sampling_offset_{edge}_ps"] == pytest.approx(figures["sampling"], abs=0.05)
        assert found[f"offset_{edge}_mv"] == pytest.approx(figures["offset"])
        assert found[f"resolve_{edge}_mv"] == figures["resolve"]
        assert found[f"clk_to_q_{edge}_ps"] == pytest.approx(figures["clk_to_q"], abs=0.5)
    assert found["aperture_ps"] == pytest.approx(40.0, abs=0.05)
    assert found["offset_mv"] == pytest.approx(-1.5)
    assert found["resolve_mv"] == 5.0
    assert found["clk_to_q_ps"] == pytest.approx(180.0, abs=0.5)
    assert found["clock_rise_20_80_ps"] == pytest.approx(0.6 * CLOCK_RAMP / PS, abs=0.1)
    assert "sampling_offset_ps" not in found


def test_slicer_refers_each_edge_to_its_own_differential_crossing():
    # clkb 10 ps late: the rising crossing comes 5 ps after the clk pin, the falling one 5 ps
    # before the clkb pin. The centre falls midway between grid points, so a shift of a whole
    # grid step keeps it exact.
    found = blocks.slicer(slicer_waves({"rise": RISE, "fall": RISE}, skew=10 * PS), VDD)
    assert found["sampling_offset_rise_ps"] == pytest.approx(RISE["sampling"] - 5.0, abs=0.05)
    assert found["sampling_offset_fall_ps"] == pytest.approx(RISE["sampling"] + 5.0, abs=0.05)


@pytest.mark.parametrize("first_toggles", [True, False])
def test_clk_to_q_leaves_out_the_first_decision_and_weighs_rise_and_fall_alike(first_toggles):
    found = blocks.slicer(slicer_waves({"rise": RISE, "fall": FALL}, first_toggles=first_toggles), VDD)
    assert found["clk_to_q_rise_ps"] == pytest.approx(RISE["clk_to_q"], abs=0.5)
    assert found["clk_to_q_fall_ps"] == pytest.approx(FALL["clk_to_q"], abs=0.5)


@pytest.mark.parametrize("name", ["v(clkb3)", "v(xfa7.xs.op)", "v(q_fr5)"])
def test_slicer_fails_by_name_on_a_missing_vector(name):
    waves = slicer_waves({"rise": RISE, "fall": FALL})
    del waves[name]
    with pytest.raises(blocks.BlockError, match=re.escape(f"slicer run: the run wrote no {name}")):
        blocks.slicer(waves, VDD)


def test_slicer_slots_sit_eight_to_a_leg_of_each_copy():
    assert blocks.slicer_copies() == 9
    assert blocks.slot_vectors("a0")[0] == "v(clk0)" and blocks.slot_vectors("fa8")[0] == "v(clkb1)"
    assert blocks.slot_vectors("r5")[0] == "v(clk8)" and blocks.slot_vectors("fr5")[0] == "v(clkb8)"
    deck = (blocks.BENCHES / "block_slicer.sp").read_text()
    for edge in ("rise", "fall"):
        for name in blocks.slot_names(edge):
            leg = blocks.slot_vectors(name)[0][2:-1]
            assert re.search(rf"(?m)^x{name}\s+{leg}\s", deck), name


def test_every_setting_gives_code_32_exactly_the_mid_delay():
    # delays where adding and taking away the code-32 entry again does not give the sum back
    generator = np.random.default_rng(7)
    middle = 2177.391860399553 * PS
    tables = [list(generator.uniform(1500, 2500, 64) * PS) for _ in range(50)]
    assert any((middle + table[blocks.DESKEW_MID]) - table[blocks.DESKEW_MID] != middle for table in tables)
    found = [blocks.about_mid(middle, table) for table in tables]
    assert all(rows[blocks.DESKEW_MID] == middle / PS for rows in found)
    assert found[0][0] == pytest.approx((middle + tables[0][0] - tables[0][blocks.DESKEW_MID]) / PS, abs=1e-9)


def test_copied_runs_are_counted_by_their_shared_note(tmp_path):
    for name in ("preamp", "slicer", "strobe_path"):
        (tmp_path / name).mkdir()
    (tmp_path / "slicer" / "slicer.shared").write_text("copied\n")
    (tmp_path / "preamp" / "slicer.shared").write_text("a note of another run\n")
    assert blocks.copied(tmp_path, {"preamp": 1.0, "slicer": 2.0, "strobe_path": 3.0}) == 1
    assert blocks.copied(tmp_path, {"preamp": 1.0}) == 0
