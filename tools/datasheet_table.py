"""Write the datasheet's table of figures from a sign-off run's values.csv and the configuration's rows.

usage: python3 tools/datasheet_table.py VALUES_CSV CONFIG.toml DATASHEET.md

The table replaces the lines between the two marker comments in the datasheet. A row of the configuration
with no value in the record, a value that does not parse or a missing marker stops the script.
"""

import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "slow_cold", "fast_hot")
BEGIN = "<!-- figures: written by tools/datasheet_table.py from doc/records/signoff_values.csv -->"
END = "<!-- end of figures -->"

# where each bench's figure comes from
SOURCES = {
    "model": "model against extracted core",
    "logic": "RTL with the model, Verilator",
    "reset": "RTL, Icarus",
    "flow": "sky130hd flow",
    "noise": "extracted core, .noise estimate",
    "integrator_loop": "schematic",
    "integrator_weight": "schematic",
}


class TableError(Exception):
    pass


def rows_of(config_path):
    """[(name, spec)] of every [[spec]] row, the included limits first, in file order."""
    config_path = Path(config_path)
    config = tomllib.loads(config_path.read_text())
    rows = []
    if "include" in config:
        rows += tomllib.loads(Path(config["include"]).read_text()).get("spec", [])
    rows += config.get("spec", [])
    return [(row["name"], row) for row in rows]


def read_values(path):
    """{row: {corner: [(where, value)]}} from a values.csv."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such record")
    found = {}
    with path.open(newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record["value"])
                where = record["where"]
            except (KeyError, TypeError, ValueError):
                raise TableError(f"{path}: a line does not parse: {record}") from None
            corner = where.split()[0]
            if corner not in CORNERS:
                raise TableError(f"{path}: row {record['row']} at unknown corner '{where}'")
            found.setdefault(record["row"], {}).setdefault(corner, []).append((where, value))
    return found


def number(value):
    return f"{value:.3g}" if abs(value) < 1000 else f"{value:,.0f}"


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{number(low)} to {number(high)}"
    if high is not None:
        return f"at most {number(high)}"
    return f"at least {number(low)}"


def cell(values):
    """One corner's figure: the value, or its least and greatest where several runs were made."""
    numbers = [value for _, value in values]
    if len(numbers) == 1:
        return number(numbers[0])
    return f"{number(min(numbers))} to {number(max(numbers))}"


def table(config_path, values_path):
    values = read_values(values_path)
    lines = ["| Row | Limit | tt | slow_cold | fast_hot | Unit | Source |", "|---|---|---|---|---|---|---|"]
    for name, spec in rows_of(config_path):
        bench = spec["figure"].split(".")[0]
        if name not in values:
            raise TableError(f"{values_path}: no value of row {name}")
        figures = [cell(values[name][corner]) if corner in values[name] else "" for corner in CORNERS]
        about = spec.get("about", name) + (" (stretch goal)" if spec.get("stretch") else "")
        source = SOURCES.get(bench, "extracted core")
        lines.append(f"| {about} | {limit_text(spec)} | {' | '.join(figures)} | {spec.get('unit', '')} | "
                     f"{source}, bench `{bench}` |")
    return lines


def write(datasheet_path, lines):
    datasheet_path = Path(datasheet_path)
    text = datasheet_path.read_text().splitlines()
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise TableError(f"{datasheet_path}: the two figure markers are not there once each, in order")
    text = text[:text.index(BEGIN) + 1] + lines + text[text.index(END):]
    datasheet_path.write_text("\n".join(text) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__.splitlines()[2])
    try:
        write(sys.argv[3], table(sys.argv[2], sys.argv[1]))
    except TableError as error:
        sys.exit(f"datasheet_table: {error}")
