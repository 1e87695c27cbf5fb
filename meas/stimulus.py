"""Writes the input, DAC-bit and reset waveforms of the first-integrator benches (bench/*.stim)."""

import argparse
from functools import lru_cache
from pathlib import Path

import numpy as np

PERIOD = 20e-9
P1_RISE = 0.25e-9     # 50% points of the bench clocks
P1_FALL = 9.75e-9
P2_RISE = 10.25e-9
P2_FALL = 19.75e-9
EDGE = 0.1e-9
START = 8             # cycles of enable and reset sequencing before the first group
BENCH_START = 2       # the same in the first-integrator benches, whose reset skips the wake-up sequencer
A1 = 0.5
A2 = 0.25
B2 = 0.125
LIMIT = 1.25          # |u1| in units of the reference
MODEL_RUN_CYCLES = 12 # loop cycles of each model run from reset
MODEL_RUNS = 4
MODEL_BLOCK = 2       # runs searched together
MODEL_U1 = 1.2        # |u1| that those cycles may reach
MODEL_U2 = 0.9
MODEL_SEED = 5
MODEL_TRIALS = 20000
LATE_DELAY = 0.8e-9   # d settles this long after p1 falls in the late-decision bench


def linearity_groups():
    """Each group starts from reset with two transfers (x, d): 21 inputs at each DAC level, every
    one taken from two states, and four groups that end at the edges of the u1 range."""
    inputs = [round(0.1 * step - 1.0, 1) for step in range(21)]
    groups = [[(x, -1), (x, 1)] for x in inputs] + [[(x, 1), (x, -1)] for x in inputs]
    groups += [[(1.0, -1), (-0.5, -1)], [(0.5, -1), (0.0, -1)], [(-1.0, 1), (0.5, 1)], [(-0.5, 1), (0.0, 1)]]
    return groups


def step_groups():
    """A full-scale step that ends at the top of the u1 range, after one from reset, then the shortest
    transfer: a full-scale step that ends at the bottom of the range."""
    return [[(-0.5, -1), (1.0, -1)], [(0.5, 1), (-1.0, 1)]]


def late_groups():
    """Transfers in which d flips, ending low (short transfers) and high, and the shortest transfer."""
    return [[(-1.0, -1), (-1.0, 1)], [(-0.5, -1), (-1.0, 1)], [(0.5, 1), (-0.5, -1)], [(1.0, 1), (1.0, -1)],
            [(0.5, 1), (-1.0, 1)]]


def cycles(groups, start=START):
    """(x, d, reset) for every cycle: the reset is held in the p1 phase that samples a group's first input."""
    found = [(0.0, 1, True)] * start
    for group in groups:
        state = 0.0
        for index, (x, d) in enumerate(group):
            state += A1 * (x - d)
            if abs(state) > LIMIT + 1e-9:
                raise ValueError(f"group {group} leaves the u1 range")
            found.append((x, d, index == 0))
    found.append((0.0, 1, True))
    return found


def loop_states(inputs, bits):
    """Ideal states of a run from reset as the bench drives it: in each cycle INT2 transfers first with the
    u1 of the cycle before and the cycle's own bit, then INT1 takes the cycle's input and bit.
    Returns (u1 after each INT1 transfer, u2 after each INT2 transfer)."""
    u1 = u2 = 0.0
    first, second = [], []
    for index, (x, d) in enumerate(zip(inputs, bits)):
        if index:
            u2 += A2 * u1 - B2 * d
        u1 += A1 * (x - d)
        first.append(u1)
        second.append(u2)
    return np.array(first), np.array(second)


def spread(runs):
    """How well runs of (inputs, bits, u1, u2) separate the terms of the model fit: the log-determinant of
    each integrator's normalised regressor matrix, summed."""
    rows1, rows2 = [], []
    for x, d, first, second in runs:
        rows1.append(np.column_stack([x - d, np.ones_like(x), first, first ** 2, first ** 3, x ** 2, x ** 3]))
        rows2.append(np.column_stack([first[:-1], d[1:], np.ones(len(x) - 1), second[1:], second[1:] ** 2, second[1:] ** 3]))
    score = 0.0
    for terms in (np.vstack(rows1), np.vstack(rows2)):
        sign, value = np.linalg.slogdet(terms.T @ terms / len(terms))
        score += value if sign > 0 else -np.inf
    return score


@lru_cache(maxsize=None)
def loop_search(runs, length, seed, trials=MODEL_TRIALS):
    """Loop runs from reset, length cycles each, whose inputs and bits come from a seeded search that keeps
    both states in range and spreads them. The bits are free rather than the loop's own, so u2 can swing both
    ways although the offsets make it drift."""
    generator = np.random.default_rng(seed)
    best, best_score = None, -np.inf
    for _ in range(trials):
        found = []
        for _ in range(runs):
            x = np.round(generator.uniform(-1.0, 1.0, length) * 20) / 20
            d = generator.choice([-1, 1], length)
            first, second = loop_states(x, d)
            if np.abs(first).max() > MODEL_U1 or np.abs(second).max() > MODEL_U2:
                break
            found.append((x, d, first, second))
        if len(found) < runs:
            continue
        score = spread(found)
        if score > best_score:
            best, best_score = found, score
    if best is None:
        raise ValueError("no input sequence keeps the states in range")
    return [[(float(x), int(d)) for x, d in zip(inputs, bits)] for inputs, bits, _, _ in best]


def model_groups(runs=MODEL_RUNS, length=MODEL_RUN_CYCLES, seed=MODEL_SEED):
    """The loop runs, then the overload groups: four transfers up and four down.
    Runs are searched in pairs with one seed each, because the chance that a whole set stays in range falls
    tenfold with every run. A longer record therefore starts with the runs of every shorter one."""
    loops = []
    for block, first in enumerate(range(0, runs, MODEL_BLOCK)):
        loops += loop_search(min(MODEL_BLOCK, runs - first), length, seed + block)
    return loops + [[(1.0, -1)] * 4, [(-1.0, 1)] * 4]


def model_cycles(groups):
    """As cycles(), but only the loop groups are held to the u1 range, since the others must leave it."""
    table = cycles(groups[:-2])[:-1]
    for group in groups[-2:]:
        table += [(x, d, index == 0) for index, (x, d) in enumerate(group)]
    return table + [(0.0, 1, True)]


def pwl(points):
    return " ".join(f"{time * 1e9:.4f}n {value:g}" for time, value in points)


def waveforms(table, late=(), delay=LATE_DELAY, start=START):
    """Normalised PWL points: vin in units of the reference, d and rst from 0 to 1.
    vin moves early in p2 (it is held then), d early in p1 (the latch decides at the fall of p1 in the modulator),
    or delay after p1 falls in the cycles listed in late, rst covers p1 of the cycles that start a group."""
    vin, bit, reset = [(0.0, table[0][0])], [(0.0, (table[0][1] + 1) / 2)], [(0.0, 1.0)]
    for index, (x, d, held) in enumerate(table):
        begin = index * PERIOD
        if index:
            previous = table[index - 1]
            vin += [(begin - PERIOD + P2_RISE + 1e-9, previous[0]), (begin - PERIOD + P2_RISE + 1e-9 + EDGE, x)]
            moves = begin + (P1_FALL + delay if index in late else P1_RISE + 1e-9)
            bit += [(moves, (previous[1] + 1) / 2), (moves + EDGE, (d + 1) / 2)]
        level = 1.0 if held else 0.0
        reset += [(begin + P1_RISE + 0.5e-9, reset[-1][1]), (begin + P1_RISE + 0.5e-9 + EDGE, level),
                  (begin + P1_FALL - 0.5e-9, level), (begin + P1_FALL - 0.5e-9 + EDGE, 1.0 if held and index < start else 0.0)]
    return vin, bit, reset


def write(path, groups, source, late=False, start=BENCH_START):
    """With late, the groups run twice: d settles early in p1 the first time and late the second time."""
    table = cycles(groups, start)
    if late:
        table = table[:-1] + table[start:]
    slow = set(range(len(cycles(groups, start)) - 1, len(table))) if late else set()
    write_table(path, table, source, slow, start=start)


def write_table(path, table, source, slow=(), runs=None, start=None):
    """start, where given, is written as stim_start for the decks that place their readings after it."""
    vin, bit, reset = waveforms(table, slow, start=START if start is None else start)
    lines = [f"* Generated by meas/stimulus.py ({source}); rerun it rather than editing this file.",
             f"* {len(table)} cycles of {PERIOD * 1e9:g} ns",
             f".param stim_cycles={len(table)}"]
    if start is not None:
        lines.append(f".param stim_start={start}")
    if runs is not None:
        lines.append(f".param stim_runs={runs}")
    lines += [f"vstim_x stim_x 0 pwl({pwl(vin)})", f"vstim_d stim_d 0 pwl({pwl(bit)})",
              f"vstim_rst stim_rst 0 pwl({pwl(reset)})"]
    Path(path).write_text("\n".join(lines) + "\n")


def main_into(root, model_runs=MODEL_RUNS):
    write(Path(root) / "bench/int1_linearity.stim", linearity_groups(), "linearity groups")
    write(Path(root) / "bench/int1_step.stim", step_groups(), "step groups")
    write(Path(root) / "bench/late_decision.stim", late_groups(), "late-decision groups", late=True)
    write_table(Path(root) / "bench/model_steps.stim", model_cycles(model_groups(model_runs)), "model groups",
                runs=model_runs)


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("root", nargs="?", type=Path, default=Path(__file__).resolve().parent.parent)
    parser.add_argument("--model-runs", type=int, default=MODEL_RUNS)
    arguments = parser.parse_args()
    main_into(arguments.root, arguments.model_runs)
