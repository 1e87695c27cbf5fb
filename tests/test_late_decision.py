import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "meas"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import late_decision  # noqa: E402
import linearity  # noqa: E402
from cases import synthetic  # noqa: E402
from rawfile import RawError, transient  # noqa: E402
from transfers import ChargeLine, MeasureError  # noqa: E402


def twins(late_shift=None):
    x = np.tile([-0.4, -0.2, 0.2, 0.4, 0.0], 2)
    d = np.tile([-1, 1, 1, -1, 1], 2)
    step = 0.5 * (x - 0.4 * d)
    if late_shift:
        index, volts = late_shift
        step[5 + index] += volts
    return x, d, step


def repeated_record(tmp_path, swapped=False):
    path, calibration = tmp_path / "late_decision.raw", tmp_path / "cal.raw"
    synthetic.linearity_record(path, calibration, inputs=[-0.6, 0.3, 0.9, -0.6, 0.3, 0.9], swapped=swapped)
    return path


def test_equal_twins_give_no_error():
    assert late_decision.compare(*twins())[0] == pytest.approx(0, abs=1e-12)


def test_wrong_dac_level_in_a_late_transfer_is_found():
    # d taken at the other level moves the step by 2 a1 Vref, which is 2 FS at the input
    largest, _ = late_decision.compare(*twins((2, -0.4)))
    assert largest == pytest.approx(2.0)


@pytest.mark.parametrize("shifts", [((1, 0.004), (3, -0.002)), ((1, -0.002), (3, 0.004))])
def test_largest_pick_in_both_orders(shifts):
    x, d, step = twins()
    for index, volts in shifts:
        step[5 + index] += volts
    assert late_decision.compare(x, d, step)[0] == pytest.approx(0.004 / 0.2)


def test_closing_transfer_without_twin_is_ignored():
    x, d, step = twins()
    largest, error = late_decision.compare(np.append(x, 0.0), np.append(d, 1), np.append(step, -0.2))
    assert len(error) == 5 and largest == pytest.approx(0, abs=1e-12)


def test_twins_that_differ_are_refused():
    x, d, step = twins()
    d[7] = -d[7]
    with pytest.raises(MeasureError):
        late_decision.compare(x, d, step)


def test_too_few_transfers_fail():
    with pytest.raises(MeasureError):
        late_decision.compare(np.zeros(6), np.ones(6, dtype=int), np.zeros(6))


def test_record_of_repeated_groups_reads_no_error(tmp_path):
    x, d, step, _ = linearity.steps(transient(repeated_record(tmp_path)), synthetic.VDD, ChargeLine.linear(0.09))
    assert late_decision.compare(x, d, step)[0] < 0.002


def test_swapped_clocks_are_caught(tmp_path):
    with pytest.raises(MeasureError):
        linearity.steps(transient(repeated_record(tmp_path, swapped=True)), synthetic.VDD, ChargeLine.linear(0.09))


def test_truncated_record_fails(tmp_path, monkeypatch):
    path = repeated_record(tmp_path)
    data = path.read_bytes()
    path.write_bytes(data[: len(data) * 2 // 3])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(synthetic.VDD))
    with pytest.raises(RawError):
        late_decision.main()
