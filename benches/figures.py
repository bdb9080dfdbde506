# ==============================================================================
# figures.py  figures of the calibration, adc and ripple benches
# ==============================================================================
"""Reads the capture that a bench wrote with wrdata and prints its figures.

    python3 benches/figures.py trip|dc|ripple [CAPTURE]

The capture defaults to $SIGNOFF_DIR/capture.txt. Any missing, short or garbled
capture raises, so the bench fails rather than printing a figure.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np


class CaptureError(Exception):
    pass


# ------------------------------------------------------------------------------
# Capture
# ------------------------------------------------------------------------------

def read_capture(path, columns):
    """The named columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise CaptureError(f"{path}: no capture")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise CaptureError(f"{path}: capture holds {len(lines)} lines")
    names = [name.lower() for name in lines[0]]
    missing = [name for name in columns if name.lower() not in names]
    if missing:
        raise CaptureError(f"{path}: no column {', '.join(missing)}")
    try:
        table = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise CaptureError(f"{path}: {error}") from None
    if table.ndim != 2 or table.shape[1] != len(names):
        raise CaptureError(f"{path}: rows of unequal length")
    if not np.all(np.isfinite(table)):
        raise CaptureError(f"{path}: a value is not finite")
    found = {name: table[:, names.index(name.lower())] for name in columns}
    if np.any(np.diff(found[columns[0]]) < 0):
        raise CaptureError(f"{path}: time runs backwards")
    return found


def rising_edges(time, signal, threshold):
    """Times at which signal crosses threshold upwards, interpolated."""
    above = signal > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    share = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + share * (time[index + 1] - time[index])


def value_at(time, signal, when):
    return np.interp(when, time, signal)


# ------------------------------------------------------------------------------
# Residual offset
# ------------------------------------------------------------------------------

def trip_point(vdiff, decisions):
    """Input at which a slowly rising input first turns the decision from 0 to 1.

    The trip lies between the last input decided 0 and the first decided 1, so
    their mean is taken.
    """
    decisions = np.asarray(decisions, dtype=bool)
    ones = np.nonzero(decisions)[0]
    if len(decisions) < 2 or not len(ones) or ones[0] == 0:
        raise CaptureError("the ramp never crossed the trip point from below")
    first = ones[0]
    return 0.5 * (vdiff[first - 1] + vdiff[first])


def residual(capture, vdd, period):
    """Trip point in mV, from the strobes taken while the bench ramp rises after calibration."""
    time = capture["time"]
    done = rising_edges(time, capture["cal_done"], vdd / 2)
    if not len(done):
        raise CaptureError("calibration never finished")
    ramp = capture["ramp"]
    rising = np.nonzero((time > done[0])[1:] & (np.diff(ramp) > 0))[0]
    if not len(rising):
        raise CaptureError("the ramp never rises after calibration")
    start, end = time[rising[0]], time[rising[-1] + 1]
    edges = rising_edges(time, capture["strobe"], vdd / 2)
    edges = edges[(edges > start) & (edges < end) & (edges + period < time[-1])]
    if len(edges) < 4:
        raise CaptureError(f"only {len(edges)} strobes on the ramp")
    if np.any(np.diff(value_at(time, ramp, edges)) <= 0):
        raise CaptureError("the ramp is not rising at every strobe")
    # The plates are read just before each strobe, and the latch just before the next rising edge.
    vdiff = value_at(time, capture["vdiff"], edges - 1e-9)
    decisions = value_at(time, capture["dec"], edges + period * 0.9) > vdd / 2
    return 1e3 * trip_point(vdiff, decisions)


def calibration_cycles(capture, vdd):
    """Rising clock edges from reset release up to and including the one that raised CAL_DONE."""
    time = capture["time"]
    release = rising_edges(time, capture["rst_n"], vdd / 2)
    done = rising_edges(time, capture["cal_done"], vdd / 2)
    if not len(release) or not len(done) or done[0] < release[-1]:
        raise CaptureError("no reset release before CAL_DONE")
    clock = rising_edges(time, capture["clk"], vdd / 2)
    return int(np.count_nonzero((clock > release[-1]) & (clock < done[0])))


def trim_code(capture, vdd):
    """TRIM[7:0] at the end of the capture."""
    return sum(int(capture[f"t{bit}"][-1] > vdd / 2) << bit for bit in range(8))


# ------------------------------------------------------------------------------
# Conversions
# ------------------------------------------------------------------------------

def codes(capture, vdd, period):
    """(input, code) of each conversion, read when DOUT_VALID rises.

    The input is read five cycles before the result, after sampling ended.
    """
    time = capture["time"]
    valid = rising_edges(time, capture["valid"], vdd / 2)
    valid = valid[valid + period / 4 < time[-1]]
    if not len(valid):
        raise CaptureError("no conversion finished")
    found = []
    for when in valid:
        bits = [value_at(time, capture[f"d{bit}"], when + period / 4) > vdd / 2 for bit in range(10)]
        code = sum(int(bit) << weight for weight, bit in enumerate(bits))
        found.append((float(value_at(time, capture["vin"], when - 10 * period)), code))
    return found


def code_error(conversions, lsb):
    """Largest |code - (511.5 + V / LSB)| in LSB."""
    if not conversions:
        raise CaptureError("no conversion to judge")
    return max(abs(code - (511.5 + vin / lsb)) for vin, code in conversions)


def code_shift(conversions, quiet):
    """Largest |code - quiet code| over the conversions after the quiet ones."""
    if len(conversions) <= quiet:
        raise CaptureError(f"{len(conversions)} conversions, fewer than {quiet + 1}")
    reference = conversions[quiet - 1][1]
    return max(abs(code - reference) for _, code in conversions[quiet:])


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def corner_value(name):
    text = os.environ.get(f"SIGNOFF_{name.upper()}")
    if text is None:
        raise CaptureError(f"SIGNOFF_{name.upper()} is not set")
    return float(text)


def main(argv):
    if len(argv) < 2 or argv[1] not in ("trip", "dc", "ripple"):
        raise CaptureError("usage: figures.py trip|dc|ripple [CAPTURE]")
    path = argv[2] if len(argv) > 2 else Path(os.environ.get("SIGNOFF_DIR", ".")) / "capture.txt"
    vdd, period = corner_value("vdd"), 1 / corner_value("fclk")
    lsb = 2 * (corner_value("vrefp") - corner_value("vrefn")) / 1024
    if argv[1] == "trip":
        trims = [f"t{bit}" for bit in range(8)]
        capture = read_capture(path, ["time", "clk", "rst_n", "strobe", "dec", "cal_done", "vdiff", "ramp", *trims])
        print(f"residual_mv = {residual(capture, vdd, period):.4f}")
        print(f"cycles = {calibration_cycles(capture, vdd)}")
        print(f"trim_code = {trim_code(capture, vdd)}")
        return
    bits = [f"d{bit}" for bit in range(10)]
    conversions = codes(read_capture(path, ["time", "valid", "vin", *bits]), vdd, period)
    for number, (vin, code) in enumerate(conversions):
        print(f"input_{number}_mv = {vin * 1e3:.2f}")
        print(f"code_{number} = {code}")
    wanted = 5 if argv[1] == "dc" else 10
    if len(conversions) < wanted:
        raise CaptureError(f"{len(conversions)} conversions, not {wanted}")
    if argv[1] == "dc":
        print(f"code_error_lsb = {code_error(conversions[:wanted], lsb):.3f}")
    else:
        print(f"code_shift_lsb = {code_shift(conversions[:wanted], 2):d}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except CaptureError as error:
        print(f"figures.py: {error}", file=sys.stderr)
        sys.exit(1)
