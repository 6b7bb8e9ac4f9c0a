import math
from pathlib import Path

import numpy as np
import pytest
from columns import write_columns

from yelmir import measure, sheet

CASES = Path(__file__).parent / "cases"


def write_psrr(folder, currents, frequency):
    for name, current in currents.items():
        write_columns(folder / f"psrr_{name}.data", frequency, current.real, current.imag)


# supply rejection

def test_psrr_referral_of_a_known_current():
    frequency = np.logspace(2, 7, 101)
    # 1 uA per volt against Iref/10 = 10 uA is 0.1 x per volt, -20 dB.
    current = np.full(len(frequency), -1e-6 + 0j)
    value = sheet.psrr_x_per_volt(frequency, current, 1e3)
    assert value == pytest.approx(0.1, rel=1e-12)
    assert sheet.decibels(value) == pytest.approx(-20.0, abs=1e-9)


def test_psrr_interpolates_between_sweep_points():
    # 7 points a decade never land on 1 kHz or 1 MHz, and a current rising with f is a line on log scales.
    frequency = np.logspace(2, 7, 36)
    current = 1j * 1e-9 * frequency
    assert sheet.psrr_x_per_volt(frequency, current, 1e3) == pytest.approx(0.1, rel=1e-9)
    assert sheet.psrr_x_per_volt(frequency, current, 1e6) == pytest.approx(100.0, rel=1e-9)


def test_psrr_picks_the_worse_span_end_in_both_orders():
    frequency = np.logspace(2, 7, 51)
    small = np.full(len(frequency), 2e-7 + 0j)
    large = np.full(len(frequency), 0 - 5e-7j)
    assert sheet.worst_psrr({"xm020": (frequency, small), "xp040": (frequency, large)}, 1e3) == (pytest.approx(0.05), "xp040")
    assert sheet.worst_psrr({"xm020": (frequency, large), "xp040": (frequency, small)}, 1e3) == (pytest.approx(0.05), "xm020")


def test_psrr_rejects_a_frequency_outside_the_sweep_and_a_dead_source():
    frequency = np.logspace(3, 6, 31)
    with pytest.raises(measure.MeasureError):
        sheet.psrr_x_per_volt(frequency, np.ones(31) * 1e-6, 100.0)
    with pytest.raises(measure.MeasureError):
        sheet.psrr_x_per_volt(frequency, np.zeros(31, dtype=complex), 1e3)


def test_psrr_post_prints_the_worst_span_end(tmp_path, capsys):
    frequency = np.logspace(2, 7, 101)
    write_psrr(tmp_path, {"xm020": 1j * 1e-9 * frequency, "xp040": 2j * 1e-9 * frequency}, frequency)
    assert sheet.main(["psrr", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["psrr_x_per_v_1khz"]) == pytest.approx(0.2, rel=1e-5)
    assert float(printed["psrr_db_1khz"]) == pytest.approx(20 * math.log10(0.2), abs=1e-4)
    assert float(printed["psrr_x_per_v_1mhz"]) == pytest.approx(200.0, rel=1e-5)
    assert float(printed["psrr_x_per_v_100khz"]) == pytest.approx(20.0, rel=1e-5)


def test_psrr_post_fails_on_a_missing_or_garbled_run(tmp_path, capsys):
    frequency = np.logspace(2, 7, 101)
    write_columns(tmp_path / "psrr_xm020.data", frequency, frequency * 1e-12, frequency * 0)
    assert sheet.main(["psrr", str(tmp_path)]) == 1
    assert "psrr_xp040.data" in capsys.readouterr().err
    (tmp_path / "psrr_xp040.data").write_text((CASES / "garbled.data").read_text())
    assert sheet.main(["psrr", str(tmp_path)]) == 1


# transfer beyond the span

def test_endpoint_residual_keeps_its_sign():
    x = np.linspace(0, 1, 11)
    sorted_x, residual = sheet.endpoint_residual_pct(x[::-1], (x * x)[::-1])
    # x squared sags 0.25 below its end-point line at x = 0.5, against a span of 1.
    assert sorted_x[5] == pytest.approx(0.5)
    assert residual[5] == pytest.approx(-25.0)
    assert np.max(np.abs(residual)) == pytest.approx(measure.endpoint_nonlinearity_pct(x, x * x))


def test_follows_x_finds_where_the_current_clips():
    x = np.round(np.arange(-0.9, 3.0001, 0.01), 10)
    current = measure.GAIN * np.clip(x, -0.7, 2.0)
    # A 1 % of span tolerance is 0.006 of x, less than one step past each knee.
    assert sheet.follows_x(x, current) == (pytest.approx(-0.7), pytest.approx(2.0))
    assert sheet.follows_x(x[::-1], current[::-1]) == (pytest.approx(-0.7), pytest.approx(2.0))


def test_follows_x_uses_the_line_of_the_span_not_the_ideal_gain():
    x = np.round(np.arange(-0.9, 3.0001, 0.01), 10)
    current = 1.02 * measure.GAIN * (x + 0.003)
    assert sheet.follows_x(x, current) == (pytest.approx(-0.9), pytest.approx(3.0))


def test_follows_x_rejects_a_sweep_that_misses_the_span():
    x = np.linspace(0.5, 3.0, 26)
    with pytest.raises(measure.MeasureError):
        sheet.follows_x(x, measure.GAIN * x)


# run folders

def test_plots_fail_on_a_missing_run(tmp_path):
    with pytest.raises(measure.MeasureError, match="transfer run did not finish"):
        sheet.plots(tmp_path / "runs", tmp_path / "plots", tmp_path / "runs.rst")
    assert not (tmp_path / "plots").exists()
    assert sheet.main(["plots", str(tmp_path / "runs"), str(tmp_path / "plots"), "--results", str(tmp_path / "runs.rst")]) == 1
    assert not (tmp_path / "runs.rst").exists()


def test_temperature_figures_fail_on_a_garbled_run(tmp_path):
    for temperature in sheet.TEMPERATURES:
        folder = tmp_path / sheet.TEMPERATURE / "spec" / "linearity" / sheet.temperature_run(temperature)
        folder.mkdir(parents=True)
        resistance = np.linspace(2000, 3500, 25)
        write_columns(folder / "linearity.data", resistance, measure.GAIN * (resistance / 2500 - 1))
    assert sheet.temperature_figures(tmp_path)[125][1] == pytest.approx(0.0, abs=1e-9)
    (folder / "linearity.data").write_text((CASES / "garbled.data").read_text())
    with pytest.raises(measure.MeasureError, match="expected 2 numbers"):
        sheet.temperature_figures(tmp_path)


def test_run_command_must_be_a_signoff_command(tmp_path):
    with pytest.raises(measure.MeasureError):
        sheet.run_command(tmp_path, "psrr")
    (tmp_path / "psrr").mkdir()
    (tmp_path / "psrr" / "command").write_text("\n")
    with pytest.raises(measure.MeasureError):
        sheet.run_command(tmp_path, "psrr")


# channel runs

def test_span_and_mid_scale_of_the_channel_levels():
    span, middle = sheet.span_and_middle([1.17, 0.90, 0.64, 0.38])
    assert span == pytest.approx(0.79)
    assert middle == pytest.approx(0.775)
