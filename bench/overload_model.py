"""Model side of the overload run: the fitted model of one corner on the overload bench's input sequence."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "meas"))

from model_run import run as run_model
from overload import model_figures, model_inputs
from spectrum import read_model_output


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("params", help="folder that holds the corner's params.svh (make model)")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    inputs = model_inputs()
    output = run_model(inputs, args.params, args.out, name="overload")
    for name, value in model_figures(read_model_output(output, len(inputs))).items():
        print(f"{name} = {value:g}" if isinstance(value, int) else f"{name} = {value:.6f}")


if __name__ == "__main__":
    sys.exit(main())
