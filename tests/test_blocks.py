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
# Strobe run
# ------------------------------------------------------------------------

PAD_TO_GATE = 0.4 * NS
EXTRA = {"rise": [150 * PS, 60 * PS, 25 * PS, 10 * PS], "fall": [100 * PS, 40 * PS, 20 * PS, 5 * PS]}


def code_delay(key, edge):
    starve, dcd = key
    return 1.1 * NS + 45 * PS * starve + ((dcd - 4) * 6 * PS if edge == "rise" else 0.0)


def strobe_waves(plan):
    starts = blocks.windows(plan)
    keys = [(blocks.STARVE_MID, blocks.DCD_MID)] + list(plan)
    stop = starts[-1] + 4 * NS
    pad = list(np.arange(blocks.BURST_START, starts[-1] + blocks.CODE_LEAD, blocks.UI))
    gate = [time + PAD_TO_GATE for time in pad]
    pins = []
    for number, time in enumerate(gate):
        window = 1 + max(index for index, start in enumerate(starts[:-1]) if start <= time) if time >= starts[0] else 0
        edge = "rise" if number % 2 == 0 else "fall"
        extra = EXTRA[edge][number // 2] if number < 8 else 0.0
        pins.append(time + code_delay(keys[window], edge) + extra)
    t, pad_wave = square(pad, stop)
    _, gate_wave = square(gate, stop)
    _, pin_wave = square(sorted(pins), stop)
    zero = np.zeros_like(t)
    return {"time": t, "v(dqs_pad_t)": pad_wave, "v(dqs_pad_c)": zero, "v(xdqs.dqs_cm)": gate_wave,
            "v(xdqs.dqs_cmb)": zero, "v(clk)": pin_wave, "v(clkb)": zero, "v(ib_pre_dqs)": np.full_like(t, 0.5)}


def test_strobe_run_reads_mid_codes_first_edges_and_every_window():
    plan = [(8, 3), (7, 4), (6, 4), (8, 4)]
    found = blocks.strobe_run(strobe_waves(plan), plan)
    for edge in ("rise", "fall"):
        row = found[edge]
        assert row["lost"] == 0
        assert row["settled"] == pytest.approx(PAD_TO_GATE + code_delay((8, 4), edge), abs=1 * PS)
        assert row["first"] == pytest.approx(EXTRA[edge], abs=1 * PS)
        for key in plan:
            assert row["codes"][key] == pytest.approx(code_delay(key, edge), abs=1 * PS)
    assert found["high_pad"] == pytest.approx([500 * PS] * 4, abs=1 * PS)
    assert found["high_pins"][0] == pytest.approx(450 * PS, abs=1 * PS)
    assert found["high_pins"][1] == pytest.approx(480 * PS, abs=1 * PS)


def test_strobe_run_fails_when_the_path_outlasts_its_bound(monkeypatch):
    plan = [(8, 3), (8, 4)]
    waves = strobe_waves(plan)
    monkeypatch.setattr(blocks, "LONGEST", 1.0 * NS)
    with pytest.raises(blocks.BlockError, match="warm-up"):
        blocks.strobe_run(waves, plan)


def test_strobe_run_ignores_a_runt_pulse_after_a_code_change():
    plan = [(8, 3), (7, 4), (8, 4)]
    waves = strobe_waves(plan)
    clean = blocks.strobe_run(waves, plan)
    t = waves["time"]
    start = blocks.windows(plan)[1] + 0.2 * NS
    runt = (t > start) & (t < start + 0.1 * NS)
    waves["v(clk)"] = np.where(runt, -waves["v(clk)"], waves["v(clk)"])
    found = blocks.strobe_run(waves, plan)
    for edge in ("rise", "fall"):
        assert found[edge]["codes"] == pytest.approx(clean[edge]["codes"], abs=1 * PS)


def test_strobe_run_fails_when_a_window_is_too_short(monkeypatch):
    plan = [(8, 3), (7, 4)]
    waves = strobe_waves(plan)
    monkeypatch.setattr(blocks, "window_length", lambda starve: 1.0 * NS)
    with pytest.raises(blocks.BlockError):
        blocks.strobe_run(waves, plan)


def test_strobe_plans_cover_every_code_in_small_steps():
    plans = blocks.strobe_plans()
    keys = [key for plan in plans for key in plan] + [(blocks.STARVE_MID, blocks.DCD_MID)]
    assert {starve for starve, dcd in keys if dcd == blocks.DCD_MID} == set(range(16))
    assert {dcd for starve, dcd in keys if starve == blocks.STARVE_MID} == set(range(8))
    assert len(set(keys)) == 23
    assert all(plan[-1] == (blocks.STARVE_MID, blocks.DCD_MID) for plan in plans)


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
    inputs = [0.3 * NS, 0.8 * NS, 1.3 * NS, 1.8 * NS, blocks.DESKEW_RISE, blocks.DESKEW_FALL]
    outputs = [time + 1.0 * NS for time in inputs[:4]] + [blocks.DESKEW_RISE + 1.2 * NS, blocks.DESKEW_FALL + 1.25 * NS]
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
    body, stop, vectors = blocks.strobe_deck(values, "channel.sp", [(8, 1), (7, 4)])
    assert body.count("bit_clock_load") == 1 and "lane_dqs" in body
    assert "v(clk)" in vectors


def test_settling_time_is_the_last_time_outside_one_percent():
    t = np.linspace(0, 60 * NS, 6001)
    v = 0.5 * (1 - np.exp(-t / (4 * NS)))
    # 0.5 * exp(-t / 4 ns) falls to 5 mV at t = 4 ns * ln(100)
    assert blocks.settling_time(t, v) == pytest.approx(4 * NS * np.log(100), abs=0.02 * NS)
