# ==============================================================================
# converter.py  conversions, DNL draws and figures of the model
# ==============================================================================
"""Behavioural model of the converter at one corner.

A conversion samples the differential input onto the top plates, adds the
sampler's distortion and kT/C noise, and takes ten decisions. Decision k sets
code bit 9 - k to DEC = 1 when the plate voltage plus comparator noise exceeds
the trip, and for k up to 8 moves DAC bit 8 - k (model/dac.py). The trip is
the residual offset of the start-up trim plus supply_v_per_v (VDD - vdd).

The sampler's distortion is the Chebyshev series v + sum h_k A T_k(v / A),
which gives exactly the measured harmonic ratios h_k for a sine of the
measured amplitude A. It holds at the measured tone and amplitude only, is
applied to sine records near that tone, and a DC input gets none of it.

Every random draw comes from numpy Generators seeded from the caller's seed.
"""

import math
from collections import OrderedDict

import numpy as np

from model.calibration import saturated, trim
from model.dac import drawn, excess_units, gain_error, kt_c_v, nominal, steps
from model.measure import CODES, dnl, sndr_db
from model.record import load_parameters

DECISIONS       = 10
FIRST_DECISION  = 5       # cycle of decision 0 within a conversion
SNDR_SAMPLES    = 4096
SNDR_CYCLES     = 2039    # prime, near Nyquist
LEVEL_DBFS      = -1.0
SINE_PHASE      = 0.3     # rad, keeps samples off exact zero crossings
DNL_DRAWS       = 200
DNL_LIMIT_LSB   = 0.8
DRAW_CHUNK      = 200
STARTUPS        = 200
RIPPLE_PP       = 0.06
RIPPLE_HZ       = 5.3e6
BISECTION_STEPS = 40     # bracket of 4 x span to under 1e-8 LSB

__all__ = ["load_parameters", "convert", "convert_dc", "transition_levels", "dnl_draws",
           "dnl_yield_pct", "sine_inputs", "square_ripple", "figures"]


# ------------------------------------------------------------------------------
# Sampler
# ------------------------------------------------------------------------------

def distortion(parameters, inputs_v):
    amplitude = parameters.amplitude_v
    sampled = np.array(inputs_v, dtype=float)
    for order, ratio in parameters.harmonics:
        series = np.zeros(order + 1)
        series[order] = ratio * amplitude
        sampled += np.polynomial.chebyshev.chebval(inputs_v / amplitude, series)
    return sampled


# ------------------------------------------------------------------------------
# Successive approximation
# ------------------------------------------------------------------------------

def decide(plate, fall, rise, trip, noise=None):
    """Codes from the sampled plate voltage, all records at once.

    fall and rise carry DAC bits 0 to 8 on their last axis and broadcast
    against plate. trip is a scalar or has the ten decisions on its last axis.
    """
    plate = np.array(plate, dtype=float)
    trip = np.asarray(trip, dtype=float)
    code = np.zeros(plate.shape, dtype=np.int64)
    for k in range(DECISIONS):
        level = plate if noise is None else plate + noise[..., k]
        threshold = trip[..., k] if trip.ndim else trip
        decision = level > threshold
        code = 2 * code + decision
        if k < DECISIONS - 1:
            bit = DECISIONS - 2 - k
            plate = np.where(decision, plate - fall[..., bit], plate + rise[..., bit])
    return code


def decision_times(parameters, conversions):
    """Time of each strobe, conversions by decisions, from the first sample."""
    cycles = parameters.cycles * np.arange(conversions)[:, None] + FIRST_DECISION + np.arange(DECISIONS)
    return cycles / parameters.fclk_hz


def square_ripple(parameters, peak_to_peak=RIPPLE_PP, frequency_hz=RIPPLE_HZ):
    """VDD of a square ripple on vdd, moved where needed to stay within vdd_min to vdd_max."""
    half = peak_to_peak / 2
    centre = min(max(parameters.vdd, parameters.vdd_min + half), parameters.vdd_max - half)

    def supply(times):
        return centre + half * np.where(np.sin(2 * math.pi * frequency_hz * times) >= 0, 1.0, -1.0)
    return supply


def convert(parameters, inputs_v, plates, trip, generator=None, dynamic=False, supply=None):
    """Codes of a record of differential inputs, one conversion per input.

    generator: kT/C and comparator noise, none when it is None.
    dynamic: the record is a sine near the sampler's tone, so it is distorted.
    supply: VDD as a function of time, nominal VDD when it is None.
    """
    inputs_v = np.asarray(inputs_v, dtype=float)
    if inputs_v.ndim != 1 or not np.all(np.isfinite(inputs_v)):
        raise ValueError("inputs must be a flat list of finite voltages")
    plate = distortion(parameters, inputs_v) if dynamic else inputs_v.copy()
    fall, rise = steps(parameters, plates)

    noise = None
    if generator is not None:
        plate += generator.normal(0.0, kt_c_v(parameters, plates), plate.shape)
        noise = generator.normal(0.0, parameters.noise_rms_v, plate.shape + (DECISIONS,))

    threshold = trip
    if supply is not None:
        vdd = supply(decision_times(parameters, len(plate)))
        threshold = trip + parameters.supply_v_per_v * (vdd - parameters.vdd)
    return decide(plate, fall, rise, threshold, noise)


def generators(seed, count):
    """Independent generators, children of an integer seed or of a SeedSequence."""
    sequence = seed if isinstance(seed, np.random.SeedSequence) else np.random.SeedSequence(seed)
    return [np.random.default_rng(child) for child in sequence.spawn(count)]


def convert_dc(parameters, inputs_v, seed=1, noise=True):
    """Start-up trim, then one conversion of each DC input on the nominal DAC.

    With noise the trim votes and the conversions draw from `seed`.
    """
    parameters = load_parameters(parameters)
    startup, conversion = generators(seed, 2) if noise else (None, None)
    _, residual = trim(parameters, startup)
    codes = convert(parameters, inputs_v, nominal(parameters), residual, conversion)
    return [int(code) for code in codes]


# ------------------------------------------------------------------------------
# Sine record
# ------------------------------------------------------------------------------

def sine_inputs(parameters, samples=SNDR_SAMPLES, cycles=SNDR_CYCLES, level_dbfs=LEVEL_DBFS):
    """Coherent differential sine, peak level_dbfs below the full scale of VREFP - VREFN."""
    amplitude = parameters.span_v * 10 ** (level_dbfs / 20)
    return amplitude * np.sin(2 * math.pi * cycles * np.arange(samples) / samples + SINE_PHASE)


# ------------------------------------------------------------------------------
# Transition levels and DNL draws
# ------------------------------------------------------------------------------

def transition_levels(parameters, plates, trip=0.0):
    """Input at which each of codes 1 to 1023 begins, noiseless, by bisection.

    A SAR conversion is monotonic in its input whatever the weights, so each
    level is bracketed by one input below and one above. Leading axes of the
    plates are kept as draws.
    """
    fall, rise = steps(parameters, plates)
    fall, rise = fall[..., None, :], rise[..., None, :]
    targets = np.arange(1, CODES)
    shape = fall.shape[:-2] + (CODES - 1,)
    low = np.full(shape, -2 * parameters.span_v)
    high = np.full(shape, 2 * parameters.span_v)
    if np.any(decide(low, fall, rise, trip) != 0) or np.any(decide(high, fall, rise, trip) != CODES - 1):
        raise ValueError("the DAC's end codes lie beyond twice the reference span")

    for _ in range(BISECTION_STEPS):
        middle = (low + high) / 2
        above = decide(middle, fall, rise, trip) >= targets
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)
    return high


def dnl_draws(parameters, draws=DNL_DRAWS, seed=1, trip=0.0):
    """Largest |DNL| (LSB) and missing-code flag of each mismatch draw.

    The DNL comes from transition levels rather than from code density. A
    ramp of 16 points per LSB takes 17000 conversions a draw and still reads
    widths to 1/16 LSB only, against a limit of 0.8, while bisection finds
    every level to under 1e-8 LSB in 40 passes of 1023 conversions. Draw i uses
    child i of the seed, so a draw does not depend on the chunks.
    """
    worst = np.empty(draws)
    missing = np.empty(draws, dtype=bool)
    children = generators(seed, draws)
    for start in range(0, draws, DRAW_CHUNK):
        chunk = slice(start, min(start + DRAW_CHUNK, draws))
        plates = drawn(parameters, children[chunk])
        linearity = dnl(transitions=transition_levels(parameters, plates, trip))
        worst[chunk] = np.nanmax(np.abs(linearity.dnl_lsb), axis=-1)
        missing[chunk] = linearity.missing.any(axis=-1)
    return worst, missing


def dnl_yield_pct(worst, missing, limit=DNL_LIMIT_LSB):
    """Share of draws with every |DNL| within the limit and no missing code."""
    good = (np.asarray(worst) <= limit) & ~np.asarray(missing)
    return float(100 * good.mean())


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def sampler_thd_db(parameters):
    power = sum(ratio ** 2 for _, ratio in parameters.harmonics)
    return 10 * math.log10(power) if power > 0 else -math.inf


def figures(parameters, seed=1):
    """Trim, SNDR and DNL yield at this corner, with the model's own intermediate figures."""
    parameters = load_parameters(parameters)
    startup, startups, mismatch, sine, draws = np.random.SeedSequence(seed).spawn(5)
    rng = np.random.default_rng

    code, residual = trim(parameters, rng(startup))
    _, residuals = trim(parameters, rng(startups), runs=STARTUPS)

    base = nominal(parameters)
    instance = drawn(parameters, [rng(mismatch)])
    inputs = sine_inputs(parameters)
    codes = convert(parameters, inputs, instance, residual, rng(sine), dynamic=True)
    sndr = sndr_db(codes, SNDR_SAMPLES, SNDR_CYCLES)

    # same noise as the plain record, so the difference is the ripple's
    ripple_codes = convert(parameters, inputs, instance, residual, rng(sine), dynamic=True,
                           supply=square_ripple(parameters))
    sndr_ripple = sndr_db(ripple_codes, SNDR_SAMPLES, SNDR_CYCLES)

    worst, missing = dnl_draws(parameters, DNL_DRAWS, draws, residual)
    nominal_dnl = dnl(transitions=transition_levels(parameters, base, residual))
    gain = float(gain_error(parameters, base))

    return OrderedDict([
        ("sndr_db",                sndr),
        ("dnl_yield_pct",          dnl_yield_pct(worst, missing)),
        ("trim_code",              code),
        ("trim_saturated",         int(saturated(code))),
        ("residual_mv",            1e3 * residual),
        ("residual_worst_mv",      1e3 * float(np.max(np.abs(residuals)))),
        ("kt_c_uv",                1e6 * float(kt_c_v(parameters, base))),
        ("plate_excess_units",     excess_units(parameters)),
        ("gain_error_pct",         100 * gain),
        ("gain_error_0v8_lsb",     gain * 0.8 / parameters.lsb_v),
        ("sampler_thd_db",         sampler_thd_db(parameters)),
        ("sampler_tone_khz",       1e-3 * parameters.tone_hz),
        ("sndr_tone_khz",          1e-3 * SNDR_CYCLES * parameters.rate_hz / SNDR_SAMPLES),
        ("sndr_ripple_db",         sndr_ripple),
        ("dnl_draws",              DNL_DRAWS),
        ("dnl_max_lsb",            float(worst.max())),
        ("dnl_missing_draws",      int(missing.sum())),
        ("dnl_nominal_max_lsb",    float(np.nanmax(np.abs(nominal_dnl.dnl_lsb)))),
    ])
