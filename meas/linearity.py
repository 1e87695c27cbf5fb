"""Straight-line fit of first-integrator steps: INL, input-referred offset and gain error.

Run as the int1_linearity bench's post: reads int1_linearity.raw in $SIGNOFF_DIR.
"""

import os
import sys
from pathlib import Path

import numpy as np

from rawfile import transient
from transfers import A1, VMID, VREF, MeasureError, bits, check_phases, crossings, held, openings, sample, windows, worst

SPAN = 2 * A1 * VREF   # V, the step range at one DAC level


def steps(plot, vdd):
    """(input in volts about vmid, DAC bit, step in volts, u1 after) for every transfer after the first reset.
    u1 is read where S1 opens, less Vx1's distance from vcmx there. A step starts from the last opening,
    or from the reset level where a reset came in between."""
    time, half = plot["time"], vdd / 2
    phase1, phase2 = windows(time, plot["v(p1)"], half), windows(time, plot["v(p2)"], half)
    check_phases(phase1, phase2)
    in_reset = plot["v(irst)"] > half
    first = crossings(time, plot["v(irst)"], half, False)
    if not len(first):
        raise MeasureError("the integrator is never released from reset")
    transfer = [window for window in phase2 if window[0] > first[0]]
    opened = openings(time, np.maximum(plot["v(sp1)"], plot["v(sz1)"]), half, transfer)
    state = plot["v(u1)"], plot["v(xint1.vx)"], plot["v(vcmx)"]
    u1 = held(time, *state, opened)
    sampled = [max(fall for _, fall in phase1 if fall < rise) for rise, _ in transfer]
    x = sample(time, plot["v(vin)"], sampled) - VMID
    d = bits(time, plot["v(d)"], opened, half)
    before = np.empty_like(u1)
    for index, (rise, _) in enumerate(transfer):
        since = opened[index - 1] if index else 0.0
        was_reset = index == 0 or in_reset[(time > since) & (time < rise)].any()
        before[index] = held(time, *state, [rise])[0] if was_reset else u1[index - 1]
    return x, d, u1 - before, u1


def fit(x, d, step):
    """step = G x + c_d, one gain and one constant per DAC level. Returns (G, c_plus, c_minus, residuals)."""
    levels = [d == 1, d == -1]
    if not all(level.sum() >= 3 for level in levels):
        raise MeasureError("fewer than three steps at a DAC level")
    design = np.column_stack([x, *[level.astype(float) for level in levels]])
    solution, *_ = np.linalg.lstsq(design, step, rcond=None)
    return solution[0], solution[1], solution[2], step - design @ solution


def figures(x, d, step):
    gain, plus, minus, residual = fit(x, d, step)
    # Ideal constants are -a1 Vref and +a1 Vref; what both share is the offset.
    shared = ((plus + gain * VREF) + (minus - gain * VREF)) / 2
    return {"inl_pct": abs(worst(residual)) / SPAN * 100,
            "offset_mv": shared / gain * 1e3,
            "gain_error_pct": (gain / A1 - 1) * 100}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    x, d, step, u1 = steps(transient(folder / "int1_linearity.raw"), vdd)
    for name, value in figures(x, d, step).items():
        print(f"{name} = {value:.6f}")
    print(f"steps = {len(step)}")
    print(f"u1_low = {u1.min():.4f}")
    print(f"u1_high = {u1.max():.4f}")


if __name__ == "__main__":
    sys.exit(main())
