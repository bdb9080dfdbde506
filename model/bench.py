# ==============================================================================
# bench.py  model figures at one corner from its own block runs
# ==============================================================================
"""The model bench: measures the parameters on the blocks of this corner's
netlist (model/parameters.py), keeps them as params.json in the run folder,
and prints the model's figures with the parameters that matter most to them.

    python3 -m model.bench            (through signoff, from the project root)
"""

import json
import math
import sys

from model.converter import figures, load_parameters
from model.parameters import ParameterError, corner, measure


def summary(record):
    """Parameter figures, in the units of their names."""
    comparator, dac = record["comparator"], record["dac"]
    trips = comparator["trip_v"]
    sampler = {order: ratio for order, ratio in record["sampler"]["harmonics"]}
    return {
        "noise_rms_uv": 1e6 * comparator["noise_rms_v"],
        "integration_ns": 1e9 * comparator["integration_s"],
        "trim_low_step_mv": 1e3 * (trips[127] - trips[0]) / 127,
        "trim_high_step_mv": 1e3 * (trips[255] - trips[128]) / 127,
        "trim_carry_step_mv": 1e3 * (trips[128] - trips[127]),
        "offset_model_mv": 1e3 * trips[128],
        "centring_mv": 1e3 * comparator["centring_v"],
        "supply_mv_per_v": 1e3 * comparator["supply_v_per_v"],
        "plate_load_p_ff": 1e15 * dac["parasitic_f"]["p"],
        "dac_p_ff": 1e15 * (sum(dac["p"]["a_f"]) + sum(dac["p"]["b_f"])),
        "sampler_hd2_db": 20 * math.log10(abs(sampler[2]) + 1e-15),
        "sampler_hd3_db": 20 * math.log10(abs(sampler[3]) + 1e-15),
    }


def main():
    try:
        where = corner()
        record = measure(where)
    except ParameterError as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    (where["dir"] / "params.json").write_text(json.dumps(record, indent=1) + "\n")
    try:
        parameters = load_parameters(record)
        results = figures(parameters)
    except ValueError as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    for name, value in {**summary(record), **results}.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
