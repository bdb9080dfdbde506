# ==============================================================================
# calibration.py  start-up trim search of the comparator
# ==============================================================================
"""Start-up trim with the inputs shorted, as rtl/sar_sequencer.sv runs it.

Trim bits 7 down to 0 are tried in turn. Each trial takes the votes of the
record's sequencer and keeps its bit when at least the majority decide
DEC = 1, that is when the comparator noise exceeds trip_v[trial] + centring_v.
The search so ends on the last code before the centred trip turns positive,
and in conversion the trip is trip_v[code], with the centring unit out.
"""

import numpy as np

TRIM_BITS = 8


def trim(parameters, generator=None, runs=None):
    """Final trim code and residual offset (volts) of one start-up or of `runs`.

    Without a generator the votes are noiseless. With runs given, the codes
    and residuals are arrays of that many start-ups from the one generator.
    """
    shape = () if runs is None else (runs,)
    code = np.zeros(shape, dtype=np.int64)
    for bit in range(TRIM_BITS - 1, -1, -1):
        trial = code | (1 << bit)
        trip = parameters.trip_v[trial] + parameters.centring_v
        if generator is None:
            ones = np.where(trip < 0, parameters.votes, 0)
        else:
            noise = generator.normal(0.0, parameters.noise_rms_v, shape + (parameters.votes,))
            ones = np.count_nonzero(noise > trip[..., None], axis=-1)
        code = np.where(ones >= parameters.majority, trial, code)
    if runs is None:
        code = int(code)
        return code, float(parameters.trip_v[code])
    return code, parameters.trip_v[code]


def saturated(code):
    """The sequencer's TRIM_SATURATED: the search ended on an end code."""
    return code in (0, 2 ** TRIM_BITS - 1)
