# ------------------------------------------------------------------------
# test_energy.py: supply split and energy figures of the energy bench
# ------------------------------------------------------------------------

import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("energy", ROOT / "benches" / "energy.py")
energy = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(energy)

LANE = (ROOT / "circuits" / "lane.sp").read_text()


# ------------------------------------------------------------------------
# Supply split
# ------------------------------------------------------------------------

def test_every_leaf_block_of_each_half_gets_its_own_ammeter():
    text, ammeters = energy.split_supplies(LANE)
    dq = [entry[1] for entry in ammeters if entry[0] == "lane_dq"]
    dqs = [entry[1] for entry in ammeters if entry[0] == "lane_dqs"]
    assert dq == ["xpad_dq", "xpre_dq", "xlc_dq", "xdeskew", "xslice_r", "xslice_f", "xdemux"]
    assert dqs == ["xpad_dqs", "xpre_dqs", "xlc_dqs", "xgate", "xdelay", "xtree", "xdivider"]
    lines = text.splitlines()
    for half, instance, cell, supply in ammeters:
        meter = lines.index(f"vam_{instance} {supply} vdd_{instance} 0")
        words = lines[meter + 1].split()
        assert words[0] == instance and words[-1] == cell
        assert f"vdd_{instance}" in words and supply not in words


def test_other_bits_loads_and_the_bias_block_keep_their_supplies():
    text, ammeters = energy.split_supplies(LANE)
    assert "xload clk clkb load vdd_load vss bit_clock_load m=7" in text
    assert not any(entry[1] in ("xload", "xbias", "xdq", "xdqs") for entry in ammeters)


def test_a_netlist_without_a_half_fails():
    garbled = LANE.replace(".subckt lane_dqs", ".subckt strobe_half")
    with pytest.raises(energy.EnergyError, match="lane_dqs"):
        energy.split_supplies(garbled)


def test_a_supply_on_a_continuation_line_fails():
    garbled = LANE.replace("xdemux    dq_qr dq_qf clk clkb load q7 q6 q5 q4 q3 q2 q1 q0 vdd_dq vss demux",
                           "xdemux    dq_qr dq_qf clk clkb load q7 q6 q5 q4 q3 q2 q1 q0\n+ vdd_dq vss demux")
    with pytest.raises(energy.EnergyError, match="continuation"):
        energy.split_supplies(garbled)


# ------------------------------------------------------------------------
# Energy figures
# ------------------------------------------------------------------------

AMMETERS = [("lane_dq", "xpre_dq", "rx_preamp", "vdd_dq"), ("lane_dq", "xdeskew", "deskew", "vdd_dq"),
            ("lane_dqs", "xtree", "dqs_tree", "vdd_dqs")]
BITS = 128
UI = 500e-12


def constant_waves(amps, supply_amps):
    """Waves with constant block and supply currents at 1.2 V; supplies deliver negative current."""
    t = np.linspace(0.0, 100e-9, 10001)
    waves = {"time": t}
    for (half, instance, _, _), value in zip(AMMETERS, amps):
        waves[energy.ammeter_vector(half, instance)] = np.full(t.size, value)
    for supply, value in supply_amps.items():
        waves[f"i(v{supply})"] = np.full(t.size, -value)
        waves[f"v({supply})"] = np.full(t.size, 1.2)
    return t, waves


def test_block_energy_is_power_times_the_bit_time_and_the_residual_keeps_its_sign():
    # 1 mA at 1.2 V for 500 ps is 0.6 pJ
    t, waves = constant_waves([1e-3, 2e-3, 8e-3], {"vdd_dq": 3.5e-3, "vdd_dqs": 8e-3})
    parts, residual = energy.block_energy(t, waves, AMMETERS, 10e-9, 10e-9 + BITS * UI, BITS)
    assert parts["xpre_dq"] == pytest.approx(0.6e-12, rel=1e-6)
    assert parts["xdeskew"] == pytest.approx(1.2e-12, rel=1e-6)
    assert parts["xtree"] == pytest.approx(4.8e-12, rel=1e-6)
    assert residual["vdd_dq"] == pytest.approx(0.3e-12, rel=1e-6)
    assert residual["vdd_dqs"] == pytest.approx(0.0, abs=1e-18)


def test_breakdown_weights_the_strobe_half_by_one_eighth_and_counts_bias_in_full():
    parts = {"xpre_dq": 0.6e-12, "xdeskew": 1.2e-12, "xtree": 4.8e-12}
    found = energy.breakdown(parts, AMMETERS, 0.2e-12)
    assert found["energy_xtree_dqs_tree_pj_per_bit"] == pytest.approx(4.8)
    assert found["energy_xtree_dqs_tree_weighted_pj_per_bit"] == pytest.approx(0.6)
    assert found["energy_clock_buffers_weighted_pj_per_bit"] == pytest.approx(0.6)
    assert found["energy_bias_pj_per_bit"] == pytest.approx(0.2)
    assert found["energy_blocks_total_pj_per_bit"] == pytest.approx(0.6 + 1.2 + 0.6 + 0.2)


def test_a_missing_ammeter_fails():
    t, waves = constant_waves([1e-3, 2e-3, 8e-3], {"vdd_dq": 3e-3, "vdd_dqs": 8e-3})
    del waves[energy.ammeter_vector("lane_dq", "xdeskew")]
    with pytest.raises(energy.EnergyError, match="vam_xdeskew"):
        energy.block_energy(t, waves, AMMETERS, 10e-9, 10e-9 + BITS * UI, BITS)


# ------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------

@pytest.mark.parametrize("arguments, message", [
    (["--codes", "6,7,34"], "four whole numbers"),
    (["--codes", "6,7,34,2", "--extracted", "nowhere.spice"], "no extracted preamp"),
    (["--codes", "6,7,34,2", "--bits", "100"], "multiple of 16"),
])
def test_a_bad_input_stops_with_a_message(tmp_path, arguments, message):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "energy.py"), "--dir", str(tmp_path), *arguments],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert message in result.stderr

