"""Straight-line fit of first-integrator steps: INL, input-referred offset and gain error.

Run as the int1_linearity bench's post: reads int1_linearity.raw in $SIGNOFF_DIR.
"""

import os
import sys
from pathlib import Path

import numpy as np

from rawfile import transient
from transfers import (A1, VMID, VREF, MeasureError, bits, calibrate, check_phases, check_quiet, crossings, held, openings, rest,
                       sample, windows, worst)

SPAN = 2 * A1 * VREF   # V, the step range at one DAC level
DWELL = 2e-9           # s, least length of a calibration step


def charge_line(plot, vdd, prefix=""):
    """Vx1's charge line from the calibration run. After the first transfer the bench steps u1 through a
    small capacitor while S is open and the source is off. The held state at the end of that transfer and
    the end of every step that lasts DWELL are fitted. prefix names the instance that holds the integrator
    (xdut. in the whole-modulator benches)."""
    time, half = plot["time"], vdd / 2
    phase1, phase2 = windows(time, plot["v(p1)"], half), windows(time, plot["v(p2)"], half)
    check_phases(phase1, phase2)
    reset = plot[f"v({prefix}irst)"]
    released = crossings(time, reset, half, False)
    transfer = [window for window in phase2 if len(released) and window[0] > released[0]]
    if not transfer:
        raise MeasureError("the calibration run has no transfer after reset")
    switch = np.maximum(plot[f"v({prefix}sp1)"], plot[f"v({prefix}sz1)"])
    opened = openings(time, switch, half, transfer[:1])
    first = rest(opened, transfer[:1])[0]
    stop = transfer[1][0] if len(transfer) > 1 else time[-1]
    kick = plot["v(kick)"]
    instants = [first] + [end for end, level in flats(time, kick, first, stop) if abs(level) > 0.05]
    if len(instants) < 3:
        raise MeasureError(f"the calibration steps u1 {len(instants) - 1} times between transfers, 2 needed")
    quiet = (time >= opened[0]) & (time <= instants[-1])
    if (switch[quiet] > half).any() or (reset[quiet] > half).any():
        raise MeasureError("S closes or reset rises during the calibration")
    state = plot[f"v({prefix}u1)"], plot[f"v({prefix}xint1.vx)"], plot["v(vcmx)"]
    return calibrate(time, *state, instants, degree=1 if len(instants) < 5 else 2)


def flats(time, values, start, stop, dwell=DWELL):
    """(end, level) of every stretch between start and stop over which values stay put for dwell."""
    found, index = [], np.searchsorted(time, start)
    last = np.searchsorted(time, stop)
    while index < last:
        level = values[index]
        end = index
        while end + 1 < last and abs(values[end + 1] - level) < 1e-3:
            end += 1
        if time[end] - time[index] >= dwell:
            found.append((time[end] - 0.05e-9, level))
        index = end + 1
    return found


def steps(plot, vdd, line):
    """(input in volts about vmid, DAC bit, step in volts, u1 after) for every transfer after the first reset.
    Each state is held u1, read once S1 has opened and settled. A step starts from the last state, or from
    the reset level where a reset came in between."""
    time, half = plot["time"], vdd / 2
    phase1, phase2 = windows(time, plot["v(p1)"], half), windows(time, plot["v(p2)"], half)
    check_phases(phase1, phase2)
    reset = plot["v(irst)"]
    in_reset = reset > half
    first = crossings(time, reset, half, False)
    if not len(first):
        raise MeasureError("the integrator is never released from reset")
    transfer = [window for window in phase2 if window[0] > first[0]]
    opened = openings(time, np.maximum(plot["v(sp1)"], plot["v(sz1)"]), half, transfer)
    read = rest(opened, transfer)
    check_quiet(time, reset, half, opened, read)
    state = plot["v(u1)"], plot["v(xint1.vx)"], plot["v(vcmx)"]
    u1 = held(time, *state, read, line)
    sampled = [max(fall for _, fall in phase1 if fall < rise) for rise, _ in transfer]
    x = sample(time, plot["v(vin)"], sampled) - VMID
    d = bits(time, plot["v(d)"], opened, half)
    before = np.empty_like(u1)
    for index, (rise, _) in enumerate(transfer):
        since = read[index - 1] if index else 0.0
        was_reset = index == 0 or in_reset[(time > since) & (time < rise)].any()
        before[index] = held(time, *state, [rise], line)[0] if was_reset else u1[index - 1]
    return x, d, u1 - before, u1


def fit(x, d, step):
    """step = G x + c_d, one gain and one constant per DAC level. Returns (G, c_plus, c_minus, residuals)."""
    levels = [d == 1, d == -1]
    if not all(level.sum() >= 3 for level in levels):
        raise MeasureError("fewer than three steps at a DAC level")
    design = np.column_stack([x, *[level.astype(float) for level in levels]])
    solution, *_ = np.linalg.lstsq(design, step, rcond=None)
    return solution[0], solution[1], solution[2], step - design @ solution


def deviations(x, d, step):
    """Each step's distance from the straight line, in percent of the step span."""
    return fit(x, d, step)[3] / SPAN * 100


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
    line = charge_line(transient(folder / "int1_calibration.raw"), vdd)
    x, d, step, u1 = steps(transient(folder / "int1_linearity.raw"), vdd, line)
    for name, value in figures(x, d, step).items():
        print(f"{name} = {value:.6f}")
    print(f"node_ratio = {line.ratio:.5f}")
    print(f"steps = {len(step)}")
    print(f"u1_low = {u1.min():.4f}")
    print(f"u1_high = {u1.max():.4f}")


if __name__ == "__main__":
    sys.exit(main())
