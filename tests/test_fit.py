import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "meas"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import deck  # noqa: E402
import fit  # noqa: E402
import stimulus  # noqa: E402
from cases import model_steps, synthetic  # noqa: E402
from rawfile import RawError  # noqa: E402


# STEP FITS

def test_first_integrator_parameters_recovered():
    params, residual, _ = fit.fit_first(**model_steps.first_table())
    for name, value in model_steps.KNOWN_FIRST.items():
        assert params[name] == pytest.approx(value, abs=1e-6), name
    assert residual < 1e-9


def test_second_integrator_parameters_recovered():
    params, residual, _ = fit.fit_second(**model_steps.second_table())
    for name, value in model_steps.KNOWN_SECOND.items():
        assert params[name] == pytest.approx(value, abs=1e-6), name
    assert residual < 1e-9


def test_gain_error_of_two_is_seen():
    doubled = dict(model_steps.KNOWN_FIRST, A1=2 * model_steps.KNOWN_FIRST["A1"])
    params, _, _ = fit.fit_first(**model_steps.first_table(doubled))
    assert params["A1"] == pytest.approx(0.986, abs=1e-6)
    params, _, _ = fit.fit_first(**model_steps.first_table())
    assert params["A1"] != pytest.approx(0.986, abs=0.1)


def test_swapped_bit_sign_is_seen():
    table = model_steps.first_table()
    params, residual, _ = fit.fit_first(**dict(table, d=-table["d"]))
    assert abs(params["A1"] - model_steps.KNOWN_FIRST["A1"]) > 0.1 or residual > 0.05
    table = model_steps.second_table()
    params, residual, _ = fit.fit_second(**dict(table, d=-table["d"]))
    assert params["B2"] == pytest.approx(-model_steps.KNOWN_SECOND["B2"], abs=0.02)


def test_offset_sign_is_kept():
    flipped = dict(model_steps.KNOWN_FIRST, OFF1=-model_steps.KNOWN_FIRST["OFF1"])
    params, _, _ = fit.fit_first(**model_steps.first_table(flipped))
    assert params["OFF1"] == pytest.approx(0.0071, abs=1e-6)


def test_standard_error_follows_the_scatter():
    table = model_steps.first_table(count=80)
    noise = np.random.default_rng(7).normal(0.0, 1e-3, 80)
    _, _, errors = fit.fit_first(**dict(table, new=table["new"] + noise))
    _, _, shorter = fit.fit_first(**{key: values[:20] for key, values in dict(table, new=table["new"] + noise).items()})
    assert 1e-4 < errors["SAMPLE1_C2"] < 1e-2
    assert shorter["SAMPLE1_C2"] > 1.5 * errors["SAMPLE1_C2"]
    _, _, exact = fit.fit_first(**table)
    assert max(exact.values()) < 1e-9


def test_too_few_distinct_steps_fail():
    table = model_steps.first_table()
    flat = {key: np.repeat(values[:1], 40) for key, values in table.items()}
    with pytest.raises(fit.FitError):
        fit.fit_first(**flat)


# PARAMETER FILE

def test_params_file_has_every_name(tmp_path):
    params = fit.ideal_parameters()
    params["A1"] = 0.4875
    fit.write_params(params, tmp_path / "params.svh")
    lines = (tmp_path / "params.svh").read_text().splitlines()
    assert "meas/fit.py" in lines[0]
    assert lines[1:] == [f"localparam real {name} = {value:.9g};" for name, value in params.items()]


def test_params_file_refuses_a_missing_value(tmp_path):
    params = fit.ideal_parameters()
    del params["NOISE_KTC2"]
    with pytest.raises(fit.FitError):
        fit.write_params(params, tmp_path / "params.svh")


# NOISE LOG

LOG = "trip1_mv = -37.6\ntrip2_mv = -37.6\ndetector1_uv = 264.1\ndetector2_uv = 261.4\n"


def test_noise_figures_in_units():
    params, _ = fit.noise_figures(LOG, 27.0)
    assert params["NOISE_DETECTOR1"] == pytest.approx(264.1e-6 / 0.4)
    assert params["NOISE_KTC1"] == pytest.approx(np.sqrt(2 * 1.380649e-23 * 300.15 / 250e-15) / 0.4)
    assert params["NOISE_KTC2"] == pytest.approx(params["NOISE_KTC1"] * np.sqrt(2))


@pytest.mark.parametrize("log", [LOG.replace("detector2_uv = 261.4\n", ""), LOG.replace("261.4", "nan-ish")])
def test_noise_log_missing_or_garbled_fails(log):
    with pytest.raises(fit.FitError):
        fit.noise_figures(log, 27.0)


# CHARACTERISATION

def test_run_count_read_from_the_stimulus(tmp_path):
    assert fit.recorded_runs() == stimulus.MODEL_RUNS
    (tmp_path / "bench").mkdir()
    stimulus.main_into(tmp_path, model_runs=3)
    assert fit.recorded_runs(tmp_path / "bench/model_steps.stim") == 3
    (tmp_path / "plain.stim").write_text(".param stim_cycles=41\n")
    with pytest.raises(fit.FitError):
        fit.recorded_runs(tmp_path / "plain.stim")


def test_record_short_of_a_run_fails():
    time = np.linspace(0, 1e-6, 10001)
    reset = np.where((time % 2e-7) < 2e-8, 1.8, 0.0)
    with pytest.raises(fit.FitError, match="5 stretches out of reset, 6 expected"):
        fit.fit_record({"time": time, "v(irst)": reset}, 1.8, runs=3)


def fake_run(tmp_path, monkeypatch, raw):
    def simulate(source, folder, name):
        if name == "model_steps" and raw:
            raw(Path(folder) / "model_steps.raw")
        return 1.0, LOG
    monkeypatch.setattr(fit, "simulate", simulate)
    return fit.characterise(tmp_path, 1.8, 27.0)


def test_missing_record_fails(tmp_path, monkeypatch):
    with pytest.raises((FileNotFoundError, RawError)):
        fake_run(tmp_path, monkeypatch, None)


def test_truncated_record_fails(tmp_path, monkeypatch):
    time = np.linspace(0, 1e-6, 1001)
    names = ["time", "v(p1)", "v(p2)", "v(irst)"]

    def truncated(path):
        synthetic.write_raw(path, names, [time] * 4, points=2000)
    with pytest.raises(RawError):
        fake_run(tmp_path, monkeypatch, truncated)


@pytest.mark.parametrize("script", ["echo 'Error: unknown subckt: x1'; exit 0", "echo 'run ends'; exit 1"])
def test_simulator_error_fails(tmp_path, monkeypatch, script):
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "ngspice").write_text(f"#!/bin/sh\n{script}\n")
    (tools / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:/usr/bin:/bin")
    (tmp_path / "header.spice").write_text("* corner\n")
    (tmp_path / "cells.spice").write_text(".subckt integrator1 a\n.ends\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    (tmp_path / "deck.sp").write_text("title\n.end\n")
    with pytest.raises(deck.DeckError):
        fit.simulate(tmp_path / "deck.sp", tmp_path / "run", "deck")


def test_simulation_time_is_the_run_alone(tmp_path, monkeypatch):
    # Runs side by side in threads must each count only their own ngspice process.
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.sp"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.sp"))
    (tmp_path / "header.sp").write_text("* header\n")
    (tmp_path / "cells.sp").write_text("* cells\n")
    (tmp_path / "deck.sp").write_text("divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n")
    cpu, log = fit.simulate(tmp_path / "deck.sp", tmp_path / "run", "deck")
    assert "v(b) = 5.000000e-01" in log
    assert 0 < cpu < 30
