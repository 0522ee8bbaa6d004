#!/usr/bin/env python3
import argparse
import json
import os
import re
import sys

SUPPLY_NETS = {"VDD": "vdd_seq", "VSS": "vss"}
REGISTER_TYPES = re.compile(r"sg13g2_dfrbpq?_\d+$")
INVERTER_TYPES = re.compile(r"sg13g2_inv_\d+$")
MIN_OUTPUT_STRENGTH = 2


class NetlistError(Exception):
    pass


# KIT CELLS

def read_kit_cells(path):
    """Pin order and transistor count of every .subckt in the kit SPICE."""
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.rstrip("\n")
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)

    cells = {}
    current = None
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            cells[current] = {"pins": words[2:], "transistors": 0}
        elif keyword == ".ends":
            current = None
        elif current and words[0][0] in "XxMm" and any(
                word.startswith("sg13_lv_") for word in words):
            cells[current]["transistors"] += 1
    if not cells:
        raise NetlistError(f"{path}: no .subckt found")
    return cells


# YOSYS NETLIST

def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_")


def net_names(module):
    names = {}
    for port, info in module["ports"].items():
        if len(info["bits"]) != 1:
            raise NetlistError(f"port {port} is not split into single bits")
        bit = info["bits"][0]
        if bit in names:
            raise NetlistError(f"ports {names[bit]} and {port} share one net")
        names[bit] = port
    for name, info in sorted(module["netnames"].items()):
        if info.get("hide_name"):
            continue
        for index, bit in enumerate(info["bits"]):
            if isinstance(bit, int) and bit not in names:
                suffix = f"_{index}" if len(info["bits"]) > 1 else ""
                names[bit] = spice_name(name) + suffix
    return names


def net_of(bit, names):
    if not isinstance(bit, int):
        raise NetlistError(f"constant {bit!r} left on a cell pin")
    return names.get(bit, f"n{bit}")


def build_instances(module, kit):
    names = net_names(module)
    instances = []
    for cell_name, cell in module["cells"].items():
        cell_type = cell["type"]
        if cell_type not in kit:
            raise NetlistError(f"{cell_name}: {cell_type} is not a kit cell")
        directions = cell.get("port_directions", {})
        connections = cell["connections"]
        unknown = set(connections) - set(kit[cell_type]["pins"])
        if unknown:
            raise NetlistError(f"{cell_name}: {cell_type} has no pin {sorted(unknown)}")

        outputs = [pin for pin in kit[cell_type]["pins"]
                   if directions.get(pin) == "output" and pin in connections]
        if not outputs:
            raise NetlistError(f"{cell_name}: {cell_type} drives nothing")
        label = net_of(connections[outputs[0]][0], names)

        nodes = []
        for pin in kit[cell_type]["pins"]:
            if pin in SUPPLY_NETS:
                nodes.append(SUPPLY_NETS[pin])
            elif pin in connections:
                nodes.append(net_of(connections[pin][0], names))
            elif directions.get(pin) == "output":
                nodes.append(f"{label}_{pin.lower()}_open")
            else:
                raise NetlistError(f"{cell_name}: input {pin} of {cell_type} is open")
        instances.append({
            "name": "X" + label,
            "type": cell_type,
            "nodes": nodes,
            "inputs": {pin: connections[pin][0] for pin in connections
                       if directions.get(pin) == "input"},
            "outputs": {connections[pin][0] for pin in outputs},
        })
    return instances


# OUTPUT CHECKS

def natural_key(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def strength(cell_type):
    return int(cell_type.rsplit("_", 1)[1])


def check_outputs(module, instances):
    """Every output must come straight from a register, or through one
    inverter from it, and must have at least the _2 drive."""
    driver = {}
    for instance in instances:
        for bit in instance["outputs"]:
            driver[bit] = instance
    for port, info in module["ports"].items():
        if info["direction"] != "output":
            continue
        bit = info["bits"][0]
        if bit not in driver:
            raise NetlistError(f"output {port} has no driver")
        cell = driver[bit]
        if INVERTER_TYPES.match(cell["type"]):
            source = driver.get(cell["inputs"]["A"])
            if source is None or not REGISTER_TYPES.match(source["type"]):
                raise NetlistError(f"output {port} is an inverter of logic, not of a register")
        elif not REGISTER_TYPES.match(cell["type"]):
            raise NetlistError(f"output {port} is driven by {cell['type']}, not a register")
        if strength(cell["type"]) < MIN_OUTPUT_STRENGTH:
            raise NetlistError(f"output {port} is driven by {cell['type']}, below _{MIN_OUTPUT_STRENGTH}")


# SPICE

def write_spice(path, top, module, instances, source):
    ports = list(module["ports"]) + list(SUPPLY_NETS.values())
    registers = [inst for inst in instances if REGISTER_TYPES.match(inst["type"])]
    logic = [inst for inst in instances if inst not in registers]

    lines = [
        f"* Generated by scripts/sequencer_spice.py from the Yosys netlist of {source}.",
        "* Do not edit by hand, rebuild with make sequencer.",
        "",
        f".subckt {top} {' '.join(ports)}",
    ]
    for title, group in (("REGISTERS", registers), ("LOGIC", logic)):
        lines += ["", f"* {title}"]
        for inst in sorted(group, key=lambda item: natural_key(item["name"])):
            lines.append(f"{inst['name']} {' '.join(inst['nodes'])} {inst['type']}")
    lines += ["", f".ends {top}", ""]

    with open(path, "w") as handle:
        handle.write("\n".join(lines))


def main():
    pdk_root = os.environ.get("PDK_ROOT", "")
    parser = argparse.ArgumentParser(
        description="Write the sequencer's Yosys JSON netlist as a SPICE subcircuit of sg13g2 cells.")
    parser.add_argument("json", help="Yosys write_json output")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", default="buka_sequencer")
    parser.add_argument("--cells", default=os.path.join(
        pdk_root, "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"))
    args = parser.parse_args()

    try:
        kit = read_kit_cells(args.cells)
        with open(args.json) as handle:
            design = json.load(handle)
        if args.top not in design.get("modules", {}):
            raise NetlistError(f"{args.json}: no module {args.top}")
        module = design["modules"][args.top]
        instances = build_instances(module, kit)
        check_outputs(module, instances)
        names = [inst["name"] for inst in instances]
        if len(set(names)) != len(names):
            raise NetlistError("two instances share one name")
        source = module.get("attributes", {}).get("src", "").split(":")[0] or args.json
        write_spice(args.output, args.top, module, instances, source)
    except (OSError, ValueError, KeyError, NetlistError) as error:
        sys.exit(f"sequencer_spice: {error}")

    transistors = sum(kit[inst["type"]]["transistors"] for inst in instances)
    print(f"{args.output}: {len(instances)} cells, {transistors} transistors")


if __name__ == "__main__":
    main()
