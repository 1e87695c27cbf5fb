import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "meas"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import spectrum  # noqa: E402
from cases import synthetic  # noqa: E402
from transfers import MeasureError  # noqa: E402


def white_noise(power, seed):
    return np.random.default_rng(seed).normal(0, np.sqrt(power), 2 ** 16)


def white_sndr(power, cycles=2 ** 16):
    # White noise spreads over cycles / 2 bins, of which the measurement keeps the band less the tone's three.
    kept = spectrum.band_bin(cycles) - spectrum.FIRST_BIN + 1 - 3
    return 10 * np.log10(0.5 ** 2 / 2 / (power * kept / (cycles / 2)))


# KNOWN SNDR

@pytest.mark.parametrize("power", [1e-5, 1e-6])
def test_sine_with_known_noise(power):
    expected = 10 * np.log10(0.5 ** 2 / 2 / power)
    measured = spectrum.sndr(synthetic.sine() + synthetic.in_band_noise(power))
    assert measured == pytest.approx(expected, abs=0.5)
    assert measured == pytest.approx(expected, abs=0.01)


def test_noise_off_by_two_is_caught():
    expected = 10 * np.log10(0.5 ** 2 / 2 / 1e-6)
    assert spectrum.sndr(synthetic.sine() + synthetic.in_band_noise(2e-6)) < expected - 2.9


def test_sine_with_white_noise():
    # One Hann-windowed record reads white noise within about 0.5 dB, so eight seeds are averaged.
    readings = [spectrum.sndr(synthetic.sine() + white_noise(1e-6, seed)) for seed in range(8)]
    assert -10 * np.log10(np.mean(10 ** (-np.array(readings) / 10))) == pytest.approx(white_sndr(1e-6), abs=0.5)
    doubled = [spectrum.sndr(synthetic.sine() + white_noise(2e-6, seed)) for seed in range(8)]
    assert np.mean(doubled) < white_sndr(1e-6) - 2


def test_tone_level_in_dbfs():
    assert spectrum.input_tone(synthetic.sine()) == pytest.approx(-6.02, abs=0.01)
    assert spectrum.input_tone(synthetic.sine(amplitude=1.0)) == pytest.approx(0.0, abs=0.01)


def test_ideal_loop_and_halved_feedback():
    # A second-order single-bit loop at OSR 50 leaves about 64.5 dB at -6 dBFS. Halving b2 costs about 4 dB.
    x = synthetic.sine()
    assert spectrum.sndr(synthetic.model_loop(x)[0]) == pytest.approx(64.5, abs=0.5)
    assert spectrum.sndr(synthetic.model_loop(x, b2=0.0625)[0]) == pytest.approx(60.7, abs=0.5)


def test_tone_off_its_bin_fails():
    with pytest.raises(MeasureError, match="largest in-band bin"):
        spectrum.sndr(synthetic.sine() + white_noise(1e-6, 1), tone_bin=133)
    with pytest.raises(MeasureError, match="outside"):
        spectrum.sndr(synthetic.sine() + white_noise(1e-6, 1), tone_bin=700)
    with pytest.raises(MeasureError, match="input peaks"):
        spectrum.input_tone(synthetic.sine(tone_bin=129))


# MODEL OUTPUT FILE

def test_model_output_measured(tmp_path):
    path = tmp_path / "model_output.txt"
    synthetic.model_output(path, synthetic.sine())
    value, level = spectrum.measure(path)
    assert value == pytest.approx(64.5, abs=0.5)
    assert level == pytest.approx(-6.02, abs=0.01)


def test_printed_figures(tmp_path):
    path = tmp_path / "model_output.txt"
    synthetic.model_output(path, synthetic.sine())
    run = subprocess.run([sys.executable, str(Path(spectrum.__file__)), str(path)], capture_output=True, text=True, check=True)
    printed = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert float(printed["sndr_db"]) == pytest.approx(64.5, abs=0.5)
    assert float(printed["input_dbfs"]) == pytest.approx(-6.02, abs=0.01)


def test_empty_model_output_fails(tmp_path):
    path = tmp_path / "model_output.txt"
    path.write_text("")
    with pytest.raises(MeasureError, match="0 cycles"):
        spectrum.read_model_output(path, 1)


def test_bits_from_the_wrong_edge_are_caught(tmp_path):
    path = tmp_path / "model_output.txt"
    synthetic.model_output(path, synthetic.sine(cycles=4096), late_bits=True)
    with pytest.raises(MeasureError, match="disagree"):
        spectrum.read_model_output(path, 4096)


def test_missing_model_output_fails(tmp_path):
    with pytest.raises(MeasureError, match="no model output"):
        spectrum.read_model_output(tmp_path / "model_output.txt", 10)


def test_short_model_output_fails(tmp_path):
    path = tmp_path / "model_output.txt"
    synthetic.model_output(path, np.full(300, 0.4), lines=250)
    assert len(spectrum.read_model_output(path, 250)["d"]) == 250
    with pytest.raises(MeasureError, match="250 cycles, 300 needed"):
        spectrum.read_model_output(path, 300)


@pytest.mark.parametrize("damage", ["cut", "garbled", "gap", "bit"])
def test_damaged_model_output_fails(tmp_path, damage):
    path = tmp_path / "model_output.txt"
    synthetic.model_output(path, np.full(100, 0.4))
    lines = path.read_text().splitlines()
    if damage == "cut":
        lines[-1] = lines[-1].rsplit(" ", 2)[0]
    elif damage == "garbled":
        lines[40] = lines[40].replace(".", ",", 1)
    elif damage == "gap":
        del lines[50]
    else:
        lines[60] = lines[60].replace(" 1 ", " 2 ", 1).replace(" 0 ", " 2 ", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        spectrum.read_model_output(path, 90)
