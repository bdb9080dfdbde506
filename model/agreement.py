# ==============================================================================
# agreement.py  model against transistors on the five DC codes
# ==============================================================================
"""The agreement bench: converts the adc bench's five DC inputs on the whole
transistor circuit and on the model at the same corner, and prints the largest
code difference. The model's parameters come from its own decks in this run.

    python3 -m model.agreement        (through signoff, from the project root)
"""

import importlib.util
import sys

from model.converter import convert_dc, load_parameters
from model.parameters import ROOT, ParameterError, corner, expand, measure, run

INPUTS = 5


def figures_module():
    spec = importlib.util.spec_from_file_location("figures", ROOT / "benches" / "figures.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def transistor_codes(where):
    """(input, code) of the adc deck's conversions, on this corner's netlist."""
    lines = expand(ROOT / "benches" / "adc.sp").splitlines()[1:]
    body = "\n".join(line for line in lines if line.strip().lower() != ".end")
    run("adc", body, where)
    figures = figures_module()
    bits = [f"v(dout{bit})" for bit in range(10)]
    try:
        capture = figures.read_capture(where["dir"] / "capture.txt", ["time", "v(dout_valid)", "v(in_diff)", *bits])
        conversions = figures.codes(capture, where["vdd"], 1 / where["fclk"])
    except figures.CaptureError as error:
        raise ParameterError(str(error)) from None
    if len(conversions) < INPUTS:
        raise ParameterError(f"the adc deck finished {len(conversions)} conversions, not {INPUTS}")
    return conversions[:INPUTS]


def main():
    try:
        where = corner()
        conversions = transistor_codes(where)
        parameters = load_parameters(measure(where))
    except (ParameterError, ValueError) as error:
        print(f"agreement bench: {error}", file=sys.stderr)
        return 1
    inputs = [round(vin, 3) for vin, _ in conversions]
    modelled = convert_dc(parameters, inputs)
    for number, ((vin, code), model_code) in enumerate(zip(conversions, modelled)):
        print(f"input_{number}_mv = {1e3 * vin:.1f}")
        print(f"transistor_code_{number} = {code}")
        print(f"model_code_{number} = {model_code}")
    print(f"code_diff_lsb = {max(abs(code - model_code) for (_, code), model_code in zip(conversions, modelled))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
