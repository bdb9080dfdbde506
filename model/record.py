# ==============================================================================
# record.py  parameter record of one corner, read and checked
# ==============================================================================
"""Reads the parameter record that model/parameters.py writes for one corner.

Every key of the format is required. A missing key, a list of the wrong
length, a value of the wrong type or a number that is not finite raises
ValueError naming the key, so no figure is made from a part of a record.
"""

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

DAC_BITS        = 9
TRIM_CODES      = 256
CODES           = 1024
CYCLES          = 16
ABSOLUTE_ZERO_C = -273.15


@dataclass(frozen=True)
class Side:
    """Capacitor halves of one DAC side, bits 0 to 8, and its plate load."""
    a_f: np.ndarray
    b_f: np.ndarray
    parasitic_f: float


@dataclass(frozen=True)
class Parameters:
    corner: str
    source: str
    temp_c: float
    vdd: float
    vdd_min: float
    vdd_max: float
    vrefp: float
    vrefn: float
    vcm: float
    fclk_hz: float
    cycles: int
    p: Side
    n: Side
    area_um2: np.ndarray
    mismatch_pct_um: float
    tone_hz: float
    amplitude_v: float
    harmonics: tuple
    trip_v: np.ndarray
    centring_v: float
    noise_rms_v: float
    integration_s: float
    supply_v_per_v: float
    votes: int
    majority: int

    @property
    def span_v(self):
        return self.vrefp - self.vrefn

    @property
    def lsb_v(self):
        return 2 * self.span_v / CODES

    @property
    def rate_hz(self):
        return self.fclk_hz / self.cycles


# ------------------------------------------------------------------------------
# Field readers
# ------------------------------------------------------------------------------

def field(record, path):
    value = record
    for key in path.split("."):
        if not isinstance(value, dict):
            raise ValueError(f"parameter record: {path} is not inside a table")
        if key not in value:
            raise ValueError(f"parameter record has no {path}")
        value = value[key]
    return value


def finite(value, path):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"parameter record: {path} must be a finite number, not {value!r}")
    return float(value)


def number(record, path, low=-math.inf, high=math.inf, strict=False):
    value = finite(field(record, path), path)
    if value < low or value > high or (strict and value == low):
        bound = f"above {low:g}" if strict else f"from {low:g} to {high:g}"
        raise ValueError(f"parameter record: {path} = {value:g} is not {bound}")
    return value


def integer(record, path, low, high):
    value = field(record, path)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value != int(value):
        raise ValueError(f"parameter record: {path} must be an integer, not {value!r}")
    if not low <= value <= high:
        raise ValueError(f"parameter record: {path} = {value} is not from {low} to {high}")
    return int(value)


def numbers(record, path, length, positive=False):
    value = field(record, path)
    if not isinstance(value, list) or len(value) != length:
        found = f"{len(value)} entries" if isinstance(value, list) else type(value).__name__
        raise ValueError(f"parameter record: {path} must be a list of {length} numbers, not {found}")
    array = np.array([finite(item, f"{path}[{index}]") for index, item in enumerate(value)])
    if positive and np.any(array <= 0):
        raise ValueError(f"parameter record: {path} holds a value that is not positive")
    return array


def text(record, path):
    value = field(record, path)
    if not isinstance(value, str) or not value.strip():
        raise ValueError(f"parameter record: {path} must be a non-empty string")
    return value


def harmonic_list(record, path):
    value = field(record, path)
    if not isinstance(value, list):
        raise ValueError(f"parameter record: {path} must be a list of [order, ratio] pairs")
    found = {}
    for index, pair in enumerate(value):
        where = f"{path}[{index}]"
        if not isinstance(pair, list) or len(pair) != 2:
            raise ValueError(f"parameter record: {where} must be an [order, ratio] pair")
        order = integer({"order": pair[0]}, "order", 2, 64)
        if order in found:
            raise ValueError(f"parameter record: {path} gives order {order} twice")
        found[order] = finite(pair[1], where)
    return tuple(sorted(found.items()))


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def side(record, name):
    return Side(a_f=numbers(record, f"dac.{name}.a_f", DAC_BITS, positive=True),
                b_f=numbers(record, f"dac.{name}.b_f", DAC_BITS, positive=True),
                parasitic_f=number(record, f"dac.parasitic_f.{name}", 0.0))


def load_parameters(source):
    """Checked parameters from a record, given as a path or as a dict."""
    if isinstance(source, Parameters):
        return source
    if isinstance(source, (str, Path)):
        try:
            record = json.loads(Path(source).read_text())
        except OSError as error:
            raise ValueError(f"cannot read parameter record {source}: {error.strerror}") from None
        except json.JSONDecodeError as error:
            raise ValueError(f"parameter record {source} is not JSON: {error}") from None
    elif isinstance(source, dict):
        record = source
    else:
        raise ValueError(f"a parameter record is a path or a dict, not {type(source).__name__}")
    if not isinstance(record, dict):
        raise ValueError("parameter record must be a JSON object")

    vdd_min = number(record, "vdd_min", 0.0, strict=True)
    vdd_max = number(record, "vdd_max", vdd_min)
    vrefn = number(record, "vrefn")
    votes = integer(record, "sequencer.votes", 1, 7)
    return Parameters(
        corner=text(record, "corner"),
        source=text(record, "source"),
        temp_c=number(record, "temp_c", ABSOLUTE_ZERO_C, strict=True),
        vdd=number(record, "vdd", vdd_min, vdd_max),
        vdd_min=vdd_min,
        vdd_max=vdd_max,
        vrefp=number(record, "vrefp", vrefn, strict=True),
        vrefn=vrefn,
        vcm=number(record, "vcm"),
        fclk_hz=number(record, "fclk_hz", 0.0, strict=True),
        cycles=integer(record, "cycles_per_conversion", CYCLES, CYCLES),
        p=side(record, "p"),
        n=side(record, "n"),
        area_um2=numbers(record, "dac.area_um2", DAC_BITS, positive=True),
        mismatch_pct_um=number(record, "dac.mismatch_pct_um", 0.0),
        tone_hz=number(record, "sampler.tone_hz", 0.0, strict=True),
        amplitude_v=number(record, "sampler.amplitude_v", 0.0, strict=True),
        harmonics=harmonic_list(record, "sampler.harmonics"),
        trip_v=numbers(record, "comparator.trip_v", TRIM_CODES),
        centring_v=number(record, "comparator.centring_v"),
        noise_rms_v=number(record, "comparator.noise_rms_v", 0.0),
        integration_s=number(record, "comparator.integration_s", 0.0),
        supply_v_per_v=number(record, "comparator.supply_v_per_v"),
        votes=votes,
        majority=integer(record, "sequencer.majority", 1, votes),
    )
