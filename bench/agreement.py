"""agreement: the input estimate of the transistor modulator and of the fitted model at one DC input."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "meas"))

from agreement import CYCLES, model_estimate, transistor_estimate
from deck import run as run_deck
from fit import characterise, report, write_params
from model_run import run as run_model


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd, xin = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_XIN"])

    # MODEL FIT
    params, figures = characterise(folder / "fit")
    write_params(params, folder / "params.svh")
    print("\n".join(report(params, figures)))

    # TRANSISTORS
    run_deck(Path("bench/agreement.sp"), folder, "agreement", {"xin": xin})
    transistors = transistor_estimate(folder / "agreement.raw", vdd)

    # MODEL
    # The model leaves reset as the transistors do and sees the same input for N cycles.
    output = run_model([xin] * CYCLES, folder, folder, seed=int(os.environ.get("SIGNOFF_SEED") or 1))
    model = model_estimate(output, CYCLES, xin)

    print(f"transistor_estimate = {transistors:.6f}")
    print(f"model_estimate = {model:.6f}")
    print(f"estimate_error = {abs(model - transistors):.6f}")


if __name__ == "__main__":
    sys.exit(main())
