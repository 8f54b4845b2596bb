# ------------------------------------------------------------------------
# test_circuits.py: netlist rules of circuit files and bench decks
# ------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from model import netlist_rules

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LEAVES = ["pad_dq", "pad_dqs", "rx_preamp", "rx_lc", "dqs_gate", "dqs_delay", "dqs_tree",
          "divider", "deskew", "slicer", "demux", "bias"]


def contract_ports():
    """Ports of each block from the interface table of doc/blocks.md."""
    text = (ROOT / "doc" / "blocks.md").read_text()
    found = {}
    for name, ports in re.findall(r"(?m)^\| (\w+) \| ([\w ]+) \|", text):
        if name in LEAVES:
            found[name] = ports.split() + ["vdd", "vss"]
    return found


def test_every_leaf_block_is_in_its_own_file():
    for name in LEAVES:
        path = ROOT / "circuits" / f"{name}.sp"
        assert path.is_file(), f"{path} is missing"
        assert name in netlist_rules.subcircuits(path.read_text())


def test_ports_follow_the_interface_table():
    ports = contract_ports()
    assert set(ports) == set(LEAVES)
    for name in LEAVES:
        found = netlist_rules.subcircuits((ROOT / "circuits" / f"{name}.sp").read_text())[name]
        assert found == ports[name], f"{name}: {found} against {ports[name]}"


def test_circuit_files_hold_no_ideal_element():
    for name, problems in netlist_rules.check_folder(ROOT / "circuits").items():
        assert not problems, f"{name}: {problems}"


def test_lane_instantiates_every_leaf_block():
    text = (ROOT / "circuits" / "lane.sp").read_text()
    used = {line.split()[-1].lower() for _, line in netlist_rules.logical_lines(text) if line.lower().startswith("x")}
    assert set(LEAVES) <= used


def test_planted_ideal_elements_are_each_found():
    problems = netlist_rules.violations((CASES / "ideal_elements.sp").read_text(), {"broken"})
    flagged = {re.search(r"line \d+: (\w+)", problem)[1] for problem in problems}
    assert flagged == {"vshift", "ibias", "bgain", "eamp", "gtrans", "sswitch", "rideal", "tdelay", "cload"}


def circuit_ports():
    ports = {}
    for path in sorted((ROOT / "circuits").glob("*.sp")):
        ports |= netlist_rules.subcircuits(path.read_text())
    return ports


def test_bench_decks_take_bias_currents_from_the_bias_block():
    for name, problems in netlist_rules.check_benches(ROOT / "benches", ROOT / "circuits").items():
        assert not problems, f"{name}: {problems}"


def test_planted_bias_sinks_are_each_found():
    problems = netlist_rules.bias_sources((CASES / "bias_sinks.sp").read_text(), circuit_ports())
    flagged = {re.search(r"line \d+: (\w+)", problem)[1] for problem in problems}
    assert flagged == {"ipre", "glc", "bdl", "icopy"}


def test_bench_decks_hold_no_stand_in_for_a_block():
    for name, problems in netlist_rules.check_stand_ins(ROOT / "benches", ROOT / "circuits").items():
        assert not problems, f"{name}: {problems}"


def test_planted_stand_ins_are_each_found():
    ports = circuit_ports()
    diodes = netlist_rules.input_diodes(path.read_text() for path in sorted((ROOT / "circuits").glob("*.sp")))
    text = (CASES / "stand_ins.sp").read_text()
    problems = netlist_rules.stand_in_diodes(text, ports, diodes) + netlist_rules.stand_in_clocks(text, ports)
    flagged = {re.search(r"line \d+: (\w+)", problem)[1] for problem in problems}
    assert flagged == {"xdpre", "xdlc", "xddl", "xda", "cpins", "rsrc_clk", "vsclkb"}


def test_block_runs_hold_no_clock_or_load_pin_from_a_source():
    found = netlist_rules.check_held_clocks(ROOT / "benches", ROOT / "circuits")
    assert "block_preamp.sp" in found
    for name, problems in found.items():
        assert not problems, f"{name}: {problems}"


def test_planted_held_clocks_are_each_found():
    problems = netlist_rules.held_clocks((CASES / "held_clocks.sp").read_text(), circuit_ports())
    flagged = {re.search(r"line \d+: (\w+)", problem)[1] for problem in problems}
    assert flagged == {"rsrc_clk", "rsrc_clkb", "rsrc_load", "vstill", "rsrc_bl", "rhold"}


def test_stand_in_rule_without_the_input_diodes_fails():
    with pytest.raises(netlist_rules.RuleError, match="no diode on the bias input"):
        netlist_rules.input_diodes([".subckt rx_preamp inp inn outp outn ibias vdd vss\n.ends\n"])
    with pytest.raises(netlist_rules.RuleError, match="no bench decks"):
        netlist_rules.check_stand_ins(CASES / "no_such_folder", ROOT / "circuits")
    with pytest.raises(netlist_rules.RuleError, match="no block run decks"):
        netlist_rules.check_held_clocks(CASES / "no_such_folder", ROOT / "circuits")


def test_bias_rule_without_its_inputs_fails():
    with pytest.raises(netlist_rules.RuleError, match="no port ibias"):
        netlist_rules.bias_sources("title\n", {"rx_preamp": ["inp", "inn"]})
    with pytest.raises(netlist_rules.RuleError, match="no bench decks"):
        netlist_rules.check_benches(CASES / "no_such_folder", ROOT / "circuits")


def test_garbled_circuit_fails():
    with pytest.raises(netlist_rules.RuleError):
        netlist_rules.logical_lines("+ w=1u\n")
    with pytest.raises(netlist_rules.RuleError):
        netlist_rules.check_folder(CASES / "no_such_folder")
