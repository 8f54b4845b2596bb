# ------------------------------------------------------------------------
# checks.py: figures the logic bench judges a training run by
# ------------------------------------------------------------------------

from model import capture

BURST_BITS  = 32
STEP_MAX_PS = 10.0
RANGE_PS    = 440.0


def window_ps(timing, skew_ps, starve, dcd, preamble):
    """Data-path delay span over which every bit of a burst lies in the eye, for one bit."""
    early, late = timing["eye_ps"]
    strobe = [capture.sample_position_ps(timing, 0.0, starve, dcd, 0, 0, bit, preamble=preamble) + data_ps(timing, 0, 0)
              for bit in range(BURST_BITS)]
    return max(strobe) - skew_ps - late, min(strobe) - skew_ps - early


def data_ps(timing, code, step):
    return capture.data_delay_ps(timing, code, step)


def centring_errors_ps(timing, skews_ps, starve, dcd, deskew, step, preamble):
    """Trained data delay of each bit, in the trained step setting, less the centre of its
    whole-burst window."""
    errors = []
    for skew, code in zip(skews_ps, deskew):
        low, high = window_ps(timing, skew, starve, dcd, preamble)
        errors.append(data_ps(timing, code, step) - (low + high) / 2)
    return errors


def step_figures(timing, step):
    """Largest step and range of the mean data delay in one step setting."""
    delays = [data_ps(timing, code, step) for code in range(capture.DESKEW_CODES)]
    steps = [abs(later - earlier) for earlier, later in zip(delays, delays[1:])]
    return max(steps), abs(delays[-1] - delays[0])


def fitting_steps(timing):
    """Step settings with a largest step of at most 10 ps and a range of at least 440 ps; where
    none has both, the one of most range among those within 10 ps."""
    figures = {step: step_figures(timing, step) for step in range(capture.STEP_SETTINGS)}
    fitting = [step for step, (largest, span) in figures.items() if largest <= STEP_MAX_PS and span >= RANGE_PS]
    if fitting:
        return fitting
    fine = [step for step, (largest, _) in figures.items() if largest <= STEP_MAX_PS]
    return [max(fine, key=lambda step: figures[step][1])] if fine else [capture.STEP_SETTINGS - 1]
