import argparse
import os
import re
import sys
from pathlib import Path

POWER = {"VPWR": "vddd", "VPB": "vddd", "VGND": "vss", "VNB": "vss"}
KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


class NetlistError(Exception):
    pass


# KIT CELLS

def logical_lines(text):
    """SPICE lines with their + continuations joined, comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line with nothing before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_kit(path):
    """Each subcircuit's pins in order and its instance lines."""
    cells = {}
    current = None
    for line in logical_lines(Path(path).read_text()):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"{path}: .subckt {fields[1]} inside {current}")
            current = fields[1]
            cells[current] = {"pins": [pin for pin in fields[2:] if "=" not in pin], "devices": []}
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            model = [field for field in fields[1:] if "=" not in field][-1]
            cells[current]["devices"].append(model)
    if not cells:
        raise NetlistError(f"{path}: no subcircuits")
    return cells


def device_count(cells, name, transistors_only=False, seen=()):
    """Primitive devices of the kit in a cell, nested cells included, or only its transistors."""
    if name in seen:
        raise NetlistError(f"{name} contains itself")
    count = 0
    for model in cells[name]["devices"]:
        if model in cells:
            count += device_count(cells, model, transistors_only, seen + (name,))
        elif not model.startswith("sky130_fd_pr__"):
            raise NetlistError(f"{name}: unknown model {model}")
        elif not transistors_only or re.search(r"[np]fet", model):
            count += 1
    return count


# ROUTED VERILOG

IDENTIFIER = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
NET = re.compile(rf"^({IDENTIFIER})\s*(?:\[(\d+)\])?$")
DECLARATION = re.compile(rf"^(input|output|inout|wire)\s*(?:\[(\d+):(\d+)\])?\s*(.+)$", re.S)
INSTANCE = re.compile(rf"^({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)$", re.S)
CONNECTION = re.compile(rf"\.({IDENTIFIER})\s*\(\s*([^()]*?)\s*\)")


def bare(name):
    """An escaped identifier without its backslash; the trailing space ends it already."""
    return name[1:] if name.startswith("\\") else name


def net_name(text):
    match = NET.match(text.strip())
    if not match:
        raise NetlistError(f"not a net of the netlist: {text!r}")
    name, bit = bare(match.group(1)), match.group(2)
    return name if bit is None else f"{name}[{bit}]"


def read_verilog(path, top):
    text = re.sub(r"//.*", "", Path(path).read_text())
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    found = re.search(rf"\bmodule\s+{re.escape(top)}\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if not found:
        raise NetlistError(f"{path}: no module {top}")
    order = [bare(port.strip()) for port in found.group(1).split(",")]

    ports, nets, instances = {}, set(), []
    for statement in (part.strip() for part in found.group(2).split(";")):
        if not statement:
            continue
        declared = DECLARATION.match(statement)
        if declared:
            kind, high, low, names = declared.groups()
            for name in (bare(item.strip()) for item in names.split(",")):
                bits = [name] if high is None else [f"{name}[{bit}]" for bit in
                                                     range(int(low), int(high) + 1)]
                if kind == "wire":
                    nets.update(bits)
                else:
                    ports[name] = (kind, bits)
            continue
        placed = INSTANCE.match(statement)
        if not placed or statement.startswith("assign"):
            raise NetlistError(f"{path}: a statement that is not a declaration or a cell: {statement[:60]!r}")
        cell, name, body = placed.groups()
        pins = {}
        for pin, net in CONNECTION.findall(body):
            if pin in pins:
                raise NetlistError(f"{path}: {name} connects {pin} twice")
            if net:
                pins[pin] = net_name(net)
        if CONNECTION.sub("", body).replace(",", "").strip():
            raise NetlistError(f"{path}: {name} has a connection that is not by name")
        instances.append((cell, bare(name), pins))

    if sorted(order) != sorted(ports):
        raise NetlistError(f"{path}: the port list and the declarations differ")
    for kind, bits in ports.values():
        nets.update(bits)
    for cell, name, pins in instances:
        for pin, net in pins.items():
            if net not in nets:
                raise NetlistError(f"{path}: {name}.{pin} is on {net}, which is not declared")
    return {"order": order, "ports": ports, "instances": instances}


# SPICE

def spice_name(name):
    """Lower case, with brackets, dollars and dots of Verilog names as underscores, as ngspice folds case."""
    return (re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_") or "_").lower()


def port_bit(name):
    match = re.match(r"^(\w+)\[(\d+)\]$", name)
    return (f"{match.group(1)}{match.group(2)}" if match else name).lower()


def type_out(netlist, kit, top, order=None):
    nodes = {}

    def node(net):
        if net in nodes:
            return nodes[net]
        name = port_bit(net) if net in port_bits else "n_" + spice_name(net)
        if name in nodes.values() or name in ("vddd", "vss"):
            raise NetlistError(f"two nets come out as {name}")
        nodes[net] = name
        return name

    port_bits = [bit for name in netlist["order"] for bit in netlist["ports"][name][1]]
    if order is not None:
        spelled = {port_bit(bit): bit for bit in port_bits}
        if sorted(order) != sorted(spelled):
            raise NetlistError(f"the ports asked for, {' '.join(order)}, are not those of the Verilog")
        port_bits = [spelled[name] for name in order]
    for bit in port_bits:
        node(bit)

    lines, left_out, counted, names = [], {}, {}, set()
    for cell, name, pins in netlist["instances"]:
        if cell not in kit:
            raise NetlistError(f"{name}: {cell} is not a cell of the kit")
        if device_count(kit, cell) == 0:
            left_out[cell] = left_out.get(cell, 0) + 1
            continue
        instance = "x" + spice_name(name)
        if instance in names:
            raise NetlistError(f"two instances come out as {instance}")
        names.add(instance)

        terminals = []
        for pin in kit[cell]["pins"]:
            if pin in POWER:
                if pin in pins:
                    raise NetlistError(f"{name}: supply pin {pin} is connected in the Verilog")
                terminals.append(POWER[pin])
            elif pin in pins:
                terminals.append(node(pins[pin]))
            else:
                # an output left open, such as the clock tree's dummy loads, gets a node of its own
                terminals.append(f"open_{spice_name(name)}_{pin.lower()}")
        unknown = set(pins) - set(kit[cell]["pins"])
        if unknown:
            raise NetlistError(f"{name}: {cell} has no pin {', '.join(sorted(unknown))}")
        lines.append(f"{instance} {' '.join(terminals)} {cell}")
        counted[cell] = counted.get(cell, 0) + 1

    cells = sum(counted.values())
    devices = sum(device_count(kit, cell) * count for cell, count in counted.items())
    fets = sum(device_count(kit, cell, transistors_only=True) * count for cell, count in counted.items())

    header = [f"* {top}: the routed netlist of the OpenROAD flow, typed out by scripts/routed_to_spice.py",
              f"* {cells} kit cells, {fets} transistors, {devices - fets} other devices"]
    if left_out:
        header.append("* Left out, having no devices: " +
                      ", ".join(f"{count} {cell}" for cell, count in sorted(left_out.items())))
    else:
        header.append("* The netlist holds no cell without devices (tap or fill), so none is left out")
    pins = " ".join(node(bit) for bit in port_bits) + " vddd vss"
    body = [f".subckt {top} {pins}", *lines, f".ends {top}"]
    return "\n".join(header + [""] + body) + "\n", cells, fets


def main(arguments):
    parser = argparse.ArgumentParser(
        description="Types out a routed gate-level Verilog netlist as a SPICE subcircuit of the kit's standard cells.")
    parser.add_argument("verilog")
    parser.add_argument("spice")
    parser.add_argument("--top", default="vinca_testseq")
    parser.add_argument("--ports", help="the subcircuit's signal pins in order, bus bits as seq0; by default the Verilog's")
    parser.add_argument("--kit", help="the kit's standard-cell SPICE, by default under $PDK_ROOT")
    options = parser.parse_args(arguments)
    kit_path = options.kit or (Path(os.environ.get("PDK_ROOT", "")) / KIT_SPICE)
    try:
        if not Path(kit_path).is_file():
            raise NetlistError(f"{kit_path}: no such file")
        if not Path(options.verilog).is_file():
            raise NetlistError(f"{options.verilog}: no such file")
        text, cells, fets = type_out(read_verilog(options.verilog, options.top), read_kit(kit_path), options.top,
                                      options.ports.split() if options.ports else None)
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(options.spice).parent.mkdir(parents=True, exist_ok=True)
    Path(options.spice).write_text(text)
    print(f"{options.top}: {cells} cells, {fets} transistors in {options.spice}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
