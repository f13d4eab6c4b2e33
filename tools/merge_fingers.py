#!/usr/bin/env python3
"""Merge the parallel MOSFET fingers of an extracted netlist into one instance each."""
import argparse
import re
import sys

FET = re.compile(r"^sky130_fd_pr__[np]fet_\w+$", re.I)
AREAS = ("ad", "as", "pd", "ps")


class MergeError(Exception):
    pass


def logical_lines(text):
    """Lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def parse_fet(line):
    """(name, [d, g, s, b], model, {param: text}) of an X line whose model is a kit MOSFET, else None."""
    words = line.split()
    if not words or words[0][0] not in "xX":
        return None
    positional = [word for word in words[1:] if "=" not in word]
    params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    if not positional or not FET.match(positional[-1]):
        return None
    if len(positional) != 5:
        raise MergeError(f"{words[0]}: a MOSFET needs four nodes and a model, got {' '.join(positional)}")
    if any(key.lower() in ("m", "mult", "nf") for key in params):
        raise MergeError(f"{words[0]}: already multiplied ({' '.join(words[6:])})")
    lowered = {key.lower(): value for key, value in params.items()}
    for key in AREAS + ("w", "l"):
        if key not in lowered:
            raise MergeError(f"{words[0]}: no {key}")
        try:
            float(lowered[key])
        except ValueError:
            raise MergeError(f"{words[0]}: {key}={lowered[key]} is not a number") from None
    return words[0], positional[:4], positional[4], lowered


def merge(text):
    """The netlist with every group of fingers that share gate, bulk, the pair of channel nodes, model, w and l
    written as one instance with m and mult set to their count, and their diffusion areas and perimeters averaged
    in the first finger's orientation. The kit scales mismatch by 1/sqrt(w l mult), so the one draw of the merged
    instance has the spread of the fingers' mean."""
    lines = logical_lines(text)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise MergeError("no .subckt")
    groups, order, subcircuit = {}, [], None
    for line in lines:
        fet = parse_fet(line)
        if fet is None:
            if line.lower().startswith(".subckt"):
                subcircuit = line.split()[1]
            order.append(line)
            continue
        name, (drain, gate, source, bulk), model, params = fet
        key = (subcircuit, model.lower(), gate, bulk, frozenset((drain, source)), params["w"], params["l"])
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append((fet, line))

    out = []
    for item in order:
        if isinstance(item, str):
            out.append(item)
            continue
        members = [fet for fet, _ in groups[item]]
        if len(members) == 1:
            out.append(groups[item][0][1])
            continue
        name, (drain, gate, source, bulk), model, params = members[0]
        totals = dict.fromkeys(AREAS, 0.0)
        for _, nodes, _, each in members:
            flipped = nodes[0] != drain
            totals["ad"] += float(each["as" if flipped else "ad"])
            totals["as"] += float(each["ad" if flipped else "as"])
            totals["pd"] += float(each["ps" if flipped else "pd"])
            totals["ps"] += float(each["pd" if flipped else "ps"])
        count = len(members)
        areas = " ".join(f"{key}={totals[key] / count:.6g}" for key in AREAS)
        out.append(f"{name} {drain} {gate} {source} {bulk} {model} {areas} w={params['w']} l={params['l']} "
                   f"mult={count} m={count}")
    return "\n".join(out) + "\n", sum(len(members) for members in groups.values()), len(groups)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", help="netlist from signoff extract")
    parser.add_argument("target")
    args = parser.parse_args(argv)
    try:
        with open(args.source) as handle:
            text, fingers, devices = merge(handle.read())
    except (OSError, MergeError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    if fingers == 0:
        print(f"merge_fingers: {args.source} holds no MOSFET", file=sys.stderr)
        return 1
    with open(args.target, "w") as handle:
        handle.write(f"* {args.source} with its parallel fingers merged by tools/merge_fingers.py (generated)\n")
        handle.write(text)
    print(f"merge_fingers: {fingers} fingers into {devices} instances")
    return 0


if __name__ == "__main__":
    sys.exit(main())
