# ==============================================================================
# run.py  model figures of one parameter record
# ==============================================================================
"""Prints the model's figures at the corner of one parameter record.

    python3 -m model.run PARAMS.json
"""

import sys

from model.converter import figures, load_parameters


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 -m model.run PARAMS.json", file=sys.stderr)
        return 2
    try:
        results = figures(load_parameters(arguments[0]))
    except ValueError as error:
        print(f"model run: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
