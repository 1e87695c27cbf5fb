import argparse
import csv
import hashlib
import json
import os
import re
import subprocess
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from rawfile import RawError
from transfers import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ("pinsig", "integrator1")
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]

# TAGS OF COMMAND BENCHES
LOGIC_TAGS = {"decimator": "RTL", "decimator_flow": "flow"}
MODEL_BENCHES = ("sndr",)
# the one figure that compares the model with the transistors; the agreement bench's other figures
# (dc_error, power_mw, int2_step_error) are read from its transistor runs alone
MODEL_COMPARISONS = ("agreement.estimate_error",)

SPECTRUM_PNG = "datasheet_spectrum.png"
LINEARITY_PNG = "datasheet_linearity.png"
WAKEUP_PNG = "datasheet_wakeup.png"
LAYOUT_PNG = "layout_integrator1.png"
UNREAD = ("doc/", "tests/", ".ci/", "README.md", ".gitignore", "meas/datasheet.py")   # tracked, read by no run
COLORS = ["tab:blue", "tab:orange", "tab:green", "tab:purple", "tab:brown", "tab:gray"]


class DatasheetError(Exception):
    """A run or configuration that lacks what the datasheet needs."""


# CONFIGURATION

def load_config(root, name):
    """Rows, corners and whether a cell is simulated from its layout, with includes merged."""
    path = root / "signoff" / f"{name}.toml"
    if not path.is_file():
        raise DatasheetError(f"no configuration {path}")
    parts = [tomllib.loads(path.read_text())]
    include = parts[0].get("include", [])
    for other in [include] if isinstance(include, str) else include:
        parts.insert(0, tomllib.loads((root / other).read_text()))
    rows, corners, cells = [], [], []
    for part in parts:
        rows += part.get("spec", [])
        corners += part.get("corner", [])
        cells += part.get("cell", []) + [part.get("library", {})]
    return dict(name=name, path=f"signoff/{name}.toml", rows=rows, corners={corner["name"]: corner for corner in corners},
                drawn=any("layout" in cell for cell in cells))


def tag(figure, netlist, drawn):
    """schematic, extracted, model, RTL or flow, from the row's figure (BENCH.NAME) and the netlist column of
    values.csv."""
    bench = figure.split(".")[0]
    if bench in LOGIC_TAGS:
        return LOGIC_TAGS[bench]
    if bench in MODEL_BENCHES:
        return "model"
    if netlist in ("schematic", "layout", "configured", None):
        # signoff marks the rows of a models configuration "schematic" even where a [[cell]] with a layout
        # key puts the extracted cell into every bench, as the cells.spice of each run folder shows.
        transistors = "extracted" if drawn else "schematic"
    else:
        raise DatasheetError(f"unknown netlist kind '{netlist}' in values.csv")
    return f"model against {transistors}" if figure in MODEL_COMPARISONS else transistors


# RUN RESULTS

def load_run(root, name):
    folder = root / "build" / "signoff" / name
    path = folder / "report.json"
    if not path.is_file():
        raise DatasheetError(f"no report {path}: run signoff run signoff/{name}.toml first")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path} is not readable JSON ({error})") from None
    for key in ("verdict", "figures", "checks", "inputs"):
        if key not in report:
            raise DatasheetError(f"{path} has no '{key}'")
    if "spec" not in report["checks"] or "items" not in report["checks"]["spec"]:
        raise DatasheetError(f"{path} has no spec check: the run left the specification rows out")
    date = datetime.fromtimestamp(path.stat().st_mtime, timezone.utc)
    return dict(name=name, folder=folder, report=report, date=date,
                values=read_values(folder / "spec" / "values.csv"), table=read_table(folder / "spec" / "table.md"))


def read_values(path):
    if not path.is_file():
        raise DatasheetError(f"no {path}")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path} does not begin with {','.join(VALUES_HEADER)}")
    values = []
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}:{number}: {len(line)} fields")
        try:
            values.append(dict(zip(VALUES_HEADER, line)) | {"value": float(line[2])})
        except ValueError:
            raise DatasheetError(f"{path}:{number}: '{line[2]}' is not a number") from None
    return values


def read_table(path):
    """The rows of table.md by their description."""
    if not path.is_file():
        raise DatasheetError(f"no {path}")
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    split = [[cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line)[1:-1]] for line in lines]
    if len(split) < 2 or split[0] != TABLE_HEADER:
        raise DatasheetError(f"{path} has no table with the columns {', '.join(TABLE_HEADER)}")
    table = {}
    for cells in split[2:]:
        if len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}: a row with {len(cells)} columns")
        table[cells[0]] = dict(zip(TABLE_HEADER, cells))
    return table


def collect_rows(config, run):
    """Every row of the configuration with its table line, its values, its tag and its pending reason."""
    items = {item["name"]: item for item in run["report"]["checks"]["spec"]["items"]}
    names = {row["name"] for row in config["rows"]}
    if unknown := sorted({value["row"] for value in run["values"]} - names):
        raise DatasheetError(f"values.csv of {run['name']} holds rows that {config['path']} lacks: {', '.join(unknown)}")
    found = []
    for row in config["rows"]:
        about = row.get("about") or row["name"]
        if about not in run["table"]:
            raise DatasheetError(f"table.md of {run['name']} has no row '{about}'")
        if row["name"] not in items and not row.get("stretch"):
            raise DatasheetError(f"the report of {run['name']} has no spec item {row['name']}")
        bench = row["figure"].split(".")[0]
        values = [value | {"tag": tag(row["figure"], value["netlist"], config["drawn"])}
                  for value in run["values"] if value["row"] == row["name"]]
        tags = sorted({value["tag"] for value in values}) or [tag(row["figure"], None, config["drawn"])]
        found.append(dict(name=row["name"], bench=bench, spec=row, line=run["table"][about], values=values,
                          tag=", ".join(tags), pending=items.get(row["name"], {}).get("pending")))
    return found


# STATUS
# signoff says "on the schematic" for every row of a models configuration, even where the drawn first
# integrator is simulated from its extraction, so the datasheet states what each run really simulated.
SIGNOFF_STATUS = re.compile(r"^(met|missed|measured|not measured)(?: on the schematic)?( \(stretch\))?$")
NETLIST_WORDS = {"pinsig": "integrator1 extracted, the other blocks from their schematics",
                 "integrator1": "integrator1 extracted with its kit cells"}


def status(text, row_tag, config_name, pending=False):
    """One status for a row: the verdict with what was simulated, in place of signoff's wording."""
    found = SIGNOFF_STATUS.match(text)
    if not found:
        raise DatasheetError(f"unknown row status '{text}' in the table of {config_name}")
    verdict, stretch = found[1], found[2] or ""
    netlists = NETLIST_WORDS.get(config_name, "the blocks from their schematics")
    if verdict == "not measured" or row_tag in LOGIC_TAGS.values():
        words = verdict
    elif row_tag == "extracted":
        words = f"{verdict}, {netlists}"
    elif row_tag == "schematic":
        words = f"{verdict}, every block from its schematic"
    elif row_tag == "model":
        words = f"{verdict} in the model fitted at each corner to {netlists}"
    elif row_tag.startswith("model against"):
        words = f"{verdict}, model against transistors with {netlists}"
    else:
        raise DatasheetError(f"unknown tag '{row_tag}'")
    return words + stretch + (", pending" if pending else "")


def worst(values, spec):
    """The value farthest to the failing side of its limit: the lowest under a min, else the highest."""
    if not values:
        raise DatasheetError(f"no value of {spec['name']} to pick the worst from")
    numbers = np.array([value["value"] for value in values])
    if np.isnan(numbers).any():
        raise DatasheetError(f"an undefined value of {spec['name']}")
    return values[int(np.argmin(numbers) if "min" in spec else np.argmax(numbers))]


def run_folder(run, bench, where):
    """The run folder of one value: 'tt xin=0.4' is spec/BENCH/tt_xin_0.4."""
    return run["folder"] / "spec" / bench / re.sub(r"[ =]", "_", where)


# SOURCES OF THE RUN

def git(root, *words):
    try:
        return subprocess.run(["git", *words], cwd=root, capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"git {' '.join(words)} failed: {error}") from None


def commit_of(root, run):
    """The commit that made the run. Every input that the report lists by hash must still match, and no
    other tracked file that a run reads may be newer than the report, or the figures would be credited to
    sources that did not make them. The GDS is left out because Magic stamps it with the time it was written."""
    tracked = git(root, "ls-files").splitlines()
    inputs = {os.path.normpath(path): digest for path, digest in run["report"]["inputs"].items()
              if not path.endswith(".gds")}
    changed = [path for path, digest in sorted(inputs.items())
               if not (root / path).is_file() or hashlib.sha256((root / path).read_bytes()).hexdigest() != digest]
    written = run["date"].timestamp()
    changed += [path for path in tracked if path not in inputs and not path.startswith(UNREAD)
                and (not (root / path).is_file() or (root / path).stat().st_mtime > written)]
    if changed:
        raise DatasheetError(f"{len(changed)} sources differ from the {run['name']} run or are newer than its report "
                             f"({', '.join(changed[:5])}): rerun signoff run before the datasheet")
    commit = git(root, "rev-parse", "--short", "HEAD").strip()
    edited = [line[3:] for line in git(root, "status", "--porcelain", "--", *inputs).splitlines()] if inputs else []
    return commit + (f" with uncommitted changes to {', '.join(edited)}" if edited else "")


# NOISE AND MODEL OUTPUT

def noise_figures(run):
    """fit_noise_* figures that the fit printed in each sndr run, by run folder."""
    found = {}
    for folder in sorted((run["folder"] / "spec" / "sndr").glob("*")):
        text = run_logs(folder)
        pairs = re.findall(r"^(fit_noise_\w+|fit_detector\d_uv)\s*=\s*(\S+)", text, re.M)
        if pairs:
            found[folder.name] = {name: float(value) for name, value in pairs}
    return found


INPUT_FIGURES = ("transistor_estimate", "model_estimate", "dc_error", "estimate_error", "power_mw", "int2_step_error")
INPUT_LABELS = {"n08": -0.8, "n04": -0.4, "0": 0.0, "p04": 0.4, "p08": 0.8}


def run_logs(folder):
    return "".join(log.read_text() for log in (folder / "run.log", folder / "post.log", folder / "command.log") if log.is_file())


def input_figures(run):
    """Each input's own figures that the agreement bench printed, by run folder and input."""
    found = {}
    pattern = rf"^({'|'.join(INPUT_FIGURES)})_({'|'.join(INPUT_LABELS)})\s*=\s*(\S+)\s*$"
    for folder in sorted((run["folder"] / "spec" / "agreement").glob("*")):
        for name, label, value in re.findall(pattern, run_logs(folder), re.M):
            try:
                found.setdefault(folder.name, {}).setdefault(INPUT_LABELS[label], {})[name] = float(value)
            except ValueError:
                raise DatasheetError(f"{folder}: {name}_{label} = '{value}' is not a number") from None
    return found


def model_parameters(rows, run):
    """The fitted parameters that each sndr run left in its params.svh, by the value's place."""
    row = next((row for row in rows if row["name"] == "sndr"), None)
    found = {}
    for value in row["values"] if row else []:
        path = run_folder(run, "sndr", value["where"]) / "params.svh"
        if not path.is_file():
            raise DatasheetError(f"the sndr run at {value['where']} left no {path.name}")
        pairs = re.findall(r"localparam\s+real\s+(\w+)\s*=\s*([^;]+);", path.read_text())
        if not pairs:
            raise DatasheetError(f"{path} holds no real parameter")
        found[value["where"]] = {name: float(number) for name, number in pairs}
    return found


def spectrum_source(rows, run):
    """(where, model output file) of the lowest SNDR, or None when the sndr row has no value."""
    row = next((row for row in rows if row["name"] == "sndr"), None)
    if row is None or not row["values"]:
        return None
    chosen = worst(row["values"], row["spec"])
    path = run_folder(run, "sndr", chosen["where"]) / "model_output.txt"
    if not path.is_file():
        raise DatasheetError(f"the sndr run at {chosen['where']} left no {path.name}")
    return chosen["where"], path


def corner_runs(rows, run, config, row_name, bench, files):
    """(corner, folder, vdd) of every corner of a row, each with the files its plot needs."""
    row = next((row for row in rows if row["name"] == row_name), None)
    if row is None or not row["values"]:
        raise DatasheetError(f"the {run['name']} run has no value of {row_name}")
    found = []
    for value in row["values"]:
        corner = value["where"].split()[0]
        if corner not in config["corners"]:
            raise DatasheetError(f"{row_name} has a value at '{value['where']}', which is no corner of {config['path']}")
        folder = run_folder(run, bench, value["where"])
        if missing := [name for name in files if not (folder / name).is_file()]:
            raise DatasheetError(f"{folder} lacks {', '.join(missing)}")
        found.append((value["where"], folder, config["corners"][corner]["vdd"]))
    return found


# COLLECTION

def collect(root):
    """Everything the datasheet shows, checked. Nothing is written before this has passed."""
    sheet = {"configs": []}
    for name in CONFIGS:
        config, run = load_config(root, name), load_run(root, name)
        rows = collect_rows(config, run)
        sheet["configs"].append(dict(config=config, run=run, rows=rows, commit=commit_of(root, run)))
    main = sheet["configs"][0]
    sheet["spectrum"] = spectrum_source(main["rows"], main["run"])
    sheet["noise"] = noise_figures(main["run"])
    sheet["inputs"] = input_figures(main["run"])
    sheet["parameters"] = model_parameters(main["rows"], main["run"])
    sheet["linearity"] = corner_runs(main["rows"], main["run"], main["config"], "linearity", "int1_linearity",
                                     ["int1_linearity.raw", "int1_calibration.raw"])
    sheet["wakeup"] = corner_runs(main["rows"], main["run"], main["config"], "wakeup", "wakeup",
                                  ["wakeup.raw", "wakeup_calibration.raw"])
    if not (root / "doc" / LAYOUT_PNG).is_file():
        raise DatasheetError(f"no doc/{LAYOUT_PNG}")
    return sheet


# PLOTS

def draw(sheet, folder):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    import linearity
    import spectrum
    import wakeup
    from rawfile import transient
    from transfers import VREF

    if sheet["spectrum"]:
        where, path = sheet["spectrum"]
        bits = spectrum.read_model_output(path, spectrum.CYCLES)["d"][-spectrum.CYCLES:]
        spectrum.plot(folder / SPECTRUM_PNG, bits,
                      title=f"Model output at {where}, SNDR {spectrum.sndr(bits):.1f} dB")
    else:
        (folder / SPECTRUM_PNG).unlink(missing_ok=True)

    figure, axes = pyplot.subplots(figsize=(6, 3.2), dpi=100)
    for (where, source, vdd), color in zip(sheet["linearity"], COLORS):
        line = linearity.charge_line(transient(source / "int1_calibration.raw"), vdd)
        x, d, step, _ = linearity.steps(transient(source / "int1_linearity.raw"), vdd, line)
        deviation = linearity.deviations(x, d, step)
        for bit, marker in ((1, "o"), (-1, "x")):
            axes.plot(x[d == bit] / VREF, deviation[d == bit], marker, color=color, markersize=3,
                      label=f"{where}, d = {bit:+d}")
    for limit in (-0.1, 0.1):
        axes.axhline(limit, color="tab:red", linewidth=0.8, linestyle="--")
    axes.set_xlabel("Input (FS)")
    axes.set_ylabel("Step deviation (%FS)")
    axes.legend(fontsize=6, ncol=3)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(folder / LINEARITY_PNG)
    pyplot.close(figure)

    figure, axes = pyplot.subplots(figsize=(6, 3.2), dpi=100)
    for where, source, vdd in sheet["wakeup"]:
        line = linearity.charge_line(transient(source / "wakeup_calibration.raw"), vdd, prefix="xdut.")
        ends, d, step, enabled = wakeup.steps(transient(source / "wakeup.raw"), vdd, line)
        axes.plot((ends - enabled) * 1e9, wakeup.deviations(ends, d, step), ".-", markersize=3, linewidth=0.4, label=where)
    for limit in (-1, 1):
        axes.axhline(limit, color="tab:red", linewidth=0.8, linestyle="--")
    axes.axvline(wakeup.SETTLED * 1e9, color="gray", linewidth=0.8)
    axes.set_xlabel("Step end after enable (ns)")
    axes.set_ylabel("Step against steady state (%)")
    axes.legend(fontsize=7)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(folder / WAKEUP_PNG)
    pyplot.close(figure)


# DOCUMENT

def cell(text):
    return str(text).replace("|", r"\|")


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return lines + ["| " + " | ".join(cell(item) for item in row) + " |" for row in rows]


def run_words(entry):
    run = entry["run"]
    return f"{entry['config']['path']} at commit {entry['commit']}, report of {run['date']:%Y-%m-%d %H:%M} UTC"


def render(sheet):
    main = sheet["configs"][0]
    lines = ["# pinsig datasheet", "",
             "pinsig is a second-order, single-bit, discrete-time delta-sigma modulator on SKY130. Both integrators "
             "are comparator-based switched-capacitor stages with a non-linear charge source. It runs at 50 MHz, "
             "converts a 500 kHz band and sleeps between packets.", "",
             "Every figure below comes from the last `signoff run` of each configuration and is tagged with what was "
             "simulated. `make datasheet` writes this file from those runs.", ""]

    lines += ["## Runs", ""]
    lines += table(["Configuration", "Verdict", "Commit", "Report date (UTC)"],
                   [[entry["config"]["path"], entry["run"]["report"]["verdict"], entry["commit"],
                     f"{entry['run']['date']:%Y-%m-%d %H:%M}"] for entry in sheet["configs"]])
    lines += ["", "We use these tags:",
              "- extracted: in signoff/pinsig.toml the first integrator is simulated from its extracted layout "
              "(capacitance only) and every other block from its schematic with junction areas. In "
              "signoff/integrator1.toml the kit cells inside the first integrator are extracted too.",
              "- schematic: every block from its schematic.",
              "- model: the real-number SystemVerilog model, with parameters fitted to block simulations at the same corner.",
              "- model against extracted: the model's input estimate compared with the same estimate on transistors.",
              "- RTL and flow: the decimator in Icarus and through the OpenROAD flow.", ""]
    lines += table(["Corner", "Process", "Supply (V)", "Temperature (C)", "Passives"],
                   [[name, corner.get("process", ""), corner.get("vdd", ""), corner.get("temp", ""),
                     corner.get("res", "typical")] for name, corner in main["config"]["corners"].items()])
    lines += ["", "At every corner the benches feed vmid 0.75 V, vrefp 1.15 V, vrefn 0.35 V and vcmx 0.85 V through 50 ohm, "
              "and 10 uA into ibias from a PMOS source on vdd. p1 and p2 are non-overlapping at 50 MHz, each 9.5 ns high "
              "at its 50 % points, with 0.5 ns gaps and 100 ps edges. Each gap that is wider than 0.5 ns shortens the "
              "charge margin by as much as it widens. The late_decision row is taken at a 0.4 ns gap from the fall of "
              "p1 to the rise of p2. The trip reference of each integrator, four poly units from vcmx to vmid, draws a "
              "standing current at all times, asleep too, which the vcmx source delivers and the vmid source sinks: "
              "6.3 uA an integrator at tt, 5.9 uA at slow and 7.0 uA at fast (an ngspice operating point of the four "
              "units with each corner's models). The sleep_current row counts the vdd pin alone."]

    for entry in sheet["configs"]:
        lines += ["", f"## Rows of {entry['config']['path']}", "",
                  f"From {run_words(entry)}. Where gives the corner, the sample or the input of the worst value.", ""]
        lines += table(["Row", "Description", "Limit", "Worst", "Unit", "Where", "Tag", "Status"],
                       [[row["name"], row["line"]["Row"], row["line"]["Limit"], row["line"]["Worst"] or "none",
                         row["line"]["Unit"], row["line"]["Where"], row["tag"],
                         status(row["line"]["Status"], row["tag"], entry["config"]["name"], bool(row["pending"]))]
                        for row in entry["rows"]])
        pending = [row for row in entry["rows"] if row["pending"]]
        if pending:
            lines += ["", "Rows that are open, with the reason recorded for each:", ""]
            lines += [f"- {row['name']}: {row['pending']}" for row in pending]
        checks = [[name, check["status"], "; ".join(item["text"] for item in check["items"]) or "; ".join(check["notes"])]
                  for name, check in entry["run"]["report"]["checks"].items() if name != "spec"]
        if checks:
            lines += ["", "Other checks of the same run:", ""]
            lines += table(["Check", "Status", "Result"], checks)
        others = {name: value for name, value in entry["run"]["report"]["figures"].items() if not name.startswith("spec.")}
        if others:
            lines += ["", "Other figures of the same run:", ""]
            lines += table(["Figure", "Value"], [[name, f"{value:.6g}"] for name, value in others.items()])

    lines += ["", "## Whole modulator at each input", ""]
    if sheet["inputs"]:
        lines += ["The agreement bench runs the whole modulator on transistors for 200 cycles from reset at each "
                  "DC input, and the fitted model at the same input. The function, active_power, agreement and "
                  f"int2_memory rows take the worst of the five. From the agreement run folders of {run_words(main)}.", ""]
        lines += table(["Corner", "Input (FS)", "Transistor estimate", "Model estimate", "dc_error (FS)",
                        "estimate_error (FS)", "power_mw", "int2_step_error (FS)"],
                       [[where, f"{xin:g}", *(f"{figures[name]:.4f}" if name in figures else "none" for name in INPUT_FIGURES)]
                        for where, inputs in sheet["inputs"].items() for xin, figures in sorted(inputs.items())])
    else:
        lines += ["The agreement runs of this run printed no figure of a single input."]

    lines += ["", "## Every value", "",
              "Each value of each run, as signoff recorded it in its table of values.", ""]
    lines += table(["Configuration", "Row", "Where", "Value", "Unit", "Tag"],
                   [[entry["config"]["name"], value["row"], value["where"], f"{value['value']:.6g}", value["unit"],
                     value["tag"]] for entry in sheet["configs"] for row in entry["rows"] for value in row["values"]])

    lines += ["", "## Plots", ""]
    if sheet["spectrum"]:
        where = sheet["spectrum"][0]
        lines += [f"Model output spectrum at the corner of the lowest SNDR ({where}), 2^16 bits with a Hann window, "
                  f"from the sndr run folder of {run_words(main)}. Tag: model.", "",
                  f"![Model spectrum]({SPECTRUM_PNG})", ""]
    else:
        lines += ["The sndr row has no value in this run, so no model spectrum is shown.", ""]
    corners = ", ".join(where for where, _, _ in sheet["linearity"])
    lines += [f"First-integrator step deviation from the straight line across the input range, at {corners}, "
              f"from the int1_linearity run folders of {run_words(main)}. The dashed lines are the limit. "
              f"Tag: {next(row['tag'] for row in main['rows'] if row['name'] == 'linearity')}.", "",
              f"![Step deviation]({LINEARITY_PNG})", ""]
    corners = ", ".join(where for where, _, _ in sheet["wakeup"])
    lines += [f"First-integrator steps after enable against the steady-state step of the same DAC bit, at {corners}, "
              f"from the wakeup run folders of {run_words(main)}. Steps that end after the vertical line must stay "
              f"within the dashed lines. Tag: {next(row['tag'] for row in main['rows'] if row['name'] == 'wakeup')}.", "",
              f"![Wake-up steps]({WAKEUP_PNG})", "",
              "The drawn first integrator (layout picture, not a simulation):", "", f"![integrator1 layout]({LAYOUT_PNG})"]

    lines += ["", "## Noise", "",
              "ngspice has no periodic noise analysis and its devices are silent in transient, so no transistor figure "
              "above contains noise. The model adds sampled kT/C noise and the detector noise at each virtual ground. "
              "The detector noise is an estimate from a .noise analysis, not a simulation of the clocked circuit."]
    if sheet["noise"]:
        names = sorted({name for figures in sheet["noise"].values() for name in figures})
        lines += ["", "The figures that the fit printed in each sndr run (fit_detector1_uv and fit_detector2_uv in uV rms at each virtual ground, the others in units of the reference, rms):", ""]
        lines += table(["Run", *names], [[where, *(f"{figures[name]:.4g}" if name in figures else "" for name in names)]
                                         for where, figures in sheet["noise"].items()])
    else:
        lines += ["", "The sndr runs printed no fitted noise figures, so the detector noise estimate is absent from this run."]

    if sheet["parameters"]:
        places = list(sheet["parameters"])
        names = list(dict.fromkeys(name for figures in sheet["parameters"].values() for name in figures))
        lines += ["", "## Model parameters", "",
                  "The parameters that the fit left in each sndr run folder, in units of the reference. Tag: model.", ""]
        lines += table(["Parameter", *places], [[name, *(f"{sheet['parameters'][place].get(name, float('nan')):.6g}"
                                                          for place in places)] for name in names])

    lines += ["", "## Not simulated", "",
              "- Noise on transistors, for the reason above.",
              "- The second integrator, the latch, the bias and the control on their layouts. Only the first integrator is drawn.",
              "- The decimator on transistors or together with the modulator. It is run at register level and through the flow alone.",
              "- A long spectrum on transistors. The SNDR rows are from the model, which the agreement row compares with "
              "the transistors on the input estimate.",
              "- Mismatch, except in the rows that list samples.",
              "- The crossings of the corners and the overload run. They are separate make targets with their own "
              "records (doc/crossings.md and doc/overload.md) and are not part of these runs.", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--root", type=Path, default=ROOT)
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "datasheet.md")
    args = parser.parse_args()
    try:
        sheet = collect(args.root)
        draw(sheet, args.out.parent)
    except (DatasheetError, MeasureError, RawError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    args.out.write_text(render(sheet))
    print(f"wrote {args.out}")


if __name__ == "__main__":
    sys.exit(main())
