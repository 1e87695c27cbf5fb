"""Clock phases and integrator transfers in a transient record."""

import numpy as np

VMID = 0.75   # V, the bench's mid-scale level
VREF = 0.4    # V, full scale about vmid
A1 = 0.5      # Cs1/Cf1
A2 = 0.25     # Cs2/Cf2
B2 = 0.125    # Cd2/Cf2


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


def held(time, output, virtual, common, instants):
    """The integrator output that its held charge stands for: output less the virtual ground's distance
    from vcmx. After S opens the two move together, so this does not depend on where Vx stopped.
    Vx's parasitic is left out, about a tenth of Cf by estimate."""
    return sample(time, output, instants) - (sample(time, virtual, instants) - sample(time, common, instants))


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
