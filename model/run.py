# ==============================================================================
# run.py  model figures of one parameter record
# ==============================================================================
"""Prints the model's figures at the corner of one parameter record.

    python3 -m model.run PARAMS.json
"""

import sys

from model.converter import figures, load_parameters


def command(arguments, compute, name):
    """Prints compute(record) for the one record named in arguments, as figures."""
    if len(arguments) != 1:
        print(f"usage: python3 -m {name} PARAMS.json", file=sys.stderr)
        return 2
    try:
        results = compute(load_parameters(arguments[0]))
    except ValueError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for figure, value in results.items():
        print(f"{figure} = {value:.6g}")
    return 0


def main(arguments):
    return command(arguments, figures, "model.run")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
