"""Saturation margin |vds| - |vdsat| of the channel's signal-path transistors."""

import argparse
import re
import shutil
import subprocess
import sys
import tomllib
from collections import namedtuple
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLISTS = "ip/*.spice"
TOP = "yelmir"
BENCH_INSTANCE = "xdut"
CONFIG = "signoff/yelmir.toml"
LIMITS = "signoff/yelmir.limits.toml"
WORK = "build/margins"
RESULTS = "doc/margins.rst"
COMMAND = "make margins"

SPAN_ENDS = ("-0.2", "0.4")
END_OF_INTEGRATION = 3.999e-6
LEAST_MARGIN_MV = 50.0
VECTORS_PER_FILE = 20

# Switches and their drivers are every device whose gate is on EN, RST or an inverted copy of
# them. Bias generators only set lines that bias other devices, so they are left out too: the
# amplifier's bias and start-up replica, and the amplifier that sets the Mref/10 cascode gate
# with its capacitor. A device not named here is judged, so a renamed bias device shows up
# rather than hides.
LOGIC_PINS = ("en", "rst")
SUPPLY, GROUND = "vdd", "vss"
BIAS_ONLY = {
    "yelmir_core_bias": "every device",
    "yelmir_equipotential_amp": {"xpb", "xpbc", "xnbc", "xnbp", "xpbp", "xpri", "xnpr"},
    "yelmir_copy_mirrors": {"xra1", "xra2", "xrt", "xrb1", "xrb2", "xrd1", "xrd2", "xrm1", "xrm2", "xrn1", "xrn2", "xrc"},
    "yelmir_ota": {"xmb0", "xmb1", "xmb2", "xmb3", "xmpr", "xmprc", "xmpcb", "xmpn", "xmpnc",
                       "xmncb", "xmpbr", "xmps", "xmns"},
}

Cell = namedtuple("Cell", "name ports instances")
Device = namedtuple("Device", "path cell model drain gate source body")


class MarginError(RuntimeError):
    pass


# netlists

def logical_lines(text):
    lines = []
    for raw in text.lower().splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_cells(paths):
    cells = {}
    for path in paths:
        current = None
        for line in logical_lines(Path(path).read_text()):
            words = line.split()
            if words[0] == ".subckt":
                ports = [word for word in words[2:] if "=" not in word]
                current = cells[words[1]] = Cell(words[1], ports, [])
            elif words[0] == ".ends":
                current = None
            elif current is not None and words[0].startswith("x"):
                positional = [word for word in words if "=" not in word]
                current.instances.append((positional[0], positional[1:-1], positional[-1]))
    if not cells:
        raise MarginError("no subcircuit found in " + ", ".join(map(str, paths)))
    return cells


def defining_files(paths):
    """The file of every subcircuit that the netlists define."""
    found = {}
    for path in paths:
        for line in logical_lines(Path(path).read_text()):
            words = line.split()
            if words[0] == ".subckt":
                found[words[1]] = Path(path)
    return found


def deck_includes(cells, files, listed, top=TOP):
    """The netlists that a deck must include itself: every file under the top that signoff does not add.

    signoff brings the schematics of the cells that the configuration lists, so the deck includes
    the levels above them, as the benches do.
    """
    listed = {Path(path).resolve() for path in listed}
    reached = []

    def walk(name):
        if name in reached:
            return
        if name not in cells or name not in files:
            raise MarginError(f"no netlist defines subcircuit {name}")
        reached.append(name)
        for _, _, model in cells[name].instances:
            if not model.startswith("sky130_fd_pr__"):
                walk(model)

    walk(top)
    includes = []
    for name in reached:
        path = files[name]
        if path.resolve() not in listed and path not in includes:
            includes.append(path)
    return includes


def listed_schematics(config):
    paths = []
    for cell in tomllib.loads(Path(config).read_text()).get("cell", []):
        schematic = cell.get("schematic", [])
        paths += [ROOT / path for path in ([schematic] if isinstance(schematic, str) else schematic)]
    return paths


def flatten(cells, top=TOP):
    """Every kit transistor under top, with its nets named from the top."""
    if top not in cells:
        raise MarginError(f"no subcircuit {top}")
    devices = []

    def walk(cell, path, nets):
        for name, nodes, model in cell.instances:
            mapped = [nets.get(node, ".".join(path + (node,))) for node in nodes]
            if model in cells:
                walk(cells[model], path + (name,), dict(zip(cells[model].ports, mapped)))
            elif model.startswith("sky130_fd_pr__") and "fet" in model:
                if len(mapped) != 4:
                    raise MarginError(f"{'.'.join(path + (name,))} has {len(mapped)} nodes, not 4")
                devices.append(Device(path + (name,), cell.name, model, *mapped))

    walk(cells[top], (), {port: port for port in cells[top].ports})
    return devices


def is_pfet(device):
    return "pfet" in device.model


def logic_nets(devices):
    """EN and RST, and the outputs of every inverter chain that they drive."""
    nets = set(LOGIC_PINS)
    while True:
        pulled_up = {(d.gate, d.drain) for d in devices
                     if d.gate in nets and is_pfet(d) and d.source == SUPPLY}
        pulled_down = {(d.gate, d.drain) for d in devices
                       if d.gate in nets and not is_pfet(d) and d.source == GROUND}
        outputs = {drain for gate, drain in pulled_up & pulled_down} - nets
        if not outputs:
            return nets
        nets |= outputs


def is_bias_only(device):
    names = BIAS_ONLY.get(device.cell, ())
    return names == "every device" or device.path[-1] in names


def lower_segments(devices):
    """Segments below another of the same gate and model, which make one long device with it.

    Only the top segment of such a stack is judged, since the lower ones sit in triode by
    design and the top one saturates exactly when the whole long device does.
    """
    tops = {(d.source, d.gate, d.model) for d in devices}
    return {d.path for d in devices if (d.drain, d.gate, d.model) in tops}


def signal_path(devices):
    logic = logic_nets(devices)
    lower = lower_segments(devices)
    return [d for d in devices
            if d.gate not in logic and not is_bias_only(d) and d.path not in lower]


def groups(devices):
    """Parallel units of one cell (same model and nets) as one entry, in netlist order."""
    grouped = {}
    for device in devices:
        key = (device.path[:-1], device.model, device.drain, device.gate, device.source, device.body)
        grouped.setdefault(key, []).append(device)
    return [(label(members), members) for members in grouped.values()]


def label(members):
    first = ".".join(members[0].path)
    if len(members) == 1:
        return first
    last = members[-1].path[-1]
    stem = re.fullmatch(r"(.*?)(\d+)", members[0].path[-1])
    tail = re.fullmatch(r"(.*?)(\d+)", last)
    if stem and tail and stem.group(1) == tail.group(1):
        return f"{first}..{tail.group(2)}"
    return "+".join([first] + [member.path[-1] for member in members[1:]])


def vector(device, quantity):
    path = ".".join((BENCH_INSTANCE,) + device.path)
    return f"@m.{path}.m{device.model}[{quantity}]"


# bench and configuration

def chunks(items, size):
    return [items[start:start + size] for start in range(0, len(items), size)]


def write_deck(path, devices, includes):
    vectors = ["v(out)"] + [vector(d, q) for d in devices for q in ("vds", "vdsat")]
    lines = ["* yelmir saturation margins at the end of the first integration"]
    lines += [f".include ../../{Path(include).resolve().relative_to(ROOT)}" for include in includes]
    lines += [
        ".include ../../benches/fixture.spice",
        "",
        ".option method=gear",
        "",
        "Rref_kelvin ref_k ref 0.5",
        "Ven en_source 0 {vdd}",
        "Vrst rst_source 0 pulse({vdd} 0 2u 1n 1n 2u 4u)",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    lines += ["save " + " ".join(part) for part in chunks(vectors, VECTORS_PER_FILE)]
    lines.append(f"tran 2n {END_OF_INTEGRATION:.4g} 0 20n")
    lines.append(f"meas tran out_end find v(out) at={END_OF_INTEGRATION:.4g}")
    for number, part in enumerate(chunks(vectors, VECTORS_PER_FILE)):
        lines.append(f"wrdata margins_{number:02d}.data " + " ".join(part))
    lines += [".endc", ".end", ""]
    path.write_text("\n".join(lines))


def write_config(path, deck):
    text = (ROOT / CONFIG).read_text()
    text += f'\n[[bench]]\nname = "margins"\ndeck = "{deck}"\n'
    path.write_text(text)


def corners():
    limits = tomllib.loads((ROOT / LIMITS).read_text())
    return [corner["name"] for corner in limits["corner"]]


# results of one run

def read_last_row(path):
    """Vector names and the last row of a wrdata file written with wr_vecnames and wr_singlescale."""
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise MarginError(f"can't read {path}: {error.strerror}") from None
    if len(lines) < 2:
        raise MarginError(f"{path} holds no data")
    names = lines[0].split()
    words = lines[-1].split()
    if names[0] != "time" or len(words) != len(names):
        raise MarginError(f"{path}: {len(names)} names and {len(words)} values in the last row")
    try:
        values = [float(word) for word in words]
    except ValueError:
        raise MarginError(f"{path}: the last row is not all numbers") from None
    if abs(values[0] - END_OF_INTEGRATION) > 1e-9:
        raise MarginError(f"{path} ends at {values[0]:g} s, not at the end of the integration")
    return dict(zip(names, values))


def read_run(folder):
    files = sorted(Path(folder).glob("margins_*.data"))
    if not files:
        raise MarginError(f"no margins data in {folder}")
    values = {}
    for path in files:
        values.update(read_last_row(path))
    if "v(out)" not in values:
        raise MarginError(f"no v(out) in {folder}")
    return values


def least_margins(values, grouped):
    """For each group, its least |vds| - |vdsat| in mV, with that unit's vds and vdsat."""
    least = {}
    for name, members in grouped:
        worst = None
        for device in members:
            try:
                vds, vdsat = values[vector(device, "vds")], values[vector(device, "vdsat")]
            except KeyError as missing:
                raise MarginError(f"no value for {missing.args[0]}") from None
            margin = 1e3 * (abs(vds) - abs(vdsat))
            if worst is None or margin < worst[0]:
                worst = (margin, abs(vds), abs(vdsat))
        least[name] = worst
    return least


# report

def table(rows):
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(cell.ljust(width) for cell, width in zip(rows[0], widths)).rstrip(), rule]
    text += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows[1:]]
    return text + [rule]


def short(name):
    return name.removeprefix("xcore.").removeprefix("xintegrator.")


def report(results, corner_names, command):
    """results[(corner, x)] = (OUT at the end, {group: (margin_mv, vds, vdsat)})."""
    runs = [(corner, x) for corner in corner_names for x in SPAN_ENDS]
    names = list(results[runs[0]][1])
    header = ["Device"] + corner_names + ["Least", "At"]
    rows = [header]
    misses = []
    for name in names:
        row = [short(name)]
        for corner in corner_names:
            row.append(f"{min(results[(corner, x)][1][name][0] for x in SPAN_ENDS):.1f}")
        margin, corner, x = min((results[run][1][name][0],) + run for run in runs)
        row += [f"{margin:.1f}", f"{corner} x={x}"]
        rows.append(row)
        for run in runs:
            margin, vds, vdsat = results[run][1][name]
            if margin < LEAST_MARGIN_MV:
                misses.append([short(name), run[0], run[1],
                               f"{1e3 * vds:.1f}", f"{1e3 * vdsat:.1f}", f"{margin:.1f}"])

    out_rows = [["x"] + corner_names]
    out_rows += [[x] + [f"{results[(corner, x)][0]:.4f}" for corner in corner_names] for x in SPAN_ENDS]

    text = [
        f".. Written by `{command}` (yelmir/margins.py) from signoff sim runs of the schematic netlists.",
        "",
        "Saturation margins",
        "==================",
        "",
        "Each figure is the least |vds| - |vdsat| in mV of a signal-path transistor, or of the",
        "least of a group of parallel units, over the two span ends x = -0.2 and x = +0.4 at each",
        "corner. Each run is one transient of the whole channel (ip/yelmir.spice in the fixture of",
        "the benches, no mismatch) read at the end of its first integration, so the integrator is",
        "judged with OUT at its span end and the core in the same run. The runs are signoff sim on",
        f"a configuration that the script writes under {WORK}, which is signoff/yelmir.toml with",
        "this one bench added.",
        "",
        "Switches, the enable and reset logic and the bias generators are left out, by the rule in",
        "yelmir/margins.py. A device made of two series segments is judged by its top segment.",
        f"The least margin asked of every device is {LEAST_MARGIN_MV:.0f} mV.",
        "",
    ]
    text += table(rows)
    text += ["", "OUT at the end of the integration, in V:", ""]
    text += table(out_rows)
    text += ["", "Misses", "------", ""]
    if misses:
        text.append(f"These devices keep less than {LEAST_MARGIN_MV:.0f} mV (vds, vdsat and margin in mV).")
        text.append("")
        text += table([["Device", "Corner", "x", "vds", "vdsat", "Margin"]] + misses)
    else:
        text.append(f"Every device keeps at least {LEAST_MARGIN_MV:.0f} mV in every run.")
    return "\n".join(text) + "\n", misses


# main

def simulate(config, folder, jobs, corner):
    shutil.rmtree(folder, ignore_errors=True)
    command = ["signoff", "sim", str(config), "margins", "--schematic", "--samples", "0",
               "-j", str(jobs), "--at", "x=" + ",".join(SPAN_ENDS)]
    if corner:
        command += ["--corner", corner]
    print(" ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    print(done.stdout, end="")
    if done.returncode != 0:
        raise MarginError(f"signoff sim exited with {done.returncode}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m yelmir.margins")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--corner", help="one corner only, printed and not written to " + RESULTS)
    args = parser.parse_args(argv)

    try:
        netlists = sorted(ROOT.glob(NETLISTS))
        cells = read_cells(netlists)
        devices = signal_path(flatten(cells))
        grouped = groups(devices)
        includes = deck_includes(cells, defining_files(netlists), listed_schematics(ROOT / CONFIG))
        work = ROOT / WORK
        work.mkdir(parents=True, exist_ok=True)
        write_deck(work / "margins.sp", devices, includes)
        write_config(work / "margins.toml", f"{WORK}/margins.sp")

        corner_names = [args.corner] if args.corner else corners()
        out = ROOT / "build/signoff/margins.sim.margins/spec/margins"
        simulate(f"{WORK}/margins.toml", out.parent.parent, args.jobs, args.corner)

        results = {}
        for corner in corner_names:
            for x in SPAN_ENDS:
                values = read_run(out / f"{corner}_x_{x}")
                results[(corner, x)] = (values["v(out)"], least_margins(values, grouped))
    except MarginError as error:
        print(f"margins: {error}", file=sys.stderr)
        return 1

    command = COMMAND if not args.corner else f"python3 -m yelmir.margins --corner {args.corner}"
    text, misses = report(results, corner_names, command)
    print(text)
    if not args.corner:
        (ROOT / RESULTS).write_text(text)
        print(f"written to {RESULTS}")
    if misses:
        print(f"margins: {len(misses)} runs of a device under {LEAST_MARGIN_MV:.0f} mV", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
