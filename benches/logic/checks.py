# ------------------------------------------------------------------------
# checks.py: figures the logic bench judges a training run by
# ------------------------------------------------------------------------

from model import capture

BURST_BITS = 32


def window_ps(timing, skew_ps, starve, dcd, preamble):
    """Data-path delay span over which every bit of a burst lies in the eye, for one bit."""
    early, late = timing["eye_ps"]
    strobe = [capture.sample_position_ps(timing, 0.0, starve, dcd, 0, bit, preamble=preamble) + data_ps(timing, 0)
              for bit in range(BURST_BITS)]
    return max(strobe) - skew_ps - late, min(strobe) - skew_ps - early


def data_ps(timing, code):
    return (timing["data_rise_ps"][code] + timing["data_fall_ps"][code]) / 2


def centring_errors_ps(timing, skews_ps, starve, dcd, deskew, preamble):
    """Trained data delay of each bit less the centre of its whole-burst window."""
    errors = []
    for skew, code in zip(skews_ps, deskew):
        low, high = window_ps(timing, skew, starve, dcd, preamble)
        errors.append(data_ps(timing, code) - (low + high) / 2)
    return errors
