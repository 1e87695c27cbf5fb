import os
import subprocess
import sys
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "meas"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import datasheet  # noqa: E402
from cases import signoff_run  # noqa: E402
from cases.signoff_run import corners  # noqa: E402
from datasheet import DatasheetError  # noqa: E402

PINSIG = {"charge_margin": corners("tt", "slow", "fast", value=2.5),
          "linearity": [("tt", 0.6), ("slow", 1.04), ("fast", 0.97)],
          "wakeup": corners("tt", "slow", "fast", value=0.9),
          "sndr": [("tt", 63.1), ("slow", 61.2), ("fast", 62.4)],
          "agreement": corners("tt", "slow", value=0.004),
          "decimator_bench": corners("tt", value=0)}
INTEGRATOR1 = {"charge_margin": corners("tt", "slow", "fast", value=2.1)}


@pytest.fixture
def root(tmp_path):
    signoff_run.project(tmp_path)
    signoff_run.run(tmp_path, "pinsig", PINSIG, noise={"tt": {"fit_noise_detector1": 0.00075, "fit_noise_ktc1": 0.00045}})
    signoff_run.run(tmp_path, "integrator1", INTEGRATOR1)
    output = tmp_path / "build" / "signoff" / "pinsig" / "spec" / "sndr"
    for place, _ in PINSIG["sndr"]:
        (output / place).mkdir(parents=True, exist_ok=True)
        (output / place / "model_output.txt").write_text("0 0.0 1 0.0 0.0 0\n")
        (output / place / "params.svh").write_text(f"localparam real A1 = 0.5;\nlocalparam real NOISE_DETECTOR1 = {len(place) * 1e-4};\n")
    return tmp_path


def rows(sheet, config=0):
    return {row["name"]: row for row in sheet["configs"][config]["rows"]}


# TAGS AND RUNS

def test_rows_are_tagged(root):
    sheet = datasheet.collect(root)
    pinsig, integrator1 = rows(sheet), rows(sheet, 1)
    assert pinsig["linearity"]["tag"] == "extracted"
    assert pinsig["sndr"]["tag"] == "model"
    assert pinsig["agreement"]["tag"] == "model against extracted"
    assert pinsig["decimator_bench"]["tag"] == "RTL"
    assert pinsig["decimator_hold_fast"]["tag"] == "flow"
    assert integrator1["charge_margin"]["tag"] == "extracted"
    assert all(value["tag"] == "extracted" for value in pinsig["charge_margin"]["values"])


def test_tag_follows_the_drawn_cell():
    # signoff writes "schematic" for the deck rows of a models configuration even with a drawn cell in it
    assert datasheet.tag("int1_step.charge_margin_ns", "schematic", True) == "extracted"
    assert datasheet.tag("int1_step.charge_margin_ns", "schematic", False) == "schematic"
    assert datasheet.tag("int1_step.charge_margin_ns", "configured", False) == "schematic"
    assert datasheet.tag("agreement.estimate_error", "schematic", True) == "model against extracted"
    assert datasheet.tag("agreement.estimate_error", "schematic", False) == "model against schematic"
    with pytest.raises(DatasheetError, match="unknown netlist"):
        datasheet.tag("int1_step.charge_margin_ns", "guessed", True)


def test_only_the_model_comparison_of_the_agreement_bench_is_a_model_row():
    # the function, power and int2_memory rows read the agreement bench's transistor runs alone
    for figure in ("agreement.dc_error", "agreement.power_mw", "agreement.int2_step_error"):
        assert datasheet.tag(figure, "schematic", True) == "extracted"
    assert datasheet.tag("agreement.estimate_error", "schematic", True) == "model against extracted"
    assert datasheet.tag("sndr.sndr_db", "schematic", True) == "model"
    assert datasheet.tag("decimator.failures", None, False) == "RTL"


def test_status_says_what_was_simulated():
    # signoff's "met on the schematic" beside the tag "extracted" read as two opposite claims
    assert datasheet.status("met on the schematic", "extracted", "pinsig") == \
        "met, integrator1 extracted, the other blocks from their schematics"
    assert datasheet.status("missed on the schematic", "extracted", "pinsig", pending=True) == \
        "missed, integrator1 extracted, the other blocks from their schematics, pending"
    assert datasheet.status("missed on the schematic (stretch)", "model", "pinsig").startswith("missed in the model")
    assert datasheet.status("met", "RTL", "pinsig") == "met"
    assert "on the schematic" not in datasheet.status("met on the schematic", "model against extracted", "pinsig")
    with pytest.raises(DatasheetError, match="unknown row status"):
        datasheet.status("passed somewhere", "extracted", "pinsig")
    with pytest.raises(DatasheetError, match="unknown tag"):
        datasheet.status("met", "guessed", "pinsig")


def test_document_names_runs_and_figures(root):
    sheet = datasheet.collect(root)
    text = datasheet.render(sheet)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True).stdout.strip()
    assert f"| signoff/pinsig.toml | OPEN | {commit} |" in text
    assert "| pinsig | linearity | slow | 1.04 | %FS | extracted |" in text
    assert "| integrator1 | charge_margin | fast | 2.1 | ns | extracted |" in text
    assert "| integrator1.area_um2 | 6109.5 |" in text
    assert "corner of the lowest SNDR (slow)" in text
    assert "| tt | 0.00075 | 0.00045 |" in text
    assert "- sndr: not built" not in text
    assert "| NOISE_DETECTOR1 | 0.0002 | 0.0004 | 0.0004 |" in text


def test_each_input_of_the_agreement_runs_is_shown(root):
    folder = root / "build" / "signoff" / "pinsig" / "spec" / "agreement" / "tt"
    (folder / "run.log").write_text("dc_error_n08 = 0.0213\npower_mw_n08 = 1.702\nmodel_estimate_p04 = 0.391\n"
                                    "dc_error = 0.0213\n")
    sheet = datasheet.collect(root)
    assert sheet["inputs"] == {"tt": {-0.8: {"dc_error": 0.0213, "power_mw": 1.702}, 0.4: {"model_estimate": 0.391}}}
    text = datasheet.render(sheet)
    assert "| tt | -0.8 | none | none | 0.0213 | none | 1.7020 | none |" in text
    (folder / "run.log").write_text("dc_error_p08 = nan?\n")
    with pytest.raises(DatasheetError, match="not a number"):
        datasheet.collect(root)


def test_missing_parameters_fail(root):
    (root / "build" / "signoff" / "pinsig" / "spec" / "sndr" / "fast" / "params.svh").unlink()
    with pytest.raises(DatasheetError, match="left no params.svh"):
        datasheet.collect(root)


def test_noise_absent_is_said(root):
    for log in (root / "build" / "signoff" / "pinsig" / "spec" / "sndr").glob("*/run.log"):
        log.unlink()
    assert "detector noise estimate is absent" in datasheet.render(datasheet.collect(root))


def test_sndr_not_built_leaves_no_spectrum(tmp_path):
    signoff_run.project(tmp_path)
    signoff_run.run(tmp_path, "pinsig", {name: found for name, found in PINSIG.items() if name != "sndr"})
    signoff_run.run(tmp_path, "integrator1", INTEGRATOR1)
    sheet = datasheet.collect(tmp_path)
    assert sheet["spectrum"] is None
    assert "no model spectrum is shown" in datasheet.render(sheet)


# WORST PICKS

@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(order):
    values = [{"where": where, "value": value} for where, value in [("tt", 63.1), ("slow", 61.2), ("fast", 62.4)]][::order]
    assert datasheet.worst(values, {"name": "sndr", "min": 60})["where"] == "slow"
    assert datasheet.worst(values, {"name": "sndr", "max": 70})["where"] == "tt"


@pytest.mark.parametrize("order", [1, -1])
def test_spectrum_corner_in_both_orders(tmp_path, order):
    signoff_run.project(tmp_path)
    signoff_run.run(tmp_path, "pinsig", PINSIG | {"sndr": [("tt", 62.0), ("slow", 63.0), ("fast", 61.5)][::order]})
    signoff_run.run(tmp_path, "integrator1", INTEGRATOR1)
    output = tmp_path / "build" / "signoff" / "pinsig" / "spec" / "sndr" / "fast" / "model_output.txt"
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("0 0.0 1 0.0 0.0 0\n")
    for place in ("tt", "slow", "fast"):
        (output.parent.parent / place).mkdir(exist_ok=True)
        (output.parent.parent / place / "params.svh").write_text("localparam real A1 = 0.5;\n")
    assert datasheet.collect(tmp_path)["spectrum"] == ("fast", output)


# MISSING OR STALE RUNS

@pytest.mark.parametrize("part", ["pinsig/report.json", "integrator1/report.json", "pinsig/spec/values.csv",
                                  "integrator1/spec/table.md"])
def test_missing_part_fails(root, part):
    (root / "build" / "signoff" / part).unlink()
    with pytest.raises(DatasheetError, match="no "):
        datasheet.collect(root)


def test_missing_part_writes_nothing(root, monkeypatch):
    (root / "build" / "signoff" / "integrator1" / "report.json").unlink()
    out = root / "doc" / "datasheet.md"
    monkeypatch.setattr(sys, "argv", ["datasheet.py", "--root", str(root), "--out", str(out)])
    assert datasheet.main() == 1
    assert not out.exists()


def test_report_without_spec_fails(root):
    path = root / "build" / "signoff" / "pinsig" / "report.json"
    path.write_text(path.read_text().replace('"spec"', '"spec_left_out"'))
    with pytest.raises(DatasheetError, match="no spec check"):
        datasheet.collect(root)


def test_garbled_report_fails(root):
    path = root / "build" / "signoff" / "pinsig" / "report.json"
    path.write_text(path.read_text()[:-40])
    with pytest.raises(DatasheetError, match="not readable"):
        datasheet.collect(root)


def test_table_without_a_row_fails(root):
    path = root / "build" / "signoff" / "pinsig" / "spec" / "table.md"
    path.write_text("\n".join(line for line in path.read_text().splitlines() if "Model SNDR stretch" not in line))
    with pytest.raises(DatasheetError, match="has no row 'Model SNDR stretch goal'"):
        datasheet.collect(root)


def test_garbled_values_fail(root):
    path = root / "build" / "signoff" / "pinsig" / "spec" / "values.csv"
    path.write_text(path.read_text().replace(",1.04,", ",1.O4,"))
    with pytest.raises(DatasheetError, match="not a number"):
        datasheet.collect(root)


def test_missing_model_output_fails(root):
    (root / "build" / "signoff" / "pinsig" / "spec" / "sndr" / "slow" / "model_output.txt").unlink()
    with pytest.raises(DatasheetError, match="left no model_output.txt"):
        datasheet.collect(root)


def test_missing_raw_of_a_plot_fails(root):
    (root / "build" / "signoff" / "pinsig" / "spec" / "wakeup" / "fast" / "wakeup.raw").unlink()
    with pytest.raises(DatasheetError, match="lacks wakeup.raw"):
        datasheet.collect(root)


@pytest.mark.parametrize("path", ["bench/sleep.sp", "build/xschem/zcd.spice"])
def test_edited_input_fails(root, path):
    (root / path).write_text("* edited after the run\n")
    with pytest.raises(DatasheetError, match=path):
        datasheet.collect(root)


def test_newer_source_fails(root):
    config = root / "signoff" / "pinsig.toml"
    os.utime(config, (time.time() + 60,) * 2)
    with pytest.raises(DatasheetError, match="signoff/pinsig.toml"):
        datasheet.collect(root)


def test_newer_document_passes(root):
    picture = root / "doc" / "layout_integrator1.png"
    os.utime(picture, (time.time() + 60,) * 2)
    datasheet.collect(root)


def test_run_on_uncommitted_sources_is_said(tmp_path):
    signoff_run.project(tmp_path)
    (tmp_path / "bench" / "sleep.sp").write_text("* sleep, edited before the run\n")
    signoff_run.run(tmp_path, "pinsig", {name: found for name, found in PINSIG.items() if name != "sndr"})
    signoff_run.run(tmp_path, "integrator1", INTEGRATOR1)
    assert datasheet.collect(tmp_path)["configs"][0]["commit"].endswith("with uncommitted changes to bench/sleep.sp")
