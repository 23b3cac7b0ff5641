# Results table from sign-off runs

import argparse
import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ff_hot")
ESCAPED_BAR = "\0"


class TableError(Exception):
    pass


def rows_of(config):
    """Every [[spec]] row of a configuration and the files it includes, by name."""
    data = tomllib.loads(config.read_text())
    rows = {}
    if "include" in data:
        rows.update(rows_of(Path(data["include"])))
    for spec in data.get("spec", []):
        rows[spec["name"]] = spec
    return rows


def limit_text(spec):
    unit = spec.get("unit", "")
    if "min" in spec and "max" in spec:
        text = f"{spec['min']:g} to {spec['max']:g}"
    elif "max" in spec:
        text = f"≤ {spec['max']:g}"
    elif "min" in spec:
        text = f"≥ {spec['min']:g}"
    else:
        raise TableError(f"row {spec['name']} has no limit")
    return f"{text} {unit}".strip()


def worst(spec, values):
    """The value nearest to, or furthest past, the row's bound."""
    def excess(value):
        return max(value - spec.get("max", float("inf")), spec.get("min", float("-inf")) - value)
    return max(values, key=excess)


def statistics(table_md, rows):
    """The worst figure that the sign-off table gives for each row, keyed by row name."""
    by_about = {spec.get("about"): name for name, spec in rows.items()}
    found = {}
    for line in table_md.read_text().splitlines():
        cells = [cell.strip().replace(ESCAPED_BAR, "|")
                 for cell in line.strip().replace("\\|", ESCAPED_BAR).strip("|").split("|")]
        if len(cells) >= 3 and cells[0] in by_about:
            found[by_about[cells[0]]] = cells[2]
    return found


def table(config, run):
    rows = rows_of(config)
    values_csv, table_md = run / "spec" / "values.csv", run / "spec" / "table.md"
    for path in (values_csv, table_md):
        if not path.is_file():
            raise TableError(f"{path} is missing")

    # collect the values at each corner
    values = {}
    with values_csv.open(newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record["value"])
            except (KeyError, TypeError, ValueError):
                raise TableError(f"{values_csv}: unreadable record {record}") from None
            corner = record["where"].split()[0]
            values.setdefault(record["row"], {}).setdefault(corner, []).append(value)
    stated = statistics(table_md, rows)

    # one line a row, worst value at each corner
    lines = ["| Row | Limit | " + " | ".join(CORNERS) + " |", "|---" * (len(CORNERS) + 2) + "|"]
    for name, spec in rows.items():
        if name not in values:
            raise TableError(f"{values_csv} has no value of row {name}")
        if "samples" in spec:
            if name not in stated:
                raise TableError(f"{table_md} has no figure of row {name}")
            cells = [stated[name] if corner == "tt" else "" for corner in CORNERS]
        else:
            cells = [f"{worst(spec, values[name][corner]):.4g}" if corner in values[name] else ""
                     for corner in CORNERS]
        lines.append(f"| {name} | {limit_text(spec)} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Print the worst value of every row at each corner of a sign-off run.")
    parser.add_argument("config", type=Path, help="the sign-off configuration, for example signoff/dsadc.toml")
    parser.add_argument("run", type=Path, help="its run folder, for example build/signoff/dsadc")
    arguments = parser.parse_args()
    print(f"results table: reading {arguments.run}", file=sys.stderr)
    try:
        print(table(arguments.config, arguments.run))
    except (TableError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"results table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
