import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

MEAS = Path(__file__).resolve().parent.parent / "meas"
BENCH = MEAS.parent / "bench/agreement.py"
sys.path.insert(0, str(MEAS))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import agreement  # noqa: E402
from cases import synthetic  # noqa: E402
from rawfile import RawError  # noqa: E402
from transfers import MeasureError  # noqa: E402

CYCLES = agreement.CYCLES


# BOTH SIDES

@pytest.mark.parametrize("x", [-0.8, 0.0, 0.4])
def test_both_sides_read_the_input(tmp_path, x):
    raw, output = tmp_path / "modulator.raw", tmp_path / "model_output.txt"
    synthetic.modulator_record(raw, x, cycles=CYCLES + 5)
    synthetic.model_output(output, np.full(CYCLES + 5, x))
    assert agreement.transistor_estimate(raw, synthetic.VDD) == pytest.approx(x, abs=1e-6)
    assert agreement.model_estimate(output) == pytest.approx(x, abs=1e-6)


def test_estimate_error_of_unequal_sides(tmp_path):
    raw, output = tmp_path / "modulator.raw", tmp_path / "model_output.txt"
    synthetic.modulator_record(raw, 0.4, cycles=CYCLES)
    synthetic.model_output(output, np.full(CYCLES, 0.43))
    run = subprocess.run([sys.executable, str(MEAS / "agreement.py"), str(raw), str(output)], capture_output=True,
                         text=True, env=os.environ | {"SIGNOFF_VDD": str(synthetic.VDD), "SIGNOFF_XIN": "0.43"}, check=True)
    printed = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert float(printed["transistor_estimate"]) == pytest.approx(0.4, abs=1e-5)
    assert float(printed["model_estimate"]) == pytest.approx(0.43, abs=1e-5)
    assert float(printed["estimate_error"]) == pytest.approx(0.03, abs=1e-5)


def test_estimate_differs_from_mean_of_bits(tmp_path):
    # Over 200 cycles the bits alone miss the input by up to 1/N; the u1 term must take that out.
    output = tmp_path / "model_output.txt"
    d, u1, _ = synthetic.model_output(output, np.full(CYCLES, 0.317))
    assert abs(np.mean(d) - 0.317) > 1e-3
    assert agreement.model_estimate(output) == pytest.approx(0.317, abs=1e-6)


# SHORT OR DAMAGED RECORDS

def test_short_transistor_record_fails(tmp_path):
    raw = tmp_path / "modulator.raw"
    synthetic.modulator_record(raw, 0.4, cycles=CYCLES - 20)
    with pytest.raises(MeasureError, match=f"{CYCLES} needed"):
        agreement.transistor_estimate(raw, synthetic.VDD)
    assert agreement.transistor_estimate(raw, synthetic.VDD, cycles=CYCLES - 30) == pytest.approx(0.4, abs=1e-6)


def test_short_model_output_fails(tmp_path):
    output = tmp_path / "model_output.txt"
    synthetic.model_output(output, np.full(CYCLES, 0.4), lines=CYCLES - 1)
    with pytest.raises(MeasureError, match=f"{CYCLES} needed"):
        agreement.model_estimate(output)


def test_truncated_transistor_raw_fails(tmp_path):
    raw = tmp_path / "modulator.raw"
    synthetic.modulator_record(raw, 0.4, cycles=CYCLES)
    raw.write_bytes(raw.read_bytes()[:-4096])
    with pytest.raises(RawError):
        agreement.transistor_estimate(raw, synthetic.VDD)


def test_swapped_clocks_are_caught(tmp_path):
    raw = tmp_path / "modulator.raw"
    synthetic.modulator_record(raw, 0.4, cycles=CYCLES, swapped=True)
    with pytest.raises(MeasureError):
        agreement.transistor_estimate(raw, synthetic.VDD)


def test_model_bits_from_the_wrong_edge_are_caught(tmp_path):
    output = tmp_path / "model_output.txt"
    synthetic.model_output(output, np.full(CYCLES, 0.4), late_bits=True)
    with pytest.raises(MeasureError, match="disagree"):
        agreement.model_estimate(output)


def test_model_input_that_moves_fails(tmp_path):
    output = tmp_path / "model_output.txt"
    synthetic.model_output(output, np.linspace(0.3, 0.4, CYCLES))
    with pytest.raises(MeasureError, match="not a DC level"):
        agreement.model_estimate(output)


def test_model_at_another_input_fails(tmp_path):
    output = tmp_path / "model_output.txt"
    synthetic.model_output(output, np.full(CYCLES, 0.4))
    assert agreement.model_estimate(output, xin=0.4) == pytest.approx(0.4, abs=1e-6)
    with pytest.raises(MeasureError, match="not at -0.4"):
        agreement.model_estimate(output, xin=-0.4)


def test_overload_in_the_window_fails(tmp_path):
    output = tmp_path / "model_output.txt"
    synthetic.model_output(output, np.full(CYCLES, 0.4))
    lines = output.read_text().splitlines()
    lines[120] = lines[120][:-1] + "1"
    output.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="overload"):
        agreement.model_estimate(output)


# WORST OF FIVE INPUTS

def test_worst_of_inputs_in_both_orders():
    values = [0.004, 0.012, 0.007, 0.001, 0.009]
    assert agreement.worst_of_inputs(values) == 0.012
    assert agreement.worst_of_inputs(values[::-1]) == 0.012


def test_worst_of_inputs_takes_a_negative_largest_error():
    assert agreement.worst_of_inputs([0.004, -0.031, 0.007, 0.001, 0.02]) == pytest.approx(0.031)
    assert agreement.worst_of_inputs([0.02, 0.001, 0.007, -0.031, 0.004]) == pytest.approx(0.031)


@pytest.mark.parametrize("values", [[float("nan"), 0.01, 0.02, 0.03, 0.04], [0.01, 0.02, 0.03, 0.04, float("nan")],
                                    [0.01, float("inf"), 0.02, 0.03, 0.04], [0.01, 0.02, 0.03, 0.04], [0.01] * 6])
def test_worst_of_inputs_needs_five_finite_values(values):
    with pytest.raises(MeasureError):
        agreement.worst_of_inputs(values)


def test_input_labels_are_distinct():
    names = [agreement.label(x) for x in agreement.INPUTS]
    assert names == ["n08", "n04", "0", "p04", "p08"]


# THE BENCH

def bench_module():
    spec = importlib.util.spec_from_file_location("agreement_bench", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def fake_simulate(offsets=None):
    """Transistor runs from synthetic records, each read as the bench reads its raw file."""
    def simulate(folder, xin, vdd):
        folder.mkdir(parents=True, exist_ok=True)
        synthetic.modulator_record(folder / "agreement.raw", xin, cycles=CYCLES + 5)
        figures = agreement.transistor_figures(folder / "agreement.raw", vdd, xin)
        figures["power_mw"] = 1.7 + 0.01 * xin
        figures["cpu_s"] = 1.0
        figures["transistor_estimate"] += (offsets or {}).get(xin, 0.0)
        figures["dc_error"] = abs(figures["transistor_estimate"] - xin)
        return figures
    return simulate


def printed(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines() if " = " in line)}


def test_bench_prints_transistor_figures_when_the_fit_fails(tmp_path, capsys):
    bench = bench_module()

    def failed_fit(folder):
        raise bench.MeasureError("the steps record is short")

    status = bench.measure(tmp_path, synthetic.VDD, simulate=fake_simulate(), characterise=failed_fit)
    figures = printed(capsys.readouterr().out)
    assert status != 0
    for name in ("dc_error", "int2_step_error", "power_mw"):
        assert name in figures
        assert all(f"{name}_{agreement.label(x)}" in figures for x in agreement.INPUTS)
    assert figures["power_mw"] == pytest.approx(1.708)
    assert "estimate_error" not in figures


def test_bench_fails_a_missing_input(tmp_path, capsys):
    bench = bench_module()
    simulate = fake_simulate()

    def one_fails(folder, xin, vdd):
        if xin == 0.4:
            raise bench.MeasureError("only 120 transfers after reset, 200 needed")
        return simulate(folder, xin, vdd)

    bench.write_params = lambda params, path: None
    bench.report = lambda params, figures: []
    status = bench.measure(tmp_path, synthetic.VDD, simulate=one_fails, characterise=lambda folder: ("params", {}),
                           model=lambda folder, xin, seed: xin)
    figures = printed(capsys.readouterr().out)
    assert status != 0
    assert "dc_error_n08" in figures and "dc_error_p04" not in figures
    assert "dc_error" not in figures and "power_mw" not in figures


def test_bench_picks_the_worst_estimate_error(tmp_path, capsys):
    bench = bench_module()
    offsets = {-0.8: -0.013, 0.4: 0.006}

    def fit(folder):
        return "params", {}

    def model(folder, xin, seed):
        return xin

    bench.write_params = lambda params, path: None
    bench.report = lambda params, figures: []
    status = bench.measure(tmp_path, synthetic.VDD, simulate=fake_simulate(offsets), characterise=fit, model=model)
    figures = printed(capsys.readouterr().out)
    assert status == 0
    assert figures["estimate_error_n08"] == pytest.approx(0.013, abs=1e-6)
    assert figures["estimate_error"] == pytest.approx(0.013, abs=1e-6)
    assert figures["dc_error"] == pytest.approx(0.013, abs=1e-6)
