# ------------------------------------------------------------------------
# test_channel.py: channel network, SPICE ladder and parameter checks
# ------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import channel  # noqa: E402

CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def params():
    return channel.load()


@pytest.fixture(scope="module")
def pulse(params, tmp_path_factory):
    folder = tmp_path_factory.mktemp("channel_pulse")
    spice = channel.spice_response(params, folder, "vic_near")
    return spice["vic_far"], channel.reference_response(params, "vic_far", "vic_near")


# ------------------------------------------------------------------------
# Network
# ------------------------------------------------------------------------

def test_insertion_loss_at_1ghz(params):
    loss = channel.insertion_loss(params, 1e9)
    print(f"insertion_loss_1ghz = {loss:.3f} dB")
    assert abs(loss - 5.0) <= 0.2


def test_network_is_reciprocal_and_passive(params):
    network = channel.network(params, np.array([0.0, 0.1e9, 1e9, 2e9, 5e9]))
    assert network.nports == 6
    assert network.port_names == list(channel.PORTS)
    assert np.allclose(network.z0, 40.0)
    for matrix in network.s:
        assert np.allclose(matrix, matrix.T, atol=1e-9)
        assert np.linalg.svd(matrix, compute_uv=False).max() <= 1 + 1e-9


def test_aggressors_are_symmetric(params):
    s = channel.s_parameters(params, [1e9])[0]
    assert abs(s[1, 2] - s[1, 4]) < 1e-9
    assert abs(s[0, 2] - s[0, 4]) < 1e-9


def test_touchstone_written(params, tmp_path):
    target = tmp_path / "channel.s6p"
    done = subprocess.run([sys.executable, str(ROOT / "model" / "channel.py"), "--touchstone", str(target)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert target.is_file()
    import skrf

    assert skrf.Network(str(target)).nports == 6


# ------------------------------------------------------------------------
# Ladder
# ------------------------------------------------------------------------

def test_ladder_uses_only_passive_elements(params):
    text = channel.ladder(params)
    assert re.search(r"(?m)^\.subckt channel vic_near vic_far agg1_near agg1_far agg2_near agg2_far$", text)
    body = text.split(".subckt", 1)[1].split(".ends", 1)[0].split("\n")[1:]
    letters = {line[0].lower() for line in body if line.strip() and not line.startswith("*")}
    assert letters <= set("rlck")
    assert not re.search(r"(?i)\b(ltra|txl|cpl)\b", text)


def test_ladder_sections_fine_enough(params):
    text = channel.ladder(params)
    sections = len(re.findall(r"(?m)^rvic_\d+ ", text))
    assert params["trace"]["length_mm"] / sections <= 1.0


def test_ladder_fit_follows_targets(params):
    frequencies = np.geomspace(0.05e9, 5e9, 40)
    impedance, admittance = channel.ladder_impedance(params, frequencies)
    assert np.max(np.abs(impedance / channel.conductor(params, frequencies) - 1)) < 0.05
    target = channel.dielectric(params, frequencies)
    assert np.max(np.abs(admittance.imag / target.imag - 1)) < 0.01
    assert np.max(np.abs(admittance.real / target.real - 1)) < 0.10


# ------------------------------------------------------------------------
# Pulse response against the network
# ------------------------------------------------------------------------

def test_ladder_pulse_matches_network(pulse):
    (times, volts), (reference_times, reference_volts) = pulse
    result = channel.compare(times, volts, reference_times, reference_volts)
    print(f"pulse_peak = {result['peak']:.4f} V, peak_error = {result['peak_error']:.4f}, "
          f"rms_error = {result['rms_error']:.4f}")
    assert channel.agrees(result)


@pytest.mark.parametrize("scale", [2.0, -1.0, 0.5])
def test_comparison_rejects_wrong_ladder(pulse, scale):
    (times, volts), (reference_times, reference_volts) = pulse
    assert not channel.agrees(channel.compare(times, scale * volts, reference_times, reference_volts))


def test_comparison_rejects_late_ladder(pulse):
    (times, volts), (reference_times, reference_volts) = pulse
    assert not channel.agrees(channel.compare(times + 50e-12, volts, reference_times, reference_volts))


# ------------------------------------------------------------------------
# Crosstalk
# ------------------------------------------------------------------------

def test_far_end_crosstalk(params, tmp_path):
    step = 0.36
    for aggressor in ("agg1", "agg2"):
        print(f"fext_{aggressor}_mv = {1e3 * channel.far_end_crosstalk(params, aggressor, step):.2f}")

    lossless = {**params, "trace": {**params["trace"], "skin_ohm_per_mm": 0.0, "loss_tangent": 0.0}}
    coupled = channel.far_end_crosstalk(lossless, "agg1", step)
    print(f"fext_lossless_mv = {1e3 * coupled:.2f}")
    assert 6e-3 <= abs(coupled) <= 12e-3
    assert abs(channel.far_end_crosstalk(params, "agg1", step)) <= abs(coupled)

    # The ladder must carry the same coupling as the network
    spice = channel.spice_response(params, tmp_path, "agg1_near", start=200e-12, width=12e-9,
                                   amplitude=2 * step, stop=4e-9)
    reference = channel.reference_response(params, "vic_far", "agg1_near", start=200e-12, width=12e-9,
                                           amplitude=2 * step)
    result = channel.compare(*spice["vic_far"], *reference, stop=4e-9)
    print(f"fext_spice_peak_error = {result['peak_error']:.3f}, fext_spice_rms_error = {result['rms_error']:.3f}")
    assert result["peak_error"] < 0.10 and result["rms_error"] < 0.10


# ------------------------------------------------------------------------
# Parameter files
# ------------------------------------------------------------------------

BAD = {
    "channel_missing_key.toml":      r"\[trace\] loss_tangent is missing",
    "channel_not_number.toml":       r"delay_ps_per_mm must be a number",
    "channel_negative_length.toml":  r"length_mm must be positive",
    "channel_wrong_type.toml":       r"\[coupling\] must be a table",
    "channel_garbled.toml":          r"not valid TOML",
    "channel_fractional_count.toml": r"skin_branches must be a whole number",
}


@pytest.mark.parametrize("name", sorted(BAD))
def test_bad_parameters_raise(name):
    with pytest.raises(channel.ChannelError, match=BAD[name]):
        channel.load(CASES / name)


@pytest.mark.parametrize("name", sorted(BAD))
def test_bad_parameters_stop_command(name, tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "model" / "channel.py"), "--spice", str(tmp_path / "x.sp"),
                           "--params", str(CASES / name)], capture_output=True, text=True)
    assert done.returncode != 0
    assert re.search(BAD[name], done.stderr)
    assert "Traceback" not in done.stderr
    assert not (tmp_path / "x.sp").exists()


def test_missing_parameter_file(tmp_path):
    with pytest.raises(channel.ChannelError, match="no parameter file"):
        channel.load(tmp_path / "none.toml")
