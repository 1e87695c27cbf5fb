"""Clock phases and integrator transfers in a transient record."""

import numpy as np

VMID = 0.75   # V, the bench's mid-scale level
VREF = 0.4    # V, full scale about vmid
A1 = 0.5      # Cs1/Cf1
A2 = 0.25     # Cs2/Cf2
B2 = 0.125    # Cd2/Cf2
SETTLE = 1.5e-9  # s, from the last switch opening on Vx to the held reading
NODE_RATIO = 0.09  # Cp/Cf of a Vx node where the bench can't calibrate it


class MeasureError(Exception):
    """A record that does not show what the measurement needs."""


def crossings(time, values, level, rising):
    """Times at which values cross level in one direction, linearly interpolated."""
    above = values > level
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def windows(time, clock, level):
    """(rise, fall) of every whole high phase of a clock."""
    rises, falls = crossings(time, clock, level, True), crossings(time, clock, level, False)
    found = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later):
            found.append((rise, later[0]))
    return found


def check_phases(first, second):
    """The two phases never overlap and take turns. Raises MeasureError on a swapped or overlapping edge."""
    events = sorted([(rise, fall, 1) for rise, fall in first] + [(rise, fall, 2) for rise, fall in second])
    if len(events) < 4:
        raise MeasureError("fewer than two cycles of each clock phase in the record")
    for (rise, fall, phase), (next_rise, _, next_phase) in zip(events, events[1:]):
        if next_rise < fall:
            raise MeasureError(f"p{next_phase} rises at {next_rise * 1e9:.2f} ns while p{phase} is still high")
        if next_phase == phase:
            raise MeasureError(f"p{phase} is high twice in a row around {next_rise * 1e9:.2f} ns")


def sample(time, values, instants):
    return np.interp(instants, time, values)


class ChargeLine:
    """The floating Vx node after S opens: Cf (Vx - u) plus the charge on Vx's own capacitance Cp is fixed,
    so u moves with Vx along u = F(Vx - vcmx) + const. F is a polynomial with F(0) = 0 and F'(0) = 1 + Cp/Cf."""

    def __init__(self, coefficients):
        self.polynomial = np.polynomial.Polynomial([0.0, *coefficients[1:]])

    @classmethod
    def linear(cls, ratio):
        return cls([0.0, 1.0 + ratio])

    @property
    def ratio(self):
        """Cp/Cf at Vx = vcmx."""
        return float(self.polynomial.deriv()(0.0)) - 1.0

    def __call__(self, excess):
        return self.polynomial(np.asarray(excess, dtype=float))


def calibrate(time, output, virtual, common, instants, degree=1):
    """The charge line from held readings at instants between which only the output was driven while Vx floated."""
    excess = sample(time, virtual, instants) - sample(time, common, instants)
    moved = sample(time, output, instants)
    if len(instants) < degree + 2:
        raise MeasureError(f"{len(instants)} calibration points for a fit of degree {degree}")
    if np.ptp(excess) < 0.03:
        raise MeasureError(f"Vx moves only {np.ptp(excess) * 1e3:.1f} mV in the calibration, 30 mV needed")
    fit = np.polynomial.Polynomial.fit(excess, moved, degree).convert()
    line = ChargeLine(fit.coef)
    if not 0.0 < line.ratio < 1.0:
        raise MeasureError(f"the calibration gives Cp/Cf = {line.ratio:.3f}, outside 0 to 1")
    return line


def held(time, output, virtual, common, instants, line):
    """The output that the charge held on Vx stands for: the output at the same charge with Vx at vcmx."""
    excess = sample(time, virtual, instants) - sample(time, common, instants)
    return sample(time, output, instants) - line(excess)


def rest(openings, phases, settle=SETTLE):
    """Where each held state is read: the end of its transfer phase, or settle after its switch opened if
    that is later. By then the S switch, the charge source and the detector have stopped moving Vx."""
    ends = np.array([fall for _, fall in phases])
    return np.maximum(ends, np.asarray(openings) + settle)


def check_quiet(time, reset, level, since, until):
    """Reset stays low from each opening to its reading, so the held charge is still there to read."""
    for start, end in zip(since, until):
        inside = (time >= start) & (time <= end)
        if (reset[inside] > level).any():
            raise MeasureError(f"reset rises between the opening at {start * 1e9:.2f} ns and the reading at {end * 1e9:.2f} ns")


def openings(time, switch, level, phases, reach=1.5e-9):
    """For each transfer phase, the instant its transfer switch last opens: its drive (the larger of
    preset and detector output) falls through level between the phase's rise and reach after its fall."""
    found = []
    falls = crossings(time, switch, level, False)
    for rise, fall in phases:
        inside = falls[(falls > rise) & (falls < fall + reach)]
        if not len(inside):
            raise MeasureError(f"no transfer switch opens in the phase from {rise * 1e9:.2f} to {fall * 1e9:.2f} ns")
        found.append(inside[-1])
    return np.array(found)


def units(volts):
    """Volts about vmid in units of the reference."""
    return (np.asarray(volts) - VMID) / VREF


def bits(time, values, instants, level):
    return np.where(sample(time, values, instants) > level, 1, -1)


def worst(values):
    """The value of largest magnitude (its sign kept), whatever the order."""
    values = np.asarray(values, dtype=float)
    if not len(values) or np.isnan(values).any():
        raise MeasureError("no value, or an undefined one, to pick the worst from")
    return float(values[np.argmax(np.abs(values))])
