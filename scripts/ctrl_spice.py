#!/usr/bin/env python3
"""Controller gate netlist to SPICE."""

import argparse
import os
import re
import sys

PORTS = (["CLK4", "RST_N", "WE"]
         + [f"A{bit}" for bit in range(4)]
         + [f"D{bit}" for bit in range(16)]
         + ["PRE_B", "WLEN", "RDEN", "RISO_B", "WEN"]
         + [f"PA{bit}" for bit in range(4)]
         + [f"PB{bit}" for bit in range(4)]
         + [f"DL{bit}" for bit in range(16)])
SUPPLY = {"VPWR": "VDDC", "VPB": "VDDC", "VGND": "VSSC", "VNB": "VSSC"}
KIT_PREFIX = "sky130_fd_sc_hd__"

# Outputs that a cell may leave open, as the tie cell does with the level it does not drive
OPEN_OUTPUTS = {"sky130_fd_sc_hd__conb_1": {"HI", "LO"}}

# Cells with supply pins alone that a placed netlist may hold: fill, tap and decap cells
SUPPLY_ONLY = re.compile(r"sky130_fd_sc_hd__(?:fill|tap|decap)\w*")
SCRIPT = "scripts/ctrl_spice.py"

IDENT = r"(?:\\\S+\s|[A-Za-z_][A-Za-z0-9_$]*(?:\[\d+\])?)"
DECLARATION = re.compile(r"(input|output) (?:\[(\d+):(\d+)\] )?(\S+)")
BIT_SELECT = re.compile(r"^(.*)\[(\d+)\]$")


class NetlistError(Exception):
    pass


def fail(message):
    raise NetlistError(message)


def kit_pins(kit_path):
    with open(kit_path) as kit:
        text = kit.read()
    text = re.sub(r"\n\+", " ", text)
    pins = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            pins[fields[1]] = fields[2:]
    return pins


def plain_name(name, is_port):
    name = name.strip().lstrip("\\")
    match = BIT_SELECT.match(name)
    if match:
        base, index = match.groups()
        if is_port:
            base = base.replace("_", "")
        name = f"{base}{index}"
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def parse_netlist(path):
    with open(path) as netlist:
        text = netlist.read()
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)

    modules = re.findall(r"\bmodule\s+(\S+)\s*\(", text)
    if modules != ["ctrl"]:
        fail(f"expected one module ctrl in {path}, found {modules}")
    body = text[text.index("module"):text.rindex("endmodule")]
    body = body[body.index(";") + 1:]

    ports = set()
    aliases = {}
    instances = []
    for statement in body.split(";"):
        statement = " ".join(statement.split())
        if not statement:
            continue
        keyword = statement.split()[0]
        if keyword in ("input", "output"):
            match = DECLARATION.fullmatch(statement)
            if not match:
                fail(f"cannot parse port: {statement}")
            _, msb, lsb, port = match.groups()
            if msb is None:
                ports.add(port)
            else:
                low, high = sorted((int(msb), int(lsb)))
                ports.update(f"{port}[{bit}]" for bit in range(low, high + 1))
            continue
        if keyword == "wire":
            continue
        if keyword == "assign":
            match = re.fullmatch(rf"assign ({IDENT}) ?= ?({IDENT})", statement + " ")
            if not match:
                fail(f"unsupported assignment: {statement}")
            aliases[match.group(1).strip()] = match.group(2).strip()
            continue
        match = re.fullmatch(rf"(\S+) ({IDENT}) ?\((.*)\)", statement)
        if not match:
            fail(f"cannot parse statement: {statement}")
        cell, name, pin_text = match.groups()
        connections = {}
        for pin, net in re.findall(rf"\.(\w+) ?\(\s*({IDENT})?\s*\)", pin_text + " "):
            connections[pin] = net.strip() if net else None
        leftover = re.sub(rf"\.(\w+) ?\(\s*({IDENT})?\s*\)", "", pin_text + " ")
        if leftover.strip(" ,"):
            fail(f"instance {name.strip()}: unsupported connection '{leftover.strip()}'")
        instances.append((cell, name.strip(), connections))
    return ports, aliases, instances


def build_spice(netlist_path, kit_path):
    ports, aliases, instances = parse_netlist(netlist_path)
    pins = kit_pins(kit_path)

    # Check the port set
    port_names = {plain_name(port, True): port for port in ports}
    if sorted(port_names) != sorted(PORTS):
        missing = sorted(set(PORTS) - set(port_names))
        extra = sorted(set(port_names) - set(PORTS))
        fail(f"port mismatch, missing {missing}, extra {extra}")
    for alias in aliases:
        if alias in ports:
            fail(f"port {alias} is driven by an assignment, insert a buffer instead")

    # Name the nets
    def net_name(net):
        while net in aliases:
            net = aliases[net]
        return plain_name(net, net in ports)

    owners = {}
    for _, _, connections in instances:
        for net in connections.values():
            if net is None:
                continue
            while net in aliases:
                net = aliases[net]
            owners.setdefault(plain_name(net, net in ports), set()).add(net)
    clash = sorted(name for name, nets in owners.items() if len(nets) > 1)
    clash += sorted(name for name, nets in owners.items()
                    if name in SUPPLY.values() or (name in PORTS and not nets & ports))
    if clash:
        fail(f"net names clash: {clash}")

    # Write one line per cell
    lines = [f"* ctrl netlist, generated by {SCRIPT} from {netlist_path}, do not edit",
             "",
             ".subckt ctrl " + " ".join(PORTS[:23]),
             "+ " + " ".join(PORTS[23:36]),
             "+ " + " ".join(PORTS[36:]) + " VDDC VSSC"]
    floating = 0
    counts = {}
    for cell, name, connections in instances:
        if not cell.startswith(KIT_PREFIX):
            fail(f"instance {name} is not a kit cell: {cell}")
        if cell not in pins:
            fail(f"cell {cell} is missing from {kit_path}")
        order = pins[cell]
        signal_pins = [pin for pin in order if pin not in SUPPLY]
        if not signal_pins and not SUPPLY_ONLY.fullmatch(cell):
            fail(f"instance {name} ({cell}) has supply pins alone, "
                 "but is no fill, tap or decap cell")
        unknown = sorted(set(connections) - set(signal_pins))
        if unknown:
            fail(f"instance {name} ({cell}): pins {unknown} not in the kit subcircuit")
        unconnected = sorted(set(signal_pins) - set(connections) - OPEN_OUTPUTS.get(cell, set()))
        if unconnected:
            fail(f"instance {name} ({cell}): kit pins {unconnected} not connected")
        nodes = []
        for pin in order:
            if pin in SUPPLY:
                nodes.append(SUPPLY[pin])
            elif connections.get(pin) is None:
                floating += 1
                nodes.append(f"float{floating}")
            else:
                nodes.append(net_name(connections[pin]))
        lines.append(f"X{plain_name(name, False)} {' '.join(nodes)} {cell}")
        counts[cell] = counts.get(cell, 0) + 1
    lines += [".ends ctrl", ""]
    return "\n".join(lines), counts


def main():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default="build/ctrl/ctrl_final.v")
    parser.add_argument("--kit", default=os.path.join(
        pdk_root, "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"))
    parser.add_argument("--out", default="build/ctrl/ctrl.sp")
    args = parser.parse_args()

    print(f"ctrl_spice: reading {args.netlist}")
    try:
        text, counts = build_spice(args.netlist, args.kit)
    except (NetlistError, OSError) as error:
        sys.exit(f"ctrl_spice: error: {error}")
    with open(args.out, "w") as out:
        out.write(text)
    for cell in sorted(counts):
        print(f"ctrl_spice: {counts[cell]:4d} {cell}")
    print(f"ctrl_spice: wrote {args.out} with {sum(counts.values())} cells")


if __name__ == "__main__":
    main()
