"""The datasheet's results table, written from the values that `signoff run` leaves."""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

from yelmir.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
CONFIGS = ["yelmir", "yelmir_core"]
NETLISTS = {
    ("yelmir", "integrator_loop"): "integrator schematic",
    ("yelmir", "model"): "model, fitted to block runs of the extracted core and integrator schematic",
    ("yelmir_core", "loop"): "core extracted",
}
BOTH = "core extracted, integrator schematic"


def rows_of(config):
    """Every [[spec]] row of a configuration and of the files that it includes."""
    path = ROOT / "signoff" / f"{config}.toml"
    text = tomllib.loads(path.read_text())
    rows = list(text.get("spec", []))
    if "include" in text:
        rows = list(tomllib.loads((ROOT / text["include"]).read_text()).get("spec", [])) + rows
    return rows


def read_values(path):
    try:
        with open(path, newline="") as file:
            table = list(csv.DictReader(file))
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error.strerror}") from None
    if not table or not {"row", "where", "value"} <= set(table[0]):
        raise MeasureError(f"{path} has no row, where and value columns")
    values = {}
    for entry in table:
        try:
            value = float(entry["value"])
        except ValueError:
            raise MeasureError(f"{path}: {entry['row']} at {entry['where']} has the value {entry['value']!r}") from None
        values.setdefault(entry["row"], []).append((entry["where"], value))
    return values


def meets(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


def cell_text(row, found):
    """The worst figure at one corner, with the conditions that differ from the corner's own."""
    if not found:
        return "not run"
    if row.get("statistic") == "3sigma":
        low, high = min(value for _, value in found), max(value for _, value in found)
        return f"{low:.4g} to {high:.4g} (mean minus and plus 3 sigma of {row['samples']} samples)"
    worst = None
    for where, value in found:
        badness = -value if "min" in row else value
        if worst is None or badness > worst[0]:
            worst = (badness, where, value)
    _, where, value = worst
    extra = " ".join(word for word in where.split()[1:] if not word.startswith("x="))
    return f"{value:.4g}" + (f" ({extra})" if extra else "")


def table(value_paths):
    header = ["Row", "Limit", *CORNERS, "Netlist", "Status"]
    lines = [".. list-table::", "   :header-rows: 1", "", *(f"   {'*' if index == 0 else ' '} - {text}"
                                                           for index, text in enumerate(header))]
    unmet = []
    for config, path in zip(CONFIGS, value_paths):
        values = read_values(path)
        for row in rows_of(config):
            found = values.get(row["name"], [])
            bench = row["figure"].split(".")[0]
            cells = [cell_text(row, [(where, value) for where, value in found if where.split()[0].rstrip(",") == corner])
                     if corner in row.get("corners", ["tt"] if "samples" in row else CORNERS) else "" for corner in CORNERS]
            if not found:
                status = "not measured"
            elif all(meets(row, value) for _, value in found):
                status = "met" + (" (stretch)" if row.get("stretch") else "")
            else:
                status = "missed" + (" (stretch, gates nothing)" if row.get("stretch") else "")
                if not row.get("stretch"):
                    unmet.append(row["name"])
            about = row.get("about", row["name"]) + ("" if config == "yelmir" else f" ({config})")
            entries = [about, limit_text(row), *cells, NETLISTS.get((config, bench), BOTH), status]
            lines += [f"   * - {entries[0]}", *(f"     - {entry}" for entry in entries[1:])]
    return lines + [""], unmet


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m yelmir.results_table")
    parser.add_argument("folder", type=Path, help="signoff's output folder, holding NAME/spec/values.csv for each configuration")
    parser.add_argument("output", type=Path)
    parser.add_argument("--run", required=True, help="words that name the run, for the table's first line")
    arguments = parser.parse_args(argv)
    try:
        lines, unmet = table([arguments.folder / config / "spec" / "values.csv" for config in CONFIGS])
    except MeasureError as error:
        print(f"results table: {error}", file=sys.stderr)
        return 1
    heading = [
        ".. Generated by python -m yelmir.results_table from the values that signoff run wrote.",
        "",
        f"Every figure below comes from {arguments.run}. Each cell is the worst figure at that corner",
        "over the span ends and conditions that the row asks for, which are named where they differ",
        "from the corner's own.",
        "",
    ]
    arguments.output.write_text("\n".join(heading + lines))
    print(f"results table: written to {arguments.output}; {len(unmet)} binding rows missed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
