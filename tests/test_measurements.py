import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "meas"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import linearity  # noqa: E402
import modulator  # noqa: E402
import wakeup  # noqa: E402
from cases import synthetic  # noqa: E402
from rawfile import RawError, read, transient  # noqa: E402
from transfers import NODE_RATIO, ChargeLine, MeasureError, calibrate, check_phases, held, windows, worst  # noqa: E402


# RAW FILES

@pytest.mark.parametrize("binary", [True, False])
def test_raw_round_trip(tmp_path, binary):
    time = np.linspace(0, 1e-9, 11)
    path = tmp_path / "round.raw"
    synthetic.write_raw(path, ["time", "v(a)", "v(b)"], [time, 2 * time, -time], binary)
    plot = transient(path)
    assert plot.points == 11
    assert np.allclose(plot["V(A)"], 2 * time)
    assert np.allclose(plot["v(b)"], -time)


@pytest.mark.parametrize("binary", [True, False])
def test_truncated_raw_fails(tmp_path, binary):
    time = np.linspace(0, 1e-9, 11)
    path = tmp_path / "short.raw"
    synthetic.write_raw(path, ["time", "v(a)"], [time, time], binary, points=20)
    with pytest.raises(RawError, match="cut short|only"):
        read(path)


def test_cut_file_fails(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    path = tmp_path / "cut.raw"
    synthetic.write_raw(path, ["time", "v(a)"], [time, time])
    path.write_bytes(path.read_bytes()[:-20])
    with pytest.raises(RawError):
        read(path)


def test_missing_vector_fails(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    path = tmp_path / "few.raw"
    synthetic.write_raw(path, ["time", "v(a)"], [time, time])
    with pytest.raises(RawError, match="no vector"):
        transient(path)["v(u1)"]


@pytest.mark.parametrize("binary", [True, False])
def test_garbled_raw_fails(tmp_path, binary):
    time = np.linspace(0, 1e-9, 11)
    path = tmp_path / "garbled.raw"
    synthetic.write_raw(path, ["time", "v(a)"], [time, time], binary)
    blob = bytearray(path.read_bytes())
    if binary:
        blob[blob.index(b"No. Points: ") + 12] = ord("x")
    else:
        blob[blob.rindex(b"e-") - 3] = ord("#")
    path.write_bytes(bytes(blob))
    with pytest.raises(RawError):
        read(path)


def test_header_without_counts_fails(tmp_path):
    path = tmp_path / "bad.raw"
    path.write_text("Title: x\nPlotname: Transient Analysis\nVariables:\n")
    with pytest.raises(RawError):
        read(path)


# CLOCK PHASES

def test_phases_in_turn():
    time = np.arange(0, 100e-9, 0.05e-9)
    first, second = synthetic.clocks(time)
    check_phases(windows(time, first, 0.9), windows(time, second, 0.9))


def test_overlapping_edge_is_caught():
    time = np.arange(0, 100e-9, 0.05e-9)
    first, second = synthetic.clocks(time)
    late = synthetic.pulse(np.mod(time, 20e-9), 0.25e-9, 10.5e-9) * 1.8   # p1 falls after p2 rises
    with pytest.raises(MeasureError, match="still high"):
        check_phases(windows(time, late, 0.9), windows(time, second, 0.9))


def test_swapped_clocks_are_caught(tmp_path):
    path = tmp_path / "swapped.raw"
    synthetic.modulator_record(path, 0.4, swapped=True)
    with pytest.raises(MeasureError, match="no transfer switch opens"):
        modulator.record_transfers(transient(path), synthetic.VDD)


# WORST-CASE PICKS

@pytest.mark.parametrize("values", [[0.2, -0.7, 0.5], [0.5, -0.7, 0.2], [-0.7, 0.5, 0.2]])
def test_worst_any_order(values):
    assert worst(values) == -0.7


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        worst([])
    with pytest.raises(MeasureError):
        worst([1.0, float("nan")])


# MODULATOR ESTIMATE

@pytest.mark.parametrize("x", [-0.8, -0.4, 0.0, 0.4, 0.8])
def test_estimate_of_ideal_loop(tmp_path, x):
    path = tmp_path / "modulator.raw"
    u1, _, d = synthetic.modulator_record(path, x, ratio=NODE_RATIO)
    found = modulator.record_transfers(transient(path), synthetic.VDD)
    count = modulator.CYCLES
    assert np.allclose(found["u1"][:count], u1[1:count + 1], atol=1e-6)
    assert np.array_equal(found["d"][:count], d[:count])
    assert modulator.estimate(found["u1"], found["d"], found["u1_start"]) == pytest.approx(x, abs=1e-6)


def test_state_read_at_the_opening_is_caught(tmp_path):
    # Reading the output where S opens, or ignoring Vx's own capacitance, misses the held state by millivolts.
    path = tmp_path / "modulator.raw"
    u1, _, _ = synthetic.modulator_record(path, 0.4, ratio=NODE_RATIO)
    plot = transient(path)
    found = modulator.record_transfers(plot, synthetic.VDD)
    at_opening = (np.interp(found["opened1"], plot["time"], plot["v(xdut.u1)"]) - synthetic.VMID) / synthetic.VREF
    assert np.max(np.abs(at_opening[:50] - u1[1:51])) > 0.02
    found = modulator.record_transfers(plot, synthetic.VDD, ChargeLine.linear(0.0))
    assert np.max(np.abs(found["u1"][:50] - u1[1:51])) > 0.005


def test_estimate_needs_enough_transfers(tmp_path):
    path = tmp_path / "modulator.raw"
    synthetic.modulator_record(path, 0.4, cycles=modulator.CYCLES - 10)
    found = modulator.record_transfers(transient(path), synthetic.VDD)
    with pytest.raises(MeasureError, match=f"{modulator.CYCLES} needed"):
        modulator.estimate(found["u1"], found["d"], found["u1_start"])


def test_second_integrator_with_memory_passes(tmp_path):
    path = tmp_path / "modulator.raw"
    synthetic.modulator_record(path, 0.8)
    found = modulator.record_transfers(transient(path), synthetic.VDD)
    error = modulator.second_integrator_error(found["opened1"], found["sampled"], found["d"], found["opened2"], found["u2"])
    assert error < 1e-5


def test_second_integrator_without_memory_is_caught(tmp_path):
    path = tmp_path / "modulator.raw"
    u1, u2, d = synthetic.modulator_record(path, 0.8, memory=False)
    found = modulator.record_transfers(transient(path), synthetic.VDD)
    assert modulator.estimate(found["u1"], found["d"], found["u1_start"]) == pytest.approx(0.8, abs=1e-6)
    error = modulator.second_integrator_error(found["opened1"], found["sampled"], found["d"], found["opened2"], found["u2"])
    assert error > 0.2


# HELD OUTPUT

def test_held_output_ignores_where_vx_rests():
    # The same charge with Vx resting 30 mV and then 10 mV above vcmx: u1 moves by 1.1 times Vx.
    time = np.linspace(0, 10e-9, 101)
    rest = np.where(time < 5e-9, 0.030, 0.010)
    u1, vx, vcmx = 1.1 + 1.1 * rest, 0.85 + rest, np.full_like(time, 0.85)
    assert np.allclose(held(time, u1, vx, vcmx, [2e-9, 8e-9], ChargeLine.linear(0.1)), 1.1)


def test_held_output_keeps_a_real_step():
    time = np.linspace(0, 10e-9, 101)
    u1 = np.where(time < 5e-9, 0.9, 1.2)
    vx = np.full_like(time, 0.86)
    vcmx = np.full_like(time, 0.85)
    before, after = held(time, u1, vx, vcmx, [2e-9, 8e-9], ChargeLine.linear(0.1))
    assert after - before == pytest.approx(0.3, abs=1e-12)


# NODE CALIBRATION

@pytest.mark.parametrize("ratio", [0.08, 0.16])
def test_calibration_finds_the_node_capacitance(tmp_path, ratio):
    path, calibration = tmp_path / "lin.raw", tmp_path / "cal.raw"
    synthetic.linearity_record(path, calibration, ratio=ratio)
    line = linearity.charge_line(transient(calibration), synthetic.VDD)
    assert line.ratio == pytest.approx(ratio, rel=0.01)


def test_wakeup_calibration_reads_the_modulator_nodes(tmp_path):
    path, calibration = tmp_path / "lin.raw", tmp_path / "cal.raw"
    synthetic.linearity_record(path, calibration, ratio=0.12, prefix="xdut.")
    line = linearity.charge_line(transient(calibration), synthetic.VDD, prefix="xdut.")
    assert line.ratio == pytest.approx(0.12, rel=0.01)
    with pytest.raises(RawError, match="no vector"):
        linearity.charge_line(transient(calibration), synthetic.VDD)


def test_calibration_of_a_curved_node():
    # Cp/Cf of 0.1 at vcmx, rising by 0.2 per volt of excess: five readings fix the quadratic.
    time = np.linspace(0, 10e-9, 11)
    excess = np.array([0.02, 0.06, 0.04, -0.01, 0.0, 0.08, 0.03, 0.05, 0.01, 0.07, -0.02])
    output = 0.7 + 1.1 * excess + 0.1 * excess ** 2
    line = calibrate(time, output, 0.85 + excess, np.full_like(time, 0.85), time[:6], degree=2)
    assert line.ratio == pytest.approx(0.1, rel=1e-6)
    assert line(0.05) == pytest.approx(1.1 * 0.05 + 0.1 * 0.05 ** 2, rel=1e-6)


def test_calibration_without_a_kick_fails():
    time = np.linspace(0, 10e-9, 11)
    flat = np.full_like(time, 0.87)
    with pytest.raises(MeasureError, match="moves only"):
        calibrate(time, flat - 0.1, flat, np.full_like(time, 0.85), time[:4])


def test_calibration_missing_from_the_record_fails(tmp_path):
    path, calibration = tmp_path / "lin.raw", tmp_path / "cal.raw"
    synthetic.linearity_record(path, calibration)
    with pytest.raises(RawError, match="no vector v\\(kick\\)"):
        linearity.charge_line(transient(path), synthetic.VDD)


# LINEARITY RECORD

def test_linear_record_has_no_inl(tmp_path):
    path, calibration = tmp_path / "lin.raw", tmp_path / "cal.raw"
    synthetic.linearity_record(path, calibration)
    line = linearity.charge_line(transient(calibration), synthetic.VDD)
    figures = linearity.figures(*linearity.steps(transient(path), synthetic.VDD, line)[:3])
    assert figures["inl_pct"] < 0.005
    assert figures["gain_error_pct"] == pytest.approx(0, abs=0.01)


def test_bow_in_record_is_measured(tmp_path):
    path, calibration = tmp_path / "lin.raw", tmp_path / "cal.raw"
    synthetic.linearity_record(path, calibration, bow=0.002)
    line = linearity.charge_line(transient(calibration), synthetic.VDD)
    x, d, step, _ = linearity.steps(transient(path), synthetic.VDD, line)
    assert linearity.figures(x, d, step)["inl_pct"] == pytest.approx(0.002 * 0.4 * 2 / 3 / 0.4 * 100, rel=0.05)


def test_node_capacitance_off_by_two_is_caught(tmp_path):
    # The record's Vx node has Cp/Cf = 0.09 while the calibration says 0.18: the held states are then
    # wrong by 0.09 times Vx's rest level (20 to 80 mV), several times the INL limit.
    path, calibration = tmp_path / "lin.raw", tmp_path / "cal.raw"
    synthetic.linearity_record(path, calibration, ratio=0.09, calibrated_ratio=0.18)
    line = linearity.charge_line(transient(calibration), synthetic.VDD)
    figures = linearity.figures(*linearity.steps(transient(path), synthetic.VDD, line)[:3])
    assert figures["inl_pct"] > 0.3


def test_linearity_with_swapped_clocks_is_caught(tmp_path):
    path, calibration = tmp_path / "lin.raw", tmp_path / "cal.raw"
    synthetic.linearity_record(path, calibration, swapped=True)
    with pytest.raises(MeasureError):
        linearity.steps(transient(path), synthetic.VDD, ChargeLine.linear(0.09))


# LINEARITY FIT

def linear_steps(bow=0.0, offset=0.0, gain=0.5):
    x = np.tile(np.linspace(-0.4, 0.4, 21), 2)
    d = np.repeat([1, -1], 21)
    step = gain * (x - d * 0.4) + gain * offset + bow * (x / 0.4) ** 2
    return x, d, step


def test_straight_line_has_no_inl():
    figures = linearity.figures(*linear_steps(offset=0.004, gain=0.49))
    assert figures["inl_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["offset_mv"] == pytest.approx(4.0, rel=1e-6)
    assert figures["gain_error_pct"] == pytest.approx(-2.0, rel=1e-6)


def test_quadratic_bow_is_measured():
    # A bow of 0.8 mV at full scale leaves residuals of at most 0.8 mV * 2/3 about the best line.
    x, d, step = linear_steps(bow=0.8e-3)
    residual = np.max(np.abs(linearity.fit(x, d, step)[3]))
    assert residual == pytest.approx(0.8e-3 * 2 / 3, rel=0.05)
    assert linearity.figures(x, d, step)["inl_pct"] == pytest.approx(residual / 0.4 * 100, rel=1e-9)


def test_inl_pick_in_both_orders():
    x, d, step = linear_steps(bow=0.8e-3)
    forward = linearity.figures(x, d, step)["inl_pct"]
    backward = linearity.figures(x[::-1], d[::-1], step[::-1])["inl_pct"]
    assert forward == pytest.approx(backward, rel=1e-9)


def test_fit_needs_both_levels():
    x, d, step = linear_steps()
    with pytest.raises(MeasureError):
        linearity.fit(x[:21], d[:21], step[:21])


# WAKE-UP

def wake_steps(early_error, late_error=0.0):
    ends = 50e-9 + np.arange(60) * 20e-9 + 13e-9
    d = np.where(np.arange(60) % 3 == 0, 1, -1)
    step = np.where(d == 1, -0.375, 0.625)
    step = step * (1 + np.where(ends < 250e-9, early_error, 0.0))
    step[30] *= 1 + late_error
    return ends, d, step, 50e-9


def test_settled_steps_pass():
    assert wakeup.step_error(*wake_steps(0.2)) == pytest.approx(0, abs=1e-9)


def test_late_step_error_is_found():
    assert wakeup.step_error(*wake_steps(0.2, late_error=0.03)) == pytest.approx(3.0, rel=1e-6)


def test_wake_pick_in_both_orders():
    ends, d, step, enabled = wake_steps(0.0)
    step[20] *= 1.02
    step[40] *= 0.985
    forward = wakeup.step_error(ends, d, step, enabled)
    step[20], step[40] = step[20] / 1.02 * 0.985, step[40] / 0.985 * 1.02
    assert wakeup.step_error(ends, d, step, enabled) == pytest.approx(forward, rel=1e-9) == pytest.approx(2.0, rel=1e-6)
