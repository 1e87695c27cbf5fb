import hashlib
import json
import shutil
import subprocess
from pathlib import Path

PROJECT = Path(__file__).resolve().parent.parent.parent
NETLISTS = {"pinsig": "configured", "integrator1": "layout"}
RAW_FILES = {"int1_linearity": ["int1_linearity.raw", "int1_calibration.raw"],
             "wakeup": ["wakeup.raw", "wakeup_calibration.raw"]}


def project(root):
    """A git checkout holding the project's sign-off configurations, one committed input and the layout picture."""
    shutil.copytree(PROJECT / "signoff", root / "signoff")
    (root / "bench").mkdir()
    (root / "bench" / "sleep.sp").write_text("* sleep\n")
    (root / "build" / "xschem").mkdir(parents=True)
    (root / "build" / "xschem" / "zcd.spice").write_text(".subckt zcd\n.ends\n")
    (root / ".gitignore").write_text("build/\n")
    (root / "doc").mkdir()
    shutil.copy(PROJECT / "doc" / "layout_integrator1.png", root / "doc")
    for words in (["init", "-q"], ["add", "."], ["-c", "user.name=bench", "-c", "user.email=bench@localhost",
                                                 "commit", "-q", "-m", "configurations"]):
        subprocess.run(["git", *words], cwd=root, check=True, capture_output=True)


def run(root, config, values, noise=None):
    """A run of one configuration. values maps row name to [(where, value)]; rows left out are not measured.
    noise maps an sndr run folder to the fit's printed figures."""
    import datasheet

    rows = datasheet.load_config(root, config)["rows"]
    folder = root / "build" / "signoff" / config
    (folder / "spec").mkdir(parents=True)
    lines = [datasheet.TABLE_HEADER, ["---"] * 8]
    csv_lines = [",".join(datasheet.VALUES_HEADER)]
    items = []
    for row in rows:
        found = values.get(row["name"], [])
        limit = f"at least {row['min']}" if "min" in row else f"at most {row['max']}" if "max" in row else "no limit"
        if found:
            numbers = [value for _, value in found]
            where, value = (min if "min" in row else max)(found, key=lambda pair: pair[1])
            line = [str(value), row.get("unit", ""), where, str(min(numbers)), str(max(numbers)), "met"]
            csv_lines += [f"{row['name']},{place},{number},{row.get('unit', '')},{NETLISTS[config]}" for place, number in found]
        else:
            line = ["", row.get("unit", ""), "", "", "", "not measured"]
        lines.append([row.get("about", row["name"]), limit, *line])
        if not row.get("stretch"):
            items.append({"name": row["name"], "status": "pass" if found else "fail", "text": "synthetic"}
                         | ({} if found else {"pending": "not built"}))
        for place, _ in found:
            bench = row["figure"].split(".")[0]
            run_folder = folder / "spec" / bench / place.replace(" ", "_").replace("=", "_")
            run_folder.mkdir(parents=True, exist_ok=True)
            for name in RAW_FILES.get(bench, []):
                (run_folder / name).write_bytes(b"")
    (folder / "spec" / "table.md").write_text("\n".join("| " + " | ".join(line) + " |" for line in lines) + "\n")
    (folder / "spec" / "values.csv").write_text("\n".join(csv_lines) + "\n")
    for place, figures in (noise or {}).items():
        run_folder = folder / "spec" / "sndr" / place
        run_folder.mkdir(parents=True, exist_ok=True)
        (run_folder / "run.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))
    inputs = {path: hashlib.sha256((root / path).read_bytes()).hexdigest()
              for path in ("bench/sleep.sp", "bench/../build/xschem/zcd.spice")}
    inputs["build/layout/integrator1.gds"] = "0" * 64
    report = {"verdict": "OPEN", "figures": {"integrator1.area_um2": 6109.5} if config == "integrator1" else {},
              "checks": {"spec": {"status": "fail", "items": items, "figures": {}, "notes": []},
                         "lvs": {"status": "pass", "items": [{"name": "integrator1", "status": "pass", "text": "match"}],
                                 "notes": []}},
              "inputs": inputs}
    (folder / "report.json").write_text(json.dumps(report))
    return folder


def corners(*places, value=1.0):
    return [(place, value) for place in places]
