"""Step tables of the loop model with known parameters, computed as model/pinsig_model.sv integrates."""

import numpy as np

KNOWN_FIRST = {"A1": 0.493, "OFF1": -0.0071, "CROSS1_C1": 0.0042, "CROSS1_C2": -0.0031, "CROSS1_C3": 0.0018,
               "SAMPLE1_C2": 0.0012, "SAMPLE1_C3": -0.0009}
KNOWN_SECOND = {"A2": 0.2465, "B2": 0.1262, "OFF2": 0.0053, "CROSS2_C1": -0.0038, "CROSS2_C2": 0.0024,
                "CROSS2_C3": -0.0015}


def first_table(params=KNOWN_FIRST, count=40, seed=3):
    """(x, d, old, new) of INT1 steps from a bounded random walk of the state."""
    generator = np.random.default_rng(seed)
    x = np.round(generator.uniform(-1.0, 1.0, count) * 20) / 20
    old = np.empty(count)
    new = np.empty(count)
    d = np.empty(count)
    state = 0.0
    for index in range(count):
        d[index] = 1.0 if state + params["A1"] * x[index] > 0 else -1.0
        old[index] = state
        level = x[index]
        target = state + params["A1"] * (level + params["SAMPLE1_C2"] * level ** 2 + params["SAMPLE1_C3"] * level ** 3 - d[index])
        state = target + params["OFF1"] + params["CROSS1_C1"] * target + params["CROSS1_C2"] * target ** 2 + params["CROSS1_C3"] * target ** 3
        new[index] = state
    return dict(x=x, d=d, old=old, new=new)


def second_table(params=KNOWN_SECOND, count=40, seed=4):
    """(u1, d, old, new) of INT2 steps."""
    generator = np.random.default_rng(seed)
    u1 = generator.uniform(-1.2, 1.2, count)
    old = np.empty(count)
    new = np.empty(count)
    d = np.empty(count)
    state = 0.0
    for index in range(count):
        d[index] = 1.0 if state >= 0 else -1.0
        old[index] = state
        target = state + params["A2"] * u1[index] - params["B2"] * d[index]
        state = target + params["OFF2"] + params["CROSS2_C1"] * target + params["CROSS2_C2"] * target ** 2 + params["CROSS2_C3"] * target ** 3
        new[index] = state
    return dict(u1=u1, d=d, old=old, new=new)
