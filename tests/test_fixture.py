import re

from measure.decks import ROOT

MACRO = ROOT / "spice" / "vinca_dac.spice"
FIXTURE = ROOT / "benches" / "fixture.spice"


def subcircuit(path, name):
    """Ports and instance lines of one subcircuit, continuation lines joined and comments left out."""
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("*") or not line.strip():
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    start = next(k for k, line in enumerate(lines) if line.lower().startswith(f".subckt {name} "))
    end = next(k for k in range(start, len(lines)) if lines[k].lower().startswith(".ends"))
    ports = lines[start].split()[2:]
    return ports, {line.split()[0]: line.split()[1:] for line in lines[start + 1:end]}


def test_core_without_rotation_is_vinca_core_less_its_rotation():
    ports, instances = subcircuit(MACRO, "vinca_core")
    fixture_ports, fixture_instances = subcircuit(FIXTURE, "core_without_rotation")
    assert fixture_ports == ports

    rotation = instances.pop("xdwa")
    assert rotation[-1] == "vinca_dwa"
    thermometer, cells = rotation[4:11], rotation[11:18]
    wired = dict(zip(cells, thermometer))
    expected = {name: [wired.get(node, node) for node in nodes] for name, nodes in instances.items()}
    assert fixture_instances == expected


def test_wired_drivers_take_the_thermometer():
    _, instances = subcircuit(FIXTURE, "core_without_rotation")
    assert instances["xdrivers"][:7] == [f"t{k}" for k in range(1, 8)]
    assert not any(re.fullmatch(r"u\d", node) for nodes in instances.values() for node in nodes)
