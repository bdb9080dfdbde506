# ==============================================================================
# long.py  long spectrum and DNL over many draws
# ==============================================================================
"""Long run of the model at the corner of one parameter record: a 65536-point
spectrum, the DNL yield over 2000 mismatch draws, and the nominal DAC's DNL
by code density on a fine ramp beside its DNL from transition levels.

    python3 -m model.long PARAMS.json
"""

import sys
from collections import OrderedDict

import numpy as np

from model.calibration import trim
from model.converter import (convert, dnl_draws, dnl_yield_pct, load_parameters, sine_inputs,
                             square_ripple, transition_levels)
from model.dac import drawn, nominal
from model.measure import dnl, sndr_db
from model.run import command

LONG_SAMPLES    = 65536
LONG_CYCLES     = 32749   # prime, near Nyquist
LONG_DRAWS      = 2000
RAMP_PER_LSB    = 16
RAMP_REACH      = 1.05    # of full scale, past both end codes


def long_figures(parameters, seed=1):
    parameters = load_parameters(parameters)
    startup, mismatch, sine, draws = np.random.SeedSequence(seed).spawn(4)
    rng = np.random.default_rng

    _, residual = trim(parameters, rng(startup))
    instance = drawn(parameters, [rng(mismatch)])
    inputs = sine_inputs(parameters, LONG_SAMPLES, LONG_CYCLES)
    codes = convert(parameters, inputs, instance, residual, rng(sine), dynamic=True)
    rippled = convert(parameters, inputs, instance, residual, rng(sine), dynamic=True,
                      supply=square_ripple(parameters))

    worst, missing = dnl_draws(parameters, LONG_DRAWS, draws, residual)

    # Code density needs 16 points per LSB to resolve 0.1 LSB, so it checks the
    # bisection on the nominal DAC only.
    base = nominal(parameters)
    reach = RAMP_REACH * parameters.span_v
    points = int(2 * reach / parameters.lsb_v * RAMP_PER_LSB)
    ramp = convert(parameters, np.linspace(-reach, reach, points), base, residual)
    density = dnl(codes=ramp).dnl_lsb
    levels = dnl(transitions=transition_levels(parameters, base, residual)).dnl_lsb

    return OrderedDict([
        ("sndr_long_db",               sndr_db(codes, LONG_SAMPLES, LONG_CYCLES)),
        ("sndr_long_ripple_db",        sndr_db(rippled, LONG_SAMPLES, LONG_CYCLES)),
        ("dnl_yield_long_pct",         dnl_yield_pct(worst, missing)),
        ("dnl_long_draws",             LONG_DRAWS),
        ("dnl_max_long_lsb",           float(worst.max())),
        ("dnl_p99_long_lsb",           float(np.percentile(worst, 99))),
        ("dnl_missing_long_draws",     int(missing.sum())),
        ("dnl_density_max_lsb",        float(np.nanmax(np.abs(density)))),
        ("dnl_density_vs_levels_lsb",  float(np.nanmax(np.abs(density - levels)))),
    ])


def main(arguments):
    return command(arguments, long_figures, "model.long")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
