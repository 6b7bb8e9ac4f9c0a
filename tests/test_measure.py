import math
from pathlib import Path

import numpy as np
import pytest

from yelmir import measure

CASES = Path(__file__).parent / "cases"


def write_columns(path, *columns):
    with open(path, "w") as out:
        for row in zip(*columns):
            out.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return path


# best line

def test_best_line_error_known_residual():
    x = np.array([-0.2, 0.0, 0.2, 0.4])
    # The pattern +d -d -d +d has no slope or offset, so the fit is the base line and the residual is d.
    y = 1.0 - 0.85 * x + 0.5e-3 * np.array([1, -1, -1, 1])
    assert measure.best_line_error_pct(x, y) == pytest.approx(100 * 0.5e-3 / 0.51, rel=1e-9)


def test_best_line_error_ignores_order_and_sign():
    x = np.array([0.4, -0.2, 0.2, 0.0])
    y = -(1.0 - 0.85 * x) + 1e-3 * np.array([1, 1, -1, -1])
    assert measure.best_line_error_pct(x, y) == pytest.approx(100 * 1e-3 / 0.51, rel=1e-9)


def test_best_line_error_rejects_flat_and_short():
    with pytest.raises(measure.MeasureError):
        measure.best_line_error_pct([0, 1, 2], [1, 1, 1])
    with pytest.raises(measure.MeasureError):
        measure.best_line_error_pct([0, 1], [1, 2])


# end-point nonlinearity, offset and gain

def test_endpoint_nonlinearity_of_a_bow():
    x = np.linspace(-0.2, 0.4, 25)
    y = x + 0.01 * (x + 0.2) * (x - 0.4)
    # The bow peaks at x = 0.1 with 0.01 * 0.3 * 0.3 against a span of 0.6.
    assert measure.endpoint_nonlinearity_pct(x, y) == pytest.approx(0.15, rel=1e-9)
    assert measure.endpoint_nonlinearity_pct(x[::-1], -y[::-1]) == pytest.approx(0.15, rel=1e-9)


def test_endpoint_nonlinearity_picks_the_larger_deviation_in_both_orders():
    x = np.array([0.0, 1.0, 2.0, 3.0])
    first = np.array([0.0, 1.2, 1.9, 3.0])
    second = np.array([0.0, 0.9, 2.2, 3.0])
    assert measure.endpoint_nonlinearity_pct(x, first) == pytest.approx(100 * 0.2 / 3)
    assert measure.endpoint_nonlinearity_pct(x, second) == pytest.approx(100 * 0.2 / 3)


def test_offset_and_gain_signs():
    x = np.linspace(-0.2, 0.4, 25)
    offset, gain_error = measure.offset_and_gain(x, 10.2e-6 * (x + 0.003))
    assert offset == pytest.approx(0.003, rel=1e-6)
    assert gain_error == pytest.approx(2.0, rel=1e-6)
    offset, gain_error = measure.offset_and_gain(x, 9.9e-6 * (x - 0.005))
    assert offset == pytest.approx(-0.005, rel=1e-6)
    assert gain_error == pytest.approx(-1.0, rel=1e-6)


def test_fits_reject_bad_input():
    with pytest.raises(measure.MeasureError):
        measure.offset_and_gain([0, 0.1, 0.1], [1, 2, 3])
    with pytest.raises(measure.MeasureError):
        measure.endpoint_nonlinearity_pct([0, 0.1, 0.2], [1, float("nan"), 3])
    with pytest.raises(measure.MeasureError):
        measure.endpoint_nonlinearity_pct([0, 0.1, 0.2], [1, 2])


# phase margin

def two_pole(frequency):
    # Poles at 1 Hz and 1 MHz, gain set so that the crossing is at 1 MHz, where the margin is 45 deg.
    gain = math.sqrt(2) * math.sqrt(1 + 1e12)
    return gain / ((1 + 1j * frequency) * (1 + 1j * frequency / 1e6))


def test_phase_margin_two_pole():
    frequency = np.logspace(0, 8, 161)
    margin, crossing = measure.phase_margin(frequency, two_pole(frequency))
    assert margin == pytest.approx(45.0, abs=0.1)
    assert crossing == pytest.approx(1e6, rel=0.01)


def test_phase_margin_takes_the_worst_crossing_in_both_orders():
    frequency = np.array([0.1, 1.0, 10.0, 100.0, 1e3, 1e4])
    magnitude = np.array([10.0, 10.0, 0.5, 2.0, 0.5, 0.1])
    # Crossings by log interpolation: 10 ** (20 / 26.02) Hz and 10 ** 2.5 Hz.
    crossings = (10 ** (20 / (20 + 20 * math.log10(2))), 10 ** 2.5)
    for first, second in ((-120.0, -140.0), (-140.0, -120.0)):
        phase = np.radians([0.0, first, first, second, second, -170.0])
        margin, crossing = measure.phase_margin(frequency, magnitude * np.exp(1j * phase))
        assert margin == pytest.approx(40.0)
        assert crossing == pytest.approx(crossings[0] if first == -140.0 else crossings[1], rel=1e-6)


def test_phase_margin_refuses_positive_feedback_and_no_crossing():
    frequency = np.logspace(0, 8, 161)
    with pytest.raises(measure.MeasureError, match="not positive"):
        measure.phase_margin(frequency, -two_pole(frequency))
    with pytest.raises(measure.MeasureError, match="never falls"):
        measure.phase_margin(frequency[:40], two_pole(frequency[:40]))


# noise

def test_sinc_weighted_white_noise():
    frequency = np.logspace(0, 6, 121)
    rms = measure.sinc_weighted_rms(frequency, np.full_like(frequency, 1e-12))
    # The sinc^2 of a 2 us integration from 10 Hz to 250 kHz is 193.41 kHz wide (trapezoid on a 50 mHz grid).
    assert rms == pytest.approx(1e-12 * math.sqrt(193413.7), rel=2e-3)
    assert measure.snr_db(frequency, np.full_like(frequency, 1e-12)) == pytest.approx(20 * math.log10(6e-6 / rms), rel=1e-9)


def test_flicker_noise_integrates_to_a_log():
    frequency = np.logspace(0, 6, 61)
    density = np.sqrt(1e-20 / frequency)
    rms = measure.sinc_weighted_rms(frequency, density, integration_time=1e-12)
    assert rms == pytest.approx(math.sqrt(1e-20 * math.log(250e3 / 10)), rel=1e-3)


def test_noise_needs_the_whole_band():
    frequency = np.logspace(2, 6, 41)
    with pytest.raises(measure.MeasureError, match="covers"):
        measure.sinc_weighted_rms(frequency, np.full_like(frequency, 1e-12))
    with pytest.raises(measure.MeasureError):
        measure.sinc_weighted_rms(frequency[::-1], np.full_like(frequency, 1e-12))


# settling

def test_settle_of_an_exponential_from_both_sides():
    time = np.linspace(0, 40e-6, 8001)
    for sign in (1, -1):
        value = np.where(time < 2e-6, 4e-6 - sign * 2e-6, 4e-6 - sign * 2e-6 * np.exp(-(time - 2e-6) / 1e-6))
        settled, final = measure.settle_time(time, value, 2e-6)
        # 2 uA decays to the 6 nA band after tau * ln(2 uA / 6 nA).
        assert settled == pytest.approx(1e-6 * math.log(2e-6 / 6e-9), rel=2e-3)
        assert final == pytest.approx(4e-6, rel=1e-6)


def test_settle_sees_the_last_exit_of_a_ringing_signal():
    time = np.linspace(0, 40e-6, 40001)
    after = np.maximum(time - 1e-6, 0)
    value = 1e-6 + 1e-6 * np.exp(-after / 2e-6) * np.cos(2 * math.pi * 1e6 * after) * (time >= 1e-6)
    settled, _ = measure.settle_time(time, value, 1e-6)
    envelope_time = 2e-6 * math.log(1e-6 / 6e-9)
    assert envelope_time - 1e-6 < settled <= envelope_time


def test_settle_refuses_a_record_that_has_not_settled():
    time = np.linspace(0, 10e-6, 1001)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, 1e-6 * time / 10e-6, 1e-6)
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.settle_time(time, np.zeros_like(time), 20e-6)


# files and commands

def test_channel_command(capsys):
    assert measure.main(["channel", str(CASES / "channel_good.log")]) == 0
    printed = capsys.readouterr().out
    assert float(printed.split("=")[1]) == pytest.approx(100 * 0.5e-3 / 0.51, rel=1e-5)


@pytest.mark.parametrize("name", ["channel_missing.log", "channel_garbled.log", "no_such.log"])
def test_channel_command_fails_on_bad_logs(name, capsys):
    assert measure.main(["channel", str(CASES / name)]) == 1
    assert "measure channel:" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["garbled.data", "empty.data", "three_columns.data", "no_such.data"])
def test_linearity_command_fails_on_bad_data(name, capsys):
    assert measure.main(["linearity", str(CASES / name)]) == 1
    assert "measure linearity:" in capsys.readouterr().err


def test_linearity_command(tmp_path, capsys):
    x = np.linspace(-0.2, 0.4, 25)
    path = write_columns(tmp_path / "linearity.data", 2500 * (1 + x), 10.2e-6 * (x + 0.003))
    assert measure.main(["linearity", str(path)]) == 0
    values = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(values["nonlinearity_pct"]) == pytest.approx(0, abs=1e-6)
    assert float(values["offset_x"]) == pytest.approx(0.003, rel=1e-4)
    assert float(values["gain_error_pct"]) == pytest.approx(2.0, rel=1e-4)


def test_loop_command(tmp_path, capsys):
    frequency = np.logspace(0, 8, 161)
    gain = two_pole(frequency)
    path = write_columns(tmp_path / "loop.data", frequency, gain.real, gain.imag)
    assert measure.main(["loop", str(path)]) == 0
    values = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(values["phase_margin_deg"]) == pytest.approx(45.0, abs=0.1)
    assert measure.main(["loop", str(CASES / "garbled.data")]) == 1


def test_noise_and_settle_commands(tmp_path, capsys):
    frequency = np.logspace(0, 6, 121)
    path = write_columns(tmp_path / "noise.data", frequency, np.full_like(frequency, 1e-12))
    assert measure.main(["noise", str(path)]) == 0
    values = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(values["snr_db"]) == pytest.approx(20 * math.log10(6e-6 / (1e-12 * math.sqrt(193413.7))), abs=0.01)

    time = np.linspace(0, 40e-6, 8001)
    value = np.where(time < 2e-6, 2e-6, 4e-6 - 2e-6 * np.exp(-(time - 2e-6) / 1e-6))
    path = write_columns(tmp_path / "startup.data", time, value)
    assert measure.main(["settle", str(path), "--start", "2e-6"]) == 0
    values = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(values["settle_us"]) == pytest.approx(math.log(2e-6 / 6e-9), rel=2e-3)
    assert measure.main(["settle", str(CASES / "empty.data"), "--start", "2e-6"]) == 1
