"""Synthetic transient records with known answers, written as ngspice raw files."""

import numpy as np

VDD = 1.8
VMID, VREF = 0.75, 0.4
PERIOD = 20e-9
STEP = 0.05e-9


def write_raw(path, names, columns, binary=True, points=None):
    """An ngspice raw file. points, if given, is the count the header announces (to make a short file)."""
    data = np.column_stack(columns)
    count = points if points is not None else len(data)
    lines = ["Title: synthetic record", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {count}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    with open(path, "wb") as stream:
        if binary:
            stream.write(("\n".join(lines) + "\nBinary:\n").encode())
            stream.write(data.astype("<f8").tobytes())
        else:
            body = []
            for index, row in enumerate(data):
                body.append(f" {index}\t{row[0]:.15e}")
                body += [f"\t{value:.15e}" for value in row[1:]]
            stream.write(("\n".join(lines) + "\nValues:\n" + "\n".join(body) + "\n").encode())


def pulse(time, start, end, edge=0.1e-9):
    """A 0-to-1 pulse with linear edges whose 50% points are start and end."""
    return np.clip((time - start) / edge + 0.5, 0, 1) * np.clip((end - time) / edge + 0.5, 0, 1)


def clocks(time, swapped=False):
    phase = np.mod(time, PERIOD)
    first = pulse(phase, 0.25e-9, 9.75e-9)
    second = pulse(phase, 10.25e-9, 19.75e-9)
    if swapped:
        first, second = second, first
    return first * VDD, second * VDD


def loop(x, cycles, memory=True):
    """u1, u2 and d of an ideal second-order loop from zero state. memory=False clears u2 before each step."""
    u1, u2, d = [0.0], [0.0], [1]
    for _ in range(cycles):
        u1.append(u1[-1] + 0.5 * (x - d[-1]))
        u2.append((u2[-1] if memory else 0.0) + 0.25 * u1[-1] - 0.125 * d[-1])
        d.append(1 if u2[-1] > 0 else -1)
    return np.array(u1), np.array(u2), np.array(d)


def modulator_record(path, x, cycles=210, release_cycle=6, memory=True, swapped=False, binary=True):
    """The probes that the modulator measurement reads. INT1 transfers in p2 after release, INT2 in the next p1.
    Returns the loop's u1, u2 and d in units."""
    u1, u2, d = loop(x, cycles, memory)
    first = (release_cycle + 1) * PERIOD   # the cycle whose p2 holds the first transfer
    time = np.arange(0, first + cycles * PERIOD + 5e-9, STEP)
    p1, p2 = clocks(time, swapped)
    release = first + 9.75e-9              # its p1 fall
    irst = VDD * (time < release)
    sp1, sz1, sp2, sz2 = (np.zeros_like(time) for _ in range(4))
    v1 = np.full_like(time, VMID)
    v2 = np.full_like(time, VMID)
    bit = np.full_like(time, VDD)
    for k in range(cycles):
        rise = first + k * PERIOD + 10.25e-9
        opening = rise + 3.2e-9
        sp1 += VDD * pulse(time, rise, rise + 1.2e-9)
        sz1 += VDD * pulse(time, rise + 0.4e-9, opening)
        ramp = (time >= rise + 1.2e-9) & (time < opening)
        v1[ramp] = (VMID + VREF * u1[k + 1]) * (time[ramp] - rise - 1.2e-9) / 2.0e-9
        v1[time >= opening] = VMID + VREF * u1[k + 1]
        v1[time >= opening + 0.3e-9] += 0.004
        rise2 = rise + 10.0e-9
        opening2 = rise2 + 2.5e-9
        sp2 += VDD * pulse(time, rise2, rise2 + 1.2e-9)
        sz2 += VDD * pulse(time, rise2 + 0.4e-9, opening2)
        ramp = (time >= rise2 + 1.2e-9) & (time < opening2)
        v2[ramp] = (VMID + VREF * u2[k + 1]) * (time[ramp] - rise2 - 1.2e-9) / 1.3e-9
        v2[time >= opening2] = VMID + VREF * u2[k + 1]
        v2[time >= opening2 + 0.3e-9] += 0.003
        if k == 0:
            bit[time >= rise - 0.2e-9] = VDD * (d[0] > 0)
        bit[time >= rise2 + 9.75e-9] = VDD * (d[k + 1] > 0)
    names = ["time", "v(p1)", "v(p2)", "v(xdut.irst)", "v(xdut.u1)", "v(xdut.d)", "v(xdut.sp1)", "v(xdut.sz1)",
             "v(xdut.u2)", "v(xdut.xint2.sp)", "v(xdut.xint2.sz)", "v(en)"]
    en = VDD * (time > 10e-9)
    write_raw(path, names, [time, p1, p2, irst, v1, bit, sp1, sz1, v2, sp2, sz2, en], binary)
    return u1, u2, d
