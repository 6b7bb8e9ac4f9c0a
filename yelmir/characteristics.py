"""The datasheet's electrical characteristics, min, typ and max over the five corners."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

from yelmir.measure import GAIN, NUMBER, MeasureError
from yelmir.results_table import read_values

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
FIGURE = re.compile(rf"(?m)^\s*(\w+)\s*=\s*({NUMBER})\s*(?:at=.*)?$")
SIGNOFF = "signoff"
SHEET = "characteristics"
HOT_LOW_MIM = re.compile(r"_temp_125(\.0)?_vdd_1\.62")


def figures(folder):
    """Every 'name = number' that a run's deck and post script printed, the last of each name."""
    found = {}
    for name in ("run.log", "post.log", "command.log"):
        path = Path(folder) / name
        if path.is_file():
            found.update({key: float(value) for key, value in FIGURE.findall(path.read_text(errors="replace"))})
    return found


def corner_of(name):
    """The corner of a run folder such as ss_hot_x_0.4, or None for a folder of another kind."""
    for corner in sorted(CORNERS, key=len, reverse=True):
        if name == corner or name.startswith(corner + "_"):
            return corner
    return None


def runs_of(spec, bench, hot_low_mim=False):
    """(corner, figures) of each run of a bench, mismatch samples left out.

    Runs at the hot low-MIM conditions are taken alone when hot_low_mim is set, and left out
    otherwise, since they are not the corner's own.
    """
    folder = Path(spec) / bench
    if not folder.is_dir():
        raise MeasureError(f"{folder} is missing; the run did not reach the {bench} bench")
    runs = []
    for run in sorted(folder.iterdir()):
        corner = corner_of(run.name)
        if corner is None or "sample" in run.name or bool(HOT_LOW_MIM.search(run.name)) != hot_low_mim:
            continue
        runs.append((corner, figures(run)))
    if not runs:
        raise MeasureError(f"{folder} holds no run at a corner")
    return runs


def parameters_of(spec):
    """The model bench's fitted parameters at each corner."""
    runs = []
    for run in sorted((Path(spec) / "model").glob("*/parameters.json")):
        corner = corner_of(run.parent.name)
        if corner:
            runs.append((corner, json.loads(run.read_text())))
    if not runs:
        raise MeasureError(f"{spec}/model holds no fitted parameters")
    return runs


def noise_uv(found):
    return math.sqrt(sum(found[f"{part}_uv"] ** 2 for part in ("core", "ota", "reset")))


# (parameter, conditions, source, bench, value, unit, format, how the runs of one corner combine)
ROWS = [
    ("Gain of IOUT", "x = -0.2 to +0.4, reset closed, before trim", SIGNOFF, "linearity",
     lambda f: GAIN * (1 + f["gain_error_pct"] / 100) * 1e6, "uA", "{:.3f}", max),
    ("Gain error of IOUT", "as above", SIGNOFF, "linearity", lambda f: f["gain_error_pct"], "%", "{:+.3f}", max),
    ("Offset referred to x", "as above", SIGNOFF, "linearity", lambda f: f["offset_x"], "", "{:+.5f}", max),
    ("End-point nonlinearity of IOUT", "as above", SIGNOFF, "linearity", lambda f: f["nonlinearity_pct"], "%",
     "{:.4f}", max),
    ("OUT from its best line", "x = -0.2, 0, 0.2, 0.4, end of the fourth integration", SIGNOFF, "channel",
     lambda f: f["line_error_pct"], "% of span", "{:.4f}", max),
    ("Span at OUT", "x = -0.2 to +0.4", SIGNOFF, "channel", lambda f: (f["out_xm020"] - f["out_xp040"]) * 1e3, "mV",
     "{:.1f}", max),
    ("OUT at x = -0.2", "end of the integration", SIGNOFF, "channel", lambda f: f["out_xm020"], "V", "{:.4f}", max),
    ("OUT at x = +0.4", "end of the integration", SIGNOFF, "channel", lambda f: f["out_xp040"], "V", "{:.4f}", min),
    ("OUT with reset closed", "IOUT = 0, VCM = 0.9 V (model bench fit)", SIGNOFF, "model parameters",
     lambda p: p["integrator"]["reset_level"], "V", "{:.5f}", max),
    ("Span over noise at OUT", "x = +0.4, one conversion, core to 30 MHz, .noise estimate", SHEET, "output_noise",
     lambda f: f["snr_db"], "dB", "{:.2f}", min),
    ("Noise at OUT", "as above, rms", SHEET, "output_noise", noise_uv, "uV", "{:.1f}", max),
    ("Span over IOUT noise", "x = +0.4, sinc-weighted, 10 Hz to 250 kHz, .noise estimate", SHEET, "noise",
     lambda f: f["snr_db"], "dB", "{:.2f}", min),
    ("Supply current", "EN high, clock running, x = +0.4, 1.8 V, 27 C", SIGNOFF, "supply", lambda f: f["idd_ma"], "mA",
     "{:.3f}", max),
    ("Supply current with EN low", "100 uA out of IREF", SIGNOFF, "startup", lambda f: f["en_low_supply_ua"], "uA",
     "{:.1f}", max),
    ("Start-up", "IOUT within 0.1 % of span after EN rises, the later of x = -0.2 and +0.4", SIGNOFF, "startup",
     lambda f: f["settle_us"], "us", "{:.2f}", max),
    ("Inrush peak when EN rises", "RST high, the larger of x = -0.2 and +0.4", SIGNOFF, "startup",
     lambda f: f["inrush_peak_ma"],
     "mA", "{:.2f}", max),
    ("IREF pin voltage", "100 uA out of the pin, x = +0.4", SIGNOFF, "linearity", lambda f: f["iref_pin_v"], "V",
     "{:.3f}", min),
    ("Supply rejection referred to x, 1 kHz", "reset closed, worse span end", SHEET, "psrr",
     lambda f: f["psrr_x_per_v_1khz"], "1/V", "{:#.3g}", max),
    ("Supply rejection referred to x, 100 kHz", "as above", SHEET, "psrr", lambda f: f["psrr_x_per_v_100khz"], "1/V",
     "{:#.3g}", max),
    ("Supply rejection referred to x, 1 MHz", "as above", SHEET, "psrr", lambda f: f["psrr_x_per_v_1mhz"], "1/V",
     "{:#.3g}", max),
]


def per_corner(runs, value, combine):
    values = {}
    for corner, found in runs:
        try:
            result = value(found)
        except KeyError as error:
            raise MeasureError(f"a run at {corner} prints no {error.args[0]}") from None
        values[corner] = combine(values[corner], result) if corner in values else result
    return values


def rows(signoff_spec, sheet_spec):
    """The table's rows as lists of cells."""
    specs = {SIGNOFF: signoff_spec, SHEET: sheet_spec}
    table = []
    for parameter, conditions, source, bench, value, unit, style, combine in ROWS:
        if bench == "model parameters":
            runs = parameters_of(specs[source])
        else:
            runs = runs_of(specs[source], bench)
        values = per_corner(runs, value, combine)
        missing = [corner for corner in CORNERS if corner not in values]
        if missing:
            raise MeasureError(f"{parameter}: no {bench} run at {', '.join(missing)}")
        low, high = min(values.values()), max(values.values())
        table.append([parameter, conditions, style.format(low), style.format(values["tt"]), style.format(high), unit,
                      source])

    # the hot die with low MIM, where OUT reaches furthest
    hot = per_corner(runs_of(signoff_spec, "channel", hot_low_mim=True), lambda f: (f["out_xp040"], f["out_xm020"]),
                     lambda a, b: (min(a[0], b[0]), max(a[1], b[1])))
    low = min(value[0] for value in hot.values())
    high = max(value[1] for value in hot.values())
    table.append(["OUT range at the low MIM corner", f"x = +0.4 and -0.2, 125 C, 1.62 V ({', '.join(hot)})",
                  f"{low:.4f}", "", f"{high:.4f}", "V", SIGNOFF])

    # mismatch at tt
    values = read_values(Path(signoff_spec) / "values.csv")
    for name, parameter, unit, style in (("offset", "Offset referred to x, mismatch", "", "{:+.5f}"),
                                         ("gain_error", "Gain error of IOUT, mismatch", "%", "{:+.3f}")):
        entries = values.get(name, [])
        if len(entries) != 2:
            raise MeasureError(f"values.csv holds no mean and 3 sigma bounds for {name}")
        found = [value for _, value in entries]
        count = re.search(r"of (\d+) samples", entries[0][0])
        samples = f"the {count.group(1)} mismatch samples" if count else "the mismatch samples"
        table.append([parameter, f"tt, mean minus and plus 3 sigma of {samples}", style.format(min(found)),
                      "", style.format(max(found)), unit, SIGNOFF])
    return table


def rst(table, commands):
    lines = [".. Generated by python -m yelmir.characteristics, do not edit.", "",
             "Min and max are the least and the greatest figure over the five corners, and typ is the",
             "figure at tt. Each figure comes from one of these runs:", ""]
    lines += [f"- {source}: {command}" for source, command in commands.items()]
    lines += ["", ".. list-table::", "   :header-rows: 1", "   :widths: 24 36 8 8 8 6 10", ""]
    header = ["Parameter", "Conditions", "Min", "Typ", "Max", "Unit", "Run"]
    for row in [header, *table]:
        lines += [f"   * - {row[0]}", *(f"     - {cell}" for cell in row[1:])]
    return "\n".join(lines + [""])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m yelmir.characteristics")
    parser.add_argument("signoff", type=Path, help="the signoff run's folder of signoff/yelmir.toml")
    parser.add_argument("sheet", type=Path, help="the folder of the datasheet's characteristics run")
    parser.add_argument("output", type=Path)
    parser.add_argument("--run", required=True, help="words that name the signoff run")
    arguments = parser.parse_args(argv)
    try:
        command = (arguments.sheet / "command").read_text().strip()
    except OSError as error:
        print(f"characteristics: can't read {arguments.sheet / 'command'}: {error.strerror}", file=sys.stderr)
        return 1
    try:
        table = rows(arguments.signoff / "spec", arguments.sheet / "spec")
    except (MeasureError, OSError, ValueError) as error:
        print(f"characteristics: {error}", file=sys.stderr)
        return 1
    arguments.output.write_text(rst(table, {SIGNOFF: arguments.run, SHEET: f"``{command}``"}))
    print(f"characteristics: {len(table)} rows written to {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
