# ------------------------------------------------------------------------
# test_lane_tables.py: training cases and model rows of the lane bench
# ------------------------------------------------------------------------

import json
from pathlib import Path

import numpy as np
import pytest

from benches import lane
from benches.logic import checks
from model import eye, measure, stimulus, timing

CASES = Path(__file__).resolve().parent / "cases"


def ideal():
    """The ideal block file with a deskew of 1 ps a code in setting 3 and 0.5 ps in setting 1, so
    that training can land anywhere."""
    blocks = json.loads((CASES / "blocks_ideal.json").read_text())
    for key in ("data_rise_ps", "data_fall_ps"):
        blocks[key] = [[scale * (code - 32) for code in range(64)] for scale in (0.25, 0.5, 0.75, 1.0)]
    return blocks, timing.from_blocks(blocks)


def trained(timing_file, name, skews, shift=0.0, preamble="static", step=3, **flags):
    """A training result that puts every bit's data delay at the centre of its whole-burst window
    in a read preamble mode and a step setting, moved by shift."""
    codes = []
    means = [checks.data_ps(timing_file, code, step) for code in range(64)]
    for skew in skews:
        low, high = checks.window_ps(timing_file, skew, 8, 4, preamble)
        target = (low + high) / 2 + shift
        codes.append(min(range(64), key=lambda code: abs(means[code] - target)))
    case = {"name": name, "skews_ps": list(skews), "done": True, "fail": False, "error": 0, "word_clocks": 1500,
            "starve": 8, "dcd": 4, "deskew": codes, "step": step, "gate_slot": 5}
    case.update(flags)
    return case


def test_skew_cases_hold_the_review_sets_and_fixed_random_ones():
    cases = lane.skew_cases()
    names = [name for name, _ in cases]
    assert names[:5] == ["one_late", "one_early", "four_four", "alternating", "zero"]
    assert len(cases) == 32
    assert dict(cases)["one_late"] == [150.0] + [-150.0] * 7
    assert dict(cases)["one_early"] == [-150.0] + [150.0] * 7

    # common offsets in 3 ps steps over more than a starve step, -24 and -63 ps among them
    common = sorted(skews[0] for name, skews in cases if name.startswith("common_"))
    assert common[0] == -84.0 and common[-1] == -24.0
    assert all(later - earlier == pytest.approx(3.0) for earlier, later in zip(common, common[1:]))
    assert dict(cases)["common_m24"] == [-24.0] * 8 and dict(cases)["common_m63"] == [-63.0] * 8

    # the two drawn sets that train worst against the deskew step at slow, typed in bit 0 first
    assert names[-2:] == ["drawn_a", "drawn_b"]
    assert dict(cases)["drawn_a"][0] == 20.7 and dict(cases)["drawn_a"][7] == -125.2
    assert dict(cases)["drawn_b"][2] == 92.9 and dict(cases)["drawn_b"][7] == 123.2
    for _, skews in cases:
        assert len(skews) == 8 and all(abs(value) <= 150 for value in skews)
    assert lane.skew_cases() == cases


@pytest.mark.parametrize("step", [1, 3])
def test_centring_error_is_zero_on_centre_and_its_size_either_way(step):
    _, timing_file = ideal()
    for shift in (0.0, 12.0, -12.0):
        case = trained(timing_file, "zero", [0.0] * 8, shift, step=step)
        errors = lane.centring_errors(timing_file, case, "static")
        assert max(errors) == pytest.approx(abs(shift), abs=0.6)
    # the codes of setting 3 read in setting 1 sit at half the distance from code 32
    case = trained(timing_file, "zero", [0.0] * 8, 12.0)
    case["step"] = 1
    assert max(lane.centring_errors(timing_file, case, "static")) == pytest.approx(6.0, abs=0.6)


def test_model_rows_count_a_failed_flag_and_an_off_centre_bit():
    blocks, timing_file = ideal()
    results = {"cases": [trained(timing_file, "zero", [0.0] * 8),
                         trained(timing_file, "flagged", [0.0] * 8, fail=True, word_clocks=1900),
                         trained(timing_file, "off", [0.0] * 8, shift=30.0)]}
    figures = lane.model_figures(blocks, timing_file, results, "static")
    assert figures["training_failed_cases"] == 2
    assert figures["training_word_clocks"] == 1900
    assert figures["training_centring_error_ps"] == pytest.approx(30.0, abs=0.6)
    assert figures["case_off_margin_early_ui"] < figures["case_zero_margin_early_ui"]
    assert figures["margin_early_ui"] == pytest.approx(figures["case_off_margin_early_ui"])
    assert figures["jitter_ps_rms"] == 3 and figures["noise_mv_rms"] == 1


def test_model_rows_pick_the_worst_case_in_either_order():
    blocks, timing_file = ideal()
    # a later data path puts the sampling point earlier in the eye
    early = trained(timing_file, "early", [0.0] * 8, shift=25.0)
    late = trained(timing_file, "late", [0.0] * 8, shift=-25.0)
    first = lane.model_figures(blocks, timing_file, {"cases": [early, late]}, "static")
    second = lane.model_figures(blocks, timing_file, {"cases": [late, early]}, "static")
    for key in ("margin_early_ui", "margin_late_ui"):
        assert first[key] == second[key]
    assert first["margin_early_ui"] == pytest.approx(first["case_early_margin_early_ui"])
    assert first["margin_late_ui"] == pytest.approx(first["case_late_margin_late_ui"])


def test_model_rows_take_the_first_edges_of_their_own_preamble(monkeypatch):
    # With the pads aligned, the toggling preamble's first rise 40 ps late moves the centre of that
    # mode's whole-burst window 20 ps later, and its first rise then samples 20 ps late and its
    # settled edges 20 ps early. The static mode keeps every edge on the centre.
    monkeypatch.setattr(eye, "strobe_at_pads", lambda checked, preamble: ({"rise": 0.0, "fall": 0.0},
                                                                           {"rise": (0.0,) * 4, "fall": (0.0,) * 4}))
    blocks, _ = ideal()
    blocks["strobe_first_toggle_ps"]["rise"] = [40.0, 0.0, 0.0, 0.0]
    timing_file = timing.from_blocks(blocks)
    # data 20 ps late keeps both centres inside the deskew table's 1 ps codes
    static = lane.model_figures(blocks, timing_file, {"cases": [trained(timing_file, "late", [20.0] * 8)]}, "static")
    case = trained(timing_file, "late", [20.0] * 8, preamble="toggle")
    toggle = lane.model_figures(blocks, timing_file, {"cases": [case]}, "toggle")
    assert static["first_four_late_ui"] - toggle["first_four_late_ui"] == pytest.approx(20 / 500, abs=2e-3)
    assert toggle["settled_late_ui"] - toggle["margin_late_ui"] == pytest.approx(40 / 500, abs=2e-3)
    assert static["settled_late_ui"] == pytest.approx(static["margin_late_ui"], abs=1e-9)
    assert static["training_centring_error_ps"] == pytest.approx(0.0, abs=0.6)
    assert toggle["training_centring_error_ps"] == pytest.approx(0.0, abs=0.6)
    assert max(lane.centring_errors(timing_file, case, "static")) == pytest.approx(20.0, abs=0.6)


# ------------------------------------------------------------------------
# Crossings node by node
# ------------------------------------------------------------------------

STEP_S = 1e-12


def ramp_wave(t, times, start_level):
    """+-1 with 20 ps ramps centred on the given times."""
    points_t, points_v, level = [0.0], [start_level], start_level
    for time in times:
        points_t += [time - 10e-12, time + 10e-12]
        points_v += [level, -level]
        level = -level
    points_t.append(t[-1])
    points_v.append(level)
    return np.interp(t, points_t, points_v)


def lane_node_waves(bits, delays_ps, strobe_ps, preamble="static"):
    """DQ nodes crossing a known delay after each sent transition, rises 8 ps later than falls,
    and strobe nodes a known delay after each driver edge, the toggling preamble's four edges
    ahead of the burst 100 ps later still."""
    index, rise = measure.sent_transitions(bits)
    stop = lane.BURST_START + (len(bits) + 8) * lane.UI
    t = np.arange(0.0, stop, STEP_S)
    waves = {"time": t}
    for (node, (positive, negative)), delay in zip(lane.DATA_NODES.items(), delays_ps):
        times = lane.BURST_START + index * lane.UI + (delay + np.where(rise, 8.0, 0.0)) * 1e-12
        waves[positive], waves[negative] = ramp_wave(t, times, -1.0), np.zeros_like(t)
    lead = 4 if preamble == "toggle" else 0
    edges = lane.BURST_START + np.arange(-lead, len(bits)) * lane.UI
    extra = np.where(np.arange(-lead, len(bits)) < 0, 100e-12, 0.0)
    for (node, (positive, negative)), delay in zip(lane.STROBE_NODES.items(), strobe_ps):
        waves[positive], waves[negative] = ramp_wave(t, edges + extra + delay * 1e-12, -1.0), np.zeros_like(t)
    return waves


@pytest.mark.parametrize("preamble", ["static", "toggle"])
def test_node_figures_give_each_node_its_delay_and_the_rise_apart(preamble):
    # the clock pins 2.6 ns late, so the toggling preamble's edges reach them after the burst starts
    bits = [0] * 3 + [1] * 7 + [0] * 6 + [1, 0, 1, 1] + [0] * 12
    waves = lane_node_waves(bits, [30.0, 250.0, 520.0, 1900.0], [20.0, 240.0, 500.0, 2600.0], preamble)
    found = lane.node_figures(waves["time"], waves, bits, stimulus.lead_cycles(preamble))
    assert found["data_pad_rise_ps"] == pytest.approx(38.0, abs=0.5)
    assert found["data_pad_fall_ps"] == pytest.approx(30.0, abs=0.5)
    assert found["data_slicer_rise_ps"] == pytest.approx(1908.0, abs=0.5)
    assert found["data_converter_fall_ps"] == pytest.approx(520.0, abs=0.5)
    assert found["strobe_pins_rise_ps"] == pytest.approx(2600.0, abs=0.5)
    assert found["strobe_preamp_fall_ps"] == pytest.approx(240.0, abs=0.5)


def test_settled_transitions_leave_out_the_first_and_short_runs():
    bits = [0] * 3 + [1] * 7 + [0] * 6 + [1, 0, 1, 1] + [0] * 12
    chosen = lane.settled_transitions(bits)
    index, _ = measure.sent_transitions(bits)
    assert index[chosen["fall"]].tolist() == [10]
    assert index[chosen["rise"]].tolist() == [16]
    with pytest.raises(lane.LaneError, match="no rise after a run of 5"):
        lane.node_figures(*(lambda w: (w["time"], w))(lane_node_waves([0, 1, 0, 1] * 4, [30.0] * 4, [20.0] * 4)),
                          [0, 1, 0, 1] * 4, 0)


def test_node_comparison_moves_the_last_nodes_to_the_lane_codes_with_the_right_sign():
    blocks, _ = ideal()
    blocks["data_nodes_ps"] = {"rise": [30.0, 250.0, 520.0, 1900.0], "fall": [30.0, 250.0, 520.0, 1900.0]}
    blocks["strobe_nodes_ps"] = {"rise": [20.0, 240.0, 500.0, 2600.0], "fall": [20.0, 240.0, 500.0, 2600.0]}
    blocks["strobe_mid_ps"] = {"rise": 2580.0, "fall": 2580.0}
    blocks["strobe_rise_ps"] = [[2580.0 + 40.0 * (starve - 8) for _ in range(8)] for starve in range(16)]
    blocks["strobe_fall_ps"] = blocks["strobe_rise_ps"]
    blocks["slicer"].update({"clock_rise_20_80_ps": 80.0, "clock_fall_20_80_ps": 60.0})
    figures = {f"data_{node}_{edge}_ps": value for edge in ("rise", "fall")
               for node, value in zip(lane.DATA_NODES, [30.0, 250.0, 525.0, 1900.0])}
    figures.update({f"strobe_{node}_{edge}_ps": value for edge in ("rise", "fall")
                    for node, value in zip(lane.STROBE_NODES, [20.0, 240.0, 500.0, 2680.0])})
    figures.update({"clock_pin_rise_20_80_ps": 100.0, "clock_pin_fall_20_80_ps": 60.0})
    found = lane.node_comparison(blocks, figures, {"starve": 10, "dcd": 4, "deskew": 34, "step": 3})
    # deskew 34 is 2 ps after code 32 in the ideal table's setting 3, starve 10 is 80 ps after starve 8
    assert found["model_data_slicer_rise_ps"] == pytest.approx(1902.0)
    assert found["model_strobe_pins_fall_ps"] == pytest.approx(2680.0)
    assert found["data_converter_rise_error_ps"] == pytest.approx(-5.0)
    assert found["data_slicer_rise_step_error_ps"] == pytest.approx(7.0)
    assert found["strobe_pins_rise_error_ps"] == pytest.approx(0.0)
    assert found["clock_pin_rise_20_80_error_pct"] == pytest.approx(-20.0)
    assert found["clock_pin_fall_20_80_error_pct"] == pytest.approx(0.0)
    # the same code in setting 1 moves half as far
    found = lane.node_comparison(blocks, figures, {"starve": 10, "dcd": 4, "deskew": 34, "step": 1})
    assert found["model_data_slicer_rise_ps"] == pytest.approx(1901.0)
