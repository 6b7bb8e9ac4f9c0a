import json
import math
from pathlib import Path

import numpy as np
import pytest

from yelmir import model, model_bench
from yelmir.measure import GAIN, MeasureError

CASES = Path(__file__).parent / "cases"


def ideal_parameters():
    quiet = {"white": 1e-40, "corner": 0.0, "exponent": 1.0}
    return {
        "core": {"offset_current": 0.0, "gain": GAIN, "square": 0.0, "cube": 0.0},
        "integrator": {"reset_level": 0.9, "reset_slope": 0.0, "opening_step": 0.0, "feedback_capacitance": 15e-12,
                       "sum_capacitance": 0.0, "sum_step_linear": 0.0, "sum_step_square": 0.0, "integration_time": 2e-6},
        "core_noise": dict(quiet),
        "reset_noise": dict(quiet, pole=1e7),
        "open_noise": dict(quiet, pole=1e7),
    }


# transfer

def test_ideal_parameters_give_the_ideal_line_and_out():
    parameters = ideal_parameters()
    x = np.array([-0.2, 0.0, 0.2, 0.4])
    assert model.output_current(x, parameters["core"]) == pytest.approx(x * 10e-6, abs=1e-18)
    assert model.channel_out(x, parameters) == pytest.approx(0.9 - 2e-6 * x * 10e-6 / 15e-12, abs=1e-12)
    figures = model.core_figures(parameters["core"])
    assert figures["offset_x"] == pytest.approx(0, abs=1e-12)
    assert figures["gain_error_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["nonlinearity_pct"] == pytest.approx(0, abs=1e-9)
    assert model.out_span(parameters) == pytest.approx(0.6 * 10e-6 * 2e-6 / 15e-12)
    assert model.transimpedance(parameters) == pytest.approx(2e-6 / 15e-12)


def test_sum_step_returns_charge_through_both_capacitors():
    parameters = ideal_parameters()
    integrator = parameters["integrator"]
    integrator.update(sum_capacitance=15e-12, sum_step_linear=1e3, opening_step=3e-3, reset_slope=100.0)
    current = 4e-6
    # The step is 4 mV, returned twice since Csum equals Cf. The reset level drops 0.4 mV.
    expected = 0.9 + 4e-4 + 3e-3 - 2e-6 * current / 15e-12 + 2 * 4e-3
    assert model.out_level(current, integrator) == pytest.approx(expected, abs=1e-12)


def test_core_fit_recovers_a_known_cubic():
    x = np.linspace(-0.25, 0.45, 57)
    core = {"offset_current": -2e-9, "gain": 1.001e-5, "square": 8e-9, "cube": -5e-9}
    fitted, residual = model.fit_core(x, model.output_current(x, core))
    for name, value in core.items():
        assert fitted[name] == pytest.approx(value, rel=1e-6, abs=1e-15)
    assert residual < 1e-15


def test_core_offset_and_gain_error_of_a_known_line():
    core = {"offset_current": 0.1 * GAIN * 1.02, "gain": GAIN * 1.02, "square": 0.0, "cube": 0.0}
    figures = model.core_figures(core)
    assert figures["offset_x"] == pytest.approx(0.1)
    assert figures["gain_error_pct"] == pytest.approx(2.0)


def synthetic_runs(integrator, currents):
    runs = []
    for current in currents:
        level = model.reset_level(current, integrator)
        step = model.sum_step(current, integrator)
        slope = -current / integrator["feedback_capacitance"]
        runs.append([current, level, 0.9 + 1e3 * current, 0.7 + slope * 0.9e-6, 0.7 + slope * 1.9e-6,
                     model.out_level(current, integrator), 0.9 + 1e3 * current + step])
    return np.array(runs)


def test_integrator_fit_recovers_known_parameters():
    integrator = {"reset_level": 0.8999, "reset_slope": 330.0, "opening_step": 3.6e-3, "feedback_capacitance": 15.2e-12,
                  "sum_capacitance": 1.3e-12, "sum_step_linear": 1.05e3, "sum_step_square": 1.8e6,
                  "integration_time": model.SAMPLE_TIME - model.INTEGRATION_START}
    currents = np.linspace(-2.5e-6, 4.5e-6, 8)
    fitted, residual = model.fit_integrator(synthetic_runs(integrator, currents))
    for name, value in integrator.items():
        assert fitted[name] == pytest.approx(value, rel=1e-6), name
    assert residual < 1e-12


def test_integrator_fit_rejects_short_and_rising_runs():
    integrator = ideal_parameters()["integrator"]
    runs = synthetic_runs(integrator, np.linspace(-2e-6, 4e-6, 8))
    with pytest.raises(model.ModelError):
        model.fit_integrator(runs[:4])
    rising = runs.copy()
    rising[:, [3, 4]] = rising[:, [4, 3]]
    with pytest.raises(model.ModelError):
        model.fit_integrator(rising)


# noise

def test_white_noise_over_the_whole_sinc_is_one_over_twice_the_time():
    part = {"white": 4e-24, "corner": 0.0, "exponent": 1.0}
    power = model._integral(lambda f: model.density(f, part) * model.sinc_weight(f), 10, 1e9)
    assert power == pytest.approx(4e-24 / (2 * 2e-6), rel=2e-3)


def test_white_plus_flicker_of_known_corner_integrates_to_its_rms():
    # Below 1 kHz the 2 us sinc is 1 within 1e-5, so the power is W (band + fc ln(high/low)).
    part = {"white": 1e-24, "corner": 1e3, "exponent": 1.0}
    power = model._integral(lambda f: model.density(f, part) * model.sinc_weight(f), 10, 1e3)
    assert math.sqrt(power) == pytest.approx(math.sqrt(1e-24 * (990 + 1e3 * math.log(100))), rel=1e-4)
    assert model.flicker_power(part, 10, 1e3) == pytest.approx(1e-24 * 1e3 * math.log(100), rel=1e-5)


def test_pole_white_power_is_the_arctangent():
    part = {"white": 1e-16, "corner": 0.0, "exponent": 1.0, "pole": 1e7}
    assert model.white_power(part, 0, 1e12) == pytest.approx(1e-16 * 1e7 * math.pi / 2, rel=1e-5)
    numeric = model._integral(lambda f: model.density(f, part), 1e3, 1e9)
    assert model.white_power(part, 1e3, 1e9) == pytest.approx(numeric, rel=1e-4)


def test_averaging_weight_passes_dc_and_nulls_at_the_averaging_rate():
    assert model.averaging_weight([0.0, 1e3], 1) == pytest.approx([1, 1])
    count, period = 16, model.CLOCK_PERIOD
    weight = model.averaging_weight([1.0, 1 / (count * period), 1 / period], count)
    assert weight[0] == pytest.approx(1, rel=1e-6)
    assert weight[1] == pytest.approx(0, abs=1e-12)
    assert weight[2] == pytest.approx(1)


def test_white_noise_averages_down_and_flicker_does_not():
    parameters = ideal_parameters()
    parameters["core_noise"] = {"white": 7e-24, "corner": 0.0, "exponent": 1.0}
    single = model.averaged_noise(parameters, 1)
    assert model.averaged_noise(parameters, 16) == pytest.approx(single / 4, rel=1e-6)
    parameters["core_noise"] = {"white": 7e-24, "corner": 1e5, "exponent": 1.0}
    assert model.averaged_noise(parameters, 16) > 1.5 * model.averaged_noise(parameters, 1) / 4


def test_density_fit_recovers_white_corner_exponent_and_pole():
    part = {"white": 3e-17, "corner": 4e4, "exponent": 0.9, "pole": 1.3e7}
    frequency = np.logspace(1, 9, 161)
    fitted, error = model.fit_density(frequency, np.sqrt(model.density(frequency, part)), (10, 1e6), pole=True)
    assert fitted["exponent"] == pytest.approx(0.9, abs=1e-9)
    assert fitted["corner"] == pytest.approx(4e4, rel=1e-2)
    assert fitted["pole"] == pytest.approx(1.3e7, rel=3e-2)
    assert error < 1e-2


def test_density_fit_rejects_garbled_spectra():
    frequency = np.logspace(1, 6, 50)
    with pytest.raises(model.ModelError):
        model.fit_density(frequency, np.full(49, 1e-12), (10, 1e5))
    with pytest.raises(model.ModelError):
        model.fit_density(frequency, np.where(frequency > 1e3, np.nan, 1e-12), (10, 1e5))
    with pytest.raises(model.ModelError):
        model.fit_density(frequency, np.full(50, 1e-12), (1e7, 1e8))


# agreement with the transistors

def test_channel_error_picks_the_worst_output_in_both_orders():
    parameters = ideal_parameters()
    levels = model.channel_out(np.array(model.CHANNEL_X), parameters)
    span = levels[0] - levels[-1]
    first = levels + np.array([0, -2e-3, 0.5e-3, 0])
    second = levels + np.array([0, 0.5e-3, -2e-3, 0])
    assert model.channel_error_pct(parameters, first) == pytest.approx(100 * 2e-3 / span)
    assert model.channel_error_pct(parameters, second) == pytest.approx(100 * 2e-3 / span)


def test_channel_error_rejects_a_rising_out():
    parameters = ideal_parameters()
    with pytest.raises(model.ModelError):
        model.channel_error_pct(parameters, [0.3, 0.5, 0.7, 0.9])


# parameter files

def test_parameters_round_trip(tmp_path):
    path = tmp_path / "parameters.json"
    model.save_parameters(path, ideal_parameters())
    assert model.load_parameters(path) == ideal_parameters()


def test_missing_parameter_file_fails_clearly(tmp_path):
    with pytest.raises(model.ModelError, match="can't read"):
        model.load_parameters(tmp_path / "absent.json")


def test_garbled_parameter_files_fail_clearly(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text('{"core": {"gain": 1e-5,,}')
    with pytest.raises(model.ModelError, match="not JSON"):
        model.load_parameters(path)

    parameters = ideal_parameters()
    del parameters["integrator"]["feedback_capacitance"]
    path.write_text(json.dumps(parameters))
    with pytest.raises(model.ModelError, match="integrator.feedback_capacitance"):
        model.load_parameters(path)

    parameters = ideal_parameters()
    parameters["core"]["gain"] = "1e-5"
    path.write_text(json.dumps(parameters))
    with pytest.raises(model.ModelError, match="core.gain"):
        model.load_parameters(path)

    path.write_text(json.dumps(ideal_parameters()).replace("2e-06", "NaN"))
    with pytest.raises(model.ModelError, match="integration_time"):
        model.load_parameters(path)


# the bench's plumbing

def test_compose_puts_header_and_netlist_after_the_title(tmp_path):
    deck = model_bench.compose(model_bench.DECKS["core_transfer"], "/runs/header.spice", "/runs/cells.spice")
    lines = deck.splitlines()
    assert lines[0].startswith("* yelmir model block run")
    assert lines[1:3] == ['.include "/runs/header.spice"', '.include "/runs/cells.spice"']
    includes = [line for line in lines[3:] if line.startswith(".include")]
    assert includes == [f'.include "{model_bench.ROOT / "ip" / "yelmir.spice"}"',
                        f'.include "{model_bench.ROOT / "ip" / "yelmir_integrator.spice"}"',
                        f'.include "{model_bench.ROOT / "benches" / "fixture.spice"}"']


def test_integrator_rows_add_the_core_current(tmp_path):
    path = tmp_path / "integrator.data"
    path.write_text("integrator_run 1e-06 0.9 0.9 0.8 0.7 0.67 0.901 -2e-09\n")
    runs = model_bench.read_integrator_runs(path)
    assert runs[0, 0] == pytest.approx(1e-6 - 2e-9)
    assert list(runs[0, 1:]) == pytest.approx([0.9, 0.9, 0.8, 0.7, 0.67, 0.901])


def test_garbled_integrator_rows_fail(tmp_path):
    path = tmp_path / "integrator.data"
    for text in ("integrator_run 1e-06 0.9 0.9 0.8 0.7 0.67 0.901\n", "integrator_run 1e-06 0.9 0.9 0.8 0.7 0.67 0.901 x\n", ""):
        path.write_text(text)
        with pytest.raises(MeasureError):
            model_bench.read_integrator_runs(path)
    with pytest.raises(MeasureError, match="can't read"):
        model_bench.read_integrator_runs(tmp_path / "absent.data")


def test_a_failing_simulation_fails_the_bench(tmp_path, monkeypatch):
    monkeypatch.setitem(model_bench.DECKS, "broken", CASES / "broken_deck.sp")
    with pytest.raises(MeasureError):
        model_bench.simulate("broken", tmp_path, CASES / "empty_header.spice", CASES / "empty_header.spice")


def test_log_failures_are_found_mid_line_too():
    assert model_bench.FAILURE.search(" Reference value :  1.40010e-05Error: &currents[index]: no such variable.")
    assert model_bench.FAILURE.search("meas tran out_end find v(out) at=15.999u failed!")
    assert not model_bench.FAILURE.search("open_out_error = 1.2e-05\ngain_error_pct = 0.15\n")


def test_the_bench_needs_signoff_settings(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main([]) == 1
