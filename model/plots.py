#!/usr/bin/env python3
# ------------------------------------------------------------------------
# plots.py: model eye, bathtub and transistor eye plots
# ------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import eye, measure  # noqa: E402

DPI       = 80
SIZE      = (6.4, 5.0)
SIDE_SIZE = (8.0, 3.6)
CODE      = 32
STEP      = 3
LEVELS    = (1e-12, 1e-6)


def _pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


# ------------------------------------------------------------------------
# Model data
# ------------------------------------------------------------------------

def crossing_density(checked, code, t_ps):
    """Probability density of the data crossings at the slicer inputs over t_ps, rising and
    falling apart, each transition a Gaussian of its own sigma, repeated a UI either side."""
    found = eye.cached_transitions(checked)
    x = eye.slicer_crossings_ps(checked, code, found)
    sigma = eye.crossing_sigma_ps(found)
    ui_ps = checked["ui_ps"]
    density = {}
    for edge, chosen in (("rise", found.rise), ("fall", ~found.rise)):
        total = np.zeros_like(t_ps)
        for shift in (-ui_ps, 0.0, ui_ps):
            z = (t_ps[:, None] - x[chosen] - shift) / sigma[chosen]
            total += np.sum(np.exp(-0.5 * z ** 2) / (sigma[chosen] * np.sqrt(2 * np.pi)), axis=1)
        density[edge] = total / found.rise.size
    return density


def preamp_eye_image(checked, t_ps, v_mv):
    """Folded PRBS7 preamp-output waveform as a density image, blurred by the input noise times
    the preamp gain. Time runs from the mean crossing of the data-table pulse at the preamp output."""
    ui_ps = checked["ui_ps"]
    time, _, output = eye.preamp_period(checked)
    table = eye.table_delays_ps(checked)
    origin = (table[("preamp", "rise")] + table[("preamp", "fall")]) / 2
    phase = (time - origin) % ui_ps

    image = np.zeros((v_mv.size, t_ps.size))
    for repeat in (-ui_ps, 0.0, ui_ps):
        column = np.searchsorted(t_ps, phase + repeat)
        inside = (column > 0) & (column < t_ps.size)
        row = np.clip(np.searchsorted(v_mv, output[inside]), 0, v_mv.size - 1)
        np.add.at(image, (row, column[inside]), 1.0)

    spread = eye.NOISE_MV_RMS * eye.step_gain(checked) / (v_mv[1] - v_mv[0])
    kernel = np.exp(-0.5 * (np.arange(-4 * spread - 1, 4 * spread + 2) / max(spread, 0.3)) ** 2)
    image = np.apply_along_axis(lambda column: np.convolve(column, kernel / kernel.sum(), "same"), 0, image)
    return image / image.max()


# ------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------

def model_eye(blocks, path, code=CODE, step=STEP):
    """Preamp-output eye and crossing densities at the slicer inputs, one time axis."""
    plt = _pyplot()
    checked = eye.at_step(eye.check_blocks(blocks), step)
    ui_ps = checked["ui_ps"]
    t_ps = np.arange(-ui_ps / 2, 3 * ui_ps / 2, 2.0)
    _, _, output = eye.preamp_period(checked)
    v_mv = np.linspace(1.15 * output.min(), 1.15 * output.max(), 160)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, dpi=DPI, sharex=True,
                                         gridspec_kw={"height_ratios": [3, 2]})
    image = preamp_eye_image(checked, t_ps, v_mv)
    top.imshow(np.log10(image + 1e-4), origin="lower", aspect="auto", cmap="magma", vmin=-4, vmax=0,
               extent=(t_ps[0], t_ps[-1], v_mv[0], v_mv[-1]))
    top.set_ylabel("Preamp output (mV)")
    top.set_title(f"Model eye at {checked['corner']}, PRBS7 with both aggressors, deskew code {code} in step setting {step}", fontsize=9)

    density = crossing_density(checked, code, t_ps)
    for edge, colour in (("rise", "tab:blue"), ("fall", "tab:red")):
        bottom.semilogy(t_ps, np.maximum(density[edge], 1e-16), color=colour, linewidth=0.8,
                        label=f"{edge} crossings")
    quiet = eye.code_eye_ps(checked, code)
    noisy = eye.code_eye_ps(checked, code, with_noise=True)
    for limits, style, label in ((quiet, "--", "eye without noise, wider aperture of the two edges"), (noisy, "-", "eye at 1e-12")):
        for number, limit in enumerate(limits):
            bottom.axvline(limit, color="black", linestyle=style, linewidth=0.7, label=label if number == 0 else None)
    bottom.set_ylim(1e-14, 1)
    bottom.set_xlim(t_ps[0], t_ps[-1])
    bottom.set_xlabel("Time at the slicer inputs from the mean data crossing (ps)")
    bottom.set_ylabel("Crossing density (1/ps)")
    bottom.legend(fontsize=6, loc="upper center", ncol=2)
    bottom.grid(True, linewidth=0.3)
    source = blocks["source"] if len(blocks["source"]) <= 100 else blocks["source"][:97] + "..."
    figure.text(0.01, 0.005, f"Model, block file: {source}", fontsize=5, color="dimgrey")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(path)
    plt.close(figure)


def bathtub(blocks, path, code=CODE, step=STEP):
    """BER against sampling phase, with the openings at 1e-12 and 1e-6 marked."""
    plt = _pyplot()
    checked = eye.at_step(eye.check_blocks(blocks), step)
    ui_ps = checked["ui_ps"]
    phases = np.arange(-ui_ps / 4, 5 * ui_ps / 4, 1.0)
    ber = eye.bathtub(checked, code, phases)

    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=DPI)
    axis.semilogy(phases, np.maximum(ber, 1e-30), color="tab:blue", linewidth=1.0)
    for level, colour in zip(LEVELS, ("tab:red", "tab:green")):
        open_phases = phases[ber <= level]
        axis.axhline(level, color=colour, linewidth=0.6)
        if open_phases.size:
            width = open_phases[-1] - open_phases[0]
            axis.text(open_phases[0], level * 3, f"{width:.0f} ps ({width / ui_ps:.2f} UI) at {level:g}",
                      fontsize=7, color=colour)
    axis.set_ylim(1e-18, 1)
    axis.set_xlim(phases[0], phases[-1])
    axis.set_xlabel("Sampling phase from the mean data crossing at the slicer inputs (ps)")
    axis.set_ylabel("Bit error ratio")
    axis.set_title(f"Model bathtub at {checked['corner']}, deskew code {code} in step setting {step}, "
                   f"{eye.JITTER_PS_RMS:g} ps rms jitter, {eye.NOISE_MV_RMS:g} mV rms input noise", fontsize=8)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def slow_eye(transistor_t_ps, transistor_mv, blocks, path, code, step, centre_ps, width_ps, label="transistor lane"):
    """A transistor eye at the slicer inputs (time in ps, differential voltage in mV, the burst
    alone) folded on its own eye centre, beside the model's crossing densities about the model's
    centre. centre_ps is the lane's eye centre of bit 0 and width_ps its width, both from
    measure.eye_envelope() of the crossings tied to their sent transitions."""
    plt = _pyplot()
    checked = eye.at_step(eye.check_blocks(blocks), step)
    ui_ps = checked["ui_ps"]
    t = np.asarray(transistor_t_ps, dtype=float)
    v = np.asarray(transistor_mv, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise eye.EyeError("the transistor eye needs time and voltage arrays of one equal length")

    figure, (left, right) = plt.subplots(1, 2, figsize=SIDE_SIZE, dpi=DPI, sharex=True)
    phase = (t - centre_ps + ui_ps) % (2 * ui_ps) - ui_ps
    breaks = np.flatnonzero(np.diff(phase) < 0) + 1
    for piece_t, piece_v in zip(np.split(phase, breaks), np.split(v, breaks)):
        left.plot(piece_t, piece_v, color="tab:blue", linewidth=0.3, alpha=0.5, rasterized=True)
    left.set_title(f"{label}: eye width {width_ps:.0f} ps", fontsize=8)
    left.set_xlabel("Time from the eye centre (ps)")
    left.set_ylabel("Slicer input, differential (mV)")
    left.grid(True, linewidth=0.3)

    found = eye.slicer_eye(checked, code, eye.LANE, with_aperture=False)
    t_ps = np.arange(found["centre"] - ui_ps, found["centre"] + ui_ps, 2.0)
    density = crossing_density(checked, code, t_ps)
    for edge, colour in (("rise", "tab:blue"), ("fall", "tab:red")):
        right.semilogy(t_ps - found["centre"], np.maximum(density[edge], 1e-16), color=colour, linewidth=0.8,
                       label=f"{edge} crossings")
    for limits, style, name in ((eye.code_eye_ps(checked, code), "--", "without noise"),
                                (eye.code_eye_ps(checked, code, with_noise=True), "-", "at 1e-12")):
        for number, limit in enumerate(limits):
            right.axvline(limit - found["centre"], color="black", linestyle=style, linewidth=0.7,
                          label=name if number == 0 else None)
    right.set_ylim(1e-14, 1)
    right.set_title(f"model at {checked['corner']}: eye width {found['width']:.0f} ps", fontsize=8)
    right.set_xlabel("Time from the eye centre (ps)")
    right.set_ylabel("Crossing density (1/ps)")
    right.legend(fontsize=6, loc="upper center", ncol=2)
    right.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# ------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the model eye and bathtub from a block file.")
    parser.add_argument("--blocks", type=Path, required=True, help="block file (JSON)")
    parser.add_argument("--out", type=Path, required=True, help="folder for the PNG files")
    parser.add_argument("--code", type=int, default=CODE, help="deskew code of the data path")
    parser.add_argument("--step", type=int, default=STEP, help="deskew step setting of the data path")
    arguments = parser.parse_args(argv)

    blocks = eye.load_blocks(arguments.blocks)
    arguments.out.mkdir(parents=True, exist_ok=True)
    model_eye(blocks, arguments.out / "model_eye.png", arguments.code, arguments.step)
    bathtub(blocks, arguments.out / "bathtub.png", arguments.code, arguments.step)
    for name in ("model_eye.png", "bathtub.png"):
        print(f"wrote {arguments.out / name} ({(arguments.out / name).stat().st_size // 1024} kB)")


if __name__ == "__main__":
    try:
        main()
    except (eye.BlockFileError, eye.EyeError) as error:
        sys.exit(f"plots: {error}")
