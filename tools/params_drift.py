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
    worst, worst_name, lines = -1.0, "", []
    # a parameter in one set only drifts without bound, so a renamed or new parameter fails the row but not the run
    for name in sorted(set(committed) ^ set(measured)):
        lines.append(f"{name} only in the {'committed' if name in committed else 'measured'} set")
        worst, worst_name = float("inf"), name
    for name in sorted(set(committed) & set(measured)):
        old, new = committed[name], measured[name]
        tolerance = ABSOLUTE.get(name, RELATIVE * abs(old))
        if tolerance == 0:
            share = 0.0 if new == old else float("inf")
        else:
            share = abs(new - old) / tolerance
        lines.append(f"{name} committed {old:.6g} measured {new:.6g} drift {share:.3g} of its tolerance")
        if share > worst:
            worst, worst_name = share, name
    if worst < 0:
        raise DriftError("no parameters")
    return worst, worst_name, lines
