import argparse
import os
import sys

import numpy as np

import modulator
from rawfile import transient
from spectrum import read_model_output
from transfers import MeasureError

CYCLES = 200
INPUTS = (-0.8, -0.4, 0.0, 0.4, 0.8)


def label(xin):
    """Suffix of an input's own figure names: -0.8 gives n08, 0.4 gives p04, 0 gives 0."""
    if xin == 0:
        return "0"
    return ("n" if xin < 0 else "p") + f"{abs(xin):.1f}".replace(".", "")


def worst_of_inputs(values, count=len(INPUTS)):
    """The largest magnitude of exactly count finite values, one for each input."""
    values = np.asarray(values, dtype=float)
    if values.shape != (count,):
        raise MeasureError(f"{values.size} values for the worst of {count} inputs")
    if not np.isfinite(values).all():
        raise MeasureError("an input has no finite figure")
    return float(np.max(np.abs(values)))


def transistor_figures(path, vdd, xin, cycles=CYCLES):
    """Input estimate, its error against xin and the second integrator's step error of one whole-modulator
    run."""
    found = modulator.record_transfers(transient(path), vdd)
    value = modulator.estimate(found["u1"], found["d"], found["u1_start"], cycles)
    memory = modulator.second_integrator_error(found["opened1"], found["sampled"], found["d"], found["opened2"],
                                               found["u2"])
    return {"transistor_estimate": value, "dc_error": abs(value - xin), "int2_step_error": memory,
            "transfers": len(found["u1"])}


def transistor_estimate(path, vdd, cycles=CYCLES):
    """The input estimate over the first cycles transfers after reset in a whole-modulator raw file."""
    found = modulator.record_transfers(transient(path), vdd)
    return modulator.estimate(found["u1"], found["d"], found["u1_start"], cycles)


def model_estimate(path, cycles=CYCLES, xin=None):
    """The same estimate from the model's output file. The model starts from reset, so u1[0] is zero.
    xin, if given, is the DC input that the model must have run at."""
    output = read_model_output(path, cycles)
    if np.ptp(output["x"][:cycles]) > 1e-6:
        raise MeasureError(f"{path}: the model input is not a DC level")
    if xin is not None and abs(output["x"][0] - xin) > 1e-6:
        raise MeasureError(f"{path}: the model ran at x = {output['x'][0]:g}, not at {xin:g}")
    if output["overload"][:cycles].any():
        raise MeasureError(f"{path}: an overload reset in the first {cycles} cycles breaks the estimate")
    return modulator.estimate(output["u1"], output["d"], 0.0, cycles)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("raw", help="whole-modulator raw file")
    parser.add_argument("model", help="model output file of the same input")
    parser.add_argument("--cycles", type=int, default=CYCLES)
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--xin", type=float, default=os.environ.get("SIGNOFF_XIN"))
    args = parser.parse_args()
    if args.vdd is None:
        parser.error("no --vdd and no SIGNOFF_VDD")
    transistors = transistor_estimate(args.raw, args.vdd, args.cycles)
    model = model_estimate(args.model, args.cycles, args.xin)
    print(f"transistor_estimate = {transistors:.6f}")
    print(f"model_estimate = {model:.6f}")
    print(f"estimate_error = {abs(model - transistors):.6f}")


if __name__ == "__main__":
    sys.exit(main())
