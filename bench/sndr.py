"""sndr: the fitted model's SNDR in 500 kHz for a -6 dBFS sine, over 2^16 output bits."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "meas"))

from fit import characterise, report, write_params
from model_run import run as run_model
from spectrum import CYCLES, TONE_BIN, measure, read_model_output

SETTLE = 1024        # cycles before the record
AMPLITUDE = 0.5      # -6 dBFS


def sine(cycles=CYCLES, settle=SETTLE, tone_bin=TONE_BIN, amplitude=AMPLITUDE):
    """A bin-centred sine whose record starts after settle cycles."""
    index = np.arange(settle + cycles) - settle
    return amplitude * np.sin(2 * np.pi * tone_bin * index / cycles)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])

    # MODEL FIT
    params, figures = characterise(folder / "fit")
    write_params(params, folder / "params.svh")
    print("\n".join(report(params, figures)))

    # LONG RECORD
    output = run_model(sine(), folder, folder, seed=int(os.environ.get("SIGNOFF_SEED") or 1))
    value, level = measure(output)
    record = read_model_output(output, CYCLES)

    print(f"sndr_db = {value:.2f}")
    print(f"input_dbfs = {level:.2f}")
    print(f"u1_peak = {np.max(np.abs(record['u1'])):.4f}")
    print(f"u2_peak = {np.max(np.abs(record['u2'])):.4f}")
    print(f"overload_resets = {int(record['overload'].sum())}")


if __name__ == "__main__":
    sys.exit(main())
