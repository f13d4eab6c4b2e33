"""Drift of a model bench's parameters from a committed parameter file."""

# offsets sit near zero, so they are held to an absolute window instead of a share of their value
RELATIVE = 0.005
ABSOLUTE = {"offset_v": 20e-6, "cmp_offset_v": 20e-6}


class DriftError(Exception):
    pass


def read_params(path):
    """`name value` lines; comments after '#'."""
    values = {}
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise DriftError(f"{path}: {error}") from None
    for number, line in enumerate(lines, 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 2:
            raise DriftError(f"{path}:{number}: expected 'name value'")
        try:
            values[words[0]] = float(words[1])
        except ValueError:
            raise DriftError(f"{path}:{number}: {words[1]} is not a number") from None
    return values


def drift(measured, committed):
    """The worst drift as a share of its tolerance, the parameter it belongs to and one line per parameter."""
    missing = sorted(set(committed) ^ set(measured))
    if missing:
        raise DriftError(f"parameters in only one of the two sets: {', '.join(missing)}")
    worst, worst_name, lines = -1.0, "", []
    for name in sorted(committed):
        old, new = committed[name], measured[name]
        tolerance = ABSOLUTE.get(name, RELATIVE * abs(old))
        if tolerance == 0:
            share = 0.0 if new == old else float("inf")
        else:
            share = abs(new - old) / tolerance
        lines.append(f"{name} committed {old:.6g} measured {new:.6g} drift {share:.3g} of its tolerance")
        if share > worst:
            worst, worst_name = share, name
    return worst, worst_name, lines
