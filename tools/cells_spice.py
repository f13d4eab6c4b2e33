#!/usr/bin/env python3
import argparse
import json
import re
import sys
from pathlib import Path

POWER = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
OUTPUTS = {"X", "Y", "Q", "Q_N", "HI", "LO", "COUT", "SUM", "GCLK"}
CLOCK_BUFFER = "sky130_fd_sc_hd__clkbuf_16"


class NetlistError(Exception):
    pass


def cell_ports(kit_spice):
    ports = {}
    lines = Path(kit_spice).read_text().replace("\n+", " ").splitlines()
    for line in lines:
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            ports[words[1]] = words[2:]
    if not ports:
        raise NetlistError(f"no .subckt in {kit_spice}")
    return ports


def cell_bodies(kit_spice, names):
    """The kit's own .subckt text of each named cell, in the order given."""
    bodies = {}
    current = None
    for line in Path(kit_spice).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1] in names:
            current = [line]
        elif current is not None:
            current.append(line)
            if words and words[0].lower() == ".ends":
                bodies[current[0].split()[1]] = "\n".join(current)
                current = None
    missing = [name for name in names if name not in bodies]
    if missing:
        raise NetlistError(f"no whole .subckt for {', '.join(missing)} in {kit_spice}")
    return [bodies[name] for name in names]


def net_names(module):
    names = {}
    for name, port in module["ports"].items():
        bits = port["bits"]
        for index, bit in enumerate(bits):
            names.setdefault(bit, name if len(bits) == 1 else f"{name}{index}")
    for name, net in sorted(module["netnames"].items()):
        if net.get("hide_name"):
            continue
        for index, bit in enumerate(net["bits"]):
            plain = re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\"))
            names.setdefault(bit, plain if len(net["bits"]) == 1 else f"{plain}_{index}")
    return names


def clock_tree(clock, sinks, leaves, kit):
    """A root buffer and `leaves` leaf buffers on the clock port, as the flow's clock tree synthesis
    builds it; sinks (instance, pin) are shared out in runs of consecutive instances."""
    if CLOCK_BUFFER not in kit:
        raise NetlistError(f"the kit has no {CLOCK_BUFFER}")
    if not sinks:
        raise NetlistError(f"no cell pin is on the clock {clock}")
    if not 1 <= leaves <= len(sinks):
        raise NetlistError(f"{leaves} leaf buffers for {len(sinks)} clock pins")

    def buffer(name, source, drain):
        nodes = [POWER.get(pin, {"A": source, "X": drain}.get(pin)) for pin in kit[CLOCK_BUFFER]]
        if None in nodes:
            raise NetlistError(f"{CLOCK_BUFFER} has pins {kit[CLOCK_BUFFER]}")
        return f"{name} {' '.join(nodes)} {CLOCK_BUFFER}"

    lines = [buffer(f"x{clock}_root", clock, f"{clock}_root")]
    lines += [buffer(f"x{clock}_leaf{leaf}", f"{clock}_root", f"{clock}_leaf{leaf}") for leaf in range(leaves)]
    rewired = {sink: f"{clock}_leaf{index * leaves // len(sinks)}" for index, sink in enumerate(sinks)}
    return lines, rewired


def convert(netlist, kit_spice, top, subckt, clock=None, leaves=0):
    design = json.loads(Path(netlist).read_text())
    if top not in design.get("modules", {}):
        raise NetlistError(f"no module {top} in {netlist}")
    module = design["modules"][top]
    kit = cell_ports(kit_spice)
    names = net_names(module)

    def node(bit):
        if bit == "0":
            return "vss"
        if bit == "1":
            return "vdd"
        if isinstance(bit, str):
            raise NetlistError(f"undefined bit {bit!r} in {netlist}")
        return names.get(bit, f"n{bit}")

    ports = ["vdd", "vss"]
    for name, port in module["ports"].items():
        bits = port["bits"]
        ports += [name] if len(bits) == 1 else [f"{name}{index}" for index in reversed(range(len(bits)))]

    cells = sorted(module["cells"].items())
    rewired = {}
    tree = []
    if clock is not None:
        if clock not in module["ports"] or len(module["ports"][clock]["bits"]) != 1:
            raise NetlistError(f"no one-bit port {clock} in {top}")
        bit = module["ports"][clock]["bits"][0]
        sinks = [(name, pin) for name, cell in cells for pin, bits in sorted(cell["connections"].items())
                 if bits == [bit]]
        tree, rewired = clock_tree(clock, sinks, leaves, kit)

    lines = [f".subckt {subckt} {' '.join(ports)}", *tree]
    for index, (name, cell) in enumerate(cells):
        if cell["type"] not in kit:
            raise NetlistError(f"cell {cell['type']} is not in {kit_spice}")
        nodes = []
        for pin in kit[cell["type"]]:
            if pin in POWER:
                nodes.append(POWER[pin])
            elif (name, pin) in rewired:
                nodes.append(rewired[name, pin])
            elif pin in cell["connections"]:
                bits = cell["connections"][pin]
                if len(bits) != 1:
                    raise NetlistError(f"pin {pin} of {name} is {len(bits)} bits wide")
                nodes.append(node(bits[0]))
            elif pin in OUTPUTS:
                nodes.append(f"open{index}_{pin.lower()}")
            else:
                raise NetlistError(f"input {pin} of {cell['type']} is not connected in {name}")
        lines.append(f"x{index} {' '.join(nodes)} {cell['type']}")
    lines.append(f".ends {subckt}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    parser.add_argument("kit_spice")
    parser.add_argument("output")
    parser.add_argument("--top", default="rx_controller")
    parser.add_argument("--subckt", default="rx_controller_cells")
    parser.add_argument("--clock", help="clock port that gets a tree of kit clock buffers")
    parser.add_argument("--leaves", type=int, default=8, help="leaf buffers of the clock tree")
    parser.add_argument("--kit-cells", help="also write the kit's subcircuits of the cells used here")
    args = parser.parse_args(argv)
    try:
        lines = convert(args.netlist, args.kit_spice, args.top, args.subckt, args.clock, args.leaves)
        used = sorted({line.split()[-1] for line in lines[1:-1]})
        bodies = cell_bodies(args.kit_spice, used) if args.kit_cells else []
    except (NetlistError, OSError, ValueError, KeyError) as error:
        print(f"cells_spice: {error}", file=sys.stderr)
        return 1
    header = f"* generated by tools/cells_spice.py from {args.netlist}: kit standard cells, {len(lines) - 2} instances"
    if args.clock:
        header += f", {args.clock} through a root and {args.leaves} leaf {CLOCK_BUFFER}"
    Path(args.output).write_text("\n".join([header, *lines]) + "\n")
    if args.kit_cells:
        note = f"* copied by tools/cells_spice.py from {args.kit_spice}: the {len(used)} kit cells of {args.output}"
        Path(args.kit_cells).write_text("\n".join([note, *bodies]) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
