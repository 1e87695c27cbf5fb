"""Synthetic overload records: reset pulses at chosen instants, a stuck stretch after the return, then an
ideal first-order integration whose input estimate is exact."""

import numpy as np

from .synthetic import PERIOD, STEP, VDD, VMID, VREF, clocks, pulse, write_raw

RELEASE = 100e-9
BACK = 1300e-9


def overload_record(path, resets_high=2, resets_low=3, stuck=12, after=100, x=0.5, a1=0.5, swapped=False,
                    end=None, drop=None):
    """resets_high and resets_low reset pulses fall in the +1.2 and -1.2 bursts. After the return the
    first `stuck` transfers hold u1 with d = -1, then u1 integrates a1 (x - d) with d chosen by sign."""
    stop = end if end is not None else BACK + (after + 2) * PERIOD
    time = np.arange(0, stop, STEP)
    p1, p2 = clocks(time, swapped)
    irst = VDD * (time < RELEASE)
    for k in range(resets_high):
        start = 600e-9 + k * 100e-9 + 0.25e-9
        irst += VDD * pulse(time, start, start + 19.5e-9)
    for k in range(resets_low):
        start = 950e-9 + k * 100e-9 + 0.25e-9
        irst += VDD * pulse(time, start, start + 19.5e-9)
    sp1, sz1 = np.zeros_like(time), np.zeros_like(time)
    u1 = np.full_like(time, VMID)
    bit = np.zeros_like(time)
    state, d = 0.0, -1
    for k in range(int((stop - RELEASE) / PERIOD)):
        rise = RELEASE + k * PERIOD + 10.25e-9
        if rise + 4e-9 > stop:
            break
        opening = rise + 3.2e-9
        sp1 += VDD * pulse(time, rise, rise + 1.2e-9)
        sz1 += VDD * pulse(time, rise + 0.4e-9, opening)
        index = int((rise - BACK) // PERIOD)
        if rise > BACK:
            if index < stuck:
                d = -1
            else:
                d = 1 if state < 0 else -1
                state += a1 * (x - d)
        u1[time >= opening - 1e-9] = VMID + VREF * state
        bit[time >= rise - 10e-9] = VDD * (d > 0)
    names = ["time", "v(p1)", "v(p2)", "v(xdut.irst)", "v(xdut.u1)", "v(xdut.d)", "v(xdut.sp1)", "v(xdut.sz1)"]
    columns = [time, p1, p2, irst, u1, bit, sp1, sz1]
    if drop:
        index = names.index(drop)
        del names[index], columns[index]
    write_raw(path, names, columns)
