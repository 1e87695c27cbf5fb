"""Input estimate of the whole modulator from reset, and the second integrator's memory check.

Run as the modulator bench's post: reads modulator.raw in $SIGNOFF_DIR.
"""

import os
import sys
from pathlib import Path

import numpy as np

from rawfile import transient
from transfers import A1, A2, B2, MeasureError, bits, check_phases, crossings, openings, sample, units, windows

CYCLES = 200


def record_transfers(plot, vdd):
    """INT1 openings with u1 and d after the last reset release, INT2 openings with u2, and u1 before the first transfer."""
    time, half = plot["time"], vdd / 2
    phase1, phase2 = windows(time, plot["v(p1)"], half), windows(time, plot["v(p2)"], half)
    check_phases(phase1, phase2)
    released = crossings(time, plot["v(xdut.irst)"], half, False)
    if not len(released):
        raise MeasureError("the integrators are never released from reset")
    start = released[-1]
    transfer1 = [window for window in phase2 if window[0] > start]
    switch1 = np.maximum(plot["v(xdut.sp1)"], plot["v(xdut.sz1)"])
    opened1 = openings(time, switch1, half, transfer1)
    u1 = units(sample(time, plot["v(xdut.u1)"], opened1))
    d = bits(time, plot["v(xdut.d)"], opened1, half)
    u1_start = units(sample(time, plot["v(xdut.u1)"], [transfer1[0][0]]))[0]

    transfer2 = [window for window in phase1 if window[0] > transfer1[0][1]]
    switch2 = np.maximum(plot["v(xdut.xint2.sp)"], plot["v(xdut.xint2.sz)"])
    opened2 = openings(time, switch2, half, transfer2)
    u2 = units(sample(time, plot["v(xdut.u2)"], opened2))
    return dict(opened1=opened1, u1=u1, d=d, u1_start=u1_start, opened2=opened2, u2=u2)


def estimate(u1, d, u1_start, cycles=CYCLES):
    """mean(d) + (u1[N] - u1[0]) / (a1 N) over the first N transfers."""
    if len(u1) < cycles:
        raise MeasureError(f"only {len(u1)} transfers after reset, {cycles} needed")
    return float(np.mean(d[:cycles]) + (u1[cycles - 1] - u1_start) / (A1 * cycles))


def second_integrator_error(opened1, u1, d, opened2, u2):
    """Largest deviation of an INT2 step from a2 u1 - b2 d, after its mean (the offset) is taken out.
    Each INT2 transfer uses the u1 and d of the INT1 transfer just before it."""
    index = np.searchsorted(opened1, opened2) - 1
    valid = index >= 0
    steps = np.diff(u2[valid])
    used = index[valid][1:]
    expected = A2 * u1[used] - B2 * d[used]
    if len(steps) < 10:
        raise MeasureError(f"only {len(steps)} second-integrator steps to check")
    deviation = steps - expected
    return float(np.max(np.abs(deviation - np.mean(deviation))))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd, xin = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_XIN"])
    found = record_transfers(transient(folder / "modulator.raw"), vdd)
    value = estimate(found["u1"], found["d"], found["u1_start"])
    print(f"estimate = {value:.6f}")
    print(f"dc_error = {abs(value - xin):.6f}")
    print(f"int2_step_error = {second_integrator_error(found['opened1'], found['u1'], found['d'], found['opened2'], found['u2']):.6f}")
    print(f"transfers = {len(found['u1'])}")


if __name__ == "__main__":
    sys.exit(main())
