"""Behavioural model of the Yelmir channel, with parameters fitted to block runs at one corner."""

import json
import math

import numpy as np

from yelmir.measure import (INTEGRATION_TIME, NOISE_BAND, OPEN_NOISE_LOW, OUTPUT_NOISE_TOP, SPAN_X, MeasureError,
                            endpoint_nonlinearity_pct, offset_and_gain)

CLOCK_PERIOD = 4e-6
CHANNEL_X = (-0.2, 0.0, 0.2, 0.4)

# The channel's fourth integration runs from the middle of RST's falling edge to the sample, 1 ns
# before RST rises. The integrator's own runs carry their instants with them.
INTEGRATION_START = 14.0005e-6
SAMPLE_TIME = 15.999e-6
CHANNEL_TIME = SAMPLE_TIME - INTEGRATION_START

# dynamic range: the average of this many consecutive conversions, noise from 10 Hz
AVERAGED_CONVERSIONS = 16
LOWEST_FREQUENCY = NOISE_BAND[0]
CORE_NOISE_FIT = (NOISE_BAND[0], NOISE_BAND[1])

PARAMETERS = {
    "core": ["offset_current", "gain", "square", "cube"],
    "integrator": ["reset_level", "reset_slope", "opening_step", "feedback_capacitance", "sum_capacitance",
                   "sum_step_linear", "sum_step_square", "integration_time"],
    "core_noise": ["white", "corner", "exponent"],
    "reset_noise": ["white", "corner", "exponent", "pole"],
    "open_noise": ["white", "corner", "exponent", "pole"],
}


class ModelError(MeasureError):
    pass


# core: output current against x

def output_current(x, core):
    """IOUT = I0 + G x + G2 x^2 + G3 x^3, amperes into SUM."""
    x = np.asarray(x, dtype=float)
    return core["offset_current"] + core["gain"] * x + core["square"] * x ** 2 + core["cube"] * x ** 3


def core_figures(core, x=np.linspace(SPAN_X[0], SPAN_X[1], 601)):
    """Offset referred to x, gain error in % and end-point nonlinearity in % of span, over the span."""
    current = output_current(x, core)
    offset, gain_error = offset_and_gain(x, current)
    return {"offset_x": offset, "gain_error_pct": gain_error, "nonlinearity_pct": endpoint_nonlinearity_pct(x, current)}


# integrator: current to OUT at the end of the integration

def reset_level(current, integrator):
    """OUT with reset closed. The OTA sinks IOUT through the switch, so the level follows it."""
    return integrator["reset_level"] + integrator["reset_slope"] * current


def sum_step(current, integrator):
    """How far SUM moves between reset and the sample, set by the OTA's transconductance."""
    return integrator["sum_step_linear"] * current + integrator["sum_step_square"] * current ** 2


def out_level(current, integrator, time=None):
    """OUT at the sample, after the channel's integration time unless time is given.

    The charge I*T goes onto Cf, less what SUM's step leaves on Cf and on SUM's own capacitance,
    so OUT falls by I*T/Cf and rises again by (1 + Csum/Cf) times the step. The switch's charge
    and the OTA's settling when reset opens add a step of their own.
    """
    current = np.asarray(current, dtype=float)
    time = integrator["integration_time"] if time is None else np.asarray(time, dtype=float)
    capacitance = integrator["feedback_capacitance"]
    loss = 1 + integrator["sum_capacitance"] / capacitance
    return (reset_level(current, integrator) + integrator["opening_step"]
            - time * current / capacitance + loss * sum_step(current, integrator))


def channel_out(x, parameters):
    return out_level(output_current(x, parameters["core"]), parameters["integrator"])


def out_span(parameters):
    return float(channel_out(SPAN_X[0], parameters) - channel_out(SPAN_X[1], parameters))


def transimpedance(parameters):
    """OUT's fall over the span per ampere of IOUT, ohms."""
    core = parameters["core"]
    charge = output_current(SPAN_X[1], core) - output_current(SPAN_X[0], core)
    return out_span(parameters) / float(charge)


# noise

def density(frequency, part):
    """White plus 1/f noise power density, above a single pole where the part has one."""
    frequency = np.asarray(frequency, dtype=float)
    power = part["white"] * (1 + (part["corner"] / frequency) ** part["exponent"])
    if "pole" in part:
        power = power / (1 + (frequency / part["pole"]) ** 2)
    return power


def averaging_weight(frequency, count, period=CLOCK_PERIOD):
    """Power response of the mean of count samples taken one period apart."""
    frequency = np.asarray(frequency, dtype=float)
    if count == 1:
        return np.ones_like(frequency)
    angle = np.pi * frequency * period
    with np.errstate(invalid="ignore", divide="ignore"):
        weight = (np.sin(count * angle) / (count * np.sin(angle))) ** 2
    return np.where(np.abs(np.sin(angle)) < 1e-12, 1.0, weight)


def _integral(function, low, high, per_decade=2000):
    grid = np.logspace(math.log10(low), math.log10(high), int(per_decade * math.log10(high / low)) + 1)
    return float(np.trapezoid(function(grid), grid))


def white_power(part, low, high):
    """Integral of the white term alone, with its pole."""
    white = part["white"]
    if "pole" not in part:
        return white * (high - low)
    pole = part["pole"]
    return white * pole * (math.atan(high / pole) - math.atan(low / pole))


def flicker_power(part, low, high, weight=None):
    """Integral of the 1/f term alone, optionally weighted."""
    def flicker(frequency):
        power = part["white"] * (part["corner"] / frequency) ** part["exponent"]
        if "pole" in part:
            power = power / (1 + (frequency / part["pole"]) ** 2)
        return power * (weight(frequency) if weight else 1)
    return _integral(flicker, low, high)


def sinc_weight(frequency, time=INTEGRATION_TIME):
    return np.sinc(np.asarray(frequency) * time) ** 2


def conversion_noise(parameters, band=NOISE_BAND, top=OUTPUT_NOISE_TOP):
    """rms noise of OUT at one sample, in volts.

    The core's current is weighted by the integration's sinc over the specification's band and
    referred to OUT by the transimpedance. The output_noise row counts the core to 30 MHz, where
    the fitted density misses the loop's peak, so the model's core part is the lower one. The
    integrator's own noise is its density at OUT with reset closed, held when reset opens, plus
    its density with reset open from OPEN_NOISE_LOW, each to top.
    """
    zout = transimpedance(parameters)
    core = parameters["core_noise"]
    core_power = zout ** 2 * _integral(lambda f: density(f, core) * sinc_weight(f), *band)
    reset_power = _integral(lambda f: density(f, parameters["reset_noise"]), band[0], top)
    open_power = _integral(lambda f: density(f, parameters["open_noise"]), OPEN_NOISE_LOW, top)
    return {"core": math.sqrt(core_power), "reset": math.sqrt(reset_power), "ota": math.sqrt(open_power)}


def averaged_noise(parameters, count, low=LOWEST_FREQUENCY, top=OUTPUT_NOISE_TOP):
    """rms noise of the mean of count consecutive conversions at OUT, in volts.

    White noise is independent from one conversion to the next, so its power falls as 1/count:
    the core's over the whole sinc, 1/(2T), and the integrator's over its pole. The 1/f terms
    are weighted by the sinc and by the averaging, and stop falling once the averaging's band
    reaches their corner.
    """
    zout = transimpedance(parameters)
    core, reset, opened = (parameters[name] for name in ("core_noise", "reset_noise", "open_noise"))
    ceiling = 1 / (2 * CLOCK_PERIOD)
    averaging = lambda frequency: averaging_weight(frequency, count)
    white = (zout ** 2 * core["white"] / (2 * INTEGRATION_TIME) + white_power(reset, 0, top)
             + white_power(opened, OPEN_NOISE_LOW, top)) / count
    flicker = (zout ** 2 * flicker_power(core, low, ceiling, lambda f: sinc_weight(f) * averaging(f))
               + flicker_power(reset, low, ceiling, averaging) + flicker_power(opened, OPEN_NOISE_LOW, top) / count)
    return math.sqrt(white + flicker)


def dynamic_range_db(parameters, count=AVERAGED_CONVERSIONS, low=LOWEST_FREQUENCY):
    return 20 * math.log10(out_span(parameters) / averaged_noise(parameters, count, low))


def conversion_snr_db(parameters):
    parts = conversion_noise(parameters)
    return 20 * math.log10(out_span(parameters) / math.sqrt(sum(value ** 2 for value in parts.values())))


# fits

def fit_core(x, current, span=SPAN_X):
    """Cubic in x over the span, least squares."""
    x, current = np.asarray(x, dtype=float), np.asarray(current, dtype=float)
    inside = (x >= span[0] - 1e-9) & (x <= span[1] + 1e-9)
    if np.count_nonzero(inside) < 8:
        raise ModelError("the core transfer holds fewer than 8 points inside the span")
    cube, square, gain, offset = np.polyfit(x[inside], current[inside], 3)
    core = {"offset_current": offset, "gain": gain, "square": square, "cube": cube}
    residual = np.max(np.abs(output_current(x[inside], core) - current[inside]))
    return core, float(residual)


def fit_integrator(runs, time=CHANNEL_TIME):
    """Integrator parameters from runs of an ideal current into SUM at two or more integration lengths.

    runs holds one row for each run: the current, the integration time, OUT and SUM just before
    reset opens, and OUT and SUM at the sample. The lengths differ from the channel's, so Cf is
    told apart from SUM's step by how OUT moves with the length, and the channel's own time comes
    in only when the model is used.
    """
    runs = np.asarray(runs, dtype=float)
    if runs.ndim != 2 or runs.shape[1] != 6 or len(runs) < 6 or not np.all(np.isfinite(runs)):
        raise ModelError("the integrator runs must be at least 6 rows of 6 finite numbers")
    current, length, out_reset, sum_reset, out_end, sum_end = runs.T
    if np.any(length <= 0):
        raise ModelError("an integration time is not positive")
    if len(np.unique(np.round(length, 12))) < 2:
        raise ModelError("the integrator runs need two integration lengths or more")
    if np.ptp(current) <= 0:
        raise ModelError("the integrator runs share one current")

    reset_slope, level = np.polyfit(current, out_reset, 1)
    step = sum_end - sum_reset
    step_square, step_linear, _ = np.polyfit(current, step, 2)
    left = out_end - (level + reset_slope * current)
    basis = np.vstack([np.ones_like(current), -length * current, step]).T
    # columns scaled to one, since the charge is twelve decades below the others
    scale = np.max(np.abs(basis), axis=0)
    scale[scale == 0] = 1
    solution, *_ = np.linalg.lstsq(basis / scale, left, rcond=None)
    opening, inverse, loss = solution / scale
    if inverse <= 0:
        raise ModelError("OUT does not fall further for a larger charge into SUM")
    capacitance = 1 / inverse
    integrator = {"reset_level": level, "reset_slope": reset_slope, "opening_step": opening,
                  "feedback_capacitance": capacitance, "sum_capacitance": (loss - 1) * capacitance,
                  "sum_step_linear": step_linear, "sum_step_square": step_square, "integration_time": time}
    integrator = {key: float(value) for key, value in integrator.items()}
    residual = np.max(np.abs(out_level(current, integrator, length) - out_end))
    return integrator, float(residual)


def fit_density(frequency, values, band, pole=False, exponents=np.linspace(0.6, 1.6, 101)):
    """White plus 1/f noise power density fitted to a spectrum in unit/rtHz.

    Over the band, W (1 + (fc/f)^a) is fitted in relative terms for each exponent a and the best
    is kept. With pole, the pole is then put where the white term's integral above the band
    equals the spectrum's, so that the part integrates to what the simulation gives.
    """
    frequency, power = np.asarray(frequency, dtype=float), np.asarray(values, dtype=float) ** 2
    if frequency.ndim != 1 or frequency.shape != power.shape or not np.all(np.isfinite(power)) or np.any(frequency <= 0):
        raise ModelError("a noise spectrum must be two equal columns of finite numbers at positive frequencies")
    inside = (frequency >= band[0] * 0.999) & (frequency <= band[1] * 1.001)
    if np.count_nonzero(inside) < 10:
        raise ModelError(f"the spectrum holds fewer than 10 points from {band[0]:g} to {band[1]:g} Hz")
    f, p = frequency[inside], power[inside]
    best = None
    for exponent in exponents:
        basis = np.vstack([np.ones_like(f), f ** -exponent]).T / p[:, None]
        (white, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(f), rcond=None)
        if white <= 0 or flicker < 0:
            continue
        error = np.max(np.abs((white + flicker * f ** -exponent) / p - 1))
        if best is None or error < best[0]:
            best = (error, white, flicker, exponent)
    if best is None:
        raise ModelError("no white plus 1/f density fits the spectrum")
    error, white, flicker, exponent = best
    part = {"white": float(white), "corner": float((flicker / white) ** (1 / exponent)), "exponent": float(exponent)}
    if pole:
        above = frequency >= band[1]
        if np.count_nonzero(above) < 10:
            raise ModelError("the spectrum holds fewer than 10 points above the fitted band")
        excess = np.trapezoid(power[above] - white * part["corner"] ** exponent * frequency[above] ** -exponent, frequency[above])
        top = frequency[above][-1]
        # white * pole * (atan(top/pole) - atan(band/pole)) = excess, solved for the pole by bisection
        low, high = band[1], 1e3 * top
        if white * high * (math.atan(top / high) - math.atan(band[1] / high)) < excess:
            raise ModelError("the spectrum above the band holds more than its white term can")
        for _ in range(200):
            middle = math.sqrt(low * high)
            if white * middle * (math.atan(top / middle) - math.atan(band[1] / middle)) < excess:
                low = middle
            else:
                high = middle
        part["pole"] = float(math.sqrt(low * high))
    return part, float(error)


# parameter files

def save_parameters(path, parameters):
    check_parameters(parameters)
    with open(path, "w") as file:
        json.dump(parameters, file, indent=2, sort_keys=True)
        file.write("\n")


def check_parameters(parameters):
    if not isinstance(parameters, dict):
        raise ModelError("the parameters are not a table")
    for section, names in PARAMETERS.items():
        values = parameters.get(section)
        if not isinstance(values, dict):
            raise ModelError(f"the parameters have no section {section}")
        for name in names:
            value = values.get(name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"parameter {section}.{name} is missing or not a finite number")
    if parameters["integrator"]["feedback_capacitance"] <= 0 or parameters["integrator"]["integration_time"] <= 0:
        raise ModelError("the feedback capacitance and the integration time must be positive")
    for section in ("core_noise", "reset_noise", "open_noise"):
        part = parameters[section]
        if part["white"] <= 0 or part["corner"] < 0 or part.get("pole", 1) <= 0:
            raise ModelError(f"the noise part {section} needs a positive white term and pole")
    return parameters


def load_parameters(path):
    try:
        text = open(path).read()
    except OSError as error:
        raise ModelError(f"can't read {path}: {error.strerror}") from None
    try:
        parameters = json.loads(text)
    except json.JSONDecodeError as error:
        raise ModelError(f"{path} is not JSON: {error.msg} at line {error.lineno}") from None
    try:
        return check_parameters(parameters)
    except ModelError as error:
        raise ModelError(f"{path}: {error}") from None


def channel_error_pct(parameters, transistor_levels, x=CHANNEL_X):
    """Largest difference between the model's outputs and the transistors', in % of the transistors' span."""
    levels = np.asarray(transistor_levels, dtype=float)
    if levels.shape != (len(x),) or not np.all(np.isfinite(levels)):
        raise ModelError(f"expected {len(x)} finite transistor levels")
    span = levels[np.argmin(x)] - levels[np.argmax(x)]
    if span <= 0:
        raise ModelError("the transistors' OUT does not fall from the low end of the span to the high end")
    return float(100 * np.max(np.abs(channel_out(np.asarray(x), parameters) - levels)) / span)

