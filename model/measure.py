# ==============================================================================
# measure.py  SNDR and DNL of converter codes
# ==============================================================================

import math
from typing import NamedTuple

import numpy as np

CODES = 1024
MISSING_WIDTH = 1e-6   # LSB, far above the bisection resolution


class Linearity(NamedTuple):
    """DNL in LSB by code (NaN at the end codes) and a missing-code mask."""
    dnl_lsb: np.ndarray
    missing: np.ndarray


def checked_codes(codes):
    """Codes as an integer array, or ValueError on anything a capture should not hold."""
    try:
        values = np.asarray(codes, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("the capture holds values that are not numbers") from None
    if values.ndim != 1 or len(values) == 0:
        raise ValueError(f"the capture must be a flat record of codes, not shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise ValueError("the capture holds a NaN or infinite code")
    if np.any(values != np.round(values)):
        raise ValueError("the capture holds a code that is not an integer")
    if values.min() < 0 or values.max() > CODES - 1:
        raise ValueError(f"the capture holds a code outside 0 to {CODES - 1}")
    return values.astype(np.int64)


# ------------------------------------------------------------------------------
# SNDR
# ------------------------------------------------------------------------------

def sndr_db(codes, samples, cycles):
    """SNDR of a coherent sine record, no window: signal bin over all other bins but DC.

    The record must hold exactly `samples` codes of a sine with `cycles`
    periods, coprime with `samples`, and its largest tone must be that bin.
    """
    values = checked_codes(codes).astype(float)
    if len(values) != samples:
        raise ValueError(f"the capture holds {len(values)} codes, not {samples}")
    if not 0 < cycles < samples / 2 or math.gcd(cycles, samples) != 1:
        raise ValueError(f"{cycles} cycles in {samples} samples is not a coherent record")

    spectrum = np.abs(np.fft.rfft(values - values.mean())) ** 2
    weight = np.full(len(spectrum), 2.0)
    weight[0] = 0.0
    if samples % 2 == 0:
        weight[-1] = 1.0
    power = weight * spectrum
    if int(np.argmax(power)) != cycles:
        raise ValueError(f"the largest tone of the capture is not in bin {cycles}")
    rest = power.sum() - power[cycles]
    if rest <= 0:
        raise ValueError("the capture holds no noise or distortion at all")
    return float(10 * math.log10(power[cycles] / rest))


# ------------------------------------------------------------------------------
# DNL
# ------------------------------------------------------------------------------

def dnl(codes=None, transitions=None):
    """DNL of codes 1 to 1022 and their missing codes, from one of two sources.

    codes: a ramp of uniform density that runs past both end codes, read by
    code density (hits per code over the mean hits of codes 1 to 1022).
    transitions: the 1023 input levels at which codes 1 to 1023 begin, as the
    model's bisection finds them, with any leading axes for several draws.
    A code is missing when it gets no hit or a width under 1e-6 LSB. The end
    codes are open-ended and are excluded.
    """
    if (codes is None) == (transitions is None):
        raise ValueError("dnl takes either codes or transition levels")
    if codes is not None:
        values = checked_codes(codes)
        hits = np.bincount(values, minlength=CODES).astype(float)
        if hits[0] == 0 or hits[-1] == 0:
            raise ValueError("the ramp does not reach both end codes")
        widths = hits[1:-1]
        missing = widths == 0
    else:
        levels = np.asarray(transitions, dtype=float)
        if levels.ndim == 0 or levels.shape[-1] != CODES - 1:
            raise ValueError(f"{CODES - 1} transition levels are needed, not shape {levels.shape}")
        if not np.all(np.isfinite(levels)):
            raise ValueError("a transition level is NaN or infinite")
        widths = np.diff(levels, axis=-1)
        if np.any(widths < 0):
            raise ValueError("the transition levels do not rise with the code")
        missing = widths < MISSING_WIDTH * widths.mean(axis=-1, keepdims=True)

    mean = widths.mean(axis=-1, keepdims=True)
    if np.any(mean <= 0):
        raise ValueError("the codes 1 to 1022 have no width at all")
    shape = widths.shape[:-1] + (CODES,)
    result = np.full(shape, np.nan)
    result[..., 1:-1] = widths / mean - 1
    mask = np.zeros(shape, dtype=bool)
    mask[..., 1:-1] = missing
    return Linearity(result, mask)
