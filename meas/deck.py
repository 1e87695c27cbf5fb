"""Decks for command benches: the corner's header and signoff's cell netlist, then a bench deck whose
includes are inlined, less every subcircuit that the netlist already defines."""

import os
import re
import subprocess
import threading
from pathlib import Path

SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)
PARAM = re.compile(r"^\s*\.param\s+(\w+)\s*=", re.IGNORECASE)
END = re.compile(r"^\s*\.end\s*$", re.IGNORECASE)

# The settings that signoff gives its own deck runs. Without ngbehavior=hsa the same netlist simulates a
# slightly different circuit (the fitted model terms moved by up to 0.002 units at typical).
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"


class DeckError(RuntimeError):
    pass


def defined(netlist):
    """Names of the subcircuits in a netlist file."""
    names = set()
    for line in Path(netlist).read_text().splitlines():
        found = SUBCKT.match(line)
        if found:
            names.add(found.group(1).lower())
    return names


def inline(path, skip, seen=None):
    """Lines of a deck with its includes expanded, dropping subcircuits named in skip."""
    path = Path(path).resolve()
    seen = seen if seen is not None else set()
    if path in seen:
        return []
    seen.add(path)
    if not path.is_file():
        raise DeckError(f"missing include {path}")
    lines, dropping = [], False
    for line in path.read_text().splitlines():
        found = SUBCKT.match(line)
        if found and found.group(1).lower() in skip:
            dropping = True
        if dropping:
            dropping = not ENDS.match(line)
            continue
        if END.match(line):
            continue
        included = INCLUDE.match(line)
        if included:
            lines += inline(path.parent / included.group(1).strip("\"'"), skip, seen)
            continue
        lines.append(line)
    return lines


def kit_cells(names):
    """Subcircuit text of the named standard cells, taken from the kit's own SPICE library."""
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    blocks, current = {}, None
    for line in library.read_text().splitlines():
        found = SUBCKT.match(line)
        if found and found.group(1).lower() in names:
            current = found.group(1).lower()
            blocks[current] = []
        if current:
            blocks[current].append(line)
            if ENDS.match(line):
                current = None
    missing = set(names) - set(blocks)
    if missing:
        raise DeckError(f"the kit has no cell {', '.join(sorted(missing))}")
    return [line for name in sorted(blocks) for line in blocks[name]]


def compose(deck, header, netlist, params=None):
    """Text of a runnable deck: the bench deck's title, the corner header, the cell netlist and the deck's body,
    with the deck's own .param line of every name in params set to the given value."""
    params = {name.lower(): value for name, value in (params or {}).items()}
    body = inline(deck, defined(netlist))
    lines, missing = [body[0], f".include {header}", f".include {netlist}"], set(params)
    for line in body[1:]:
        found = PARAM.match(line)
        if found and found.group(1).lower() in params:
            name = found.group(1).lower()
            line = f".param {name}={params[name]}"
            missing.discard(name)
        lines.append(line)
    if missing:
        raise DeckError(f"{deck} has no .param line for {', '.join(sorted(missing))}")
    known = defined(netlist) | {found.group(1).lower() for found in map(SUBCKT.match, lines) if found}
    used = {name.lower() for name in re.findall(r"\b(sky130_fd_sc_hd__\w+)", "\n".join(lines))}
    lines += kit_cells(used - known)
    return "\n".join(lines + [".end"]) + "\n"


def run(deck, folder, name, params=None, timeout=3600):
    """Write and run one composed deck in folder with one ngspice thread; the log is NAME.log."""
    return run_timed(deck, folder, name, params, timeout)[0]


def run_timed(deck, folder, name, params=None, timeout=3600):
    """As run, and also the CPU seconds of this ngspice process alone, so that runs side by side in threads
    are each counted once."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    text = compose(deck, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], params)
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        timer = threading.Timer(timeout, process.kill)
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
    process.returncode = os.waitstatus_to_exitcode(status)
    output = (folder / f"{name}.log").read_text()
    if process.returncode != 0 or re.search(r"^\s*error", output, re.IGNORECASE | re.MULTILINE):
        raise DeckError(f"ngspice failed on {name}.sp (exit {process.returncode}), see {folder / (name + '.log')}")
    return output, usage.ru_utime + usage.ru_stime
