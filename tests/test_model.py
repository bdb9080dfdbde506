# ==============================================================================
# test_model.py  tests of the behavioural model and its measurements
# ==============================================================================

import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.calibration import trim  # noqa: E402
from model.converter import convert_dc, distortion, figures, load_parameters  # noqa: E402
from model.measure import dnl, sndr_db  # noqa: E402

RECORD = ROOT / "tests" / "cases" / "model_tt.json"
SAMPLES, CYCLES = 4096, 2039
LSB = 1.8 / 1024
PHASE = 2 * math.pi * CYCLES * np.arange(SAMPLES) / SAMPLES + 0.3


def record():
    return json.loads(RECORD.read_text())


def ideal_record():
    """Exact binary halves, one unit of plate load to complete the 512, no noise.

    The trip table crosses zero at code 128 and the centring unit is half a
    step, so the noiseless trim ends on 128 with no residual offset.
    """
    ideal = record()
    unit = 31.1e-15
    halves = [unit / 2] + [unit * 2 ** (bit - 1) for bit in range(1, 9)]
    for side in ("p", "n"):
        ideal["dac"][side] = {"a_f": halves, "b_f": halves}
        ideal["dac"]["parasitic_f"][side] = unit
    ideal["dac"]["mismatch_pct_um"] = 0.0
    ideal["sampler"]["harmonics"] = []
    step = 0.55e-3
    ideal["comparator"].update(trip_v=[(code - 128) * step for code in range(256)], centring_v=-step / 2,
                               noise_rms_v=0.0, supply_v_per_v=0.0)
    return ideal


# ------------------------------------------------------------------------------
# SNDR
# ------------------------------------------------------------------------------

def test_sndr_of_ideal_quantiser():
    amplitude = 512 * 10 ** (-1 / 20)
    codes = np.floor(512 + amplitude * np.sin(PHASE))
    expected = 10 * math.log10(1.5 * 2 ** 20) - 1
    assert sndr_db(codes, SAMPLES, CYCLES) == pytest.approx(expected, abs=0.25)


def test_sndr_of_sine_with_known_noise():
    amplitude, sigma = 300.0, 4.0
    noise = np.random.default_rng(7).normal(0.0, sigma, SAMPLES)
    codes = np.round(512 + amplitude * np.sin(PHASE) + noise)
    expected = 10 * math.log10(amplitude ** 2 / 2 / (sigma ** 2 + 1 / 12))
    assert sndr_db(codes, SAMPLES, CYCLES) == pytest.approx(expected, abs=0.3)


@pytest.mark.parametrize("damage", ["truncated", "too_high", "negative", "nan", "fraction", "shuffled"])
def test_sndr_refuses_bad_capture(damage):
    codes = np.floor(512 + 400 * np.sin(PHASE))
    if damage == "truncated":
        codes = codes[:-1]
    elif damage == "too_high":
        codes[10] = 1024
    elif damage == "negative":
        codes[10] = -1
    elif damage == "nan":
        codes[10] = np.nan
    elif damage == "fraction":
        codes[10] += 0.5
    else:
        codes = np.random.default_rng(3).permutation(codes)
    with pytest.raises(ValueError):
        sndr_db(codes, SAMPLES, CYCLES)


def test_sndr_refuses_record_that_is_not_coherent():
    codes = np.floor(512 + 400 * np.sin(2 * math.pi * 2048 * np.arange(SAMPLES) / SAMPLES + 0.3))
    with pytest.raises(ValueError):
        sndr_db(codes, SAMPLES, 2048)


# ------------------------------------------------------------------------------
# DNL
# ------------------------------------------------------------------------------

def test_dnl_of_ramp_with_planted_codes():
    codes = np.repeat(np.arange(1024), 8)
    codes[codes == 300] = 299
    codes[np.flatnonzero(codes == 701)[:4]] = 700
    linearity = dnl(codes=codes)
    assert np.flatnonzero(linearity.missing).tolist() == [300]
    assert linearity.dnl_lsb[299] == pytest.approx(1.0)
    assert linearity.dnl_lsb[300] == pytest.approx(-1.0)
    assert linearity.dnl_lsb[700] == pytest.approx(0.5)
    assert linearity.dnl_lsb[701] == pytest.approx(-0.5)
    assert np.isnan(linearity.dnl_lsb[[0, 1023]]).all()
    assert np.nanmax(np.abs(np.delete(linearity.dnl_lsb, [299, 300, 700, 701]))) == pytest.approx(0.0)


def test_dnl_of_transitions_with_planted_codes():
    levels = np.arange(1, 1024) * LSB
    levels[400:] -= LSB
    levels[600:] += 0.5 * LSB
    linearity = dnl(transitions=levels)
    assert np.flatnonzero(linearity.missing).tolist() == [400]
    assert linearity.dnl_lsb[600] == pytest.approx(0.5, abs=1e-3)
    assert linearity.dnl_lsb[601] == pytest.approx(0.0, abs=1e-3)
    assert linearity.dnl_lsb[400] == pytest.approx(-1.0, abs=1e-3)


def test_dnl_refuses_short_ramp():
    with pytest.raises(ValueError):
        dnl(codes=np.repeat(np.arange(1, 1024), 4))


# ------------------------------------------------------------------------------
# Parameter record
# ------------------------------------------------------------------------------

def test_loader_reads_test_record():
    parameters = load_parameters(RECORD)
    assert len(parameters.trip_v) == 256
    assert parameters.lsb_v == pytest.approx(LSB)


@pytest.mark.parametrize("path", ["comparator.centring_v", "dac.parasitic_f.n", "sequencer", "source"])
def test_loader_refuses_missing_key(path):
    broken = record()
    *parents, last = path.split(".")
    table = broken
    for key in parents:
        table = table[key]
    del table[last]
    with pytest.raises(ValueError, match=path.split(".")[-1]):
        load_parameters(broken)


@pytest.mark.parametrize("path,value", [("comparator.trip_v", [0.0] * 255),
                                        ("dac.p.a_f", [31.1e-15] * 10),
                                        ("dac.area_um2", [20.25] * 8)])
def test_loader_refuses_wrong_length(path, value):
    broken = record()
    *parents, last = path.split(".")
    table = broken
    for key in parents:
        table = table[key]
    table[last] = value
    with pytest.raises(ValueError, match="list of"):
        load_parameters(broken)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), "0.1", None, True])
def test_loader_refuses_bad_number(value):
    broken = record()
    broken["comparator"]["noise_rms_v"] = value
    with pytest.raises(ValueError, match="noise_rms_v"):
        load_parameters(broken)


# ------------------------------------------------------------------------------
# Trim and conversion
# ------------------------------------------------------------------------------

def test_noiseless_trim_ends_before_the_flip():
    shifted = record()
    step, offset = 0.55e-3, 3.3e-3
    shifted["comparator"].update(trip_v=[offset + (code - 128) * step for code in range(256)],
                                centring_v=-step / 2)
    parameters = load_parameters(shifted)
    code, residual = trim(parameters)
    centred = parameters.trip_v + parameters.centring_v
    assert code == 122
    assert centred[code] < 0 <= centred[code + 1]
    assert abs(residual) <= step / 2


def test_ideal_converter_codes():
    parameters = load_parameters(ideal_record())
    inputs = LSB * (np.array([-511.6, -300.3, -17.8, -0.7, 0.0, 0.4, 1.3, 255.5, 300.2, 510.9])) + 1e-7
    expected = np.floor(512 + inputs / LSB).astype(int).tolist()
    assert convert_dc(parameters, inputs, noise=False) == expected
    assert convert_dc(parameters, [-0.95, 0.95], noise=False) == [0, 1023]

    rng = np.random.default_rng(5)
    sweep = LSB * (rng.integers(-512, 512, 2000) + rng.uniform(0.05, 0.95, 2000))
    assert convert_dc(parameters, sweep, noise=False) == np.floor(512 + sweep / LSB).astype(int).tolist()


def test_noise_follows_the_seed():
    parameters = load_parameters(RECORD)
    inputs = np.linspace(-0.5, 0.5, 200)
    first = convert_dc(parameters, inputs, seed=3)
    assert convert_dc(parameters, inputs, seed=3) == first
    assert convert_dc(parameters, inputs, seed=4) != first


def test_distortion_gives_the_recorded_harmonics():
    from model.parameters import harmonics
    parameters = load_parameters(RECORD)
    phase = 2 * math.pi * 15 * np.arange(32) / 32 + 0.3
    held = distortion(parameters, parameters.amplitude_v * np.sin(phase))
    found = dict(harmonics(held))
    for order, ratio in parameters.harmonics:
        assert found[order] == pytest.approx(ratio, abs=1e-9)


def test_plate_load_makes_codes_large():
    parameters = load_parameters(RECORD)
    inputs = [-0.8, 0.8]
    ideal = np.floor(512 + np.array(inputs) / LSB)
    low, high = convert_dc(parameters, inputs, noise=False) - ideal
    assert low <= -1 and high >= 1


def test_figures_of_test_record():
    first = figures(load_parameters(RECORD), seed=1)
    assert 58 < first["sndr_db"] < 62
    assert first["dnl_yield_pct"] == 100
    assert first["trim_code"] == 124


def test_run_refuses_bad_record(tmp_path):
    broken = record()
    broken["comparator"]["trip_v"] = broken["comparator"]["trip_v"][:-1]
    path = tmp_path / "broken.json"
    path.write_text(json.dumps(broken))
    done = subprocess.run([sys.executable, "-m", "model.run", str(path)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "trip_v" in done.stderr
    assert done.stdout == ""
