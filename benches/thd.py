#!/usr/bin/env python3
# ==============================================================================
# thd.py  Harmonic distortion of the held sampler record
# ==============================================================================

import math
import os
import sys

import numpy as np

RECORD = "sampler_held.txt"
HEADER = ["sample", "held_v"]
SAMPLES = 32
CYCLES = 15
HARMONICS = (2, 3, 4, 5)
FLOOR_DB = -200.0


class RecordError(Exception):
    pass


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def read_record(path, samples=SAMPLES):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}")

    if not lines or lines[0] != HEADER:
        raise RecordError(f"{path}: header is not '{' '.join(HEADER)}'")
    rows = lines[1:]
    if len(rows) != samples:
        raise RecordError(f"{path}: {len(rows)} samples, expected {samples}")

    values = []
    for number, row in enumerate(rows, start=2):
        if len(row) != 2:
            raise RecordError(f"{path}, line {number}: expected two fields")
        try:
            index = int(row[0])
            value = float(row[1])
        except ValueError:
            raise RecordError(f"{path}, line {number}: not a number")
        if values and index != previous + 1:
            raise RecordError(f"{path}, line {number}: sample {index} out of order")
        if not math.isfinite(value):
            raise RecordError(f"{path}, line {number}: value is not finite")
        previous = index
        values.append(value)
    return np.array(values)


# ------------------------------------------------------------------------------
# Spectrum
# ------------------------------------------------------------------------------

def folded_bin(order, cycles, samples):
    position = (order * cycles) % samples
    return min(position, samples - position)


def amplitudes(values):
    samples = len(values)
    spectrum = np.abs(np.fft.rfft(values - np.mean(values))) / samples
    spectrum[1:(samples + 1) // 2] *= 2
    return spectrum


def thd_db(values, cycles=CYCLES, harmonics=HARMONICS):
    samples = len(values)
    if math.gcd(cycles, samples) != 1:
        raise RecordError(f"{cycles} cycles in {samples} samples is not coherent")
    spectrum = amplitudes(values)
    if int(np.argmax(spectrum[1:])) + 1 != cycles:
        raise RecordError(f"the largest tone is not in bin {cycles}")

    power = 0.0
    for order in harmonics:
        position = folded_bin(order, cycles, samples)
        if position in (0, cycles):
            raise RecordError(f"harmonic {order} folds onto bin {position}")
        power += spectrum[position] ** 2
    if power == 0.0:
        return FLOOR_DB
    return max(FLOOR_DB, 10 * math.log10(power / spectrum[cycles] ** 2))


# ------------------------------------------------------------------------------
# Entry point
# ------------------------------------------------------------------------------

def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("thd.py: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        value = thd_db(read_record(os.path.join(folder, RECORD)))
    except RecordError as error:
        print(f"thd.py: {error}", file=sys.stderr)
        return 1
    print(f"thd_db = {value:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
