"""Runs a bench deck at a named corner on the schematic netlists (the overload run, the block decks): the kit's
combined models with the chosen process, supply, temperature and passives, the schematic netlists of
build/xschem and the hd cell library, then the deck's post script. Prints the deck's figures and the CPU time
of the ngspice process."""

import argparse
import os
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "meas"))

from deck import SPICEINIT  # noqa: E402
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A") / "libs.tech/combined"
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A") / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
BLOCKS = ["sampler1", "sampler2", "zcd", "isrc", "int_ctrl", "latch", "bias", "ctrl"]

# name: process, supply, temperature, passives
CORNERS = {
    "tt": ("tt", 1.8, 27, "typical"),
    "slow": ("ss", 1.71, -40, "high"),
    "fast": ("ff", 1.89, 85, "low"),
}


def header(corner):
    process, vdd, temp, passives = CORNERS[corner]
    split = "nom" if passives == "typical" else passives
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{split}.spice",
             f"continuous/parameters_cap_{split}.spice", "continuous/models_global.spice",
             "continuous/models_fet.spice", "continuous/models_bjt.spice", "continuous/models_diodes.spice",
             "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
             f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
             f"rescap/res_{passives}__cap_{passives}.spice", f"rescap/res_{passives}__cap_{passives}__lin.spice"]
    lines += [f".include {MODELS / name}" for name in files]
    lines += [f".temp {temp}", f".param vdd={vdd}", f".include {CELLS}"]
    lines += [f".include {ROOT / 'build/xschem' / (block + '.spice')}" for block in BLOCKS]
    return "\n".join(lines) + "\n", vdd


def deck(source, corner):
    """The deck with the corner after its title line, and its own includes made absolute."""
    text = Path(source).read_text().splitlines()
    head, vdd = header(corner)
    body = []
    for line in text[1:]:
        if line.lower().startswith(".include "):
            name = line.split(None, 1)[1].strip()
            line = f".include {(Path(source).resolve().parent / name).resolve()}"
        body.append(line)
    return "\n".join([text[0], head] + body) + "\n", vdd


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("corner", choices=sorted(CORNERS))
    parser.add_argument("--out", required=True)
    parser.add_argument("--post", help="a measurement script run on the folder afterwards")
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    text, vdd = deck(args.deck, args.corner)
    (out / "run.sp").write_text(text)
    (out / ".spiceinit").write_text(SPICEINIT)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(out / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=out, stdout=log, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    logged = (out / "run.log").read_text()
    if result.returncode or "error" in logged.lower() and "fatal" in logged.lower():
        print(f"{args.deck} at {args.corner}: ngspice failed, see {out / 'run.log'}", file=sys.stderr)
        return 1
    for line in logged.splitlines():
        if " = " in line and not line.startswith((" ", "\t")):
            print(line)
    print(f"ngspice_cpu_s = {cpu:.1f}")
    if args.post:
        env = dict(os.environ, SIGNOFF_DIR=str(out.resolve()), SIGNOFF_VDD=str(vdd))
        post = subprocess.run([sys.executable, str(ROOT / args.post)], cwd=ROOT / "meas", env=env)
        if post.returncode:
            print(f"{args.post} failed on {out}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
