# ------------------------------------------------------------------------
# channel.py: coupled DQ channel as S-parameters and SPICE ladder
# ------------------------------------------------------------------------

import argparse
import math
import sys
import tomllib
from pathlib import Path

import numpy as np
from scipy.linalg import expm
from scipy.optimize import nnls

ROOT = Path(__file__).resolve().parents[1]
DEFAULT = ROOT / "model" / "channel.toml"

# Lines across the bus, victim in the middle
LINES = ("agg1", "vic", "agg2")

# Port order of the network and of the subcircuit
PORTS = ("vic_near", "vic_far", "agg1_near", "agg1_far", "agg2_near", "agg2_far")

SCHEMA = {
    "reference_ohm": "positive",
    "trace": {
        "length_mm":       "positive",
        "impedance_ohm":   "positive",
        "delay_ps_per_mm": "positive",
        "r_dc_ohm_per_mm": "positive",
        "skin_ohm_per_mm": "non-negative",
        "loss_tangent":    "non-negative",
        "debye_low_hz":    "positive",
        "debye_high_hz":   "positive",
        "section_mm":      "positive",
    },
    "coupling": {
        "cm_over_c": "fraction",
        "lm_over_l": "fraction",
    },
    "package": {
        "c_trace_ff":  "non-negative",
        "r_trace_ohm": "non-negative",
        "l_trace_ph":  "non-negative",
        "l_bond_ph":   "non-negative",
    },
    "fit": {
        "f_min_ghz":           "positive",
        "f_max_ghz":           "positive",
        "skin_branches":       "count",
        "dielectric_branches": "count",
    },
}


class ChannelError(ValueError):
    pass


# ------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------

def _value(where, value, rule):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ChannelError(f"{where} must be a number, not {value!r}")
    if not math.isfinite(value):
        raise ChannelError(f"{where} must be finite, not {value}")
    if rule == "count" and (not float(value).is_integer() or value < 1):
        raise ChannelError(f"{where} must be a whole number of at least 1, not {value}")
    if rule == "positive" and value <= 0:
        raise ChannelError(f"{where} must be positive, not {value}")
    if rule == "non-negative" and value < 0:
        raise ChannelError(f"{where} must not be negative, not {value}")
    if rule == "fraction" and not 0 <= value < 0.5:
        raise ChannelError(f"{where} must lie from 0 to below 0.5, not {value}")
    return int(value) if rule == "count" else float(value)


def load(path=DEFAULT):
    """Checked channel values from a TOML file; ChannelError names the first problem."""
    path = Path(path)
    if not path.is_file():
        raise ChannelError(f"no parameter file at {path}")
    try:
        table = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ChannelError(f"{path.name} is not valid TOML: {error}") from None

    params = {}
    for key, rule in SCHEMA.items():
        if key not in table:
            missing = f"section [{key}]" if isinstance(rule, dict) else f"key {key}"
            raise ChannelError(f"{path.name}: {missing} is missing")
        if isinstance(rule, dict):
            section = table[key]
            if not isinstance(section, dict):
                raise ChannelError(f"{path.name}: [{key}] must be a table")
            params[key] = {}
            for name, check in rule.items():
                if name not in section:
                    raise ChannelError(f"{path.name}: [{key}] {name} is missing")
                params[key][name] = _value(f"{path.name}: [{key}] {name}", section[name], check)
        else:
            params[key] = _value(f"{path.name}: {key}", table[key], rule)

    fit = params["fit"]
    if params["trace"]["debye_low_hz"] >= params["trace"]["debye_high_hz"]:
        raise ChannelError(f"{path.name}: [trace] debye_low_hz must lie below debye_high_hz")
    if fit["f_min_ghz"] >= fit["f_max_ghz"]:
        raise ChannelError(f"{path.name}: [fit] f_min_ghz must lie below f_max_ghz")
    if params["trace"]["section_mm"] > params["trace"]["length_mm"]:
        raise ChannelError(f"{path.name}: [trace] section_mm is longer than the trace")
    return params


# ------------------------------------------------------------------------
# Line constants
# ------------------------------------------------------------------------

def constants(params):
    """Per-metre L, C, Lm, Cm, DC resistance and skin values of one line."""
    trace, coupling = params["trace"], params["coupling"]
    delay = trace["delay_ps_per_mm"] * 1e-9
    inductance = trace["impedance_ohm"] * delay
    capacitance = delay / trace["impedance_ohm"]
    r_dc = trace["r_dc_ohm_per_mm"] * 1e3
    skin = trace["skin_ohm_per_mm"] * 1e3
    return {
        "l": inductance,
        "c": capacitance,
        "lm": coupling["lm_over_l"] * inductance,
        "cm": coupling["cm_over_c"] * capacitance,
        "r_dc": r_dc,
        # R = r_dc*sqrt(1 + jf/corner) tends to skin*sqrt(f) above the corner
        "corner": r_dc ** 2 / (2 * skin ** 2) if skin > 0 else math.inf,
        "tan": trace["loss_tangent"],
    }


def dielectric(params, frequency):
    """Shunt admittance per unit capacitance, causal (wideband Debye) with the loss tangent and unit
    capacitance at 1 GHz. G then rises in proportion to f across the band."""
    trace = params["trace"]
    low, high = 2 * math.pi * trace["debye_low_hz"], 2 * math.pi * trace["debye_high_hz"]

    def spread(omega):
        return np.log((high + 1j * omega) / (low + 1j * omega)) / math.log(high / low)

    reference = spread(2 * math.pi * 1e9)
    delta = trace["loss_tangent"] / -reference.imag
    infinite = 1 - delta * reference.real
    omega = 2 * math.pi * np.asarray(frequency, dtype=float)
    return 1j * omega * (infinite + delta * spread(omega))


def conductor(params, frequency):
    """Causal conductor impedance per metre with the internal inductance, without the external L."""
    values = constants(params)
    frequency = np.asarray(frequency, dtype=float)
    return values["r_dc"] * np.sqrt(1 + 1j * frequency / values["corner"])


def ground_capacitance(params):
    """Capacitance to ground of each line, so that every self capacitance is C."""
    values = constants(params)
    return np.array([values["c"] - values["cm"], values["c"] - 2 * values["cm"], values["c"] - values["cm"]])


def matrices(params, frequency):
    """Series Z and shunt Y per metre at one frequency, lines in bus order."""
    values = constants(params)
    omega = 2 * math.pi * frequency
    inductance = np.diag([values["l"]] * 3) + values["lm"] * (np.eye(3, k=1) + np.eye(3, k=-1))
    series = np.eye(3) * conductor(params, frequency) + 1j * omega * inductance

    ground = ground_capacitance(params)
    shunt = np.diag(ground * dielectric(params, frequency))
    mutual = values["cm"] * (np.eye(3, k=1) + np.eye(3, k=-1))
    shunt = shunt + 1j * omega * (np.diag(mutual.sum(axis=1)) - mutual)
    return series, shunt


# ------------------------------------------------------------------------
# Network
# ------------------------------------------------------------------------

def _package(params, frequency):
    package = params["package"]
    omega = 2 * math.pi * frequency
    identity, zero = np.eye(3), np.zeros((3, 3))

    def series(impedance):
        return np.block([[identity, impedance * identity], [zero, identity]])

    def shunt(admittance):
        return np.block([[identity, zero], [admittance * identity, identity]])

    capacitor = 1j * omega * package["c_trace_ff"] * 1e-15
    return (shunt(capacitor)
            @ series(package["r_trace_ohm"] + 1j * omega * package["l_trace_ph"] * 1e-12)
            @ shunt(capacitor)
            @ series(1j * omega * package["l_bond_ph"] * 1e-12))


def chain(params, frequency):
    """6x6 ABCD matrix of trace and package at one frequency, near side first."""
    length = params["trace"]["length_mm"] * 1e-3
    series, shunt = matrices(params, frequency)
    zero = np.zeros((3, 3))
    trace = expm(np.block([[zero, series], [shunt, zero]]) * length)
    return trace @ _package(params, frequency)


def s_parameters(params, frequencies):
    """S matrices (f, 6, 6) in the reference impedance, ports in PORTS order."""
    reference = params["reference_ohm"]
    order = [1, 4, 0, 3, 2, 5]
    result = np.empty((len(frequencies), 6, 6), dtype=complex)
    for index, frequency in enumerate(frequencies):
        matrix = chain(params, frequency)
        a, b, c, d = matrix[:3, :3], matrix[:3, 3:], matrix[3:, :3], matrix[3:, 3:]
        b_inverse = np.linalg.inv(b)
        admittance = np.block([[d @ b_inverse, c - d @ b_inverse @ a], [-b_inverse, b_inverse @ a]])
        admittance = admittance[np.ix_(order, order)]
        identity = np.eye(6)
        result[index] = (identity - reference * admittance) @ np.linalg.inv(identity + reference * admittance)
    return result


def network(params, frequencies=None):
    """scikit-rf Network of the 6 ports, DC to 20 GHz unless frequencies (Hz) are given."""
    import skrf

    if frequencies is None:
        frequencies = np.linspace(0, 20e9, 2001)
    frequencies = np.asarray(frequencies, dtype=float)
    result = skrf.Network(frequency=skrf.Frequency.from_f(frequencies, unit="Hz"),
                          s=s_parameters(params, frequencies), z0=params["reference_ohm"], name="channel")
    result.port_names = list(PORTS)
    return result


def insertion_loss(params, frequency=1e9):
    """Victim insertion loss in dB at one frequency."""
    return -20 * math.log10(abs(s_parameters(params, [frequency])[0, 1, 0]))


# ------------------------------------------------------------------------
# Ladder fit
# ------------------------------------------------------------------------

def _fit_grid(params, count):
    fit = params["fit"]
    frequencies = np.geomspace(fit["f_min_ghz"] * 1e9, fit["f_max_ghz"] * 1e9, 200)
    poles = np.geomspace(fit["f_min_ghz"] * 1e9, fit["f_max_ghz"] * 1e9, count)
    return frequencies, 1 / (2 * math.pi * poles)


def fit_conductor(params):
    """R0, L0 (internal part) and skin branches [(R, L)] per metre."""
    frequencies, taus = _fit_grid(params, params["fit"]["skin_branches"])
    omega = 2 * math.pi * frequencies
    target = conductor(params, frequencies)

    # columns: R0, L0 and one parallel R-L branch per time constant
    columns = [np.ones_like(omega, dtype=complex), 1j * omega]
    columns += [1j * omega * tau / (1 + 1j * omega * tau) for tau in taus]
    weight = 1 / np.abs(target)
    matrix = np.array(columns).T * weight[:, None]
    rows = np.vstack([matrix.real, matrix.imag])
    goal = np.concatenate([(target * weight).real, (target * weight).imag])

    # DC row pins R0 to the DC resistance
    rows = np.vstack([rows, 100 * np.eye(len(columns))[0] / constants(params)["r_dc"]])
    goal = np.append(goal, 100.0)
    solution, _ = nnls(rows, goal)

    smallest = 1e-6 * constants(params)["r_dc"]
    branches = [(resistance, resistance * tau) for resistance, tau in zip(solution[2:], taus) if resistance > smallest]
    return solution[0], solution[1], branches


def fit_dielectric(params):
    """C0 and dielectric branches [(R, C)] for a unit capacitance per metre."""
    frequencies, taus = _fit_grid(params, params["fit"]["dielectric_branches"])
    omega = 2 * math.pi * frequencies
    target = dielectric(params, frequencies)

    columns = [1j * omega] + [1j * omega / (1 + 1j * omega * tau) for tau in taus]
    weight = 1 / np.abs(target)
    matrix = np.array(columns).T * weight[:, None]

    # the small conductance is weighted up against the susceptance
    scale = 1 / max(constants(params)["tan"], 1e-3)
    rows = np.vstack([matrix.real * scale, matrix.imag])
    goal = np.concatenate([(target * weight).real * scale, (target * weight).imag])
    solution, _ = nnls(rows, goal)

    branches = [(tau / capacitance, capacitance) for capacitance, tau in zip(solution[1:], taus) if capacitance > 1e-6]
    return solution[0], branches


def ladder_impedance(params, frequency):
    """Conductor impedance and unit-capacitance admittance of the fitted ladder, per metre."""
    omega = 2 * math.pi * np.asarray(frequency, dtype=float)
    r0, l0, skin = fit_conductor(params)
    impedance = r0 + 1j * omega * l0
    for resistance, inductance in skin:
        impedance = impedance + 1j * omega * inductance * resistance / (resistance + 1j * omega * inductance)
    c0, dielectric = fit_dielectric(params)
    admittance = 1j * omega * c0
    for resistance, capacitance in dielectric:
        admittance = admittance + 1j * omega * capacitance / (1 + 1j * omega * resistance * capacitance)
    return impedance, admittance


# ------------------------------------------------------------------------
# SPICE ladder
# ------------------------------------------------------------------------

def _number(value):
    return f"{value:.6g}"


def ladder(params, name="channel"):
    """Subcircuit text of the coupled ladder with package, ports in PORTS order."""
    values = constants(params)
    trace, package = params["trace"], params["package"]
    count = max(1, round(trace["length_mm"] / trace["section_mm"]))
    step = trace["length_mm"] * 1e-3 / count

    r0, l_internal, skin = fit_conductor(params)
    c0, dielectric = fit_dielectric(params)
    l0 = values["l"] + l_internal
    coupling = values["lm"] / l0
    ground = dict(zip(LINES, ground_capacitance(params)))

    lines = [
        "* " + "-" * 72,
        f"* {name}.sp: package and {trace['length_mm']:g} mm coupled trace, RLGC ladder",
        "* " + "-" * 72,
        "* Written by model/channel.py from model/channel.toml. Edit the values there.",
        "",
        f".subckt {name} {' '.join(PORTS)}",
    ]

    def node(line, index):
        return f"{line}_near" if index == 0 else f"{line}_{index}"

    for index in range(1, count + 1):
        lines += ["", f"* Section {index}"]
        for line in LINES:
            start, end = node(line, index - 1), node(line, index)
            lines.append(f"r{line}_{index} {start} {end}_r {_number(r0 * step)}")
            last = f"{end}_s0" if skin else end
            lines.append(f"l{line}_{index} {end}_r {last} {_number(l0 * step)}")
            for branch, (resistance, inductance) in enumerate(skin, 1):
                following = end if branch == len(skin) else f"{end}_s{branch}"
                lines.append(f"r{line}_{index}_s{branch} {last} {following} {_number(resistance * step)}")
                lines.append(f"l{line}_{index}_s{branch} {last} {following} {_number(inductance * step)}")
                last = following

            capacitance = ground[line] * step
            lines.append(f"c{line}_{index} {end} 0 {_number(c0 * capacitance)}")
            for branch, (resistance, unit) in enumerate(dielectric, 1):
                lines.append(f"r{line}_{index}_d{branch} {end} {end}_d{branch} {_number(resistance / capacitance)}")
                lines.append(f"c{line}_{index}_d{branch} {end}_d{branch} 0 {_number(unit * capacitance)}")

        for aggressor in ("agg1", "agg2"):
            lines.append(f"cm{aggressor}_{index} {node('vic', index)} {node(aggressor, index)} "
                         f"{_number(values['cm'] * step)}")
            lines.append(f"k{aggressor}_{index} lvic_{index} l{aggressor}_{index} {_number(coupling)}")

    lines += ["", "* Package"]
    for line in LINES:
        end = node(line, count)
        lines += [
            f"c{line}_pkg1 {end} 0 {_number(package['c_trace_ff'] * 1e-15)}",
            f"r{line}_pkg {end} {line}_pkg_r {_number(max(package['r_trace_ohm'], 1e-6))}",
            f"l{line}_pkg {line}_pkg_r {line}_pkg {_number(package['l_trace_ph'] * 1e-12)}",
            f"c{line}_pkg2 {line}_pkg 0 {_number(package['c_trace_ff'] * 1e-15)}",
            f"l{line}_bond {line}_pkg {line}_far {_number(package['l_bond_ph'] * 1e-12)}",
        ]
    lines += ["", f".ends {name}", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------
# Time-domain checks
# ------------------------------------------------------------------------
# Every port is terminated in the reference impedance, and the source is an
# open-circuit trapezoid behind the same impedance. Width is taken between
# the 50% points and the ramps are linear.

STEP   = 2e-12
POINTS = 16384
CUTOFF = (15e9, 30e9)


def reference_response(params, row="vic_far", column="vic_near", start=100e-12, width=500e-12,
                       ramp=125e-12, amplitude=1.0):
    """(times, volts) at port row for the trapezoid at port column, from an IFFT of the S-parameters.
    The band is tapered off between 15 and 30 GHz, where the source holds almost no energy."""
    frequencies = np.fft.rfftfreq(POINTS, STEP)
    used = frequencies <= CUTOFF[1]
    taper = np.ones(used.sum())
    inside = frequencies[used] > CUTOFF[0]
    taper[inside] = 0.5 * (1 + np.cos(math.pi * (frequencies[used][inside] - CUTOFF[0]) / (CUTOFF[1] - CUTOFF[0])))

    s = s_parameters(params, frequencies[used])[:, PORTS.index(row), PORTS.index(column)]
    source = (amplitude * width * np.sinc(frequencies[used] * width) * np.sinc(frequencies[used] * ramp)
              * np.exp(-2j * math.pi * frequencies[used] * (start + width / 2)))
    spectrum = np.zeros(len(frequencies), dtype=complex)
    spectrum[used] = s * source / 2 * taper
    return np.arange(POINTS) * STEP, np.fft.irfft(spectrum, POINTS) / STEP


def transient_deck(params, column="vic_near", start=100e-12, width=500e-12, ramp=125e-12, amplitude=1.0,
                   stop=10e-9, output="response.txt"):
    """ngspice deck of the ladder with the trapezoid at port column; every port voltage is written."""
    reference = params["reference_ohm"]
    points = [(0, 0), (start - ramp / 2, 0), (start + ramp / 2, amplitude),
              (start + width - ramp / 2, amplitude), (start + width + ramp / 2, 0)]
    source = " ".join(f"{time:.6e} {value:g}" for time, value in points)
    lines = [
        "channel transient response",
        ladder(params),
        f"xchannel {' '.join('p_' + port for port in PORTS)} channel",
        f"vsource source 0 pwl({source})",
        f"rsource source p_{column} {reference:g}",
    ]
    lines += [f"rload_{port} p_{port} 0 {reference:g}" for port in PORTS if port != column]
    lines += [
        f".tran 1p {stop:.6e} 0 1p",
        ".control",
        "run",
        f"wrdata {output} {' '.join('v(p_' + port + ')' for port in PORTS)}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def spice_response(params, folder, column="vic_near", **options):
    """{port: (times, volts)} of the ladder from an ngspice transient run in folder."""
    from model import spice

    folder = Path(folder)
    spice.run(transient_deck(params, column, **options), folder, "channel_transient")
    data = np.loadtxt(folder / "response.txt")
    if data.ndim != 2 or data.shape[1] != 2 * len(PORTS):
        raise ChannelError(f"unexpected columns in {folder / 'response.txt'}")
    return {port: (data[:, 2 * index], data[:, 2 * index + 1]) for index, port in enumerate(PORTS)}


def compare(times, volts, reference_times, reference_volts, stop=None):
    """Peak error and rms error, both as fractions of the reference peak. The rms is taken from 0.5 ns
    before the reference first reaches 5% of its peak to 0.5 ns after it last does, so a long quiet
    tail cannot dilute it."""
    stop = min(times[-1], reference_times[-1]) if stop is None else stop
    grid = reference_times[reference_times <= stop]
    expected = reference_volts[:len(grid)]
    actual = np.interp(grid, times, volts)
    peak = expected[np.argmax(np.abs(expected))]
    actual_peak = actual[np.argmax(np.abs(actual))]

    above = np.flatnonzero(np.abs(expected) >= 0.05 * abs(peak))
    window = (grid >= grid[above[0]] - 0.5e-9) & (grid <= grid[above[-1]] + 0.5e-9)
    return {
        "peak": float(peak),
        "peak_error": float(abs(actual_peak - peak) / abs(peak)),
        "rms_error": float(np.sqrt(np.mean((actual[window] - expected[window]) ** 2)) / abs(peak)),
    }


def agrees(result, peak_limit=0.03, rms_limit=0.05):
    return result["peak_error"] <= peak_limit and result["rms_error"] <= rms_limit


def far_end_crosstalk(params, aggressor="agg1", step=0.36, ramp=125e-12):
    """Peak far-end crosstalk (V) at vic_far for a step launched on the aggressor's near end.
    The open-circuit source is twice the launched step."""
    times, volts = reference_response(params, "vic_far", f"{aggressor}_near", start=200e-12, width=12e-9,
                                      ramp=ramp, amplitude=2 * step)
    window = times < 6e-9
    return float(volts[window][np.argmax(np.abs(volts[window]))])


# ------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------

def plot(params, path, command):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequencies = np.linspace(10e6, 5e9, 500)
    s = s_parameters(params, frequencies)

    def decibels(values):
        return 20 * np.log10(np.abs(values))

    figure, axis = plt.subplots(figsize=(7, 4.5), dpi=100)
    axis.plot(frequencies / 1e9, decibels(s[:, 1, 0]), label="insertion loss (vic_near to vic_far)")
    axis.plot(frequencies / 1e9, decibels(s[:, 0, 2]), label="NEXT (agg1_near to vic_near)")
    axis.plot(frequencies / 1e9, decibels(s[:, 1, 2]), label="FEXT (agg1_near to vic_far)")
    axis.axvline(1.0, color="grey", linewidth=0.5)
    axis.set_xlim(0, 5)
    axis.set_ylim(-60, 0)
    axis.set_xlabel("Frequency (GHz)")
    axis.set_ylabel(f"Magnitude (dB, {params['reference_ohm']:g} ohm reference)")
    axis.grid(True, linewidth=0.3)
    axis.legend(loc="lower left", fontsize=8)
    axis.set_title(f"DQ channel, insertion loss {insertion_loss(params):.2f} dB at 1 GHz", fontsize=10)
    figure.text(0.01, 0.01, f"Channel model (model/channel.py), run: {command}", fontsize=7, color="dimgrey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path)
    plt.close(figure)


# ------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the DQ channel as a SPICE ladder, Touchstone file or plot.")
    parser.add_argument("--spice", type=Path, help="subcircuit file to write")
    parser.add_argument("--touchstone", type=Path, help="s6p file to write")
    parser.add_argument("--plot", type=Path, help="PNG of loss and crosstalk to write")
    parser.add_argument("--params", type=Path, default=DEFAULT, help="channel values (TOML)")
    arguments = parser.parse_args(argv)
    if not (arguments.spice or arguments.touchstone or arguments.plot):
        parser.error("nothing to write: give --spice, --touchstone or --plot")

    params = load(arguments.params)
    print(f"insertion_loss_1ghz = {insertion_loss(params):.3f}")
    if arguments.spice:
        arguments.spice.parent.mkdir(parents=True, exist_ok=True)
        arguments.spice.write_text(ladder(params))
    if arguments.touchstone:
        arguments.touchstone.parent.mkdir(parents=True, exist_ok=True)
        network(params).write_touchstone(str(arguments.touchstone.with_suffix("")), skrf_comment=False)
    if arguments.plot:
        arguments.plot.parent.mkdir(parents=True, exist_ok=True)
        words = ["python3", "model/channel.py"] + list(sys.argv[1:] if argv is None else argv)
        plot(params, arguments.plot, " ".join(words))


if __name__ == "__main__":
    try:
        main()
    except ChannelError as error:
        sys.exit(f"channel: {error}")
