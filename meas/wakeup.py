"""Wake-up: first-integrator steps that end more than 200 ns after enable, against the steady-state step
of the same DAC bit (the mean of that bit's steps in the last quarter of the record).

Run as the wakeup bench's post: reads wakeup.raw in $SIGNOFF_DIR.
"""

import os
import sys
from pathlib import Path

import numpy as np

from linearity import charge_line
from rawfile import transient
from transfers import (NODE_RATIO, ChargeLine, MeasureError, bits, check_phases, check_quiet, crossings, held, openings, rest,
                       units, windows, worst)

SETTLED = 200e-9


def steps(plot, vdd, line=None):
    """(end time, DAC bit, step in units) of every transfer after the reset release, and the enable time."""
    line = line or ChargeLine.linear(NODE_RATIO)
    time, half = plot["time"], vdd / 2
    phase1, phase2 = windows(time, plot["v(p1)"], half), windows(time, plot["v(p2)"], half)
    check_phases(phase1, phase2)
    reset = plot["v(xdut.irst)"]
    enabled = crossings(time, plot["v(en)"], half, True)
    released = crossings(time, reset, half, False)
    if not len(enabled) or not len(released):
        raise MeasureError("enable never rises, or reset is never released")
    transfer = [window for window in phase2 if window[0] > released[-1]]
    opened = openings(time, np.maximum(plot["v(xdut.sp1)"], plot["v(xdut.sz1)"]), half, transfer)
    read = rest(opened, transfer)
    check_quiet(time, reset, half, opened, read)
    state = plot["v(xdut.u1)"], plot["v(xdut.xint1.vx)"], plot["v(vcmx)"]
    u1 = units(held(time, *state, read, line))
    start = units(held(time, *state, [transfer[0][0]], line))
    d = bits(time, plot["v(xdut.d)"], opened, half)
    return opened, d, np.diff(np.concatenate([start, u1])), enabled[0]


def deviations(ends, d, step):
    """Each step against the steady-state step of its bit, in percent."""
    late = ends >= ends[0] + 0.75 * (ends[-1] - ends[0])
    found = np.empty(len(step))
    for bit in (1, -1):
        reference = step[late & (d == bit)]
        if len(reference) < 3:
            raise MeasureError(f"fewer than three steady-state steps with d = {bit}")
        steady = np.mean(reference)
        found[d == bit] = (step[d == bit] - steady) / abs(steady) * 100
    return found


def step_error(ends, d, step, enabled, settled=SETTLED):
    """Worst deviation in percent of the steady-state step of the same bit."""
    errors = deviations(ends, d, step)[ends > enabled + settled]
    if len(errors) < 10:
        raise MeasureError(f"only {len(errors)} steps end after {settled * 1e9:g} ns")
    return abs(worst(errors))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    line = charge_line(transient(folder / "wakeup_calibration.raw"), vdd, prefix="xdut.")
    ends, d, step, enabled = steps(transient(folder / "wakeup.raw"), vdd, line)
    print(f"step_error_pct = {step_error(ends, d, step, enabled):.6f}")
    print(f"node_ratio = {line.ratio:.5f}")
    first = ends[0] - enabled
    print(f"first_step_ns = {first * 1e9:.3f}")


if __name__ == "__main__":
    sys.exit(main())
