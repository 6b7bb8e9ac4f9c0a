"""The model bench: block runs at one corner, the model's fit, and the channel on the transistors.

signoff runs it once for each corner with the corner's model header and the cells' netlist in
SIGNOFF_HEADER and SIGNOFF_NETLIST, and reads the figures that it prints.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from yelmir import model
from yelmir.measure import (CHANNEL_POINTS, INTEGRATOR_DEVICES, OPEN_NOISE_LOW, R_NOMINAL, MeasureError, device_noise,
                            read_columns, read_raw, read_values, share_density)

ROOT = Path(__file__).resolve().parent.parent
DECKS = {
    "core_transfer": ROOT / "benches" / "model" / "core_transfer.sp",
    "core_noise": ROOT / "benches" / "model" / "core_noise.sp",
    "integrator_lengths": ROOT / "benches" / "model" / "integrator_lengths.sp",
    "output_noise": ROOT / "benches" / "output_noise.sp",
    "channel": ROOT / "benches" / "channel.sp",
}
BLOCKS = ("core_transfer", "core_noise", "integrator_lengths", "output_noise")
# ngspice's progress lines end without a newline, so an error may start in the middle of a line.
FAILURE = re.compile(r"(?im)^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|\bfailed!|"
                     r"transient op|no such command|unable to open")
RESET_NOISE_BAND = (10.0, 1e6)
OPEN_NOISE_BAND = (OPEN_NOISE_LOW, 1e6)
INTEGRATOR_ROW = re.compile(r"^integrator_run((?:\s+\S+){7})\s*$")


def compose(template, header, netlist):
    """The bench's deck with the corner's header and netlist, and its own includes made absolute."""
    lines = Path(template).read_text().splitlines()
    deck = [lines[0], f'.include "{header}"', f'.include "{netlist}"']
    for line in lines[1:]:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            line = f'.include "{(Path(template).parent / words[1]).resolve()}"'
        deck.append(line)
    return "\n".join(deck) + "\n"


def simulate(name, folder, header, netlist):
    """One ngspice run in folder; a non-zero exit or an error in its log fails."""
    deck = folder / f"{name}.sp"
    deck.write_text(compose(DECKS[name], header, netlist))
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise MeasureError(f"ngspice ended with status {done.returncode} on {deck}")
    if match := FAILURE.search(text):
        raise MeasureError(f"{log}: {match.group(0).strip()}")
    return log


def read_integrator_runs(path):
    """Rows of current, integration time, OUT and SUM before reset opens, and OUT and SUM at the sample."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error.strerror}") from None
    rows = []
    for number, line in enumerate(lines, 1):
        match = INTEGRATOR_ROW.match(line)
        try:
            values = [float(word) for word in match.group(1).split()] if match else None
        except ValueError:
            values = None
        if values is None:
            raise MeasureError(f"{path}:{number}: expected integrator_run and 7 numbers, got {line.strip()[:80]!r}")
        current, start, sample, out_reset, sum_reset, out_end, sum_end = values
        rows.append([current, sample - start, out_reset, sum_reset, out_end, sum_end])
    if not rows:
        raise MeasureError(f"{path} holds no runs")
    return np.array(rows)


def integrator_noise(folder, state):
    frequency, devices = device_noise(*read_raw(folder / f"output_noise_{state}.raw"))
    return frequency, share_density(devices, INTEGRATOR_DEVICES)


def fit(folder):
    """The model's parameters from the block runs in folder, and how well each fit holds."""
    transfer = read_columns(folder / "core_transfer.data", 6)
    core, core_residual = model.fit_core(transfer[:, 0] / R_NOMINAL - 1, transfer[:, 1])
    integrator, integrator_residual = model.fit_integrator(read_integrator_runs(folder / "integrator_lengths.data"))
    spectrum = read_columns(folder / "core_noise.data", 2)
    core_noise, core_noise_error = model.fit_density(spectrum[:, 0], spectrum[:, 1], model.CORE_NOISE_FIT)
    reset_noise, reset_error = model.fit_density(*integrator_noise(folder, "reset"), RESET_NOISE_BAND, pole=True)
    open_noise, open_error = model.fit_density(*integrator_noise(folder, "open"), OPEN_NOISE_BAND, pole=True)
    parameters = {"core": core, "integrator": integrator, "core_noise": core_noise, "reset_noise": reset_noise,
                  "open_noise": open_noise}
    quality = {"core_fit_na": core_residual * 1e9, "integrator_fit_mv": integrator_residual * 1e3,
               "core_noise_fit_pct": core_noise_error * 100, "reset_noise_fit_pct": reset_error * 100,
               "open_noise_fit_pct": open_error * 100}
    return model.check_parameters(parameters), quality


def figures(parameters, quality, levels):
    """Every figure that the bench prints, by name."""
    values = dict(quality)
    values["model_error_pct"] = model.channel_error_pct(parameters, levels)
    values["dynamic_range_db"] = model.dynamic_range_db(parameters)
    values["conversion_snr_db"] = model.conversion_snr_db(parameters)
    values.update(model.core_figures(parameters["core"]))
    values["span_mv"] = model.out_span(parameters) * 1e3
    values["cf_pf"] = parameters["integrator"]["feedback_capacitance"] * 1e12
    values["csum_pf"] = parameters["integrator"]["sum_capacitance"] * 1e12
    values["opening_step_mv"] = parameters["integrator"]["opening_step"] * 1e3
    for name, value in model.conversion_noise(parameters).items():
        values[f"{name}_uv"] = value * 1e6
    for (name, x), level in zip(CHANNEL_POINTS.items(), levels):
        values[name] = level
        values[f"model_{name}"] = float(model.channel_out(x, parameters))
    return values


def run(folder, header, netlist, channel=True):
    for name in BLOCKS:
        simulate(name, folder, header, netlist)
    parameters, quality = fit(folder)
    model.save_parameters(folder / "parameters.json", parameters)
    if not channel:
        return parameters, quality, None
    log = simulate("channel", folder, header, netlist)
    levels = read_values(log, CHANNEL_POINTS)
    return parameters, quality, [levels[name] for name in CHANNEL_POINTS]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m yelmir.model_bench")
    parser.add_argument("--blocks-only", action="store_true", help="fit the model and leave the channel out")
    arguments = parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"model bench: {error.args[0]} is not set; signoff sets it", file=sys.stderr)
        return 1
    try:
        parameters, quality, levels = run(folder, header, netlist, channel=not arguments.blocks_only)
        values = figures(parameters, quality, levels) if levels else quality
    except MeasureError as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
