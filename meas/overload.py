"""Overload recovery of the whole modulator: resets fired by the two-flag rule during each burst, and the
number of cycles after the return to a normal input before the input estimate is back within tolerance.

Run as the overload deck's post: reads overload.raw in $SIGNOFF_DIR (or the folder given as argument).
"""

import os
import sys
from pathlib import Path

import numpy as np

from rawfile import transient
from transfers import A1, MeasureError, bits, check_phases, crossings, openings, sample, units, windows

PERIOD = 20e-9
RELEASE = 100e-9     # the bench's reset pin falls here
HIGH, LOW, BACK = 1.2, -1.2, 0.5
BURST = 20           # cycles at each overload level
WINDOW = 50          # transfers in one input estimate
TOLERANCE = 0.05


def schedule(release=RELEASE):
    """Times at which the input moves to +1.2, to -1.2 and back to 0.5 (it starts at 0.5 at release)."""
    high = release + 20 * PERIOD
    low = high + BURST * PERIOD
    back = low + BURST * PERIOD
    return high, low, back


def resets(time, reset, half, start, end):
    """Rising edges of the integrators' reset between start and end."""
    rises = crossings(time, reset, half, True)
    return int(np.count_nonzero((rises > start) & (rises < end)))


def window_estimate(u1, d, first, count=WINDOW):
    """mean(d) + (u1[last] - u1[first - 1]) / (a1 count) over transfers first .. first + count - 1."""
    if first < 1 or first + count > len(u1):
        raise MeasureError(f"no window of {count} transfers starting at transfer {first}")
    return float(np.mean(d[first:first + count]) + (u1[first + count - 1] - u1[first - 1]) / (A1 * count))


def recovery(u1, d, target=BACK, tolerance=TOLERANCE, count=WINDOW):
    """The first transfer index from which every window estimate up to the end of the record is within
    tolerance of target. Raises MeasureError if the record never settles."""
    starts = range(1, len(u1) - count + 1)
    if not len(starts):
        raise MeasureError(f"fewer than {count + 1} transfers after the return")
    good = [abs(window_estimate(u1, d, first, count) - target) <= tolerance for first in starts]
    for first in starts:
        if all(good[first - 1:]):
            return first
    raise MeasureError("the input estimate never comes back within tolerance")


def figures(plot, vdd, release=RELEASE):
    time, half = plot["time"], vdd / 2
    phase1, phase2 = windows(time, plot["v(p1)"], half), windows(time, plot["v(p2)"], half)
    check_phases(phase1, phase2)
    reset = plot["v(xdut.irst)"]
    released = crossings(time, reset, half, False)
    if not len(released) or released[0] < release - 5e-9:
        raise MeasureError("the integrators are not released from the pin reset")
    high, low, back = schedule(release)
    if time[-1] < back + (WINDOW + 20) * PERIOD:
        raise MeasureError("the record ends before the recovery can be judged")
    found = {"resets_high": resets(time, reset, half, high, low),
             "resets_low": resets(time, reset, half, low, back)}
    last = released[-1]
    if last > back + 5 * PERIOD:
        raise MeasureError(f"the integrators are still reset {(last - back) * 1e9:.0f} ns after the return")
    start = max(last, back)
    transfer = [window for window in phase2 if window[0] > start]
    switch = np.maximum(plot["v(xdut.sp1)"], plot["v(xdut.sz1)"])
    opened = openings(time, switch, half, transfer)
    u1 = units(sample(time, plot["v(xdut.u1)"], opened))
    d = bits(time, plot["v(xdut.d)"], opened, half)
    skipped = int((transfer[0][0] - back) // PERIOD)
    found["recovery_cycles"] = skipped + recovery(u1, d)
    found["estimate_after"] = window_estimate(u1, d, len(u1) - WINDOW)
    return found


def model_inputs(lead=20, burst=BURST, after=100):
    """The bench's input sequence, one value per model cycle from the release of reset."""
    return [BACK] * lead + [HIGH] * burst + [LOW] * burst + [BACK] * after


def model_figures(record, lead=20, burst=BURST):
    """The same figures from a model record (as spectrum.read_model_output returns it, d as +1 or -1).
    A reset cycle of the model is one with overload set."""
    d, u1, reset = record["d"].astype(float), record["u1"], record["overload"].astype(int)
    high, low, back = lead, lead + burst, lead + 2 * burst
    rises = np.flatnonzero(np.diff(np.concatenate([[0], reset])) > 0)
    found = {"resets_high": int(np.count_nonzero((rises >= high) & (rises < low))),
             "resets_low": int(np.count_nonzero((rises >= low) & (rises < back)))}
    if reset[back + 5:].any():
        raise MeasureError("the model is still reset five cycles after the return")
    found["recovery_cycles"] = recovery(u1[back:], d[back:])
    found["estimate_after"] = window_estimate(u1, d, len(u1) - WINDOW)
    return found


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    for name, value in figures(transient(folder / "overload.raw"), vdd).items():
        print(f"{name} = {value:g}" if isinstance(value, int) else f"{name} = {value:.6f}")


if __name__ == "__main__":
    sys.exit(main())
