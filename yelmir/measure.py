"""Figures that need a fit or an integral, computed from what the benches write."""

import argparse
import math
import re
import sys

import numpy as np

IREF = 100e-6
GAIN = IREF / 10
SPAN_X = (-0.2, 0.4)
SPAN_CURRENT = (SPAN_X[1] - SPAN_X[0]) * GAIN
INTEGRATION_TIME = 2e-6
NOISE_BAND = (10.0, 250e3)
OUTPUT_NOISE_TOP = 1e9
CORE_NOISE_TOP = 30e6
OPEN_NOISE_LOW = 10e3
INTEGRATOR_DEVICES = "xdut.xintegrator."
SETTLE_TOLERANCE = 1e-3 * SPAN_CURRENT
R_NOMINAL = 2.5e3

CHANNEL_POINTS = {"out_xm020": -0.2, "out_x000": 0.0, "out_xp020": 0.2, "out_xp040": 0.4}
SUPPLY_ENDS = {"v162": 1.62, "v198": 1.98}
SUPPLY_POINTS = {"x000": 0.0, "xp040": 0.4}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class MeasureError(ValueError):
    pass


# input checks

def _columns(x, y):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise MeasureError(f"x and y must be equal-length vectors, got {x.shape} and {y.shape}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("a value is not finite")
    return x, y


def _ordered(x, y, least):
    x, y = _columns(x, y)
    if len(x) < least:
        raise MeasureError(f"need at least {least} points, got {len(x)}")
    order = np.argsort(x)
    x, y = x[order], y[order]
    if np.any(np.diff(x) <= 0):
        raise MeasureError("x values repeat")
    return x, y


# line fits

def best_line(x, y):
    """Least-squares line, as (slope, intercept)."""
    x, y = _ordered(x, y, 2)
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept)


def best_line_error_pct(x, y):
    """Largest distance from the least-squares line, in % of the line's swing over x."""
    x, y = _ordered(x, y, 3)
    slope, intercept = best_line(x, y)
    swing = abs(slope) * (x[-1] - x[0])
    if swing <= 1e-12 * np.max(np.abs(y)):
        raise MeasureError("the best line is flat, so it has no span")
    residual = y - (slope * x + intercept)
    return float(100 * np.max(np.abs(residual)) / swing)


def endpoint_nonlinearity_pct(x, y):
    """Largest distance from the line through the end points, in % of the end-point span."""
    x, y = _ordered(x, y, 3)
    span = y[-1] - y[0]
    if span == 0:
        raise MeasureError("the end points are equal, so there is no span")
    line = y[0] + span * (x - x[0]) / (x[-1] - x[0])
    return float(100 * np.max(np.abs(y - line)) / abs(span))


def offset_and_gain(x, current, gain=GAIN):
    """Offset referred to x and gain error in %, from the least-squares line of the output current.

    The line is current = slope * (x + offset), so the offset is the input that the circuit
    adds to x, and the gain error compares the slope with Iref/10.
    """
    slope, intercept = best_line(x, current)
    if slope == 0:
        raise MeasureError("the output current does not follow x")
    return intercept / slope, 100 * (slope / gain - 1)


# loop gain

def phase_margin(frequency, loop_gain):
    """Worst phase margin over every unity-gain crossing, and the frequency of that crossing.

    loop_gain is the complex return ratio of a negative-feedback loop, positive at low frequency.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != loop_gain.shape or len(frequency) < 2:
        raise MeasureError("frequency and loop gain must be equal-length vectors of two points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop_gain))):
        raise MeasureError("a value is not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("frequencies must be positive and rising")
    if abs(loop_gain[0]) <= 1:
        raise MeasureError("the loop gain is not above 1 at the lowest frequency")
    if loop_gain[0].real <= 0:
        raise MeasureError("the loop gain at the lowest frequency is not positive, so the loop is not negative feedback")

    magnitude = 20 * np.log10(np.abs(loop_gain))
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    crossings = np.nonzero((magnitude[:-1] > 0) & (magnitude[1:] <= 0))[0]
    if len(crossings) == 0:
        raise MeasureError("the loop gain never falls through 1")

    worst = None
    for index in crossings:
        share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
        log_f = math.log10(frequency[index]) + share * (math.log10(frequency[index + 1]) - math.log10(frequency[index]))
        angle = phase[index] + share * (phase[index + 1] - phase[index])
        margin = 180 + angle
        if worst is None or margin < worst[0]:
            worst = (margin, 10 ** log_f)
    return float(worst[0]), float(worst[1])


# noise

def band_rms(frequency, density, band, integration_time=None):
    """rms of a one-sided noise density (unit/rtHz) over band, sinc-weighted if integration_time is given."""
    frequency, density = _columns(frequency, density)
    if np.any(np.diff(frequency) <= 0) or np.any(frequency <= 0):
        raise MeasureError("frequencies must be positive and rising")
    if np.any(density < 0):
        raise MeasureError("a noise density is negative")
    low, high = band
    if frequency[0] > low * 1.001 or frequency[-1] < high * 0.999:
        raise MeasureError(f"the spectrum covers {frequency[0]:g} to {frequency[-1]:g} Hz, not {low:g} to {high:g} Hz")

    # Interpolate on a fine log grid so that a coarse .noise sweep still integrates exactly enough.
    grid = np.logspace(math.log10(low), math.log10(high), 500 * max(8, math.ceil(math.log10(high / low))))
    power = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, 1e-300) ** 2)))
    if integration_time is not None:
        power = power * np.sinc(grid * integration_time) ** 2
    return float(math.sqrt(np.trapezoid(power, grid)))


def sinc_weighted_rms(frequency, density, integration_time=INTEGRATION_TIME, band=NOISE_BAND):
    """rms of a one-sided noise density (unit/rtHz) weighted by the integrate-and-dump response."""
    return band_rms(frequency, density, band, integration_time)


def snr_db(frequency, density, span=SPAN_CURRENT):
    return 20 * math.log10(span / sinc_weighted_rms(frequency, density))


# settling

def settle_time(time, value, start, tolerance=SETTLE_TOLERANCE):
    """Time after start until value stays within tolerance of its final value.

    The final value is the mean of the last 5 % of the record, which must itself lie within
    half the tolerance, and the settling must end in the first 80 % of the record after start.
    """
    time, value = _columns(time, value)
    if len(time) < 10 or np.any(np.diff(time) < 0):
        raise MeasureError("need a rising time vector of ten points or more")
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"start {start:g} s lies outside the record")
    tail = time >= time[-1] - 0.05 * (time[-1] - start)
    final = float(np.mean(value[tail]))
    if np.max(np.abs(value[tail] - final)) > tolerance / 2:
        raise MeasureError("the record ends before the signal is still")
    after = time >= start
    outside = np.nonzero(after & (np.abs(value - final) > tolerance))[0]
    if len(outside) == 0:
        return 0.0, final
    last = outside[-1]
    # Interpolate the moment the value enters the band.
    edge = final + math.copysign(tolerance, value[last] - final)
    share = (value[last] - edge) / (value[last] - value[last + 1]) if value[last] != value[last + 1] else 0.0
    settled = time[last] + share * (time[last + 1] - time[last]) - start
    if settled > 0.8 * (time[-1] - start):
        raise MeasureError(f"settled only {settled:g} s after start, too near the end of the record")
    return float(settled), final


# files that the benches write

def read_columns(path, count):
    """Rows of a wrdata file, as a 2-D array with the expected number of columns."""
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error.strerror}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != count or not all(re.fullmatch(NUMBER, word) for word in words):
            raise MeasureError(f"{path}:{number}: expected {count} numbers, got {line.strip()[:80]!r}")
        rows.append([float(word) for word in words])
    if not rows:
        raise MeasureError(f"{path} holds no data")
    return np.array(rows)


def read_values(path, names):
    """The last value printed as 'name = number' in a log, for each name."""
    try:
        text = open(path, errors="replace").read()
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error.strerror}") from None
    found = {}
    for name in names:
        matches = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
        if not matches:
            raise MeasureError(f"{path} prints no {name}")
        if not re.fullmatch(NUMBER, matches[-1]):
            raise MeasureError(f"{path}: {name} = {matches[-1]!r} is not a number")
        found[name] = float(matches[-1])
    return found


def read_raw(path):
    """Vector names and values of an ngspice ASCII raw file with one real plot."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error.strerror}") from None
    header = {}
    index = 0
    while index < len(lines) and lines[index] not in ("Variables:", "Values:"):
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path} has no variable or point count") from None
    if "complex" in header.get("Flags", "") or index == len(lines) or lines[index] != "Variables:":
        raise MeasureError(f"{path} is not a real ASCII raw file")

    names = []
    for line in lines[index + 1:index + 1 + count]:
        words = line.split()
        if len(words) < 3 or words[0] != str(len(names)):
            raise MeasureError(f"{path}: bad variable line {line.strip()[:80]!r}")
        names.append(words[1])
    index += 1 + count
    if index >= len(lines) or lines[index] != "Values:" or len(set(names)) != count:
        raise MeasureError(f"{path}: the variable list is broken")

    words = " ".join(lines[index + 1:]).split()
    if len(words) != points * (count + 1):
        raise MeasureError(f"{path}: expected {points} points of {count} values, got {len(words)} words")
    table = np.array(words, dtype=object).reshape(points, count + 1)
    if any(table[row, 0] != str(row) for row in range(points)):
        raise MeasureError(f"{path}: the point numbers are out of order")
    values = table[:, 1:]
    if not all(re.fullmatch(NUMBER, word) for word in values.flat):
        raise MeasureError(f"{path}: a value is not a number")
    return names, values.astype(float)


def device_noise(names, values, output="onoise_spectrum"):
    """Output noise density of each device, from the vectors of an ngspice .noise run.

    ngspice writes each device's total and, below it, the parts of that total under names that
    extend the device's name. The totals must add up, in power, to the output's own density.
    """
    if "frequency" not in names or output not in names:
        raise MeasureError(f"the noise run holds no frequency or {output} vector")
    column = {name: values[:, position] for position, name in enumerate(names)}
    candidates = [name for name in names if name.startswith("onoise") and name != output]
    present = set(candidates)
    devices = {}
    for name in candidates:
        cuts = [position for position, letter in enumerate(name) if letter in "._"]
        if not any(name[:cut] in present for cut in cuts):
            devices[name] = column[name]
    if not devices:
        raise MeasureError("the noise run holds no device contributions")
    total = sum(density ** 2 for density in devices.values())
    expected = column[output] ** 2
    if np.any(np.abs(total - expected) > 1e-3 * expected + 1e-60):
        raise MeasureError("the device contributions do not add up to the output noise")
    return column["frequency"], devices


def share_density(devices, marker):
    """Density of the devices whose names contain marker, added in power."""
    chosen = [density for name, density in devices.items() if marker in name]
    if not chosen:
        raise MeasureError(f"no device contribution names {marker}")
    return np.sqrt(sum(density ** 2 for density in chosen))


def output_noise(core, reset, opened, levels, top=OUTPUT_NOISE_TOP, core_top=CORE_NOISE_TOP):
    """The three parts of the noise at OUT sampled at the end of an integration, and the span.

    core is (frequency, density) of the current into SUM with reset closed, weighted by the
    integration's sinc up to core_top and referred to OUT through the charge gain that the two
    transients show. OUT is sampled, so the core's noise above the 250 kHz clock folds into the
    sample and is counted past the loop's peak and the OTA's crossing. reset and opened are
    (frequency, density) of the integrator's own noise at OUT with reset closed and open, each
    integrated over the whole bandwidth. The reset-open part starts at OPEN_NOISE_LOW, since the
    bench's DC path sets its noise gain below that, and noise that slow is the same at reset and at
    the sample, so the reset-closed part holds it once.
    """
    span = levels["out_xm020"] - levels["out_xp040"]
    charge = levels["iout_xp040"] - levels["iout_xm020"]
    if span <= 0 or charge <= 0:
        raise MeasureError(f"OUT must fall and IOUT rise from x = -0.2 to +0.4, got {span:g} V and {charge:g} A")
    transimpedance = span / charge
    bands = {"core": (NOISE_BAND[0], core_top), "ota": (OPEN_NOISE_LOW, top), "reset": (NOISE_BAND[0], top)}
    weights = {"core": INTEGRATION_TIME, "ota": None, "reset": None}
    spectra = {"core": core, "ota": opened, "reset": reset}
    parts = {name: band_rms(*spectra[name], bands[name], weights[name]) for name in bands}
    parts["core"] *= transimpedance
    for name, (frequency, density) in spectra.items():
        high = bands[name][1]
        tail = band_rms(frequency, density, (high / 10, high), weights[name])
        if name == "core":
            tail *= transimpedance
        if tail ** 2 > 0.02 * parts[name] ** 2:
            raise MeasureError(f"the last decade below {high:g} Hz holds over 2 % of the {name} noise power, so the sweep misses part of it")
    total = math.sqrt(sum(value ** 2 for value in parts.values()))
    return parts, span, INTEGRATION_TIME * charge / span, 20 * math.log10(span / total)


# supply sensitivity at OUT

def out_supply(values):
    """OUT's reading per volt of VDD, in x, at each x, and its parts.

    values holds out_, held_ and current_ for every x and supply end, named as the out_supply bench
    prints them: OUT at the end of the integration, and OUT and the core's current just before
    reset opens. The channel's gain is the mean over both supplies of OUT's slope between the two
    x, and the current's slope likewise. The held part is the move of OUT's reset level, the core
    part the move of the core's current, and the rest comes from the reset switches.
    """
    (low, low_vdd), (high, high_vdd) = SUPPLY_ENDS.items()
    (first, first_x), (second, second_x) = SUPPLY_POINTS.items()

    def slope(kind):
        steps = [values[f"{kind}_{second}_{end}"] - values[f"{kind}_{first}_{end}"] for end in SUPPLY_ENDS]
        return float(np.mean(steps)) / (second_x - first_x)

    def change(kind, point):
        return (values[f"{kind}_{point}_{high}"] - values[f"{kind}_{point}_{low}"]) / (high_vdd - low_vdd)

    gain, current_gain = slope("out"), slope("current")
    if gain >= 0 or current_gain <= 0:
        raise MeasureError(f"OUT must fall and the current into SUM rise with x, got {gain:g} V and {current_gain:g} A per unit x")
    readings = {}
    for point in SUPPLY_POINTS:
        total = change("out", point) / gain
        held = change("held", point) / gain
        core = change("current", point) / current_gain
        readings[point] = {"total": total, "held": held, "core": core, "switch": total - held - core}
    worst = max(abs(reading["total"]) for reading in readings.values())
    return worst, gain, readings


# commands for the benches' post scripts

def _print(name, value, digits=6):
    print(f"{name} = {value:.{digits}g}")


def run_channel(path):
    values = read_values(path, CHANNEL_POINTS)
    x = [CHANNEL_POINTS[name] for name in CHANNEL_POINTS]
    _print("line_error_pct", best_line_error_pct(x, [values[name] for name in CHANNEL_POINTS]))


def run_out_supply(path):
    names = [f"{kind}_{point}_{end}" for kind in ("out", "held", "current") for point in SUPPLY_POINTS for end in SUPPLY_ENDS]
    worst, gain, readings = out_supply(read_values(path, names))
    _print("gain_v_per_x", gain)
    for point, reading in readings.items():
        for part, value in reading.items():
            _print(f"{part}_{point}_x_per_v", value)
    _print("out_supply_x_per_v", worst)


def run_linearity(path):
    data = read_columns(path, 2)
    x = data[:, 0] / R_NOMINAL - 1
    current = data[:, 1]
    offset, gain_error = offset_and_gain(x, current)
    _print("nonlinearity_pct", endpoint_nonlinearity_pct(x, current))
    _print("offset_x", offset)
    _print("gain_error_pct", gain_error)


def run_loop(path):
    data = read_columns(path, 3)
    margin, crossing = phase_margin(data[:, 0], data[:, 1] + 1j * data[:, 2])
    _print("phase_margin_deg", margin)
    _print("crossing_hz", crossing)


def run_noise(path):
    data = read_columns(path, 2)
    rms = sinc_weighted_rms(data[:, 0], data[:, 1])
    _print("noise_rms_na", rms * 1e9)
    _print("snr_db", 20 * math.log10(SPAN_CURRENT / rms))


def run_output_noise(directory):
    levels = read_values(f"{directory}/run.log", ["out_xm020", "out_xp040", "iout_xm020", "iout_xp040", "open_out_error"])
    if abs(levels["open_out_error"]) > 10e-3:
        raise MeasureError(f"OUT missed its reset-open operating point by {levels['open_out_error']:g} V")
    core = read_columns(f"{directory}/output_noise_core.data", 2)
    shares = []
    for name in ("reset", "open"):
        frequency, devices = device_noise(*read_raw(f"{directory}/output_noise_{name}.raw"))
        shares.append((frequency, share_density(devices, INTEGRATOR_DEVICES)))
    parts, span, capacitance, snr = output_noise((core[:, 0], core[:, 1]), *shares, levels)
    _print("core_uv", parts["core"] * 1e6)
    _print("ota_uv", parts["ota"] * 1e6)
    _print("reset_uv", parts["reset"] * 1e6)
    _print("span_mv", span * 1e3)
    _print("cf_pf", capacitance * 1e12)
    _print("snr_db", snr)


def run_settle(path, start):
    data = read_columns(path, 2)
    settled, final = settle_time(data[:, 0], data[:, 1], start)
    _print("settle_us", settled * 1e6)
    _print("final_iout_ua", final * 1e6)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m yelmir.measure")
    kinds = parser.add_subparsers(dest="kind", required=True)
    for kind in ("channel", "out_supply", "linearity", "loop", "noise"):
        kinds.add_parser(kind).add_argument("path")
    kinds.add_parser("output_noise").add_argument("path", help="the run's folder")
    settle = kinds.add_parser("settle")
    settle.add_argument("path")
    settle.add_argument("--start", type=float, required=True, help="time of the EN edge, s")
    arguments = parser.parse_args(argv)
    try:
        if arguments.kind == "settle":
            run_settle(arguments.path, arguments.start)
        else:
            commands = {"channel": run_channel, "out_supply": run_out_supply, "linearity": run_linearity, "loop": run_loop, "noise": run_noise, "output_noise": run_output_noise}
            commands[arguments.kind](arguments.path)
    except MeasureError as error:
        print(f"measure {arguments.kind}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
