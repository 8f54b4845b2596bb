# ------------------------------------------------------------------------
# test_preamp_block.py: preamp block bench deck and eye
# ------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import preamp_block as bench
from model import channel, spice, stimulus

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "preamp_block.py"


def outside_signoff():
    return {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}


def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], cwd=ROOT, env=outside_signoff(),
                          capture_output=True, text=True, timeout=120)


# ------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------

def test_missing_netlist_fails(tmp_path):
    found = run_script("--netlist", str(tmp_path / "absent.spice"), "--dir", str(tmp_path / "run"))
    assert found.returncode != 0
    assert "no preamp netlist" in found.stderr
    assert not (tmp_path / "run").exists()


def test_unknown_corner_fails(tmp_path):
    found = run_script("--corner", "nokit", "--dir", str(tmp_path / "run"))
    assert found.returncode != 0
    assert "unknown corner 'nokit'" in found.stderr


def test_failed_simulation_fails(tmp_path):
    path = tmp_path / "rx_preamp.spice"
    path.write_text(".subckt rx_preamp inp inn outp outn ibias vdd vss\n"
                    "xm1 outp inp vdd vdd nokit_pmos w=1u l=1u\n.ends rx_preamp\n")
    found = run_script("--netlist", str(path), "--dir", str(tmp_path / "run"))
    assert found.returncode != 0
    assert "ngspice" in found.stderr and "eye_mv" not in found.stdout


@pytest.mark.parametrize("text, message", [
    (b"\xff\xfe\x00garbled", "not a text netlist"),
    (b"\x00\x01 not a netlist\n", "defines no subcircuit rx_preamp"),
    (b".subckt rx_preamp inp inn outp outn vdd vss\n.ends\n", "has ports"),
    (b".subckt rx_preamp inp inn outp outn ibias vdd vss\nr1 inp inn 1k\n", "never closed"),
])
def test_garbled_netlist_fails(tmp_path, text, message):
    path = tmp_path / "rx_preamp.spice"
    path.write_bytes(text)
    with pytest.raises(bench.BenchError, match=message):
        bench.preamp_netlist(path)


def test_schematic_and_continued_ports_pass(tmp_path):
    assert bench.preamp_netlist(bench.SCHEMATIC) == bench.SCHEMATIC.resolve()
    path = tmp_path / "rx_preamp.spice"
    path.write_text(".SUBCKT rx_preamp inp inn outp outn\n+ ibias vdd vss\nr1 inp inn 1k\n.ENDS rx_preamp\n")
    assert bench.preamp_netlist(path) == path.resolve()


# ------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------

@pytest.fixture(scope="module")
def deck(tmp_path_factory):
    folder = tmp_path_factory.mktemp("deck")
    (folder / "channel.sp").write_text(channel.ladder(channel.load()))
    text, bits = bench.deck_text(spice.corner_values("tt"), bench.SCHEMATIC, folder / "channel.sp", "run.data")
    return re.sub(r"\n[ \t]*\+", " ", text), bits


def instances(text):
    """{instance: (nodes, subcircuit)} of the X lines."""
    found = {}
    for line in text.split("\n"):
        words = [word for word in line.split() if "=" not in word]
        if words and words[0][0] in "xX":
            found[words[0].lower()] = (words[1:-1], words[-1].lower())
    return found


def source(text, name):
    """(times, values) of a PWL source."""
    line = next(line for line in text.split("\n") if line.split()[:1] == [name])
    numbers = [float(word) for word in re.search(r"pwl\(([^)]*)\)", line)[1].split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def test_deck_holds_every_block_as_the_lane_wires_it(deck):
    text, _ = deck
    found = instances(text)
    assert [found[f"xdrv_{line}"][1] for line in ("dq", "agg1", "agg2")] == ["dram_driver"] * 3
    assert found["xchan_dq"] == (["tx_dq", "dq_pad", "tx_agg1", "agg1_far", "tx_agg2", "agg2_far"], "channel")
    assert found["xpad_dq"] == (["dq_pad", "dq_rx", "vdd", "0"], "pad_dq")
    assert found["xpre_dq"] == (["dq_rx", "vref", "dq_pp", "dq_pn", "ib_pre_dq", "vdd", "0"], "rx_preamp")
    assert found["xlc_dq"][0][:2] == ["dq_pp", "dq_pn"] and found["xlc_dq"][1] == "rx_lc"
    assert found["xbias"][0][0] == "ib_pre_dq" and found["xbias"][1] == "bias"
    assert found["xlc_dq"][0][4] == found["xbias"][0][1]
    for path in (bench.SCHEMATIC, ROOT / "circuits" / "pad_dq.sp", ROOT / "circuits" / "rx_lc.sp",
                 ROOT / "circuits" / "bias.sp", ROOT / "benches" / "include" / "dram_driver.sp"):
        assert f'.include "{path}"' in text
    assert "channel.sp" in text and "set num_threads=1" in text


def test_deck_sends_every_prbs_bit(deck):
    text, bits = deck
    assert len(bits) >= 127
    assert bits == stimulus.prbs7(len(bits))
    centres = bench.BURST_START + (np.arange(len(bits)) + 0.5) * bench.UI
    level, enable = source(text, "vlevel_dq"), source(text, "ven_dq")
    assert np.all(np.interp(centres, *enable) == 1)
    assert np.interp(centres, *level).tolist() == bits
    tail = float(re.search(r"^tran \S+ (\S+)$", text, re.M)[1])
    assert tail == pytest.approx(bench.stop_time(len(bits)))


# ------------------------------------------------------------------------
# Eye
# ------------------------------------------------------------------------

AMPLITUDE = 0.2
LATENCY   = 330e-12


def waves(bits, amplitudes=None, swap=False):
    """Preamp outputs that carry the bits as +-amplitude, 50 ps edges, LATENCY after the driver."""
    amplitudes = np.full(len(bits), AMPLITUDE) if amplitudes is None else np.asarray(amplitudes)
    levels = np.where(np.asarray(bits) == 1, 1.0, -1.0) * amplitudes
    t = np.arange(0.0, bench.stop_time(len(bits)), 5e-12)
    edges = bench.BURST_START + LATENCY + np.arange(len(bits)) * bench.UI
    points = [(0.0, -AMPLITUDE)]
    for edge, level in zip(edges, levels):
        points += [(edge - 25e-12, points[-1][1]), (edge + 25e-12, level)]
    difference = np.interp(t, *zip(*points))
    sign = -1 if swap else 1
    return {"time": t, "v(dq_pp)": 0.6 + sign * difference / 2, "v(dq_pn)": 0.6 - sign * difference / 2}


def test_eye_of_a_clean_signal():
    bits = stimulus.prbs7(bench.BITS)
    found = bench.eye_figures(waves(bits), bits)
    assert found["eye_mv"] == pytest.approx(2e3 * AMPLITUDE, rel=1e-6)
    assert found["eye_bits"] == len(bits)
    assert found["eye_offset_ps"] == pytest.approx(LATENCY / 1e-12, abs=5)


def test_swapped_outputs_close_the_eye():
    bits = stimulus.prbs7(bench.BITS)
    assert bench.eye_figures(waves(bits, swap=True), bits)["eye_mv"] == pytest.approx(-2e3 * AMPLITUDE, rel=1e-6)


@pytest.mark.parametrize("bit", [0, bench.BITS - 1])
def test_first_and_last_bits_count(bit):
    bits = stimulus.prbs7(bench.BITS)
    amplitudes = np.full(len(bits), AMPLITUDE)
    amplitudes[bit] = AMPLITUDE / 4
    found = bench.eye_figures(waves(bits, amplitudes), bits)
    assert found["eye_mv"] == pytest.approx(1e3 * AMPLITUDE * 1.25, rel=1e-6)
