#!/usr/bin/env python3
"""The controller's Yosys gate netlist as an XSPICE digital subcircuit.

Reads the JSON that `make xspice` writes with Yosys (rtl/rx_controller.sv mapped to two-input
gates, multiplexers and flip-flops with an asynchronous reset or set) and writes
`.subckt rx_controller_gates` with XSPICE gates, so that the channel decks simulate the
controller inside ngspice's own event-driven simulation. Unlike a co-simulation, that
simulation is stepped back with the analog one when ngspice shortens a step, so the analog
step may be longer than half a clk period.

Ports follow the module's port order, each vector least significant bit first (code_in0 ...
code_in5). Every gate and flip-flop has a 1 ps delay: the clk edge reaches a flip-flop before
the data that the same edge changes, and the outputs settle well inside a clk period.
"""

import argparse
import json
import sys

DELAY = "1p"

GATES = {
    "$_AND_": ("d_and", ["A", "B"]),
    "$_NAND_": ("d_nand", ["A", "B"]),
    "$_OR_": ("d_or", ["A", "B"]),
    "$_NOR_": ("d_nor", ["A", "B"]),
    "$_XOR_": ("d_xor", ["A", "B"]),
    "$_XNOR_": ("d_xnor", ["A", "B"]),
    "$_ANDNOT_": ("d_and", ["A", "~B"]),   # A & ~B
    "$_ORNOT_": ("d_or", ["A", "~B"]),     # A | ~B
}


class NetlistError(Exception):
    pass


def port_bits(module):
    """(direction, node name, bit) for every port bit, in port order, least significant bit first."""
    out = []
    for name, port in module["ports"].items():
        bits = port["bits"]
        for index, bit in enumerate(bits):
            node = name if len(bits) == 1 else f"{name}{index}"
            out.append((port["direction"], node, bit))
    return out


def convert(data, top):
    if top not in data.get("modules", {}):
        raise NetlistError(f"no module {top} in the JSON")
    module = data["modules"][top]
    ports = port_bits(module)
    for direction, node, _ in ports:
        if direction not in ("input", "output"):
            raise NetlistError(f"port {node} is {direction}")

    inputs = {bit: node for direction, node, bit in ports if direction == "input"}

    def net(bit):
        if bit in ("0", "1"):
            return f"const{bit}"
        if bit in ("x", "z"):
            raise NetlistError(f"undriven bit '{bit}' in the netlist")
        return inputs.get(bit, f"n{bit}")

    lines = []
    used_const = set()

    def connect(bits, invert=False):
        if len(bits) != 1:
            raise NetlistError(f"a gate pin with {len(bits)} bits")
        node = net(bits[0])
        if node.startswith("const"):
            used_const.add(node)
        return ("~" if invert else "") + node

    counts = {}
    for name, cell in module["cells"].items():
        kind = cell["type"]
        pins = cell["connections"]
        counts[kind] = counts.get(kind, 0) + 1
        label = f"a{len(lines)}"
        if kind in GATES:
            model, order = GATES[kind]
            ins = [connect(pins[pin.lstrip("~")], pin.startswith("~")) for pin in order]
            lines.append(f"{label} [{' '.join(ins)}] {connect(pins['Y'])} xc_{model[2:]}")
        elif kind == "$_NOT_":
            lines.append(f"{label} {connect(pins['A'])} {connect(pins['Y'])} xc_inverter")
        elif kind == "$_MUX_":
            # Y = S ? B : A, as (A & ~S) | (B & S)
            a, b, s, y = (connect(pins[pin]) for pin in ("A", "B", "S", "Y"))
            lines.append(f"{label}a [{a} ~{s}] {label}_a xc_and")
            lines.append(f"{label}b [{b} {s}] {label}_b xc_and")
            lines.append(f"{label} [{label}_a {label}_b] {y} xc_or")
        elif kind in ("$_DFF_P_", "$_DFF_PN0_", "$_DFF_PN1_", "$_DFF_PP0_", "$_DFF_PP1_"):
            d, c, q = connect(pins["D"]), connect(pins["C"]), connect(pins["Q"])
            set_pin = reset_pin = "null"
            if kind != "$_DFF_P_":
                r = connect(pins["R"], invert=kind[-3] == "N")
                if kind.endswith("0_"):
                    reset_pin = r
                else:
                    set_pin = r
            lines.append(f"{label} {d} {c} {set_pin} {reset_pin} {q} null xc_dff")
        else:
            raise NetlistError(f"cell {name} of type {kind} has no XSPICE form")

    # every output port gets a buffer, so that aliased, constant and input-driven outputs all work
    for direction, node, bit in ports:
        if direction == "output":
            lines.append(f"a_{node} {connect([bit])} {node} xc_buffer")

    header = [
        f"* {top} as XSPICE gates, made by tools/xspice_controller.py from the Yosys netlist of rtl/rx_controller.sv",
        "* (make xspice); generated, do not edit",
        "* cells: " + ", ".join(f"{count} {kind}" for kind, count in sorted(counts.items())),
        f".subckt {top}_gates " + " ".join(node for _, node, _ in ports),
    ]
    consts = []
    if "const0" in used_const:
        consts.append("a_const0 const0 xc_pulldown")
    if "const1" in used_const:
        consts.append("a_const1 const1 xc_pullup")
    models = [
        f".model xc_{name} d_{name} rise_delay={DELAY} fall_delay={DELAY}"
        for name in ("and", "nand", "or", "nor", "xor", "xnor", "inverter", "buffer")
    ] + [
        f".model xc_dff d_dff clk_delay={DELAY} set_delay={DELAY} reset_delay={DELAY}",
        ".model xc_pulldown d_pulldown",
        ".model xc_pullup d_pullup",
    ]
    return "\n".join(header + consts + lines + models + [f".ends {top}_gates", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("json")
    parser.add_argument("output")
    parser.add_argument("--top", default="rx_controller")
    args = parser.parse_args(argv)
    try:
        with open(args.json) as handle:
            data = json.load(handle)
        text = convert(data, args.top)
    except (OSError, ValueError, KeyError, NetlistError) as error:
        print(f"xspice_controller: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
