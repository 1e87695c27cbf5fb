from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CTRL = ROOT / "build/xschem/ctrl.spice"
DRIVERS = ROOT / "bench/ctrl_drivers.inc"
TIED = {"ovl": "vss", "seq5": "vdd"}        # held by ctrl's flip-flops once the wake-up count ends
SUPPLIES = {"vdd", "vss"}


def subcircuit(path, name):
    """(ports, {instance: nodes and cell}) of one subcircuit, continuation lines joined."""
    if not path.exists():
        pytest.fail(f"{path.relative_to(ROOT)} is missing; run make netlists first")
    text = path.read_text().replace("\n+", " ")
    ports, found, inside = None, {}, False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1] == name:
            ports, inside = words[2:], True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            found[words[0].lower()] = [word for word in words[1:] if "=" not in word]
    if ports is None:
        pytest.fail(f"{path.relative_to(ROOT)} holds no subcircuit {name}")
    return ports, found


def test_drivers_are_ctrl_cells_with_their_nets():
    ctrl_ports, ctrl = subcircuit(CTRL, "ctrl")
    ports, drivers = subcircuit(DRIVERS, "ctrl_drivers")
    assert ports == [port for port in ctrl_ports if port not in ("ovf1", "ovf2")]
    cells = {name: nodes for name, nodes in drivers.items() if name.startswith("x")}
    assert len(cells) == 6
    for name, nodes in cells.items():
        assert name in ctrl, f"{name} is no instance of ctrl"
        assert nodes == [TIED.get(node, node) for node in ctrl[name]], name


def test_dropped_cells_drive_nothing_that_the_benches_keep():
    _, ctrl = subcircuit(CTRL, "ctrl")
    _, drivers = subcircuit(DRIVERS, "ctrl_drivers")
    kept = {node for name, nodes in ctrl.items() if name in drivers for node in nodes[:-1]}
    dropped = {node for name, nodes in ctrl.items() if name not in drivers for node in nodes[:-1]}
    assert dropped & kept <= {"p1e", "en", "ovl", "seq5"} | SUPPLIES


def test_clock_load_stands_alone_on_p1e():
    _, drivers = subcircuit(DRIVERS, "ctrl_drivers")
    loads = {name: nodes for name, nodes in drivers.items() if name.startswith("c")}
    assert list(loads) == ["cclk"] and loads["cclk"][:2] == ["p1e", "vss"]
