"""Input estimate of the whole modulator from reset, and the second integrator's memory check.

The agreement bench reads its transistor runs with record_transfers, estimate and second_integrator_error.
"""

import numpy as np

from transfers import (A1, A2, B2, NODE_RATIO, ChargeLine, MeasureError, bits, check_phases, check_quiet, crossings, held,
                       openings, rest, sample, units, windows)

CYCLES = 80


def record_transfers(plot, vdd, line=None, prefix="xdut."):
    """Held states after the last reset release: INT1's u1 and d, INT2's u2, the u1 that INT2 sampled
    (Cs2's bottom plate, floating once S1 has opened), and INT1's state before its first transfer. prefix names
    the instance that holds the integrators."""
    line = line or ChargeLine.linear(NODE_RATIO)
    time, half = plot["time"], vdd / 2
    phase1, phase2 = windows(time, plot["v(p1)"], half), windows(time, plot["v(p2)"], half)
    check_phases(phase1, phase2)
    reset = plot[f"v({prefix}irst)"]
    released = crossings(time, reset, half, False)
    if not len(released):
        raise MeasureError("the integrators are never released from reset")
    start = released[-1]
    common = plot["v(vcmx)"]

    transfer1 = [window for window in phase2 if window[0] > start]
    opened1 = openings(time, np.maximum(plot[f"v({prefix}sp1)"], plot[f"v({prefix}sz1)"]), half, transfer1)
    read1 = rest(opened1, transfer1)
    check_quiet(time, reset, half, opened1, read1)
    state1 = plot[f"v({prefix}u1)"], plot[f"v({prefix}xint1.vx)"], common
    u1 = units(held(time, *state1, read1, line))
    u1_start = units(held(time, *state1, [transfer1[0][0]], line))[0]
    d = bits(time, plot[f"v({prefix}d)"], opened1, half)
    sampled = units(sample(time, plot[f"v({prefix}xint2.xsampler.bs)"], read1))

    transfer2 = [window for window in phase1 if window[0] > transfer1[0][1]]
    opened2 = openings(time, np.maximum(plot[f"v({prefix}xint2.sp)"], plot[f"v({prefix}xint2.sz)"]), half, transfer2)
    read2 = rest(opened2, transfer2)
    check_quiet(time, reset, half, opened2, read2)
    u2 = units(held(time, plot[f"v({prefix}u2)"], plot[f"v({prefix}xint2.vx)"], common, read2, line))
    return dict(opened1=opened1, u1=u1, d=d, u1_start=u1_start, sampled=sampled, opened2=opened2, u2=u2)


def estimate(u1, d, u1_start, cycles=CYCLES):
    """mean(d) + (u1[N] - u1[0]) / (a1 N) over the first N transfers."""
    if len(u1) < cycles:
        raise MeasureError(f"only {len(u1)} transfers after reset, {cycles} needed")
    return float(np.mean(d[:cycles]) + (u1[cycles - 1] - u1_start) / (A1 * cycles))


def second_integrator_error(opened1, u1, d, opened2, u2):
    """Largest deviation of an INT2 step from a2 u1 - b2 d, after its mean (the offset) is taken out.
    Each INT2 transfer uses the u1 (as sampled) and d of the INT1 transfer just before it."""
    index = np.searchsorted(opened1, opened2) - 1
    valid = index >= 0
    steps = np.diff(u2[valid])
    used = index[valid][1:]
    expected = A2 * u1[used] - B2 * d[used]
    if len(steps) < 10:
        raise MeasureError(f"only {len(steps)} second-integrator steps to check")
    deviation = steps - expected
    return float(np.max(np.abs(deviation - np.mean(deviation))))
