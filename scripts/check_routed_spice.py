import argparse
import json
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SUPPLIES = {"VPWR": "vddd", "VPB": "vddd", "VGND": "vss", "VNB": "vss"}


class Mismatch(Exception):
    pass


def joined_lines(path):
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def kit_cells(path):
    """Pins of every kit subcircuit, and whether it holds any instance line."""
    pins, filled, current = {}, {}, None
    for line in joined_lines(path):
        fields = line.split()
        if fields[0].lower() == ".subckt":
            current = fields[1]
            pins[current] = fields[2:]
            filled[current] = False
        elif fields[0].lower() == ".ends":
            current = None
        elif current and fields[0][0] in "xXmM":
            filled[current] = True
    return pins, filled


def verilog_by_yosys(verilog, top, liberty):
    """Yosys reads the netlist, with the kit cells as black boxes from Liberty, and writes its JSON."""
    with tempfile.TemporaryDirectory() as folder:
        out = Path(folder) / "netlist.json"
        script = (f"read_liberty -lib {liberty}; read_verilog {verilog}; hierarchy -check -top {top}; "
                  f"write_json {out}")
        ran = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True)
        if ran.returncode != 0:
            raise Mismatch(f"yosys could not read {verilog}:\n{ran.stderr}")
        return json.loads(out.read_text())["modules"][top]


def spice_subcircuit(path, top):
    ports, instances, inside = None, {}, False
    for line in joined_lines(path):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt" and fields[1] == top:
            ports, inside = fields[2:], True
        elif keyword == ".ends":
            inside = False
        elif inside:
            if keyword[0] != "x":
                raise Mismatch(f"{path}: not a cell instance: {line}")
            if fields[0].lower() in instances:
                raise Mismatch(f"{path}: {fields[0]} twice")
            instances[fields[0].lower()] = (fields[-1], [node.lower() for node in fields[1:-1]])
    if ports is None:
        raise Mismatch(f"{path}: no subcircuit {top}")
    return [port.lower() for port in ports], instances


def instance_name(name):
    return "x" + (re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_") or "_").lower()


def compare(module, spice_ports, spice_instances, pins, filled):
    # Verilog side: every bit of a net as the set of cell pins and ports on it
    nets = {}
    for port, data in module["ports"].items():
        width = len(data["bits"])
        for index, bit in enumerate(data["bits"]):
            if not isinstance(bit, int):
                raise Mismatch(f"port {port} is tied to {bit}")
            name = port if width == 1 else f"{port}{index + data.get('offset', 0)}"
            nets.setdefault(bit, set()).add(("port", name.lower()))
    cells = {}
    for name, cell in module["cells"].items():
        if cell["type"] not in pins:
            raise Mismatch(f"{name}: {cell['type']} is not a kit cell")
        if not filled[cell["type"]]:
            continue
        spice_name = instance_name(name)
        if spice_name in cells:
            raise Mismatch(f"{name} and another instance share the name {spice_name}")
        cells[spice_name] = cell["type"]
        for pin, bits in cell["connections"].items():
            if len(bits) != 1 or not isinstance(bits[0], int):
                raise Mismatch(f"{name}.{pin} is tied to a constant or is a bus")
            nets.setdefault(bits[0], set()).add((spice_name, pin.upper()))
    verilog_nets = {frozenset(ends) for ends in nets.values()}

    # SPICE side
    if set(cells) != set(spice_instances):
        missing = sorted(set(cells) - set(spice_instances))[:5]
        extra = sorted(set(spice_instances) - set(cells))[:5]
        raise Mismatch(f"instances differ: missing {missing}, extra {extra}")
    nodes = {}
    for port in spice_ports:
        if port not in SUPPLIES.values():
            nodes.setdefault(port, set()).add(("port", port))
    for name, (cell, terminals) in spice_instances.items():
        if cell != cells[name]:
            raise Mismatch(f"{name} is {cell} in SPICE and {cells[name]} in Verilog")
        if len(terminals) != len(pins[cell]):
            raise Mismatch(f"{name}: {len(terminals)} nodes for the {len(pins[cell])} pins of {cell}")
        for pin, node in zip(pins[cell], terminals):
            if pin in SUPPLIES:
                if node != SUPPLIES[pin]:
                    raise Mismatch(f"{name}.{pin} is on {node}, not {SUPPLIES[pin]}")
            else:
                nodes.setdefault(node, set()).add((name, pin))

    # an output that the Verilog leaves open is a node of its own with one pin
    connected = set().union(*verilog_nets)
    spice_nets = {frozenset(ends) for ends in nodes.values()
                  if not (len(ends) == 1 and next(iter(ends)) not in connected)}
    if spice_nets != verilog_nets:
        differing = sorted(map(sorted, spice_nets ^ verilog_nets))[:3]
        raise Mismatch(f"{len(spice_nets ^ verilog_nets)} nets differ, for example {differing}")
    return len(cells), len(verilog_nets)


def main(arguments):
    parser = argparse.ArgumentParser(
        description="Compares a typed-out SPICE subcircuit with the routed Verilog that it came from, cell by cell and net by net.")
    parser.add_argument("verilog")
    parser.add_argument("spice")
    parser.add_argument("--top", default="vinca_testseq")
    options = parser.parse_args(arguments)
    root = Path(os.environ.get("PDK_ROOT", ""))
    try:
        for path in (options.verilog, options.spice, root / LIBERTY, root / KIT_SPICE):
            if not Path(path).is_file():
                raise Mismatch(f"{path}: no such file")
        pins, filled = kit_cells(root / KIT_SPICE)
        module = verilog_by_yosys(options.verilog, options.top, root / LIBERTY)
        ports, instances = spice_subcircuit(options.spice, options.top)
        cells, nets = compare(module, ports, instances, pins, filled)
    except Mismatch as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{options.top}: the SPICE subcircuit has the Verilog's {cells} cells and {nets} nets")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
