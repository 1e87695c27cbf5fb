"""agreement: the whole modulator on transistors and the fitted model at five DC inputs, 200 cycles from reset."""

import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "meas"))

from agreement import CYCLES, INPUTS, label, model_estimate, transistor_figures, worst_of_inputs  # noqa: E402
from deck import run_timed  # noqa: E402
from fit import characterise, report, write_params  # noqa: E402
from model_run import run as run_model  # noqa: E402
from transfers import MeasureError  # noqa: E402

DECK = ROOT / "bench/agreement.sp"
# signoff runs the bench at its three corners at once, so each run takes a third of the cores for its six
# ngspice processes (three on eight cores, one on two). Six each put 18 processes and the deck benches beside
# them on eight cores, which raised the CPU time of a transistor run to 956 to 985 s, against 650 to 870 s
# eight at a time, and made the wakeup runs time out (note ci-time-agreement).
WORKERS = min(len(INPUTS) + 1, max(1, math.ceil(len(os.sched_getaffinity(0)) / 3)))
POWER = re.compile(r"^power_mw = (\S+)\s*$", re.MULTILINE)
TRANSISTOR_NAMES = ("transistor_estimate", "dc_error", "int2_step_error", "power_mw", "transfers", "cpu_s")


def simulate(folder, xin, vdd):
    """One transistor run in its own folder, and its figures."""
    log, cpu = run_timed(DECK, folder, "agreement", {"xin": xin})
    power = POWER.findall(log)
    if len(power) != 1:
        raise MeasureError(f"{folder / 'agreement.log'} holds {len(power)} power_mw lines, one expected")
    figures = transistor_figures(folder / "agreement.raw", vdd, xin)
    figures["power_mw"] = float(power[0])
    figures["cpu_s"] = cpu
    return figures


def model_side(params_folder, xin, seed):
    """The fitted model from reset at the same input for the same number of cycles."""
    output = run_model([xin] * CYCLES, params_folder, params_folder / f"model_{label(xin)}", seed=seed)
    return model_estimate(output, CYCLES, xin)


def problem(error):
    print(f"error: {type(error).__name__}: {error}", file=sys.stderr)
    return 1


def measure(folder, vdd, seed=1, simulate=simulate, characterise=characterise, model=model_side, workers=WORKERS):
    """Starts the fit and the five transistor runs, workers at a time, prints every figure that it gets and
    returns the exit status: non-zero when any run, reading, fit or model run fails. The transistor figures
    are printed whatever the fit does."""
    folder = Path(folder)
    status = 0
    with ThreadPoolExecutor(max_workers=workers) as pool:
        # the fit first: it is the shortest job, and the model side waits for it
        fitting = pool.submit(characterise, folder / "fit")
        runs = {xin: pool.submit(simulate, folder / f"x_{label(xin)}", xin, vdd) for xin in INPUTS}

        # TRANSISTORS
        found = {}
        for xin, job in runs.items():
            try:
                found[xin] = job.result()
            except Exception as error:
                status = problem(error)
                continue
            for name in TRANSISTOR_NAMES:
                print(f"{name}_{label(xin)} = {found[xin][name]:.6g}")
        for name in ("dc_error", "int2_step_error", "power_mw"):
            try:
                value = worst_of_inputs([found[xin][name] if xin in found else float("nan") for xin in INPUTS])
                print(f"{name} = {value:.6f}")
            except MeasureError as error:
                status = problem(error)

        # MODEL FIT
        try:
            params, figures = fitting.result()
        except Exception as error:
            return problem(error)
    write_params(params, folder / "params.svh")
    print("\n".join(report(params, figures)))

    # MODEL
    errors = []
    for xin in INPUTS:
        try:
            estimate = model(folder, xin, seed)
        except Exception as error:
            status = problem(error)
            errors.append(float("nan"))
            continue
        print(f"model_estimate_{label(xin)} = {estimate:.6f}")
        if xin in found:
            errors.append(abs(estimate - found[xin]["transistor_estimate"]))
            print(f"estimate_error_{label(xin)} = {errors[-1]:.6f}")
        else:
            errors.append(float("nan"))
    try:
        print(f"estimate_error = {worst_of_inputs(errors):.6f}")
    except MeasureError as error:
        status = problem(error)
    return status


def main():
    argparse.ArgumentParser(description=__doc__).parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"])
    return measure(folder, float(os.environ["SIGNOFF_VDD"]), seed=int(os.environ.get("SIGNOFF_SEED") or 1))


if __name__ == "__main__":
    sys.exit(main())
