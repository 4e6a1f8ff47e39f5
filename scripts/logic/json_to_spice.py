#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# json_to_spice.py    gate-level JSON to kit-cell SPICE subcircuit
# ------------------------------------------------------------------------------

import argparse
import json
import os
import re
import sys

CELL_PREFIX = "sky130_fd_sc_hd__"
POWER_PINS  = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
SUPPLIES    = ["vdd", "vss"]
FLOP        = re.compile(r"^sky130_fd_sc_hd__df[a-z]*_\d+$")
BUFFER      = re.compile(r"^sky130_fd_sc_hd__buf_\d+$")
TIE         = re.compile(r"^sky130_fd_sc_hd__conb_\d+$")
BANNED      = re.compile(r"fill|tap|decap|diode")


def fail(message):
    print(f"json_to_spice: {message}", file=sys.stderr)
    sys.exit(1)


def kit_port_orders(path):
    orders = {}
    current = None
    with open(path) as kit:
        for line in kit:
            fields = line.split()
            if current is not None and fields[:1] == ["+"]:
                current.extend(fields[1:])
                continue
            current = None
            if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] not in orders:
                current = orders[fields[1]] = fields[2:]
    return orders


def spice_name(name, joiner="_"):
    name = name.strip().lstrip("\\")
    name = re.sub(r"\[(\d+)\]", joiner + r"\1", name)
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


# A port bit keeps its index without a separator (range[1] is range1)
def port_name(name):
    return spice_name(name, joiner="")


# Net names
def name_nets(module):
    names = {}
    for port, info in module["ports"].items():
        if len(info["bits"]) != 1:
            fail(f"port {port} is a bus, run splitnets -ports first")
        names[info["bits"][0]] = port_name(port)

    ranked = sorted(module["netnames"].items(), key=lambda item: item[1]["hide_name"])
    for net, info in ranked:
        for index, bit in enumerate(info["bits"]):
            if bit in names or isinstance(bit, str):
                continue
            suffix = f"_{index}" if len(info["bits"]) > 1 else ""
            names[bit] = spice_name(net) + suffix

    ports = {info["bits"][0] for info in module["ports"].values()}
    used = set()
    for bit in sorted(names, key=lambda bit: (bit not in ports, bit)):
        name = names[bit]
        while name.lower() in used or name.lower() in SUPPLIES:
            name += "_n"
        names[bit] = name
        used.add(name.lower())
    return names


# Output driver check
def check_outputs(module):
    drivers = {}
    for cell_name, cell in module["cells"].items():
        for pin, direction in cell["port_directions"].items():
            if direction == "output":
                for bit in cell["connections"][pin]:
                    drivers[bit] = cell
    for port, info in module["ports"].items():
        if info["direction"] != "output":
            continue
        bit = info["bits"][0]
        cell = drivers.get(bit)
        while cell is not None and BUFFER.match(cell["type"]):
            cell = drivers.get(cell["connections"]["A"][0])
        if cell is None or not FLOP.match(cell["type"]):
            found = cell["type"] if cell else "no cell"
            fail(f"output {port} is driven by {found}, not by a flip-flop")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", help="Yosys JSON of the mapped design")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", default="phase_sequencer")
    parser.add_argument("--kit", help="kit cell SPICE library")
    args = parser.parse_args()

    kit = args.kit
    if kit is None:
        if "PDK_ROOT" not in os.environ:
            fail("PDK_ROOT is not set")
        kit = os.path.join(os.environ["PDK_ROOT"],
                           "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    kit = os.path.abspath(kit)
    if not os.path.isfile(kit):
        fail(f"kit library {kit} not found")

    with open(args.netlist) as handle:
        design = json.load(handle)
    if args.top not in design["modules"]:
        fail(f"module {args.top} not in {args.netlist}")
    module = design["modules"][args.top]
    orders = kit_port_orders(kit)
    nets = name_nets(module)
    check_outputs(module)

    # Cell instances
    lines = []
    for cell_name in sorted(module["cells"], key=lambda name: (len(name), name)):
        cell = module["cells"][cell_name]
        kind = cell["type"]
        if not kind.startswith(CELL_PREFIX) or kind not in orders:
            fail(f"cell {cell_name} of type {kind} is not a kit cell")
        if BANNED.search(kind[len(CELL_PREFIX):]):
            fail(f"cell {cell_name} of type {kind} is a physical-only cell")

        nodes = []
        for pin in orders[kind]:
            if pin in POWER_PINS:
                nodes.append(POWER_PINS[pin])
                continue
            bits = cell["connections"].get(pin)
            if bits is None and TIE.match(kind):
                nodes.append(f"{spice_name(cell_name)}_{pin.lower()}_open")
                continue
            if bits is None:
                fail(f"pin {pin} of {cell_name} ({kind}) is not connected")
            if len(bits) != 1 or isinstance(bits[0], str):
                fail(f"pin {pin} of {cell_name} ({kind}) is tied to a constant")
            nodes.append(nets[bits[0]])
        extra = set(cell["connections"]) - set(orders[kind])
        if extra:
            fail(f"{cell_name} ({kind}) has pins unknown to the kit: {sorted(extra)}")
        lines.append(f"X{spice_name(cell_name)} {' '.join(nodes)} {kind}")

    ports = [port_name(port) for port in module["ports"]] + SUPPLIES
    with open(args.output, "w") as out:
        out.write(f".include {kit}\n\n")
        out.write(f".subckt {args.top} {' '.join(ports)}\n")
        out.write("\n".join(lines) + "\n")
        out.write(f".ends {args.top}\n")

    flops = sum(1 for cell in module["cells"].values() if FLOP.match(cell["type"]))
    print(f"{args.output}: {len(lines)} cells, {flops} flip-flops")


if __name__ == "__main__":
    main()
