# ------------------------------------------------------------------------
# test_sizing_match.py: circuit sizes equal the sizing script's
# ------------------------------------------------------------------------

import importlib
import re
from pathlib import Path

import pytest

from model import netlist_rules
from sizing import size
from sizing.tables import Tables

ROOT = Path(__file__).resolve().parents[1]
SIZED = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rhigh", "cap_cmim"}
UNITS = {"u": 1.0, "n": 1e-3, "m": 1e3}


def micrometres(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([unm]?)", text.strip("'{}").lower())
    if not match:
        raise ValueError(f"cannot read the size {text!r}")
    return float(match[1]) * (UNITS[match[2]] if match[2] else 1e6)


def circuit_sizes(text):
    """{instance: [(w, l), ...]} of every kit device in a circuit file, in um."""
    found = {}
    for _, line in netlist_rules.logical_lines(text):
        words = line.split()
        if words[0][0].lower() != "x":
            continue
        plain = [word for word in words[1:] if "=" not in word]
        if not plain or plain[-1].lower() not in SIZED:
            continue
        values = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        found.setdefault(words[0].lower(), []).append((micrometres(values["w"]), micrometres(values["l"])))
    return found


@pytest.fixture(scope="module")
def tables():
    size.sweep("tt")
    return Tables.load("tt")


@pytest.mark.parametrize("block", size.block_modules())
def test_circuit_sizes_equal_the_sizing_script(tables, block):
    rows = importlib.import_module(f"sizing.{block}").sizes(tables)
    devices = circuit_sizes((ROOT / "circuits" / f"{block}.sp").read_text())
    for row in rows:
        name = row["instance"].lower()
        assert name in devices, f"{block}: sizing names {name}, which the circuit lacks"
        for width, length in devices[name]:
            assert width == pytest.approx(float(row["w"]), rel=0.02), f"{block} {name} w"
            assert length == pytest.approx(float(row["l"]), rel=0.02), f"{block} {name} l"


def test_size_reader_rejects_a_garbled_size():
    with pytest.raises(ValueError):
        micrometres("wide")
    assert micrometres("0.5u") == pytest.approx(0.5)
    assert micrometres("500n") == pytest.approx(0.5)
    assert micrometres("2e-6") == pytest.approx(2.0)
