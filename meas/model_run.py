"""Compile and run the real-number model on an input sequence, with a given params.svh."""

import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model/tb_model.sv", ROOT / "model/pinsig_model.sv"]
COLUMNS = ("cycle", "x", "d", "u1", "u2", "overload")


class ModelError(RuntimeError):
    pass


def run(inputs, params_folder, folder, seed=1, reset=4, name="model"):
    """Run the model on one input value per cycle; returns the path of its output file."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not (Path(params_folder) / "params.svh").is_file():
        raise ModelError(f"no params.svh in {params_folder}")
    stimulus, output, binary = folder / f"{name}_input.txt", folder / f"{name}_output.txt", folder / f"{name}.vvp"
    np.savetxt(stimulus, np.asarray(inputs, dtype=float), fmt="%.9f")
    with open(folder / f"{name}.log", "w") as log:
        steps = [["iverilog", "-g2012", "-I", str(Path(params_folder).resolve()), "-I", str(ROOT / "model"), "-o", str(binary)] + [str(path) for path in SOURCES],
                 ["vvp", "-n", str(binary), f"+input={stimulus}", f"+output={output}", f"+seed={seed}", f"+reset={reset}"]]
        for command in steps:
            if subprocess.run(command, stdout=log, stderr=subprocess.STDOUT).returncode != 0:
                raise ModelError(f"{command[0]} failed, see {folder / (name + '.log')}")
    return output
