"""Block characterisation at one corner and the least-squares fit of the real-number model's parameters.

Run as the model command bench: simulates the decks in $SIGNOFF_DIR, prints the fitted figures and writes
params.svh there.
"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

import deck
import linearity
import stimulus
from modulator import record_transfers
from rawfile import transient
from transfers import SETTLE, VREF, crossings, sample, units, windows

ROOT = Path(__file__).resolve().parent.parent
IDEAL = ROOT / "model/ideal/params.svh"
STEPS_DECK = ROOT / "bench/model_steps.sp"
STEPS_STIMULUS = ROOT / "bench/model_steps.stim"
NOISE_DECK = ROOT / "bench/zcd_noise.sp"
BOLTZMANN = 1.380649e-23
CS1 = 250e-15
CS2 = 125e-15
ITERATIONS = 6


class FitError(Exception):
    """A simulation or a record that the fit can't use."""


# DECKS

def simulate(source, folder, name):
    """Composes source at the command bench's corner and runs it in folder as NAME.sp. Returns the CPU
    seconds of ngspice and its log; any simulator error raises DeckError."""
    log, cpu = deck.run_timed(source, folder, name)
    return cpu, log


# RECORDS

class Window:
    """The part of a transient plot up to a time, so that the last reset release in it starts a segment."""

    def __init__(self, plot, end):
        self.plot = plot
        self.stop = np.searchsorted(plot["time"], end)

    def __getitem__(self, key):
        return self.plot[key][:self.stop]


def segments(plot, vdd):
    """(release, end) of every stretch out of reset, from the integrators' own reset line."""
    time, reset = plot["time"], plot["v(irst)"]
    released = crossings(time, reset, vdd / 2, False)
    asserted = crossings(time, reset, vdd / 2, True)
    found = []
    for start in released:
        later = asserted[asserted > start]
        found.append((start, later[0] if len(later) else time[-1]))
    return found


def loop_steps(plot, vdd, end):
    """INT1 and INT2 steps of the loop segment, read as the agreement bench reads its transistor runs: held
    states on the fixed charge line of each Vx node."""
    window = Window(plot, end)
    found = record_transfers(window, vdd, prefix="")
    time, half = window["time"], vdd / 2
    phase1 = windows(time, window["v(p1)"], half)
    rises = [rise for rise, _ in windows(time, window["v(p2)"], half)]
    released = crossings(time, window["v(irst)"], half, False)[-1]
    rises = [rise for rise in rises if rise > released][:len(found["u1"])]
    sampled = [max(fall for _, fall in phase1 if fall < rise) for rise in rises]
    x = units(sample(time, window["v(vin)"], sampled))
    u1 = found["u1"]
    first = dict(x=x, d=found["d"], old=np.concatenate([[found["u1_start"]], u1[:-1]]), new=u1)

    # Each INT2 transfer takes the u1 of the INT1 transfer before it and the bit present in its own phase.
    index = np.searchsorted(found["opened1"], found["opened2"]) - 1
    valid = np.nonzero(index >= 0)[0]
    u2 = found["u2"][valid]
    bit = np.where(sample(time, window["v(d)"], found["opened2"][valid]) > half, 1, -1)
    second = dict(u1=u1[index[valid]][1:], d=bit[1:], old=u2[:-1], new=u2[1:])
    return first, second


def output_levels(plot, vdd, start, end):
    """Lowest and highest output of each integrator, in units, SETTLE after each of its transfer phases in a
    segment, or at its end. These are the output nodes themselves: a transfer that leaves the range never
    brings Vx back to vcmx, and its detector may never open S, so neither the charge line nor the opening
    applies."""
    time, half = plot["time"], vdd / 2
    levels = []
    for clock, output in (("v(p2)", "v(u1)"), ("v(p1)", "v(u2)")):
        ends = [min(fall + SETTLE, end) for rise, fall in windows(time, plot[clock], half) if rise > start and fall < end]
        values = units(sample(time, plot[output], ends))
        levels.append((values.min(), values.max()))
    return levels


# FITS

def solve(columns, target):
    """Least squares with the standard error of each term, from the residual over the free steps."""
    design = np.column_stack(columns)
    if np.linalg.matrix_rank(design) < design.shape[1]:
        raise FitError(f"the steps can't separate the {design.shape[1]} terms of the fit")
    solution, *_ = np.linalg.lstsq(design, target, rcond=None)
    residual = target - design @ solution
    free = max(len(target) - design.shape[1], 1)
    errors = np.sqrt(np.diag(np.linalg.inv(design.T @ design)) * (residual @ residual) / free)
    return solution, residual, errors


def fit_first(x, d, old, new, iterations=ITERATIONS):
    """new = t + OFF1 + CROSS1(t) with t = old + A1 (x + SAMPLE1(x) - d), as the model integrates.
    t depends on the fit, so the linear problem is solved again with t from the last solution.
    Returns the parameters, the rms residual and the standard error of each parameter."""
    x, d, old, new = (np.asarray(values, dtype=float) for values in (x, d, old, new))
    target = new
    for _ in range(iterations):
        solution, residual, errors = solve([x - d, x ** 2, x ** 3, np.ones_like(x), target, target ** 2, target ** 3],
                                           new - old)
        gain, square, cube = solution[:3]
        target = old + gain * (x - d) + square * x ** 2 + cube * x ** 3
    names = ["A1", "SAMPLE1_C2", "SAMPLE1_C3", "OFF1", "CROSS1_C1", "CROSS1_C2", "CROSS1_C3"]
    params, spread = dict(zip(names, solution)), dict(zip(names, errors))

    # The fit solves for A1 times each sampling term.
    for name in ("SAMPLE1_C2", "SAMPLE1_C3"):
        params[name] /= gain
        spread[name] /= abs(gain)
    return params, float(np.sqrt(np.mean(residual ** 2))), spread


def fit_second(u1, d, old, new, iterations=ITERATIONS):
    """new = t + OFF2 + CROSS2(t) with t = old + A2 u1 - B2 d."""
    u1, d, old, new = (np.asarray(values, dtype=float) for values in (u1, d, old, new))
    target = new
    for _ in range(iterations):
        solution, residual, errors = solve([u1, -d, np.ones_like(u1), target, target ** 2, target ** 3], new - old)
        target = old + solution[0] * u1 - solution[1] * d
    names = ["A2", "B2", "OFF2", "CROSS2_C1", "CROSS2_C2", "CROSS2_C3"]
    return dict(zip(names, solution)), float(np.sqrt(np.mean(residual ** 2))), dict(zip(names, errors))


def first_step(params, old, x, d):
    """The model's INT1 transfer."""
    target = old + params["A1"] * (x + params["SAMPLE1_C2"] * x ** 2 + params["SAMPLE1_C3"] * x ** 3 - d)
    return target + params["OFF1"] + params["CROSS1_C1"] * target + params["CROSS1_C2"] * target ** 2 + params["CROSS1_C3"] * target ** 3


def linearity_figures(params):
    """inl_pct, offset_mv and gain_error_pct of the fitted INT1 on the int1_linearity bench's own groups, each
    from reset, read by that bench's straight-line fit."""
    x, d, step = [], [], []
    for group in stimulus.linearity_groups():
        state = 0.0
        for level, bit in group:
            after = first_step(params, state, level, bit)
            x.append(level * VREF)
            d.append(bit)
            step.append((after - state) * VREF)
            state = after
    return linearity.figures(np.array(x), np.array(d), np.array(step))


# NOISE

def printed(text, names):
    """The figures that a deck echoed as "name = number"; every name must be there, and be a number."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^(\w+) = (\S+)\s*$", line)
        if match and match[1] in names:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise FitError(f"'{line}' holds no number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise FitError(f"the noise deck printed no {', '.join(missing)}")
    return found


def noise_figures(text, temperature):
    """kT/C of each sampling capacitor and the detectors' integrated input noise, in units of the reference.
    The detector figures are .noise estimates, since ngspice has no periodic noise analysis."""
    figures = printed(text, ["detector1_uv", "detector2_uv", "trip1_mv", "trip2_mv"])
    kelvin = temperature + 273.15
    for name in ("detector1_uv", "detector2_uv"):
        if not 0 < figures[name] < 1e4:
            raise FitError(f"{name} = {figures[name]} is not a noise level")
    return {"NOISE_KTC1": math.sqrt(2 * BOLTZMANN * kelvin / CS1) / VREF,
            "NOISE_DETECTOR1": figures["detector1_uv"] * 1e-6 / VREF,
            "NOISE_KTC2": math.sqrt(2 * BOLTZMANN * kelvin / CS2) / VREF,
            "NOISE_DETECTOR2": figures["detector2_uv"] * 1e-6 / VREF}, figures


# CHARACTERISATION

def ideal_parameters(path=IDEAL):
    found = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"^\s*localparam real (\w+) = ([-+0-9.eE]+);\s*$", line)
        if not match:
            raise FitError(f"unreadable line in {path}: '{line}'")
        found[match[1]] = float(match[2])
    return found


def recorded_runs(path=STEPS_STIMULUS):
    """The number of loop runs that the steps stimulus holds."""
    match = re.search(r"^\.param stim_runs=(\d+)\s*$", Path(path).read_text(), re.MULTILINE)
    if not match:
        raise FitError(f"{path} gives no stim_runs")
    return int(match[1])


def fit_record(plot, vdd, runs):
    """Every parameter that the steps record gives, with each integrator's rms residual and each parameter's
    standard error. The record holds runs loop segments, then one up and one down out of the range, then the
    closing reset."""
    parts = segments(plot, vdd)
    if len(parts) != runs + 3:
        raise FitError(f"the record has {len(parts)} stretches out of reset, {runs + 3} expected")
    first, second = {}, {}
    for start, end in parts[:runs]:
        more1, more2 = loop_steps(plot, vdd, end)
        for found, more in ((first, more1), (second, more2)):
            for key, values in more.items():
                found[key] = np.concatenate([found.get(key, []), values])
    params, residual1, errors = fit_first(**first)
    more, residual2, more_errors = fit_second(**second)
    params.update(more)
    errors.update(more_errors)
    (_, u1_high), (_, u2_high) = output_levels(plot, vdd, *parts[runs])
    (u1_low, _), (u2_low, _) = output_levels(plot, vdd, *parts[runs + 1])
    params.update(U1_LOW=u1_low, U1_HIGH=u1_high, U2_LOW=u2_low, U2_HIGH=u2_high)
    spans = {"u1_min": first["new"].min(), "u1_max": first["new"].max(), "u2_min": second["new"].min(),
             "u2_max": second["new"].max(), "steps1": len(first["new"]), "steps2": len(second["new"])}
    return params, {"residual1": residual1, "residual2": residual2, "errors": errors, "runs": runs, **spans}


def characterise(folder, vdd=None, temperature=None):
    """Simulates the block decks at the command bench's corner in folder and returns (parameters, figures).
    Fails on any simulator error or unreadable record."""
    folder = Path(folder)
    vdd = float(vdd if vdd is not None else os.environ["SIGNOFF_VDD"])
    temperature = float(temperature if temperature is not None else os.environ["SIGNOFF_TEMP"])

    runs = recorded_runs()
    steps_cpu, _ = simulate(STEPS_DECK, folder, "model_steps")
    noise_cpu, log = simulate(NOISE_DECK, folder, "zcd_noise")

    params = ideal_parameters()
    fitted, figures = fit_record(transient(folder / "model_steps.raw"), vdd, runs)
    params.update(fitted)
    noise_params, noise_printed = noise_figures(log, temperature)
    params.update(noise_params)
    figures.update(noise_printed, cpu_s=steps_cpu + noise_cpu, steps_cpu_s=steps_cpu)
    return params, figures


def write_params(params, path):
    """A params.svh with a line for every parameter of the ideal one, in its order."""
    names = list(ideal_parameters())
    missing = [name for name in names if name not in params]
    if missing:
        raise FitError(f"no value for {', '.join(missing)}")
    lines = ["// Generated by meas/fit.py from block simulations; rerun the fit rather than editing this file."]
    lines += [f"localparam real {name} = {float(params[name]):.9g};" for name in names]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def report(params, figures):
    """The fitted values and the fit's own figures as "name = number" lines, each name with a fit_ prefix."""
    lines = [f"fit_{name.lower()} = {params[name]:.6g}" for name in ideal_parameters()]
    lines += [f"fit_se_{name.lower()} = {value:.6g}" for name, value in figures["errors"].items()]
    lines += [f"fit_{name} = {value:.4f}" for name, value in linearity_figures(params).items()]
    lines += [f"fit_residual1 = {figures['residual1']:.6f}", f"fit_residual2 = {figures['residual2']:.6f}",
              f"fit_u1_span = {figures['u1_max'] - figures['u1_min']:.4f}",
              f"fit_u2_span = {figures['u2_max'] - figures['u2_min']:.4f}",
              f"fit_detector1_uv = {figures['detector1_uv']:.2f}", f"fit_detector2_uv = {figures['detector2_uv']:.2f}",
              f"fit_runs = {figures['runs']}", f"fit_steps1 = {figures['steps1']}",
              f"fit_cpu_s = {figures['cpu_s']:.1f}", f"fit_steps_cpu_s = {figures['steps_cpu_s']:.1f}",
              "note: the detector noise is an estimate from .noise at the trip point, since ngspice has no periodic noise analysis"]
    return lines


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    params, figures = characterise(folder)
    write_params(params, folder / "params.svh")
    print("\n".join(report(params, figures)))


if __name__ == "__main__":
    sys.exit(main())
