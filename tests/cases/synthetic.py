"""Synthetic transient records with known answers, written as ngspice raw files."""

import numpy as np

VDD = 1.8
VMID, VREF, VCMX = 0.75, 0.4, 0.85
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


def excess(k, low=0.02, high=0.08):
    """Where Vx rests above vcmx after transfer k: spread over a range, in no simple order."""
    return low + (high - low) * ((7 * k) % 11) / 10


def modulator_record(path, x, cycles=100, release_cycle=6, memory=True, swapped=False, binary=True, ratio=0.09):
    """The probes that the modulator measurement reads. INT1 transfers in p2 after release, INT2 in the next p1.
    After each opening Vx rests at vcmx plus excess(k) and the output sits (1 + ratio) times that above the
    held state, with a short disturbance of both at the opening. Returns the loop's u1, u2 and d in units."""
    u1, u2, d = loop(x, cycles, memory)
    first = (release_cycle + 1) * PERIOD   # the cycle whose p2 holds the first transfer
    time = np.arange(0, first + cycles * PERIOD + 5e-9, STEP)
    p1, p2 = clocks(time, swapped)
    release = first + 9.75e-9              # its p1 fall
    irst = VDD * (time < release)
    sp1, sz1, sp2, sz2 = (np.zeros_like(time) for _ in range(4))
    common = np.full_like(time, VCMX)
    v1, x1 = np.full_like(time, VMID), np.full_like(time, VCMX)
    v2, x2 = np.full_like(time, VMID), np.full_like(time, VCMX)
    sampled = np.full_like(time, VMID)
    bit = np.full_like(time, VDD)
    for k in range(cycles):
        rise = first + k * PERIOD + 10.25e-9
        opening = rise + 3.2e-9
        sp1 += VDD * pulse(time, rise, rise + 1.2e-9)
        sz1 += VDD * pulse(time, rise + 0.4e-9, opening)
        settle(time, v1, x1, rise, opening, VMID + VREF * u1[k + 1], excess(k), ratio)
        hold = (time >= opening) & (time < rise + 10.0e-9)
        sampled[hold] = VMID + VREF * u1[k + 1]
        rise2 = rise + 10.0e-9
        opening2 = rise2 + 2.5e-9
        sp2 += VDD * pulse(time, rise2, rise2 + 1.2e-9)
        sz2 += VDD * pulse(time, rise2 + 0.4e-9, opening2)
        settle(time, v2, x2, rise2, opening2, VMID + VREF * u2[k + 1], excess(k + 3), ratio)
        if k == 0:
            bit[time >= rise - 0.2e-9] = VDD * (d[0] > 0)
        bit[time >= rise2 + 9.75e-9] = VDD * (d[k + 1] > 0)
    names = ["time", "v(p1)", "v(p2)", "v(xdut.irst)", "v(xdut.u1)", "v(xdut.d)", "v(xdut.sp1)", "v(xdut.sz1)",
             "v(xdut.u2)", "v(xdut.xint2.sp)", "v(xdut.xint2.sz)", "v(en)", "v(vcmx)", "v(xdut.xint1.vx)",
             "v(xdut.xint2.vx)", "v(xdut.xint2.xsampler.bs)"]
    en = VDD * (time > 10e-9)
    write_raw(path, names, [time, p1, p2, irst, v1, bit, sp1, sz1, v2, sp2, sz2, en, common, x1, x2, sampled], binary)
    return u1, u2, d


def settle(time, output, virtual, rise, opening, state, rest, ratio):
    """One transfer: the preset drops the output, it ramps to the crossing, and once S opens Vx floats.
    For 0.5 ns the node itself is disturbed (both move), then Vx rests at vcmx + rest and the output at
    state + (1 + ratio) rest."""
    ramp = (time >= rise + 1.2e-9) & (time < opening)
    output[ramp] = state * (time[ramp] - rise - 1.2e-9) / (opening - rise - 1.2e-9)
    virtual[ramp] = VCMX - 0.3 * (opening - time[ramp]) / (opening - rise)
    after = time >= opening
    output[after] = state + (1 + ratio) * rest
    virtual[after] = VCMX + rest
    kicked = after & (time < opening + 0.5e-9)
    output[kicked] += 0.02 * 0.93
    virtual[kicked] += 0.02


def linearity_record(path, calibration_path, inputs=np.linspace(-1, 1, 21), gain=0.5, bow=0.0, ratio=0.09,
                     calibrated_ratio=None, swapped=False, prefix=""):
    """The first-integrator benches' probes: groups of two transfers from reset, (x, -1) then (x, +1), with
    step gain (x - d) Vref + bow x^2 Vref. The calibration record steps u1 while Vx floats on a node of
    calibrated_ratio (the same as ratio unless given). prefix goes before the integrator's nodes in the
    calibration record, as in the whole-modulator benches."""
    groups = [[(x, -1), (x, 1)] for x in inputs]
    table = [(0.0, 1, True)] * 4
    for group in groups:
        table += [(x, dac, index == 0) for index, (x, dac) in enumerate(group)]
    table.append((0.0, 1, True))
    time = np.arange(0, len(table) * PERIOD - 10e-9, STEP)
    p1, p2 = clocks(time, swapped)
    vin, bit, irst = (np.zeros_like(time) for _ in range(3))
    sp, sz = np.zeros_like(time), np.zeros_like(time)
    common = np.full_like(time, VCMX)
    u, vx = np.full_like(time, VMID), np.full_like(time, VCMX)
    state = VMID
    for index, (x, dac, reset) in enumerate(table):
        start = index * PERIOD
        now = time >= start
        vin[now] = VMID + VREF * x
        bit[time >= start + 0.5e-9] = VDD * (dac > 0)
        if reset:
            held = (time >= start) & (time < start + PERIOD) if index < 4 else (time >= start + 0.75e-9) & (time < start + 9.25e-9)
            irst[held] = VDD
            u[time >= start + 0.75e-9] = VMID
            vx[time >= start + 0.75e-9] = VCMX
            state = VMID
        if index < 4 or index == len(table) - 1:
            continue
        rise = start + 10.25e-9
        opening = rise + 4.0e-9
        state += gain * (x - dac) * VREF + bow * x * x * VREF
        sp += VDD * pulse(time, rise, rise + 1.2e-9)
        sz += VDD * pulse(time, rise + 0.4e-9, opening)
        settle(time, u, vx, rise, opening, state, excess(index), ratio)
    names = ["time", "v(p1)", "v(p2)", "v(vin)", "v(d)", "v(irst)", "v(u1)", "v(sp1)", "v(sz1)", "v(xint1.vx)", "v(vcmx)"]
    write_raw(path, names, [time, p1, p2, vin, bit, irst, u, sp, sz, vx, common])

    # calibration: one transfer, then two steps of u1 in the next p1
    table = [(0.0, 1, True)] * 4 + [(0.0, -1, False)] * 2
    time = np.arange(0, len(table) * PERIOD, STEP)
    p1, p2 = clocks(time, swapped)
    irst = VDD * ((time > 0.75e-9) & (time < 3 * PERIOD + 9.25e-9))
    rise = 3 * PERIOD + 10.25e-9
    opening = rise + 3.0e-9
    sp = VDD * pulse(time, rise, rise + 1.2e-9)
    sz = VDD * pulse(time, rise + 0.4e-9, opening)
    u, vx = np.full_like(time, VMID), np.full_like(time, VCMX)
    settle(time, u, vx, rise, opening, VMID + 0.2, 0.021, calibrated_ratio if calibrated_ratio is not None else ratio)
    kick = np.interp(time, [0, 81.8e-9, 82.1e-9, 85.4e-9, 85.7e-9, 89e-9, 89.3e-9, 1], [0, 0, 0.2, 0.2, -0.15, -0.15, 0, 0])
    factor = 1 + (calibrated_ratio if calibrated_ratio is not None else ratio)
    moved = 0.2 * kick   # u1 per volt of kick
    u += moved
    vx += moved / factor
    names = ["time", "v(p1)", "v(p2)"] + [f"v({prefix}{node})" for node in ("irst", "u1", "sp1", "sz1", "xint1.vx")]
    names += ["v(vcmx)", "v(kick)"]
    write_raw(calibration_path, names, [time, p1, p2, irst, u, sp, sz, vx, np.full_like(time, VCMX), kick])
    return table


def model_loop(inputs, b2=0.125, latch_offset=0.0):
    """The model's ideal loop from reset, one input a cycle: (d, u1, u2) after each cycle's transfers."""
    u1 = u2 = 0.0
    found = []
    for x in inputs:
        d = 1 if u2 + latch_offset >= 0 else -1
        u1 += 0.5 * (x - d)
        u2 += 0.25 * u1 - b2 * d
        found.append((d, u1, u2))
    return [np.array(column) for column in zip(*found)]


def model_output(path, inputs, b2=0.125, late_bits=False, lines=None):
    """A file as the model testbench writes it. late_bits prints each line with the bit of the cycle before
    (read on the wrong clock edge), and lines, if given, keeps only that many lines."""
    d, u1, u2 = model_loop(inputs, b2)
    if late_bits:
        d = np.concatenate([[1], d[:-1]])
    text = [f"{cycle} {x:.6f} {int(bit > 0)} {first:.9f} {second:.9f} 0"
            for cycle, (x, bit, first, second) in enumerate(zip(inputs, d, u1, u2))]
    with open(path, "w") as stream:
        stream.write("\n".join(text[:lines]) + "\n")
    return d, u1, u2


def sine(cycles=2 ** 16, tone_bin=131, amplitude=0.5):
    return amplitude * np.sin(2 * np.pi * tone_bin * np.arange(cycles) / cycles)


def in_band_noise(power, cycles=2 ** 16, tone_bin=131, edge=655, seed=3):
    """Noise of exactly the given in-band power: equal sines at random phases on every fourth bin up to the
    band edge, clear of the tone. Under a Hann window each keeps to its own three bins."""
    bins = np.array([index for index in range(4, edge, 4) if abs(index - tone_bin) > 3])
    phases = np.random.default_rng(seed).uniform(0, 2 * np.pi, len(bins))
    amplitude = np.sqrt(2 * power / len(bins))
    time = np.arange(cycles) / cycles
    return amplitude * np.sin(2 * np.pi * np.outer(time, bins) + phases).sum(axis=1)
