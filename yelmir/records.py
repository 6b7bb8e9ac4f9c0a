"""Runs too long for CI: corner crossings, a 200-sample mismatch run and the core with its wire
resistance, written as tables."""

import argparse
import csv
import itertools
import json
import math
import subprocess
import sys
import tomllib
from pathlib import Path

from yelmir.measure import MeasureError, read_values

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "yelmir.toml"

PROCESSES = ["tt", "ss", "ff", "sf", "fs"]
SUPPLIES = [1.62, 1.98]
TEMPERATURES = [-40, 125]
PASSIVES = ["low", "high"]

# each block's shortest bench, held to its binding limit
CROSSING_ROWS = [
    ("nonlinearity", "linearity.nonlinearity_pct", "max", 0.1, "%", {}),
    ("phase_margin", "loop.phase_margin_deg", "min", 50, "deg", {"x": [-0.2, 0.4]}),
    ("integrator_phase_margin", "integrator_loop.phase_margin_deg", "min", 50, "deg", {}),
    ("startup", "startup.settle_us", "max", 20, "us", {"x": [-0.2, 0.4]}),
    ("channel", "channel.line_error_pct", "max", 0.3, "%", {}),
]
STRETCH_NONLINEARITY = 0.05
SAMPLES = 200
WIRE_CORNERS = ["tt", "ss_cold", "ff_hot"]
WIRE_PATIENCE = 3
LIMITS = ROOT / "signoff" / "yelmir.limits.toml"


def toml_value(value):
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    return repr(value)


def table(name, entries):
    lines = [f"[[{name}]]"]
    lines += [f"{key} = {toml_value(value)}" for key, value in entries.items()]
    return "\n".join(lines) + "\n"


def project_cells():
    return tomllib.loads(CONFIG.read_text())["cell"]


def netlist_sentence(cells):
    """What the decks simulate, from the cells of the configuration."""
    def listing(names):
        return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]

    drawn = [cell["name"] for cell in cells if cell.get("layout")]
    schematic_only = [cell["name"] for cell in cells if not cell.get("layout")]
    parts = []
    if drawn:
        one = len(drawn) == 1
        parts.append(f"{listing(drawn)} as Magic extracts {'it from its drawn layout' if one else 'them from their drawn layouts'}")
    if schematic_only:
        parts.append(f"{listing(schematic_only)} as {'its schematic' if len(schematic_only) == 1 else 'their schematics'}")
    return f"The decks simulate {' and '.join(parts)}, with the Cf units as kit devices."


def crossing_corners():
    corners = []
    for process, vdd, temp, passive in itertools.product(PROCESSES, SUPPLIES, TEMPERATURES, PASSIVES):
        name = f"{process}_{str(vdd).replace('.', 'v')}_{'m40' if temp < 0 else temp}_{passive}"
        corners.append({"name": name, "process": process, "vdd": vdd, "temp": temp, "res": passive, "cap": passive})
    return corners


def write_crossing_config(folder):
    """A scratch configuration with the project's cells and benches at every crossing corner."""
    project = tomllib.loads(CONFIG.read_text())
    text = 'kind = "models"\nkit = "sky130"\n\n[models]\nno_liberty = "crossing runs of the analog rows"\n\n'
    text += "[spice]\n" + "".join(f"{key} = {toml_value(value)}\n" for key, value in project["spice"].items()) + "\n"
    for corner in crossing_corners():
        text += table("corner", corner) + "\n"
    for cell in project["cell"]:
        text += table("cell", cell) + "\n"
    for bench in project["bench"]:
        text += table("bench", bench) + "\n"
    for name, figure, bound, limit, unit, at in CROSSING_ROWS:
        row = {"name": name, "figure": figure, bound: limit, "unit": unit}
        if at:
            row["at"] = at
        text += table("spec", row) + "\n"
    path = folder / "crossings.toml"
    path.write_text(text)
    return path


def run_signoff(arguments):
    print("running:", " ".join(str(word) for word in arguments), flush=True)
    result = subprocess.run(arguments, cwd=ROOT, text=True, capture_output=True)
    return result.returncode, result.stdout + result.stderr


def crossings(folder, cores, rerun=True):
    folder.mkdir(parents=True, exist_ok=True)
    status = 0
    if rerun:
        config = write_crossing_config(folder)
        benches = sorted({figure.split(".")[0] for _, figure, *_ in CROSSING_ROWS})
        status, output = run_signoff(["signoff", "sim", str(config.relative_to(ROOT)), *benches, "-j", str(cores),
                                      "--out", str((folder / "run").relative_to(ROOT))])
        (folder / "sim.log").write_text(output)
    values = folder / "run" / "spec" / "values.csv"
    if not values.exists():
        raise SystemExit(f"crossings: signoff sim wrote no values (exit {status}); see {folder / 'sim.log'}")
    rows = list(csv.DictReader(values.open()))
    limits = {name: (bound, limit, unit) for name, _, bound, limit, unit, _ in CROSSING_ROWS}
    corners = [corner["name"] for corner in crossing_corners()]

    lines = [
        "Corner crossings",
        "================",
        "",
        "Generated by ``make crossings`` (``python -m yelmir.records crossings``), which runs",
        f"``signoff sim`` on a scratch configuration of {len(corners)} corners: every process, 1.62 and",
        "1.98 V, -40 and 125 C, and low and high passives, with the cells and benches of",
        "``signoff/yelmir.toml``. Every figure is listed, failures too. A corner and row with no figure",
        "is listed as missing.",
        "",
    ]
    columns = [(name, x) for name, *_, at in CROSSING_ROWS for x in at.get("x", [None])]
    values = {(row["row"], row["where"]): float(row["value"]) for row in rows}
    lines += ["Limits: " + ", ".join(
        f"{name} {'at least' if bound == 'min' else 'at most'} {limit} {unit}" for name, _, bound, limit, unit, _ in CROSSING_ROWS) + ".",
        netlist_sentence(project_cells()),
        "", ".. list-table::", "   :header-rows: 1", "", "   * - Corner"]
    lines += [f"     - {name}" + (f" x = {x}" if x is not None else "") for name, x in columns]
    misses = []
    for corner in corners:
        lines.append(f"   * - {corner}")
        for name, x in columns:
            where = corner + (f" x={x}" if x is not None else "")
            bound, limit, unit = limits[name]
            if (name, where) not in values:
                misses.append(f"{name} at {where}: no figure")
                lines.append("     - none")
                continue
            value = values[(name, where)]
            met = value >= limit if bound == "min" else value <= limit
            note = "" if met else " (missed)"
            if name == "nonlinearity" and met and value > STRETCH_NONLINEARITY:
                note = " (over the stretch row)"
                misses.append(f"{name} at {where}: {value:.4g} {unit}, over the 0.05 % stretch row only")
            if not met:
                misses.append(f"{name} at {where}: {value:.4g} {unit}, missed")
            lines.append(f"     - {value:.4g}{note}")
    lines.append("")
    lines += ["Summary", "-------", ""]
    for name, x in columns:
        bound = limits[name][0]
        found_values = [(value, where) for (row, where), value in values.items()
                        if row == name and (x is None or where.endswith(f" x={x}"))]
        if found_values:
            value, where = (min if bound == "min" else max)(found_values)
            label = name + (f" at x = {x}" if x is not None else "")
            lines.append(f"- Worst {label}: {value:.4g} {limits[name][2]} at {where.split(' x=')[0]}.")
    lines.append("")
    lines += [f"- {miss}" for miss in misses] if misses else ["Every figure meets its binding limit at every crossing."]
    lines.append("")
    (ROOT / "results").mkdir(exist_ok=True)
    (ROOT / "results" / "crossings.rst").write_text("\n".join(lines))
    print(f"crossings: {len(rows)} figures, {len(misses)} misses; written to results/crossings.rst")
    return 1 if status not in (0, 1) else 0


def mismatch(folder, cores):
    folder.mkdir(parents=True, exist_ok=True)
    status, output = run_signoff(["signoff", "sim", str(CONFIG.relative_to(ROOT)), "linearity", "--corner", "tt",
                                  "--samples", str(SAMPLES), "-j", str(cores),
                                  "--out", str((folder / "run").relative_to(ROOT))])
    (folder / "sim.log").write_text(output)
    names = ["offset_x", "gain_error_pct", "nonlinearity_pct"]
    samples = []
    for index in range(1, SAMPLES + 1):
        path = folder / "run" / "spec" / "linearity" / f"tt_sample_{index}" / "post.log"
        try:
            samples.append(read_values(path, names))
        except MeasureError as error:
            raise SystemExit(f"mismatch: sample {index}: {error}")
    lines = [
        "Mismatch",
        "========",
        "",
        "Generated by ``make mismatch`` (``python -m yelmir.records mismatch``), which runs the",
        f"linearity bench of ``signoff/yelmir.toml`` at tt with {SAMPLES} fixed-seed mismatch samples",
        "(``signoff sim signoff/yelmir.toml linearity --corner tt --samples 200``). The sigma is the",
        "sample standard deviation.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Figure",
        "     - Mean",
        "     - Sigma",
        "     - Mean - 3 sigma",
        "     - Mean + 3 sigma",
        "     - Worst sample",
        "     - Limit",
    ]
    limits = {"offset_x": "within +-0.015 at 3 sigma", "gain_error_pct": "within +-1.5 % at 3 sigma",
              "nonlinearity_pct": "at most 0.1 %"}
    for name in names:
        values = [sample[name] for sample in samples]
        mean = sum(values) / len(values)
        sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
        worst = max(values, key=abs)
        lines += [f"   * - {name}", f"     - {mean:.4g}", f"     - {sigma:.4g}", f"     - {mean - 3 * sigma:.4g}",
                  f"     - {mean + 3 * sigma:.4g}", f"     - {worst:.4g}", f"     - {limits[name]}"]
    lines.append("")
    (ROOT / "results").mkdir(exist_ok=True)
    (ROOT / "results" / "mismatch.rst").write_text("\n".join(lines))
    print(f"mismatch: {len(samples)} samples; written to results/mismatch.rst")
    return 0 if status in (0, 1) else 1


def write_wire_config(folder):
    """A scratch configuration whose drawn cells are extracted with wire resistance."""
    project = tomllib.loads(CONFIG.read_text())
    limits = tomllib.loads(LIMITS.read_text())
    # With wire resistance every point of the sweep needs gmin stepping, and a run at ss_cold
    # takes about 50 minutes, past signoff's 30-minute time-out.
    text = f'kind = "models"\nkit = "sky130"\npatience = {WIRE_PATIENCE}\n\n[models]\nno_liberty = "linearity with wire resistance"\n\n'
    text += "[spice]\n" + "".join(f"{key} = {toml_value(value)}\n" for key, value in project["spice"].items()) + "\n"
    for corner in limits["corner"]:
        text += table("corner", corner) + "\n"
    for cell in project["cell"]:
        if cell.get("layout"):
            cell = dict(cell, parasitics="rc")
        text += table("cell", cell) + "\n"
    for bench in project["bench"]:
        if bench["name"] == "linearity":
            text += table("bench", bench) + "\n"
    path = folder / "wires.toml"
    path.write_text(text)
    return path


def linearity_figures(run_folder, corners):
    names = ["nonlinearity_pct", "offset_x", "gain_error_pct"]
    found = {}
    for corner in corners:
        path = run_folder / "spec" / "linearity" / corner / "post.log"
        try:
            found[corner] = read_values(path, names)
        except MeasureError as error:
            found[corner] = str(error)
    return found


def wires(folder, cores):
    folder.mkdir(parents=True, exist_ok=True)
    config = write_wire_config(folder)
    corners = ",".join(WIRE_CORNERS)
    runs = {}
    for label, config_path in (("capacitance only", CONFIG), ("with wire resistance", config)):
        out = folder / label.split()[0]
        status, output = run_signoff(["signoff", "sim", str(config_path.relative_to(ROOT)), "linearity", "--corner", corners,
                                      "--samples", "0", "-j", str(cores), "--out", str(out.relative_to(ROOT))])
        (folder / f"{out.name}.log").write_text(output)
        runs[label] = linearity_figures(out, WIRE_CORNERS)
    lines = [
        "Wire resistance",
        "===============",
        "",
        "Generated by ``make wires`` (``python -m yelmir.records wires``). The linearity bench runs",
        "at three corners, once with the drawn cells extracted with capacitance only, as ``signoff run``",
        "does, and once with them extracted with wire resistance too (``parasitics = \"rc\"`` on a",
        f"scratch configuration). {netlist_sentence(project_cells())} A run that failed is listed",
        "with its error.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Extraction",
        "     - Nonlinearity, %",
        "     - Offset, x",
        "     - Gain error, %",
    ]
    failed = 0
    for corner in WIRE_CORNERS:
        for label, figures in runs.items():
            values = figures[corner]
            lines += [f"   * - {corner}", f"     - {label}"]
            if isinstance(values, str):
                failed += 1
                lines += [f"     - failed: {values}", "     - ", "     - "]
            else:
                lines += [f"     - {values['nonlinearity_pct']:.4g}", f"     - {values['offset_x']:.4g}",
                          f"     - {values['gain_error_pct']:.4g}"]
    lines.append("")
    (ROOT / "results").mkdir(exist_ok=True)
    (ROOT / "results" / "wire_resistance.rst").write_text("\n".join(lines))
    print(f"wires: {len(WIRE_CORNERS)} corners, {failed} failed runs; written to results/wire_resistance.rst")
    return 1 if failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m yelmir.records")
    parser.add_argument("record", choices=["crossings", "mismatch", "wires"])
    parser.add_argument("-j", "--cores", type=int, default=2)
    parser.add_argument("--table-only", action="store_true", help="rewrite the table from the last run")
    arguments = parser.parse_args(argv)
    folder = ROOT / "build" / "records" / arguments.record
    if arguments.record == "crossings":
        return crossings(folder, arguments.cores, rerun=not arguments.table_only)
    return {"mismatch": mismatch, "wires": wires}[arguments.record](folder, arguments.cores)


if __name__ == "__main__":
    sys.exit(main())
