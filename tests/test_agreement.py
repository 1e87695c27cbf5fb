import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

MEAS = Path(__file__).resolve().parent.parent / "meas"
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
