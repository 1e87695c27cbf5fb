"""Step error of the first integrator when d settles late: the late-decision groups repeat the early ones,
so each late transfer is compared with the same transfer taken with d settled early in p1.

Run as the late_decision deck's post: reads late_decision.raw in $SIGNOFF_DIR.
"""

import os
import sys
from pathlib import Path

import numpy as np

from linearity import steps
from rawfile import transient
from transfers import A1, NODE_RATIO, VREF, ChargeLine, MeasureError


def compare(x, d, step):
    """Largest difference between a late transfer and its early twin, referred to the input in FS. The record
    may end with one more transfer, the one in the closing reset cycle, which has no twin."""
    count = len(step) // 2
    if count < 4:
        raise MeasureError(f"{len(step)} transfers, at least 8 needed")
    if not (np.allclose(x[:count], x[count:2 * count], atol=0.01) and (d[:count] == d[count:2 * count]).all()):
        raise MeasureError("the late transfers do not repeat the early ones")
    error = (step[count:2 * count] - step[:count]) / (A1 * VREF)
    return float(np.max(np.abs(error))), error


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    x, d, step, _ = steps(transient(folder / "late_decision.raw"), vdd, ChargeLine.linear(NODE_RATIO))
    largest, error = compare(x, d, step)
    print(f"late_step_error = {largest:.5f}")
    print(f"late_transfers = {len(error)}")


if __name__ == "__main__":
    sys.exit(main())
