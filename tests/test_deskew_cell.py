# ------------------------------------------------------------------------
# test_deskew_cell.py: deskew units and step settings as wired
# ------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from model import netlist_rules

ROOT = Path(__file__).resolve().parents[1]
SHARES = {"x": 0.23, "z": 0.36, "y": 0.41}
USED = {0: "y", 1: "xz", 2: "zy", 3: "xzy"}
HELD_ON = {"th1", "th2", "th3", "th4"}


def bodies(text):
    """{subcircuit: (ports, instance lines)} of a circuit file."""
    found, current = {}, None
    for _, line in netlist_rules.logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            current = found[words[1].lower()] = ([word.lower() for word in words[2:]], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            current[1].append(words)
    return found


def microns(text):
    return float(text.lower().rstrip("u"))


def cmim_ff(side):
    """The kit's cap_cmim of a square: 1.5 fF/um2 and 40 aF/um of edge."""
    return 1.5 * side * side + 0.04 * 4 * side


def unit_sizes(lines):
    """{part: side} of a unit cell's three cap_cmim squares."""
    sides = {}
    for words in lines:
        if "cap_cmim" in (word.lower() for word in words):
            values = dict(word.lower().split("=") for word in words if "=" in word)
            assert values["w"] == values["l"]
            sides[words[0].lower()[-1]] = microns(values["w"])
    assert sorted(sides) == sorted(SHARES)
    return sides


def flatten(cells):
    """(transistors as (kind, drain, gate, source), units as (cell, name, ports))."""
    transistors, units = [], []
    for words in cells["deskew"][1]:
        plain = [word.lower() for word in words if "=" not in word]
        model = plain[-1]
        if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            transistors.append((model[-4:], plain[1], plain[2], plain[3]))
        elif model.startswith("deskew_hold"):
            ports, lines = cells[model]
            mapping = dict(zip(ports, plain[1:-1]))
            for inner in lines:
                net = [mapping.get(word.lower(), f"{plain[0]}.{word.lower()}") for word in inner[1:4]]
                transistors.append((inner[5].lower()[-4:], *net))
        elif model.startswith("deskew_unit"):
            units.append((model, plain[0], plain[1:-1]))
    return transistors, units


def settle(transistors, inputs):
    """Static CMOS levels: a node is low with an NMOS path to vss, high with a PMOS path to vdd."""
    levels = {"vdd": 1, "vss": 0, **inputs}
    while True:
        changed = False
        for rail, kind, on in (("vss", "nmos", 1), ("vdd", "pmos", 0)):
            reached, frontier = {rail}, [rail]
            while frontier:
                node = frontier.pop()
                for device, drain, gate, source in transistors:
                    if device != kind or levels.get(gate) != on or node not in (drain, source):
                        continue
                    other = source if node == drain else drain
                    if other not in reached and other not in ("vdd", "vss"):
                        reached.add(other)
                        frontier.append(other)
            for node in reached - {rail}:
                value = levels[rail]
                assert levels.get(node, value) == value, f"{node} is driven both ways"
                if node not in levels:
                    levels[node] = value
                    changed = True
        if not changed:
            return levels


def lines_at(code):
    bit = [code >> index & 1 for index in range(6)]
    c5, c4, c3 = bit[5], bit[4], bit[3]
    return {"th1": c5 | c4 | c3, "th2": c5 | c4, "th3": c5 | (c4 & c3), "th4": c5,
            "th5": c5 & (c4 | c3), "th6": c5 & c4, "th7": c5 & c4 & c3,
            "code2": bit[2], "code1": bit[1], "code0": bit[0]}


@pytest.fixture(scope="module")
def cells():
    return bodies((ROOT / "circuits" / "deskew.sp").read_text())


def test_every_unit_has_three_parts_in_the_shares(cells):
    _, units = flatten(cells)
    assert len(units) == 2 * 63
    for model in {model for model, _, _ in units}:
        sizes = unit_sizes(cells[model][1])
        assert min(sizes.values()) >= 1.14
        total = sum(cmim_ff(side) for side in sizes.values())
        for part, share in SHARES.items():
            assert cmim_ff(sizes[part]) / total == pytest.approx(share, abs=0.005), model


def test_every_part_switch_follows_its_gated_line_in_every_setting(cells):
    transistors, units = flatten(cells)
    for setting, used in USED.items():
        for code in range(64):
            inputs = {f"code{index}": code >> index & 1 for index in range(6)}
            inputs.update({"step1": setting >> 1, "step0": setting & 1})
            levels = settle(transistors, inputs)
            wanted, held = lines_at(code), lines_at(32)
            for model, name, ports in units:
                line = re.fullmatch(r"xu_s?b?\d+_(\w+)", name)[1]
                for part, gate in zip("xzy", ports[1:4]):
                    assert re.fullmatch(rf"{line}_{part}b?", gate), f"{name} part {part} on {gate}"
                    closed = levels[gate] == (1 if model.endswith("_low") else 0)
                    expected = wanted[line] if part in used else held[line]
                    assert closed == bool(expected), f"setting {setting} code {code}: {name} part {part}"


def test_code_32_state_of_each_line():
    held = lines_at(32)
    assert {line for line, value in held.items() if value} == HELD_ON
