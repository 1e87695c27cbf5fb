"""Refits the steps record of an sndr run on chosen loop runs and prints the model's SNDR for the bench's sine."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import fit
from model_run import run as run_model
from rawfile import transient
from sndr import sine
from spectrum import measure

FIRST_TERMS = ["SAMPLE1_C2", "SAMPLE1_C3", "OFF1", "CROSS1_C1", "CROSS1_C2", "CROSS1_C3"]


def steps(plot, vdd, parts, chosen):
    """INT1 and INT2 step tables of the chosen loop runs, joined."""
    first, second = {}, {}
    for index in chosen:
        more1, more2 = fit.loop_steps(plot, vdd, parts[index][1])
        for found, more in ((first, more1), (second, more2)):
            for key, values in more.items():
                found[key] = np.concatenate([found.get(key, []), values])
    return first, second


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="SIGNOFF_DIR of an sndr run")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--runs", type=int, required=True, help="loop runs in the record")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--second-all", action="store_true", help="fit INT2 on every run")
    parser.add_argument("subsets", nargs="+", help="runs to fit INT1 on, counted from 0 (0,1)")
    arguments = parser.parse_args()

    # RECORD AND THE RUN'S OWN PARAMETERS
    plot = transient(arguments.run / "fit/model_steps.raw")
    parts = fit.segments(plot, arguments.vdd)
    if len(parts) != arguments.runs + 3:
        raise fit.FitError(f"the record has {len(parts)} stretches out of reset, {arguments.runs + 3} expected")
    text = (arguments.run / "params.svh").read_text()
    base = {name: float(value) for name, value in re.findall(r"^localparam real (\w+) = (\S+);$", text, re.MULTILINE)}

    # REFITS
    for subset in arguments.subsets:
        chosen = [int(index) for index in subset.split(",")]
        first, second = steps(plot, arguments.vdd, parts, chosen)
        if arguments.second_all:
            _, second = steps(plot, arguments.vdd, parts, range(arguments.runs))
        params, residual1, errors = fit.fit_first(**first)
        more, _, _ = fit.fit_second(**second)
        folder = arguments.out / subset.replace(",", "-")
        fit.write_params({**base, **params, **more}, folder / "params.svh")
        value, _ = measure(run_model(sine(), folder, folder, seed=1))
        terms = " ".join(f"{name.lower()}={params[name]:.5f}({errors[name]:.5f})" for name in FIRST_TERMS)
        print(f"runs {subset}: steps1={len(first['new'])} residual1={residual1:.5f} {terms} sndr_db={value:.2f}")


if __name__ == "__main__":
    sys.exit(main())
