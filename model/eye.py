# ------------------------------------------------------------------------
# eye.py: statistical eye, preamp model and timing margins
# ------------------------------------------------------------------------

import contextlib
import ctypes
import json
import math
import sys
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np
from scipy.signal import fftconvolve
from scipy.special import erfc, erfcinv

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import blocks, channel, measure, spice, stimulus  # noqa: E402

DT_PS          = 2.0
FFT_POINTS     = 16384
CUTOFF_HZ      = (15e9, 30e9)
PULSE_START_PS = 200.0
LEAD_BITS      = 16
TAIL_BITS      = 16
SEARCH_PS      = 600.0
PRBS_PERIOD    = 127
STEP_LEAD_PS   = 100.0

# Pad and terminations
# ESD_CAP_F is the junction capacitance of diodevdd_2kv and diodevss_2kv at the 180 mV mid level,
# from the kit's cj0, m and vj. RX_WIRE_CAP_F is the lane's cw_dq_rx behind the 100 ohm input resistor.
# The lane ends the aggressors' far ends in plain 60 ohm resistors. PULL_UP_OHM is pad_dqs's idle
# pull-up at typical, which holds an undriven pad_c at 46 mV against the 60 ohm ODT.
DRIVER_OHM     = 40.0
DRIVER_CAP_F   = 200e-15
ODT_OHM_TYP    = 60.0
PAD_CAP_F      = 200e-15
ESD_CAP_F      = 53e-15
RX_WIRE_CAP_F  = 15e-15
AGGRESSOR_OHM  = 60.0
QUIET_OHM      = 40.0
PULL_UP_OHM    = 1505.0
RPPD_SHEET_OHM = {"typ": 260.0, "wcs": 286.0, "bcs": 234.0}

JITTER_PS_RMS  = 3.0
NOISE_MV_RMS   = 1.0
BER            = 1e-12

# Aggressor alignments: the lane's fixed PRBS7 phases, or the worst over the PRBS7 period
LANE  = "lane"
WORST = "worst"

STARVE_CODES  = 16
DCD_CODES     = 8
DESKEW_CODES  = 64
STEP_SETTINGS = blocks.STEP_SETTINGS
DESKEW_MID    = blocks.DESKEW_MID
FIRST_EDGES   = 4
RUNS          = blocks.RUNS

# Read preamble modes and the block file's key suffix of each one's first-edge figures
PREAMBLES     = stimulus.PREAMBLES
MODE_KEYS     = {"static": "", "toggle": "_toggle"}


class BlockFileError(ValueError):
    pass


class EyeError(RuntimeError):
    pass


# ------------------------------------------------------------------------
# Block file
# ------------------------------------------------------------------------

def _number(where, value, error=None):
    error = error or BlockFileError
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise error(f"{where} must be a number, not {value!r}")
    if not math.isfinite(value):
        raise error(f"{where} must be finite, not {value}")
    return float(value)


def _vector(where, value, length=None, shortest=1):
    if not isinstance(value, list):
        raise BlockFileError(f"{where} must be a list of numbers, not {type(value).__name__}")
    if length is not None and len(value) != length:
        raise BlockFileError(f"{where} must hold {length} values, not {len(value)}")
    if len(value) < shortest:
        raise BlockFileError(f"{where} must hold at least {shortest} values, not {len(value)}")
    return np.array([_number(f"{where}[{index}]", item) for index, item in enumerate(value)])


def _table(where, value):
    if not isinstance(value, list) or len(value) != STARVE_CODES:
        count = len(value) if isinstance(value, list) else type(value).__name__
        raise BlockFileError(f"{where} must be {STARVE_CODES} starve rows of {DCD_CODES} dcd values, not {count}")
    return np.array([_vector(f"{where}[{row}]", item, DCD_CODES) for row, item in enumerate(value)])


def _section(where, value, keys):
    if not isinstance(value, dict):
        raise BlockFileError(f"{where} must be an object with keys {', '.join(keys)}")
    for key in keys:
        if key not in value:
            raise BlockFileError(f"{where} has no key {key}")
    return value


# Slicer figures taken per strobe edge: rise is the slicer on clk, which
# takes the even bits of the burst, fall the slicer on clkb, which takes
# the odd ones (lane_dq and demux).
SLICER_EDGE_KEYS = ("aperture_rise_ps", "aperture_fall_ps", "sampling_offset_rise_ps", "sampling_offset_fall_ps")


def check_blocks(blocks):
    """The block file as checked NumPy arrays; BlockFileError names the first problem."""
    firsts = [f"{name}{MODE_KEYS[preamble]}_ps" for preamble in PREAMBLES
              for name in ("strobe_first", "strobe_high_pad_first", "strobe_high_pins_first")]
    keys = ("corner", "source", "ui_ps", "strobe_rise_ps", "strobe_fall_ps", *firsts, "data_rise_ps", "data_fall_ps",
            "preamp", "data_memory", "slicer")
    _section("the block file", blocks, keys)
    for key in ("corner", "source"):
        if not isinstance(blocks[key], str) or not blocks[key]:
            raise BlockFileError(f"{key} must be a non-empty string, not {blocks[key]!r}")
    _corner(blocks["corner"])

    ui_ps = _number("ui_ps", blocks["ui_ps"])
    samples = ui_ps / DT_PS
    if ui_ps <= 0 or abs(samples - round(samples)) > 1e-9:
        raise BlockFileError(f"ui_ps must be a positive multiple of {DT_PS:g} ps, not {ui_ps}")

    first, high = {}, {}
    for preamble, suffix in MODE_KEYS.items():
        key = f"strobe_first{suffix}_ps"
        table = _section(key, blocks[key], ("rise", "fall"))
        first[preamble] = {edge: _vector(f"{key}.{edge}", table[edge], FIRST_EDGES) for edge in ("rise", "fall")}
        high[preamble] = {place: _vector(f"strobe_high_{place}_first{suffix}_ps",
                                         blocks[f"strobe_high_{place}_first{suffix}_ps"], FIRST_EDGES)
                          for place in ("pad", "pins")}
    preamp = _section("preamp", blocks["preamp"], ("dt_ps", "step_mv", "amplitude_mv", "dc_in_mv", "dc_out_mv"))
    slicer = _section("slicer", blocks["slicer"], (*SLICER_EDGE_KEYS, "offset_mv", "resolve_mv", "clk_to_q_ps",
                                                   "input_slope_mv_per_ps"))
    memory = _memory(blocks["data_memory"])

    checked = {
        "corner": blocks["corner"],
        "ui_ps": ui_ps,
        "strobe_rise_ps": _table("strobe_rise_ps", blocks["strobe_rise_ps"]),
        "strobe_fall_ps": _table("strobe_fall_ps", blocks["strobe_fall_ps"]),
        "first_ps": first,
        "high_first_ps": high,
        "data_rise_ps": _settings("data_rise_ps", blocks["data_rise_ps"]),
        "data_fall_ps": _settings("data_fall_ps", blocks["data_fall_ps"]),
        "dt_ps": _number("preamp.dt_ps", preamp["dt_ps"]),
        "step_mv": _vector("preamp.step_mv", preamp["step_mv"], shortest=8),
        "amplitude_mv": _number("preamp.amplitude_mv", preamp["amplitude_mv"]),
        "dc_in_mv": _vector("preamp.dc_in_mv", preamp["dc_in_mv"], shortest=3),
        "dc_out_mv": _vector("preamp.dc_out_mv", preamp["dc_out_mv"], shortest=3),
        **memory,
        "aperture_ps": {edge: _number(f"slicer.aperture_{edge}_ps", slicer[f"aperture_{edge}_ps"])
                        for edge in ("rise", "fall")},
        "slicer_offset_mv": _number("slicer.offset_mv", slicer["offset_mv"]),
        "sampling_offset_ps": {edge: _number(f"slicer.sampling_offset_{edge}_ps", slicer[f"sampling_offset_{edge}_ps"])
                               for edge in ("rise", "fall")},
        "slope_mv_per_ps": _number("slicer.input_slope_mv_per_ps", slicer["input_slope_mv_per_ps"]),
    }
    for key in ("resolve_mv", "clk_to_q_ps"):
        _number(f"slicer.{key}", slicer[key])

    if checked["dt_ps"] <= 0:
        raise BlockFileError(f"preamp.dt_ps must be positive, not {checked['dt_ps']}")
    if checked["amplitude_mv"] <= 0:
        raise BlockFileError(f"preamp.amplitude_mv must be positive, not {checked['amplitude_mv']}")
    for edge, value in checked["aperture_ps"].items():
        if value < 0:
            raise BlockFileError(f"slicer.aperture_{edge}_ps must not be negative, not {value}")
    if checked["slope_mv_per_ps"] <= 0:
        raise BlockFileError(f"slicer.input_slope_mv_per_ps must be positive, not {checked['slope_mv_per_ps']}")
    if checked["dc_in_mv"].size != checked["dc_out_mv"].size:
        raise BlockFileError(f"preamp.dc_in_mv holds {checked['dc_in_mv'].size} values "
                             f"but preamp.dc_out_mv {checked['dc_out_mv'].size}")
    if np.any(np.diff(checked["dc_in_mv"]) <= 0):
        raise BlockFileError("preamp.dc_in_mv must increase from each value to the next")
    amplitude = checked["amplitude_mv"]
    if not checked["dc_in_mv"][0] <= -amplitude < amplitude <= checked["dc_in_mv"][-1]:
        raise BlockFileError(f"the DC sweep ({checked['dc_in_mv'][0]:g} to {checked['dc_in_mv'][-1]:g} mV) "
                             f"does not cover the step of +-{amplitude:g} mV")
    if STEP_LEAD_PS / checked["dt_ps"] >= checked["step_mv"].size:
        raise BlockFileError(f"preamp.step_mv ends before the step, which comes {STEP_LEAD_PS:g} ps after its start")
    return checked


def _settings(where, value):
    """One table of DESKEW_CODES delays for each deskew step setting."""
    if not isinstance(value, list) or len(value) != STEP_SETTINGS or not all(isinstance(row, list) for row in value):
        raise BlockFileError(f"{where} must be {STEP_SETTINGS} tables of {DESKEW_CODES} delays, one a step setting")
    tables = np.array([_vector(f"{where}[{step}]", row, DESKEW_CODES) for step, row in enumerate(value)])
    if np.any(tables[:, DESKEW_MID] != tables[0, DESKEW_MID]):
        raise BlockFileError(f"{where} must give code {DESKEW_MID} the same delay in every step setting")
    return tables


def _memory(entries):
    """Memory terms by step setting and deskew code: runs of each edge and the first rise after the idle."""
    if not isinstance(entries, list) or not entries:
        raise BlockFileError("data_memory must be a non-empty list, one entry a deskew code and step setting")
    steps, codes, rises, falls, firsts = [], [], [], [], []
    for index, entry in enumerate(entries):
        where = f"data_memory[{index}]"
        _section(where, entry, ("step", "code", "run_rise_ps", "run_fall_ps", "first_rise_ps"))
        for key, count in (("step", STEP_SETTINGS), ("code", DESKEW_CODES)):
            value = entry[key]
            if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < count:
                raise BlockFileError(f"{where}.{key} must be a whole number from 0 to {count - 1}, not {value!r}")
        steps.append(entry["step"])
        codes.append(entry["code"])
        rises.append(_vector(f"{where}.run_rise_ps", entry["run_rise_ps"], RUNS))
        falls.append(_vector(f"{where}.run_fall_ps", entry["run_fall_ps"], RUNS))
        firsts.append(_number(f"{where}.first_rise_ps", entry["first_rise_ps"]))
    order = [step * DESKEW_CODES + code for step, code in zip(steps, codes)]
    if np.any(np.diff(order) <= 0):
        raise BlockFileError(f"data_memory entries must rise by step setting and then by code, not {list(zip(steps, codes))}")
    if codes.count(DESKEW_MID) > 1:
        raise BlockFileError(f"data_memory must hold code {DESKEW_MID} at most once, since it serves every step setting")
    return {"memory_steps": np.array(steps), "memory_codes": np.array(codes), "memory_rise_ps": np.array(rises),
            "memory_fall_ps": np.array(falls), "memory_first_ps": np.array(firsts)}


def at_step(checked, step):
    """The checked block file seen in one deskew step setting: its data tables, and the memory terms
    measured in it with those at code 32, which sets every part of every unit alike in each setting."""
    step = _code("step", step, STEP_SETTINGS)
    if checked["data_rise_ps"].ndim == 1:
        raise EyeError("the block file is already seen in one step setting")
    chosen = (checked["memory_steps"] == step) | (checked["memory_codes"] == DESKEW_MID)
    if not np.any(chosen):
        raise EyeError(f"data_memory holds no entry in step setting {step} and none at code {DESKEW_MID}")
    seen = {**checked, "step": step, "data_rise_ps": checked["data_rise_ps"][step],
            "data_fall_ps": checked["data_fall_ps"][step]}
    for key in ("memory_steps", "memory_codes", "memory_rise_ps", "memory_fall_ps", "memory_first_ps"):
        seen[key] = checked[key][chosen]
    return seen


def memory_at(checked, code):
    """(R_rise, R_fall, F) at a deskew code of one step setting, linear in code between the measured
    codes and held at the end values beyond them."""
    if "step" not in checked:
        raise EyeError("memory terms are read in one step setting; take at_step() of the block file first")
    codes = checked["memory_codes"]
    rise = np.array([np.interp(code, codes, column) for column in checked["memory_rise_ps"].T])
    fall = np.array([np.interp(code, codes, column) for column in checked["memory_fall_ps"].T])
    return rise, fall, float(np.interp(code, codes, checked["memory_first_ps"]))


def load_blocks(path):
    """The block file at path, read and checked."""
    path = Path(path)
    if not path.is_file():
        raise BlockFileError(f"no block file at {path}")
    try:
        blocks = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise BlockFileError(f"{path.name} is not valid JSON: {error}") from None
    check_blocks(blocks)
    return blocks


@lru_cache(maxsize=16)
def _corner(name):
    try:
        return spice.corner(name)
    except spice.SpiceError as error:
        raise BlockFileError(f"corner: {error}") from None


# ------------------------------------------------------------------------
# Error function terms
# ------------------------------------------------------------------------

def q_at_ber(ber):
    """Q = sqrt(2) erfc^-1(2 BER), the one-sided Gaussian tail in sigma."""
    return math.sqrt(2) * float(erfcinv(2 * ber))


def ber_at_q(q):
    """BER = erfc(Q / sqrt(2)) / 2."""
    return 0.5 * erfc(np.asarray(q, dtype=float) / math.sqrt(2))


Q_BER = q_at_ber(BER)


# ------------------------------------------------------------------------
# Channel with its terminations
# ------------------------------------------------------------------------

def odt_ohm(corner):
    """R_odt = 60 ohm * R_sheet(corner) / R_sheet(typ) of the rppd termination."""
    sheet = _corner(corner).get("res", "typ")
    return ODT_OHM_TYP * RPPD_SHEET_OHM[sheet] / RPPD_SHEET_OHM["typ"]


def vddq_v(corner):
    return float(_corner(corner)["params"]["vddq"])


def vref_mv(corner):
    return 1e3 * float(_corner(corner)["params"]["vref"])


def dq_admittance(f_hz, r_odt_ohm):
    """Y_term of each port of the DQ fixture in channel.PORTS order: drivers at the near ends,
    the pad at the victim's far end and plain resistors at the aggressors' far ends."""
    omega = 2 * math.pi * np.asarray(f_hz, dtype=float)
    driver = 1 / DRIVER_OHM + 1j * omega * DRIVER_CAP_F
    pad = 1 / r_odt_ohm + 1j * omega * (PAD_CAP_F + ESD_CAP_F + RX_WIRE_CAP_F)
    aggressor = np.full_like(omega, 1 / AGGRESSOR_OHM, dtype=complex)
    return np.stack([driver, pad, driver, aggressor, driver, aggressor], axis=1)


def dqs_admittance(f_hz, r_odt_ohm):
    """Y_term of the DQS fixture: DQS_t on the victim line and DQS_c on agg1, both into a pad leg
    (pad_c with its idle pull-up), and the quiet third line ended in 40 ohm at both ends."""
    omega = 2 * math.pi * np.asarray(f_hz, dtype=float)
    driver = 1 / DRIVER_OHM + 1j * omega * DRIVER_CAP_F
    pad = 1 / r_odt_ohm + 1j * omega * (PAD_CAP_F + ESD_CAP_F + RX_WIRE_CAP_F)
    quiet = np.full_like(omega, 1 / QUIET_OHM, dtype=complex)
    pull_up = 1 / (PULL_UP_OHM * r_odt_ohm / ODT_OHM_TYP)
    return np.stack([driver, pad, driver, pad + pull_up, quiet, quiet], axis=1)


def port_transfer(f_hz, admittance, sources, outputs):
    """H(f)[output, source] = V_output / V_source from (Y_net + Y_term) V = I, each source a
    driver's open-circuit voltage behind DRIVER_OHM."""
    network = channel.network(channel.load(), f_hz)
    nodal = network.y + admittance[:, :, None] * np.eye(len(channel.PORTS))
    currents = np.zeros((len(f_hz), len(channel.PORTS), len(sources)), dtype=complex)
    for column, port in enumerate(sources):
        currents[:, channel.PORTS.index(port), column] = 1 / DRIVER_OHM
    volts = np.linalg.solve(nodal, currents)
    return volts[:, [channel.PORTS.index(port) for port in outputs], :]


def pull_up_offset_mv(r_odt_ohm, vdd):
    """DC shift of pad_t and pad_c while both DQS drivers drive, from the pull-up's current vdd / R."""
    admittance = dqs_admittance([0.0], r_odt_ohm)
    nodal = channel.network(channel.load(), [0.0]).y[0] + np.diag(admittance[0])
    current = np.zeros(len(channel.PORTS), dtype=complex)
    current[channel.PORTS.index("agg1_far")] = vdd / (PULL_UP_OHM * r_odt_ohm / ODT_OHM_TYP)
    volts = np.linalg.solve(nodal, current).real
    return 1e3 * volts[channel.PORTS.index("vic_far")], 1e3 * volts[channel.PORTS.index("agg1_far")]


@contextlib.contextmanager
def one_blas_thread():
    """Hold every loaded OpenBLAS at one thread, then restore it. Its threads spin between the
    thousand 6 by 6 solves of the channel and burn about twenty CPU seconds for one of work."""
    libraries = []
    try:
        maps = Path("/proc/self/maps").read_text()
    except OSError:
        maps = ""
    for path in sorted({line.split()[-1] for line in maps.splitlines() if "openblas" in line.split()[-1]}):
        library = ctypes.CDLL(path)
        for suffix in ("64_", ""):
            get = getattr(library, f"scipy_openblas_get_num_threads{suffix}", None)
            put = getattr(library, f"scipy_openblas_set_num_threads{suffix}", None)
            if get is not None and put is not None:
                libraries.append((put, get()))
                put(1)
                break
    try:
        yield
    finally:
        for put, count in libraries:
            put(count)


def trapezoid_spectrum(f_hz, width_s, ramp_s, start_s):
    """X(f) of a unit pulse from start to start + width with linear ramps centred on both edges."""
    return (width_s * np.sinc(f_hz * width_s) * np.sinc(f_hz * ramp_s)
            * np.exp(-2j * math.pi * f_hz * (start_s + width_s / 2)))


def _pulses(transfer, vddq, ui_ps):
    """Pad voltage (mV) for one '1' bit of each source, on the DT_PS grid and starting at
    PULSE_START_PS, with the band tapered off between 15 and 30 GHz."""
    step_s = DT_PS * 1e-12
    f_hz = np.fft.rfftfreq(FFT_POINTS, step_s)
    used = f_hz <= CUTOFF_HZ[1]
    taper = np.ones(used.sum())
    band = f_hz[used] > CUTOFF_HZ[0]
    taper[band] = 0.5 * (1 + np.cos(math.pi * (f_hz[used][band] - CUTOFF_HZ[0]) / (CUTOFF_HZ[1] - CUTOFF_HZ[0])))

    with one_blas_thread():
        response = transfer(f_hz[used])
    source = trapezoid_spectrum(f_hz[used], ui_ps * 1e-12, stimulus.RAMP, PULSE_START_PS * 1e-12) * taper
    spectrum = np.zeros((len(f_hz),) + response.shape[1:], dtype=complex)
    spectrum[used] = response * source[:, None, None]
    return 1e3 * vddq * np.moveaxis(np.fft.irfft(spectrum, FFT_POINTS, axis=0) / step_s, 0, -1)


@lru_cache(maxsize=8)
def pad_pulses(r_odt_ohm, vddq, ui_ps):
    """DQ pad pulses (mV) from the victim, agg1 and agg2 drivers."""
    def transfer(f_hz):
        return port_transfer(f_hz, dq_admittance(f_hz, r_odt_ohm), ("vic_near", "agg1_near", "agg2_near"), ("vic_far",))
    return _pulses(transfer, vddq, ui_ps)[0]


@lru_cache(maxsize=8)
def dqs_pulses(r_odt_ohm, vddq, ui_ps):
    """DQS pad pulses (mV), [pad][driver] with pad_t and DQS_t first."""
    def transfer(f_hz):
        return port_transfer(f_hz, dqs_admittance(f_hz, r_odt_ohm), ("vic_near", "agg1_near"), ("vic_far", "agg1_far"))
    return _pulses(transfer, vddq, ui_ps)


# ------------------------------------------------------------------------
# Pad waveform of a pattern
# ------------------------------------------------------------------------

def _samples_per_ui(ui_ps):
    return int(round(ui_ps / DT_PS))


def superpose(pulse_mv, bits, ui_ps, periodic):
    """v(t) = sum_k b_k p(t - k UI), with t = 0 at the start of bit 0. A periodic pattern wraps."""
    spacing = _samples_per_ui(ui_ps)
    lead = int(round(PULSE_START_PS / DT_PS))
    bits = np.asarray(bits, dtype=float)
    impulses = np.zeros(bits.size * spacing)
    impulses[::spacing] = bits
    if periodic:
        folded = np.zeros(impulses.size)
        np.add.at(folded, (np.arange(pulse_mv.size) - lead) % impulses.size, pulse_mv)
        return np.fft.irfft(np.fft.rfft(impulses) * np.fft.rfft(folded), impulses.size)
    return fftconvolve(impulses, pulse_mv)[lead:lead + impulses.size]


def pad_waveform(checked, bits, aggressors, periodic):
    """Pad voltage (mV) of the victim bits with both aggressors' far-end crosstalk."""
    pulses = pad_pulses(odt_ohm(checked["corner"]), vddq_v(checked["corner"]), checked["ui_ps"])
    total = superpose(pulses[0], bits, checked["ui_ps"], periodic)
    for pulse, pattern in zip(pulses[1:], aggressors):
        total = total + superpose(pulse, pattern, checked["ui_ps"], periodic)
    return total


# ------------------------------------------------------------------------
# Preamp, Hammerstein form
# ------------------------------------------------------------------------
# A static compression curve ahead of the small-signal impulse response.
# Both are scaled so that a step of +-A through the model reproduces the
# measured step response at the same amplitude exactly. The step response
# is taken as the answer to an ideal step, so the block run must drive a
# step much sharper than the channel's edges, or they are counted twice.


def step_gain(checked):
    """G_A = settled value of the step response normalised to 1 mV, taken over its last 50 ps."""
    step = checked["step_mv"]
    tail = max(1, int(round(50.0 / checked["dt_ps"])))
    return float(np.mean(step[-tail:]))


def impulse_response(checked):
    """h[n] = (s[n] - s[n-1]) / G_A on the DT_PS grid, so that sum h = 1, and its lead in samples."""
    step = checked["step_mv"]
    times = np.arange(step.size) * checked["dt_ps"]
    grid = np.arange(0.0, times[-1] + DT_PS / 2, DT_PS)
    resampled = np.interp(grid, times, step)
    gain = step_gain(checked)
    if gain <= 0:
        raise EyeError(f"the preamp step response settles at {gain:.3g} mV per mV; the output would be inverted")
    h = np.diff(resampled, prepend=0.0) / gain
    return h, int(round(STEP_LEAD_PS / DT_PS))


def static_curve(checked, x_mv):
    """F(x): the DC transfer, extended linearly past the ends of the sweep."""
    x_in, y_out = checked["dc_in_mv"], checked["dc_out_mv"]
    y = np.interp(x_mv, x_in, y_out)
    low, high = x_mv < x_in[0], x_mv > x_in[-1]
    y[low] = y_out[0] + (x_mv[low] - x_in[0]) * (y_out[1] - y_out[0]) / (x_in[1] - x_in[0])
    y[high] = y_out[-1] + (x_mv[high] - x_in[-1]) * (y_out[-1] - y_out[-2]) / (x_in[-1] - x_in[-2])
    return y


def compression(checked, x_mv):
    """u(x) = G_A 2A F(x) / (F(A) - F(-A))."""
    amplitude = checked["amplitude_mv"]
    ends = static_curve(checked, np.array([-amplitude, amplitude]))
    if ends[1] <= ends[0]:
        raise EyeError(f"the preamp DC transfer does not rise between -{amplitude:g} and +{amplitude:g} mV")
    return step_gain(checked) * 2 * amplitude * static_curve(checked, np.asarray(x_mv, dtype=float)) / (ends[1] - ends[0])


def preamp_output(checked, pad_mv, periodic, kernel=None):
    """y = h * u(v_pad - VREF), differential output in mV. A periodic record may pass the FFT of
    h folded onto its length as kernel, from periodic_kernel(), to save folding it again."""
    u = compression(checked, pad_mv - vref_mv(checked["corner"]))
    h, lead = impulse_response(checked)
    if periodic:
        if kernel is None:
            kernel = periodic_kernel(checked, u.size)
        return np.fft.irfft(np.fft.rfft(u) * kernel, u.size)

    # hold the first input value ahead of the record so that the response starts settled
    padded = np.concatenate([np.full(h.size, u[0]), u])
    return fftconvolve(padded, h)[h.size + lead:h.size + lead + u.size]


def periodic_kernel(checked, size):
    """FFT of the impulse response folded onto a periodic record of size samples."""
    h, lead = impulse_response(checked)
    folded = np.zeros(size)
    np.add.at(folded, (np.arange(h.size) - lead) % size, h)
    return np.fft.rfft(folded)


# ------------------------------------------------------------------------
# Preamp eye of a pattern
# ------------------------------------------------------------------------

def _pattern(where, bits, length=None):
    if not isinstance(bits, (list, tuple, np.ndarray)) or len(bits) == 0:
        raise EyeError(f"{where} must be a non-empty list of 0 and 1")
    bits = np.asarray(bits)
    if bits.ndim != 1 or not np.all((bits == 0) | (bits == 1)):
        raise EyeError(f"{where} must be a flat list of 0 and 1")
    if length is not None and bits.size != length:
        raise EyeError(f"{where} holds {bits.size} bits, the victim {length}")
    return bits.astype(int)


def preamp_eye_mv(blocks, bits, aggressors):
    """Inner eye height (mV) at the preamp output for the burst bits and its two aggressors, no noise.
    The pad idles at ground ahead of the burst, as with the bench driver in high impedance."""
    checked = check_blocks(blocks)
    bits = _pattern("bits", bits)
    if not isinstance(aggressors, (list, tuple)) or len(aggressors) != 2:
        raise EyeError("aggressors must be a list of two bit lists")
    others = [_pattern(f"aggressor {number}", pattern, bits.size) for number, pattern in enumerate(aggressors, 1)]

    zeros = np.zeros(LEAD_BITS, dtype=int)
    tail = np.zeros(TAIL_BITS, dtype=int)
    pad = pad_waveform(checked, np.concatenate([zeros, bits, tail]),
                       [np.concatenate([zeros, other, tail]) for other in others], periodic=False)
    output = preamp_output(checked, pad, periodic=False)
    t_s = (np.arange(output.size) * DT_PS - LEAD_BITS * checked["ui_ps"]) * 1e-12
    try:
        height, _ = measure.eye_height(t_s, output, bits, checked["ui_ps"] * 1e-12, 0.0, SEARCH_PS)
    except measure.MeasureError as error:
        raise EyeError(f"preamp eye: {error}") from None
    return height


# ------------------------------------------------------------------------
# Crossings of the periodic PRBS7 pattern
# ------------------------------------------------------------------------

@dataclass
class Transitions:
    """Every data transition of one PRBS7 period with both aggressors.

    isi_ps is the preamp-output crossing of the victim alone against that of the data-table
    pattern for the same edge, placed in the frame of the table pattern's mean pad crossing.
    slope_mv_per_ps is the input-referred slope at the crossing, pad_to_preamp_ps the table
    pattern's delay by edge, and run the length of the run of equal bits ahead of the transition,
    at most RUNS. The last transition, marked in first, is the first rise of a burst after the
    idle. The crosstalk terms are the time shifts that both aggressors give each crossing: at the
    lane's fixed phases, and the largest and smallest over every alignment in the PRBS7 period."""
    rise: np.ndarray
    isi_ps: np.ndarray
    slope_mv_per_ps: np.ndarray
    run: np.ndarray
    pad_to_preamp_ps: dict
    first: np.ndarray
    xtalk_lane_ps: np.ndarray = None
    xtalk_late_ps: np.ndarray = None
    xtalk_early_ps: np.ndarray = None

    def __post_init__(self):
        for name in ("xtalk_lane_ps", "xtalk_late_ps", "xtalk_early_ps"):
            if getattr(self, name) is None:
                setattr(self, name, np.zeros(self.rise.size))


# Data-table pattern of the whole-path data run, aggressors quiet: runs of one to six bits of each
# value after six zeros. Its delays are the mean over the edges after runs of six within the burst.
TABLE_BITS  = tuple(blocks.RUN_BITS)
TABLE_EDGES = {edge: tuple(bits) for edge, bits in blocks.settled_edges(blocks.RUN_BITS).items()}
TABLE_LEAD  = 8


def _first_after(t_ps, wave, level, edge, starts_ps, ui_ps):
    """Mean delay from each start to the wave's next crossing of level on that edge."""
    found = measure.crossings(t_ps, wave, level, edge)
    late = []
    for start in starts_ps:
        later = found[found > start - ui_ps / 2] - start
        if later.size == 0 or later[0] > 3 * ui_ps:
            raise EyeError(f"no {edge} crossing of {level:g} mV within 3 UI of {start:g} ps")
        late.append(later[0])
    return float(np.mean(late))


def table_delays_ps(checked):
    """Pad (VREF) and preamp-output (zero) crossings of the data-table pattern, by edge,
    against the driver's bit boundary."""
    ui_ps = checked["ui_ps"]
    bits = np.r_[np.zeros(TABLE_LEAD, dtype=int), TABLE_BITS, np.zeros(TABLE_LEAD, dtype=int)]
    pad = pad_waveform(checked, bits, [0 * bits, 0 * bits], periodic=False)
    output = preamp_output(checked, pad, periodic=False)
    t_ps = np.arange(output.size) * DT_PS
    delays = {}
    for name, wave, level in (("pad", pad, vref_mv(checked["corner"])), ("preamp", output, 0.0)):
        for edge, boundaries in TABLE_EDGES.items():
            starts = (TABLE_LEAD + np.array(boundaries)) * ui_ps
            delays[(name, edge)] = _first_after(t_ps, wave, level, edge, starts, ui_ps)
    return delays


# ------------------------------------------------------------------------
# Strobe at the pads
# ------------------------------------------------------------------------
# The tables run from each path's own pad crossing. The DQS crossing at the
# pads is placed here against the mean DQ table crossing for drivers that
# launch together, and the first edges after each read preamble against the
# settled ones, because the channel's tail moves them at the pads.

STROBE_IDLE_BITS   = 8
STROBE_TOGGLE_BITS = 48
STROBE_SETTLED     = (24, 44)


def _preamble(preamble):
    if preamble not in PREAMBLES:
        raise EyeError(f"the read preamble is one of {', '.join(PREAMBLES)}, not {preamble!r}")
    return preamble


def preamble_bits(preamble):
    """DQS_t over the preamble's UIs: low in the static preamble, toggling from high in the other."""
    if _preamble(preamble) == "toggle":
        return np.tile([1, 0], stimulus.PREAMBLE)
    return np.zeros(2 * stimulus.PREAMBLE, dtype=int)


@lru_cache(maxsize=8)
def strobe_pads(r_odt_ohm, vddq, vdd, vref, ui_ps, preamble):
    """(settled, first four) DQS pad crossings by edge against the mean DQ table crossing at the pad,
    the first four being the burst's after the preamble's. The drivers are taken as driving low
    before the preamble, where the bench's are in high impedance."""
    lead = preamble_bits(preamble)
    true = np.r_[np.zeros(STROBE_IDLE_BITS), lead, np.tile([1, 0], STROBE_TOGGLE_BITS // 2)]
    complement = np.r_[np.zeros(STROBE_IDLE_BITS), 1 - lead, np.tile([0, 1], STROBE_TOGGLE_BITS // 2)]
    pulses = dqs_pulses(r_odt_ohm, vddq, ui_ps)
    offset_t, offset_c = pull_up_offset_mv(r_odt_ohm, vdd)
    pad_t = superpose(pulses[0, 0], true, ui_ps, False) + superpose(pulses[0, 1], complement, ui_ps, False) + offset_t
    pad_c = superpose(pulses[1, 0], true, ui_ps, False) + superpose(pulses[1, 1], complement, ui_ps, False) + offset_c
    t_ps = np.arange(pad_t.size) * DT_PS

    start = STROBE_IDLE_BITS + lead.size
    settled, first = {}, {}
    for edge, parity in (("rise", 0), ("fall", 1)):
        found = measure.crossings(t_ps, pad_t - pad_c, 0.0, edge)
        boundaries = (start + np.arange(parity, STROBE_TOGGLE_BITS, 2)) * ui_ps
        index = np.searchsorted(found, boundaries - ui_ps / 2)
        if np.any(index >= found.size) or np.any(found[np.minimum(index, found.size - 1)] - boundaries > ui_ps):
            raise EyeError(f"a DQS {edge} edge does not cross at the pads within a UI")
        delays = found[index] - boundaries
        settled[edge] = float(np.mean(delays[STROBE_SETTLED[0] // 2:STROBE_SETTLED[1] // 2]))
        first[edge] = delays[:FIRST_EDGES] - settled[edge]

    bits = np.array(TABLE_BITS)
    pad = superpose(pad_pulses(r_odt_ohm, vddq, ui_ps)[0], bits, ui_ps, False)
    mean = np.mean([_first_after(np.arange(pad.size) * DT_PS, pad, vref, edge, np.array(boundaries) * ui_ps, ui_ps)
                    for edge, boundaries in TABLE_EDGES.items()])
    return ({edge: settled[edge] - mean for edge in settled}, {edge: tuple(first[edge]) for edge in first})


def strobe_at_pads(checked, preamble):
    """strobe_pads() at the block file's corner in a read preamble mode."""
    corner = checked["corner"]
    return strobe_pads(odt_ohm(corner), vddq_v(corner), float(_corner(corner)["vdd"]), vref_mv(corner), checked["ui_ps"],
                       preamble)


def strobe_edges_ps(checked, starve, dcd, preamble, sampling=False):
    """Settled and first-four strobe edges at the slicer pins in the DQ frame, by edge, after a
    read preamble: T = T_table(S, D) + DQS pad offset, and T + first-edge extra at the pins and at
    the pads of that preamble. With sampling, each edge moves on by its own slicer's sampling
    offset, the delay from its clock crossing to the instant at which it takes the data."""
    pad_settled, pad_first = strobe_at_pads(checked, preamble)
    settled = {edge: checked[f"strobe_{edge}_ps"][starve, dcd] + pad_settled[edge]
               + (checked["sampling_offset_ps"][edge] if sampling else 0.0) for edge in ("rise", "fall")}
    first = {edge: settled[edge] + checked["first_ps"][preamble][edge] + np.array(pad_first[edge]) for edge in settled}
    return settled, first


def _nearest_crossings(t_ps, v, level, edge, targets_ps, period_ps):
    """Crossing of level nearest each target time in a periodic waveform."""
    span = np.concatenate([t_ps - period_ps, t_ps, t_ps + period_ps])
    wave = np.concatenate([v, v, v])
    found = measure.crossings(span * 1e-12, wave, level, edge) * 1e12
    if found.size < 2:
        raise EyeError(f"the waveform crosses {level:g} mV on its {edge} only {found.size} times, so the eye is closed")
    index = np.clip(np.searchsorted(found, targets_ps), 1, found.size - 1)
    before, after = found[index - 1], found[index]
    return np.where(targets_ps - before < after - targets_ps, before, after)


def transitions(checked):
    """ISI crossing spread, slopes and crosstalk shifts at the preamp output for PRBS7."""
    ui_ps = checked["ui_ps"]
    t_ps, pad, output = preamp_period(checked)
    bits = np.array(stimulus.prbs7(PRBS_PERIOD))
    period_ps = PRBS_PERIOD * ui_ps

    previous = np.roll(bits, 1)
    boundary = np.flatnonzero(bits != previous)
    rise = bits[boundary] == 1
    edges = (("rise", rise), ("fall", ~rise))

    # the table pattern's crossings pick each transition's own crossing
    table = table_delays_ps(checked)
    expected = np.empty(boundary.size)
    crossing = np.empty(boundary.size)
    for edge, chosen in edges:
        expected[chosen] = boundary[chosen] * ui_ps + table[("preamp", edge)]
        crossing[chosen] = _nearest_crossings(t_ps, output, 0.0, edge, expected[chosen], period_ps)
    if np.any(np.abs(crossing - expected) >= ui_ps / 2):
        raise EyeError("the preamp-output eye is closed: a crossing lies half a UI or more from the table pattern's")

    pad_mean = (table[("pad", "rise")] + table[("pad", "fall")]) / 2
    isi = crossing - expected
    for edge, chosen in edges:
        isi[chosen] += table[("pad", edge)] - pad_mean
    delay = {edge: table[("preamp", edge)] - table[("pad", edge)] for edge, _ in edges}

    gradient = np.gradient(output, DT_PS)
    at = np.round(crossing / DT_PS).astype(int) % output.size
    slope_in = np.abs(gradient[at]) / step_gain(checked)

    # each aggressor at every alignment, and both at the lane's phases
    waves = aggressor_pads(checked)
    spacing = _samples_per_ui(ui_ps)
    kernel = periodic_kernel(checked, pad.size)

    def moves(total):
        return crossing_moves(preamp_output(checked, total, True, kernel), crossing)
    shifts = np.array([[moves(pad + np.roll(wave, shift * spacing)) for shift in range(PRBS_PERIOD)] for wave in waves])
    xtalk_lane = moves(pad + sum(np.roll(wave, -phase * spacing) for wave, phase in zip(waves, stimulus.PHASES)))
    xtalk_late = shifts.max(axis=1).sum(axis=0)
    xtalk_early = shifts.min(axis=1).sum(axis=0)

    # the run ahead of each transition: the gap back to the transition before it, round the period
    run = np.minimum(np.diff(np.r_[boundary[-1] - bits.size, boundary]), RUNS)

    # The periodic pattern has no idle. The first rise of a burst is taken as the latest rise after
    # a run of six zeros at the preamp, and carries its own shift after the preamp.
    latest = np.flatnonzero(rise & (run >= RUNS))
    latest = latest[np.argmax(isi[latest])]
    first = np.r_[np.zeros(rise.size, bool), True]

    def more(values):
        return np.r_[values, values[latest]]
    return Transitions(np.r_[rise, True], more(isi), more(slope_in), np.r_[run, RUNS], delay, first,
                       more(xtalk_lane), more(xtalk_late), more(xtalk_early))


def aggressor_pads(checked):
    """Each aggressor's far-end crosstalk at the DQ pad (mV), the aggressor carrying the victim's
    PRBS7 in step with it, periodic. Rolled by p UI it carries the pattern p bits later."""
    bits = np.array(stimulus.prbs7(PRBS_PERIOD))
    pulses = pad_pulses(odt_ohm(checked["corner"]), vddq_v(checked["corner"]), checked["ui_ps"])
    return [superpose(pulse, bits, checked["ui_ps"], True) for pulse in pulses[1:]]


def crossing_moves(output, crossing_ps, steps=4):
    """dt_j of each crossing t_j of the victim alone to the nearby zero of another periodic output,
    by Newton steps from t_j."""
    slope = np.gradient(output, DT_PS)
    shift = np.zeros(np.size(crossing_ps))
    for _ in range(steps):
        place = (crossing_ps + shift) / DT_PS
        below = np.floor(place).astype(int)
        share = place - below
        below %= output.size
        above = (below + 1) % output.size
        value = output[below] * (1 - share) + output[above] * share
        shift = shift - value / (slope[below] * (1 - share) + slope[above] * share)
    return shift


_TRANSITIONS = {}


def cached_transitions(checked):
    """transitions() once per corner, UI and preamp data, because margins call it for every bit."""
    key = (checked["corner"], checked["ui_ps"], checked["dt_ps"], checked["amplitude_mv"],
           checked["step_mv"].tobytes(), checked["dc_in_mv"].tobytes(), checked["dc_out_mv"].tobytes())
    if key not in _TRANSITIONS:
        if len(_TRANSITIONS) > 8:
            _TRANSITIONS.clear()
        _TRANSITIONS[key] = transitions(checked)
    return _TRANSITIONS[key]


# ------------------------------------------------------------------------
# Eye at the slicer inputs
# ------------------------------------------------------------------------
# Crossings are placed relative to the mean data crossing M = (D_rise +
# D_fall) / 2 of the deskew code, the reference of the capture rule, and the
# eye is measure.eye_envelope() of them, the function the lane uses.

def mean_delay_ps(checked, code):
    """M(c) = (D_rise(c) + D_fall(c)) / 2, pad to slicer inputs."""
    return 0.5 * (checked["data_rise_ps"][code] + checked["data_fall_ps"][code])


def slicer_crossings_ps(checked, code, found):
    """x_j = D_edge(c) - M(c) + ISI_j + R_edge(run_j, c) + s_edge V_os / S, per transition, where
    R_edge(n, c) is the data path's delay after the preamp for an edge after a run of n equal bits
    less that after a run of six, at deskew code c. The first rise after the idle takes F(c), its
    own delay after the preamp less that after a run of six, in place of R. V_os is the slicer's
    input offset and S the slope at the slicer inputs, with s_edge +1 for a rise and -1 for a fall.
    Crosstalk is left out here and taken by alignment in slicer_eye()."""
    rise = found.rise
    skew = np.where(rise, checked["data_rise_ps"][code], checked["data_fall_ps"][code]) - mean_delay_ps(checked, code)
    run_rise, run_fall, first = memory_at(checked, code)
    runs = np.where(rise, run_rise[found.run - 1], run_fall[found.run - 1])
    runs = np.where(found.first, first, runs)
    offset = np.where(rise, 1.0, -1.0) * checked["slicer_offset_mv"] / checked["slope_mv_per_ps"]
    return skew + found.isi_ps + runs + offset


def crossing_sigma_ps(found):
    """sigma_j = sqrt(sigma_jitter^2 + (sigma_noise / slope_j)^2), input noise through the input-referred slope."""
    return np.hypot(JITTER_PS_RMS, NOISE_MV_RMS / found.slope_mv_per_ps)


def crosstalk_ps(found, alignment):
    """(late, early) shift of each crossing by crosstalk: the lane's own, or the largest and the
    smallest over every alignment, since the aggressors carry any data in use."""
    if alignment == LANE:
        return found.xtalk_lane_ps, found.xtalk_lane_ps
    if alignment == WORST:
        return found.xtalk_late_ps, found.xtalk_early_ps
    raise EyeError(f"alignment must be {LANE!r} or {WORST!r}, not {alignment!r}")


def aperture_ps(checked, edge=None):
    """The aperture of one strobe edge's slicer, or the wider of the two where the eye must
    serve both edges."""
    if edge is None:
        return max(checked["aperture_ps"].values())
    if edge not in checked["aperture_ps"]:
        raise EyeError(f"edge must be 'rise' or 'fall', not {edge!r}")
    return checked["aperture_ps"][edge]


def slicer_eye(checked, code, alignment=WORST, with_noise=False, with_aperture=True, edge=None):
    """measure.eye_envelope() of the crossings at a deskew code, relative to M(c): early edge
    max(x + xt_late + Q sigma) + a/2, late edge UI + min(x + xt_early - Q sigma) - a/2, with a the
    aperture of the edge's slicer (aperture_ps()). Every crossing bounds bits of both parities,
    because PRBS7 repeats after an odd number of bits, so the edges share the envelope and differ
    only in a."""
    found = cached_transitions(checked)
    x = slicer_crossings_ps(checked, code, found)
    late, early = crosstalk_ps(found, alignment)
    spread = Q_BER * crossing_sigma_ps(found) if with_noise else 0.0
    half = aperture_ps(checked, edge) / 2 if with_aperture else 0.0
    try:
        return measure.eye_envelope(x, checked["ui_ps"], spread + half + late, spread + half - early,
                                    first=int(np.flatnonzero(found.first)[0]))
    except measure.MeasureError as error:
        raise EyeError(f"slicer-input eye: {error}") from None


def code_eye_ps(checked, code, with_noise=False, edge=None):
    """(early, late) of the capture rule at a deskew code: worst crosstalk alignment, aperture of
    the edge's slicer, the wider one without an edge."""
    found = slicer_eye(checked, code, WORST, with_noise, edge=edge)
    return found["early"], found["late"]


def timing_eye_ps(blocks):
    """[open_early, open_late] of the capture rule: the eye without noise common to every deskew code
    of every step setting and to both strobe edges."""
    checked = check_blocks(blocks)
    limits = np.array([code_eye_ps(at_step(checked, step), code)
                       for step in range(STEP_SETTINGS) for code in range(DESKEW_CODES)])
    return [float(limits[:, 0].max()), float(limits[:, 1].min())]


def slicer_eye_width_ps(blocks, deskew_code=DESKEW_MID, alignment=LANE, *, step):
    """Eye width at the slicer inputs without noise or aperture: UI - (max x - min x)."""
    checked = at_step(check_blocks(blocks), step)
    code = _code("deskew_code", deskew_code, DESKEW_CODES)
    return slicer_eye(checked, code, alignment, with_aperture=False)["width"]


# ------------------------------------------------------------------------
# Strobe position and margins
# ------------------------------------------------------------------------

def _code(name, value, count):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value < count:
        raise EyeError(f"{name} must be a whole number from 0 to {count - 1}, not {value!r}")
    return int(value)


def strobe_position_ps(blocks, starve, dcd, deskew_code, preamble, *, step):
    """Settled strobe edges at the slicer pins against the centre of the data eye that each edge
    samples (bit k for the edge that starts bit k at the drivers), positive when the strobe is
    late, for zero skew and the lane's aggressor phases: T_strobe - M(c) - centre. The eye is the
    envelope of every crossing of the burst, the first rise after the idle included, as in the
    lane; that crossing against the mean of the other rises and the width without it come apart.
    Only settled edges count, but the channel's tail still carries the read preamble into their
    pad crossing by about a picosecond."""
    checked = at_step(check_blocks(blocks), step)
    _preamble(preamble)
    starve = _code("starve", starve, STARVE_CODES)
    dcd = _code("dcd", dcd, DCD_CODES)
    code = _code("deskew_code", deskew_code, DESKEW_CODES)
    found = slicer_eye(checked, code, LANE, with_aperture=False)
    transitions = cached_transitions(checked)
    x = slicer_crossings_ps(checked, code, transitions) + transitions.xtalk_lane_ps
    others = transitions.rise & ~transitions.first
    centre = mean_delay_ps(checked, code) + found["centre"]
    settled, _ = strobe_edges_ps(checked, starve, dcd, preamble)
    return {"rise_ps": float(settled["rise"] - centre), "fall_ps": float(settled["fall"] - centre),
            "width_ps": found["width"], "width_without_first_ps": found["width_without_first"],
            "first_rise_ps": float(x[transitions.first][0] - np.mean(x[others]))}


def sampling_margins_ui(position_ps, early_ps, late_ps, ui_ps):
    """(early, late) margins in UI of a sampling point p: (p - early) / UI and (late - p) / UI.
    A point in a neighbouring bit's eye counts as a negative margin, because the edge must read its own bit."""
    return (position_ps - early_ps) / ui_ps, (late_ps - position_ps) / ui_ps


def margins(blocks, skews_ps, starve, dcd, deskew_codes, preamble, *, step):
    """1e-12 timing margins each side of the sampling point, worst bit of the byte over every bit
    of the burst, the first four strobe edges after the read preamble included, and the first four
    apart. Bit b with skew
    s_b and code c_b samples at p = T_strobe(S, D) + t_s - s_b - M(c_b), even bits on the rising
    edge and odd bits on the falling one, with T_strobe in the DQ frame of strobe_edges_ps() and
    t_s the sampling offset of that edge's slicer. Each edge's eye takes the worst crosstalk
    alignment and its own slicer's aperture. Every bit of the byte runs in the one deskew step
    setting that training chose."""
    checked = at_step(check_blocks(blocks), step)
    _preamble(preamble)
    starve = _code("starve", starve, STARVE_CODES)
    dcd = _code("dcd", dcd, DCD_CODES)
    if not isinstance(skews_ps, (list, tuple, np.ndarray)) or not isinstance(deskew_codes, (list, tuple, np.ndarray)):
        raise EyeError("skews_ps and deskew_codes must be lists, one value a bit")
    if len(skews_ps) == 0 or len(skews_ps) != len(deskew_codes):
        raise EyeError(f"skews_ps holds {len(skews_ps)} values and deskew_codes {len(deskew_codes)}; "
                       "give one of each for every bit")
    skews = [_number(f"skews_ps[{bit}]", value, EyeError) for bit, value in enumerate(skews_ps)]
    codes = [_code(f"deskew_codes[{bit}]", value, DESKEW_CODES) for bit, value in enumerate(deskew_codes)]

    ui_ps = checked["ui_ps"]
    found = cached_transitions(checked)
    strobe, first = strobe_edges_ps(checked, starve, dcd, preamble, sampling=True)

    per_bit = []
    for bit, (skew, code) in enumerate(zip(skews, codes)):
        eyes = {edge: code_eye_ps(checked, code, True, edge) for edge in strobe}
        reference = skew + mean_delay_ps(checked, code)
        settled = [sampling_margins_ui(strobe[edge] - reference, *eyes[edge], ui_ps) for edge in strobe]
        opening = [sampling_margins_ui(time - reference, *eyes[edge], ui_ps)
                   for edge in strobe for time in first[edge]]
        per_bit.append({
            "bit": bit, "skew_ps": skew, "deskew": code,
            "position_rise_ps": float(strobe["rise"] - reference),
            "position_fall_ps": float(strobe["fall"] - reference),
            "eye_ps": {edge: list(eyes[edge]) for edge in eyes},
            "early_ui": float(min(pair[0] for pair in settled + opening)),
            "late_ui": float(min(pair[1] for pair in settled + opening)),
            "settled_early_ui": float(min(pair[0] for pair in settled)),
            "settled_late_ui": float(min(pair[1] for pair in settled)),
            "first_four_early_ui": float(min(pair[0] for pair in opening)),
            "first_four_late_ui": float(min(pair[1] for pair in opening)),
        })

    def worst(key):
        return min(per_bit, key=lambda row: row[key])

    return {
        "margin_early_ui": worst("early_ui")["early_ui"],
        "margin_late_ui": worst("late_ui")["late_ui"],
        "settled_early_ui": worst("settled_early_ui")["settled_early_ui"],
        "settled_late_ui": worst("settled_late_ui")["settled_late_ui"],
        "first_four_early_ui": worst("first_four_early_ui")["first_four_early_ui"],
        "first_four_late_ui": worst("first_four_late_ui")["first_four_late_ui"],
        "worst_bit_early": worst("early_ui")["bit"],
        "worst_bit_late": worst("late_ui")["bit"],
        "bits": per_bit,
        "preamble": preamble,
        "step": checked["step"],
        "jitter_ps_rms": JITTER_PS_RMS,
        "noise_mv_rms": NOISE_MV_RMS,
        "noise_ps_rms": float(np.max(NOISE_MV_RMS / found.slope_mv_per_ps)),
        "ber": BER,
        "q": Q_BER,
    }


# ------------------------------------------------------------------------
# Statistical eye and bathtub
# ------------------------------------------------------------------------

def bathtub(checked, code, phases_ps, edge=None):
    """BER(p) = Q(z_early) + Q(z_late), with z_early = min_j (p - x_j - xt_late_j - a/2) / sigma_j
    and z_late = min_j (UI + x_j + xt_early_j - a/2 - p) / sigma_j, p relative to the mean data
    crossing, at the worst crosstalk alignment, a the aperture of the edge's slicer."""
    found = cached_transitions(checked)
    x = slicer_crossings_ps(checked, code, found)
    late, early = crosstalk_ps(found, WORST)
    sigma = crossing_sigma_ps(found)
    half = aperture_ps(checked, edge) / 2
    phases = np.asarray(phases_ps, dtype=float)[:, None]
    z_early = np.min((phases - x - late - half) / sigma, axis=1)
    z_late = np.min((checked["ui_ps"] + x + early - half - phases) / sigma, axis=1)
    return np.minimum(1.0, ber_at_q(z_early) + ber_at_q(z_late))


def preamp_period(checked):
    """(t_ps, pad_mv, output_mv) of one PRBS7 period of the victim with quiet aggressors, periodic."""
    bits = np.array(stimulus.prbs7(PRBS_PERIOD))
    pad = pad_waveform(checked, bits, [0 * bits, 0 * bits], periodic=True)
    output = preamp_output(checked, pad, periodic=True)
    return np.arange(output.size) * DT_PS, pad, output


# ------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------

def main(argv=None):
    import argparse
    import resource

    parser = argparse.ArgumentParser(description="Model figures of a block file at one set of codes, zero skew.")
    parser.add_argument("--blocks", type=Path, required=True, help="block file (JSON)")
    parser.add_argument("--codes", default="8,4,32,3", help="starve,dcd,deskew,step")
    arguments = parser.parse_args(argv)
    try:
        starve, dcd, deskew, step = (int(word) for word in arguments.codes.split(","))
    except ValueError:
        raise EyeError(f"--codes takes four whole numbers, starve,dcd,deskew,step, not {arguments.codes!r}") from None

    blocks = load_blocks(arguments.blocks)
    bits = stimulus.prbs7(128)
    aggressors = [stimulus.aggressor_bits(128, phase) for phase in stimulus.PHASES]
    position = strobe_position_ps(blocks, starve, dcd, deskew, "static", step=step)
    figures = {
        "model_preamp_eye_mv": preamp_eye_mv(blocks, bits, aggressors),
        "model_slicer_eye_width_ps": slicer_eye_width_ps(blocks, deskew, step=step),
        "model_eye_early_ps": timing_eye_ps(blocks)[0],
        "model_eye_late_ps": timing_eye_ps(blocks)[1],
        "model_strobe_rise_ps": position["rise_ps"],
        "model_strobe_fall_ps": position["fall_ps"],
    }
    # margins and the first high times at the pads of each preamble, beside the block file's
    for preamble in PREAMBLES:
        pad_settled, pad_first = strobe_at_pads(check_blocks(blocks), preamble)
        settled_high = blocks["ui_ps"] + pad_settled["fall"] - pad_settled["rise"]
        for index in range(FIRST_EDGES):
            high = settled_high + pad_first["fall"][index] - pad_first["rise"][index]
            figures[f"{preamble}_model_strobe_high_pad_first{index + 1}_ps"] = high
        result = margins(blocks, [0.0] * 8, starve, dcd, [deskew] * 8, preamble, step=step)
        figures.update({f"{preamble}_{key}": result[key] for key in ("margin_early_ui", "margin_late_ui",
                                                                     "first_four_early_ui", "first_four_late_ui")})
    figures.update({key: result[key] for key in ("jitter_ps_rms", "noise_mv_rms", "noise_ps_rms", "ber")})
    figures["model_cpu_seconds"] = resource.getrusage(resource.RUSAGE_SELF).ru_utime
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BlockFileError, EyeError) as error:
        sys.exit(f"eye: {error}")
