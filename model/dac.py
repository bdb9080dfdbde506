# ==============================================================================
# dac.py  capacitor DAC instances and their top-plate steps
# ==============================================================================
"""Both DAC sides as capacitor halves, nominal or with a mismatch draw.

A decision DEC = 1 on DAC bit b drops the P plate by span Ca_P[b] / Ctot_P and
raises the N plate by span Cb_N[b] / Ctot_N, so the differential plate voltage
falls by their sum. DEC = 0 raises P by span Cb_P[b] / Ctot_P and drops N by
span Ca_N[b] / Ctot_N. Ctot of a side holds its 18 halves and its plate load.
"""

from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
KELVIN    = 273.15
UNITS     = 2 ** 9 - 1   # binary weight of DAC bits 0 to 8 together


@dataclass(frozen=True)
class Plates:
    """Halves of both sides, farads, bits 0 to 8 on the last axis."""
    pa: np.ndarray
    pb: np.ndarray
    na: np.ndarray
    nb: np.ndarray
    parasitic_p: float
    parasitic_n: float

    def totals(self):
        total_p = self.pa.sum(-1) + self.pb.sum(-1) + self.parasitic_p
        total_n = self.na.sum(-1) + self.nb.sum(-1) + self.parasitic_n
        return total_p, total_n


def nominal(parameters):
    return Plates(parameters.p.a_f, parameters.p.b_f, parameters.n.a_f, parameters.n.b_f,
                  parameters.p.parasitic_f, parameters.n.parasitic_f)


def drawn(parameters, generators):
    """One mismatch instance per generator, stacked on the first axis.

    Every half is one cap_cmim with scale 1 + (pct / 100) N(0, 1) / sqrt(area).
    The plate loads are kept nominal.
    """
    sigma = parameters.mismatch_pct_um / 100 / np.sqrt(parameters.area_um2)
    scale = np.array([1 + sigma * generator.standard_normal((4, len(sigma))) for generator in generators])
    base = nominal(parameters)
    return Plates(base.pa * scale[:, 0], base.pb * scale[:, 1], base.na * scale[:, 2], base.nb * scale[:, 3],
                  base.parasitic_p, base.parasitic_n)


# ------------------------------------------------------------------------------
# Steps and derived figures
# ------------------------------------------------------------------------------

def steps(parameters, plates):
    """Differential plate moves of bits 0 to 8: (fall for DEC = 1, rise for DEC = 0)."""
    total_p, total_n = (np.asarray(total)[..., None] for total in plates.totals())
    fall = parameters.span_v * (plates.pa / total_p + plates.nb / total_n)
    rise = parameters.span_v * (plates.pb / total_p + plates.na / total_n)
    return fall, rise


def gain_error(parameters, plates):
    """Relative code gain against the ideal LSB, positive when codes run large.

    The model's own LSB is the mean move of the nine bits per unit of binary
    weight, since the sampled input is not divided by Ctot.
    """
    fall, rise = steps(parameters, plates)
    lsb = (fall + rise).sum(-1) / 2 / UNITS
    return parameters.lsb_v / lsb - 1


def kt_c_v(parameters, plates):
    """Differential rms of the sampled kT/C noise of both plates."""
    total_p, total_n = plates.totals()
    temperature = parameters.temp_c + KELVIN
    return np.sqrt(BOLTZMANN * temperature * (1 / total_p + 1 / total_n))


def unit_f(parameters):
    """Mean unit capacitance of the nominal array (a bit 1 half is one unit)."""
    plates = nominal(parameters)
    weights = 2.0 ** (np.arange(len(plates.pa)) - 1)
    halves = np.concatenate([plates.pa, plates.pb, plates.na, plates.nb])
    return float(halves.sum() / (4 * weights.sum()))


def excess_units(parameters):
    """Plate load beyond the one unit that completes 512, in units, mean of both sides."""
    unit = unit_f(parameters)
    return (parameters.p.parasitic_f + parameters.n.parasitic_f) / (2 * unit) - 1

