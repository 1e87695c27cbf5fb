import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "meas"))
sys.path.insert(0, str(ROOT / "tests"))

import overload  # noqa: E402
from rawfile import RawError, transient  # noqa: E402
from transfers import MeasureError  # noqa: E402
from cases.overload_record import overload_record  # noqa: E402
from cases.synthetic import VDD  # noqa: E402


def figures(tmp_path, **options):
    path = tmp_path / "overload.raw"
    overload_record(path, **options)
    return overload.figures(transient(path), VDD)


def test_resets_counted_per_burst(tmp_path):
    found = figures(tmp_path, resets_high=2, resets_low=3)
    assert (found["resets_high"], found["resets_low"]) == (2, 3)


def test_no_reset_is_reported_as_zero(tmp_path):
    found = figures(tmp_path, resets_high=0, resets_low=1)
    assert (found["resets_high"], found["resets_low"]) == (0, 1)


@pytest.mark.parametrize("stuck", [4, 12, 30])
def test_recovery_counts_the_stuck_transfers(tmp_path, stuck):
    # A window may hold one stuck transfer (1.5/50 = 0.03 FS) but not two (0.06 FS).
    found = figures(tmp_path, stuck=stuck)
    assert found["recovery_cycles"] == stuck - 1


def test_settled_estimate_is_the_input(tmp_path):
    assert figures(tmp_path)["estimate_after"] == pytest.approx(0.5, abs=1e-6)


def test_integrator_gain_off_by_two_is_caught(tmp_path):
    # u1 integrating with half the coefficient shifts every estimate well outside the tolerance.
    with pytest.raises(MeasureError):
        figures(tmp_path, a1=0.25, x=0.3)


def test_swapped_clock_edges_are_caught(tmp_path):
    with pytest.raises(MeasureError):
        figures(tmp_path, swapped=True)


def test_short_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        figures(tmp_path, end=1500e-9)


def test_missing_probe_fails(tmp_path):
    with pytest.raises(RawError):
        figures(tmp_path, drop="v(xdut.irst)")


def test_truncated_raw_fails(tmp_path):
    path = tmp_path / "overload.raw"
    overload_record(path)
    blob = path.read_bytes()
    path.write_bytes(blob[: len(blob) // 2])
    with pytest.raises(RawError):
        transient(path)


def test_window_before_the_record_is_refused():
    with pytest.raises(MeasureError):
        overload.window_estimate([0.0] * 10, [1] * 10, 0)


# MODEL SIDE

def model_record(resets=(), stuck=0):
    """An ideal loop on the overload inputs with u1 clipped at 1.25 units, both integrators held at zero in the
    listed cycles and, with stuck, d held at +1 for that many cycles after the return."""
    import numpy as np

    x = np.array(overload.model_inputs())
    back = 20 + 2 * overload.BURST
    u1 = u2 = 0.0
    d_out, u1_out, reset = [], [], []
    for cycle, level in enumerate(x):
        d = 1 if u2 >= 0 else -1
        if back <= cycle < back + stuck:
            d = 1
        if cycle in resets:
            u1 = u2 = 0.0
        else:
            u1 = min(max(u1 + 0.5 * (level - d), -1.25), 1.25)
            u2 += 0.25 * u1 - 0.125 * d
        d_out.append(d)
        u1_out.append(u1)
        reset.append(cycle in resets)
    return {"x": x, "d": np.array(d_out), "u1": np.array(u1_out), "overload": np.array(reset)}


def test_model_resets_counted_per_burst():
    found = overload.model_figures(model_record(resets=(25, 33, 45, 46, 52)))
    assert (found["resets_high"], found["resets_low"]) == (2, 2)
    assert found["recovery_cycles"] < 10
    assert found["estimate_after"] == pytest.approx(0.5, abs=0.02)


def test_model_without_reset_reads_zero():
    found = overload.model_figures(model_record())
    assert (found["resets_high"], found["resets_low"]) == (0, 0)


def test_model_stuck_after_return_is_late():
    assert overload.model_figures(model_record(stuck=15))["recovery_cycles"] > 15


def test_model_still_in_reset_after_return_fails():
    with pytest.raises(MeasureError):
        overload.model_figures(model_record(resets=(20 + 2 * overload.BURST + 8,)))
