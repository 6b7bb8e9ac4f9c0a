import math
from pathlib import Path

import numpy as np
import pytest
from columns import write_columns

from yelmir import measure

CASES = Path(__file__).parent / "cases"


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


# supply sensitivity at OUT

def out_supply_log(path, swap=False, drop=None, garble=None):
    # OUT falls 1.3 V per unit x. Between the supply ends OUT moves +0.468 mV at x = 0 and
    # -0.936 mV at x = +0.4, its reset level +0.234 mV at x = +0.4, and the current +3.6 nA there.
    supplies = {"v162": 0.0, "v198": 0.36}
    if swap:
        supplies = {"v162": 0.36, "v198": 0.0}
    moves = {"x000": (1.3e-3, 0.0, 0.0), "xp040": (-2.6e-3, 0.65e-3, 1e-8)}
    lines = []
    for point, x in (("x000", 0.0), ("xp040", 0.4)):
        out, held, current = moves[point]
        for end, step in supplies.items():
            values = {"out": 0.9 - 1.3 * x + out * step, "held": 0.9 + held * step, "current": 1e-5 * x + current * step}
            lines += [f"{kind}_{point}_{end} = {value:.12e}" for kind, value in values.items()]
    if drop:
        lines = [line for line in lines if not line.startswith(drop + " ")]
    if garble:
        lines = [f"{garble} = nan" if line.startswith(garble + " ") else line for line in lines]
    path.write_text("Circuit: * out_supply\n" + "\n".join(lines) + "\n")
    return path


def out_supply_values(capsys):
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_out_supply_known_answer(tmp_path, capsys):
    assert measure.main(["out_supply", str(out_supply_log(tmp_path / "run.log"))]) == 0
    values = out_supply_values(capsys)
    # The two x move apart by 3.9 mV/V and 10 nA/V, which shifts both mean slopes by 0.45 of that.
    gain = -1.3 - 0.45 * 3.9e-3
    core = 1e-8 / (1e-5 + 0.45 * 1e-8)
    assert values["gain_v_per_x"] == pytest.approx(gain, rel=1e-5)
    assert values["total_x000_x_per_v"] == pytest.approx(1.3e-3 / gain, rel=1e-5)
    assert values["total_xp040_x_per_v"] == pytest.approx(-2.6e-3 / gain, rel=1e-5)
    assert values["held_xp040_x_per_v"] == pytest.approx(0.65e-3 / gain, rel=1e-5)
    assert values["core_xp040_x_per_v"] == pytest.approx(core, rel=1e-5)
    assert values["switch_xp040_x_per_v"] == pytest.approx((-2.6e-3 - 0.65e-3) / gain - core, rel=1e-5)
    assert values["out_supply_x_per_v"] == pytest.approx(2.6e-3 / -gain, rel=1e-5)


def test_out_supply_follows_the_supply_order(tmp_path, capsys):
    assert measure.main(["out_supply", str(out_supply_log(tmp_path / "run.log", swap=True))]) == 0
    values = out_supply_values(capsys)
    assert values["total_xp040_x_per_v"] < -1.9e-3
    assert -1.01e-3 < values["core_xp040_x_per_v"] < -0.99e-3
    assert values["out_supply_x_per_v"] > 1.9e-3


def test_out_supply_refuses_a_rising_output(tmp_path, capsys):
    path = tmp_path / "run.log"
    out_supply_log(path)
    path.write_text(path.read_text().replace("out_xp040", "out_hold").replace("out_x000", "out_xp040").replace("out_hold", "out_x000"))
    assert measure.main(["out_supply", str(path)]) == 1
    assert "OUT must fall" in capsys.readouterr().err


@pytest.mark.parametrize("damage", [{"drop": "held_xp040_v198"}, {"drop": "current_x000_v162"}, {"garble": "out_xp040_v162"}, None])
def test_out_supply_fails_on_missing_or_garbled_input(tmp_path, capsys, damage):
    path = out_supply_log(tmp_path / "run.log", **damage) if damage else tmp_path / "no_such.log"
    assert measure.main(["out_supply", str(path)]) == 1
    assert "measure out_supply:" in capsys.readouterr().err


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


# noise at OUT

def write_raw(path, names, columns, flags="real"):
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {len(columns[0])}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, row in enumerate(zip(*columns)):
        lines.append(f" {point}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
        lines.append("")
    path.write_text("\n".join(lines) + "\n")
    return path


def single_pole(frequency, density, corner):
    return density / np.sqrt(1 + (frequency / corner) ** 2)


def single_pole_rms(density, corner, low, high):
    return density * math.sqrt(corner * (math.atan(high / corner) - math.atan(low / corner)))


def noise_raw(path, frequency, integrator, core_device):
    # Two integrator devices split one density 3:4, and each device carries a part under its name.
    first, second = 0.6 * integrator, 0.8 * integrator
    names = ["frequency", "inoise_spectrum", "onoise_spectrum",
             "onoise.m.xdut.xintegrator.xota.xm1.msky130_fd_pr__nfet_01v8_lvt",
             "onoise.m.xdut.xintegrator.xota.xm1.msky130_fd_pr__nfet_01v8_lvt.id",
             "onoise_r.xdut.xintegrator.xota.xrp.rbody",
             "onoise_r.xdut.xintegrator.xota.xrp.rbody_thermal",
             "onoise.m.xdut.xcore.xcopy.xsout1.msky130_fd_pr__nfet_01v8"]
    total = np.sqrt(first ** 2 + second ** 2 + core_device ** 2)
    return write_raw(path, names, [frequency, total, total, first, first, second, second, core_device])


def output_noise_run(folder, span=0.7, integrator_reset=20e-9, integrator_open=30e-9, swap=False):
    folder.mkdir()
    frequency = np.logspace(1, 9, 81)
    core = np.logspace(0.5, 7.5, 141)
    write_columns(folder / "output_noise_core.data", core, np.full_like(core, 1e-12))
    noise_raw(folder / "output_noise_reset.raw", frequency, single_pole(frequency, integrator_reset, 1e6), np.full_like(frequency, 1e-9))
    # The core's share with reset open is large at low frequency and must not count.
    noise_raw(folder / "output_noise_open.raw", frequency, single_pole(frequency, integrator_open, 2e6), 1e-3 / frequency)
    high, low = (0.9 + span / 2, 0.9 - span / 2)
    if swap:
        high, low = low, high
    (folder / "run.log").write_text(
        f"open_out_error = 1.2e-04\nout_xm020 = {high:.9e}\nout_xp040 = {low:.9e}\n"
        "iout_xm020 = -2.0e-06 from= 2e-06 to= 4e-06\niout_xp040 = 4.0e-06 from= 2e-06 to= 4e-06\n")
    return folder


def test_band_rms_of_white_and_single_pole_noise():
    frequency = np.logspace(1, 9, 81)
    assert measure.band_rms(frequency, np.full_like(frequency, 1e-8), (10, 1e9)) == pytest.approx(1e-8 * math.sqrt(1e9 - 10), rel=1e-4)
    rms = measure.band_rms(frequency, single_pole(frequency, 1e-8, 1e6), (1e4, 1e9))
    assert rms == pytest.approx(single_pole_rms(1e-8, 1e6, 1e4, 1e9), rel=2e-3)


def test_device_noise_keeps_totals_and_refuses_a_wrong_sum(tmp_path):
    frequency = np.logspace(1, 9, 9)
    path = noise_raw(tmp_path / "good.raw", frequency, np.full_like(frequency, 5e-9), np.full_like(frequency, 1e-9))
    read_frequency, devices = measure.device_noise(*measure.read_raw(path))
    assert np.allclose(read_frequency, frequency)
    assert len(devices) == 3
    assert measure.share_density(devices, measure.INTEGRATOR_DEVICES) == pytest.approx(np.full_like(frequency, 5e-9))

    names, values = measure.read_raw(path)
    values[:, 2] *= 2
    with pytest.raises(measure.MeasureError, match="add up"):
        measure.device_noise(names, values)
    with pytest.raises(measure.MeasureError, match="no device"):
        measure.share_density(devices, "xdut.xnothing.")


def test_output_noise_command_known_answer(tmp_path, capsys):
    assert measure.main(["output_noise", str(output_noise_run(tmp_path / "run"))]) == 0
    values = {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    # 1 pA/rtHz into SUM, sinc-weighted over 10 Hz to 30 MHz, through 0.7 V per 6 uA. The sinc's
    # whole integral is 1/(2T), less about 10 Hz below the band and 1/(2 pi^2 T^2 30 MHz) above it.
    time = 2e-6
    core = 1e-12 * math.sqrt(1 / (2 * time) - 10 - 1 / (2 * math.pi ** 2 * time ** 2 * 30e6)) * 0.7 / 6e-6
    ota = single_pole_rms(30e-9, 2e6, 1e4, 1e9)
    reset = single_pole_rms(20e-9, 1e6, 10, 1e9)
    assert values["core_uv"] == pytest.approx(core * 1e6, rel=2e-3)
    assert values["ota_uv"] == pytest.approx(ota * 1e6, rel=2e-3)
    assert values["reset_uv"] == pytest.approx(reset * 1e6, rel=2e-3)
    assert values["span_mv"] == pytest.approx(700, rel=1e-5)
    assert values["cf_pf"] == pytest.approx(2e-6 * 6e-6 / 0.7 * 1e12, rel=1e-5)
    assert values["snr_db"] == pytest.approx(20 * math.log10(0.7 / math.sqrt(core ** 2 + ota ** 2 + reset ** 2)), abs=0.01)


def test_output_noise_catches_a_doubled_span(tmp_path, capsys):
    measure.main(["output_noise", str(output_noise_run(tmp_path / "one", span=0.7))])
    one = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    measure.main(["output_noise", str(output_noise_run(tmp_path / "two", span=1.4))])
    two = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    # The core's part scales with the span, the integrator's parts do not.
    assert float(two["core_uv"]) == pytest.approx(2 * float(one["core_uv"]), rel=1e-5)
    assert float(two["ota_uv"]) == pytest.approx(float(one["ota_uv"]), rel=1e-9)
    core, ota, reset = (float(one[name]) for name in ("core_uv", "ota_uv", "reset_uv"))
    gain = 20 * math.log10(2 * math.sqrt(core ** 2 + ota ** 2 + reset ** 2) / math.sqrt(4 * core ** 2 + ota ** 2 + reset ** 2))
    assert float(two["snr_db"]) - float(one["snr_db"]) == pytest.approx(gain, abs=1e-3)


def test_output_noise_refuses_a_swapped_span(tmp_path, capsys):
    assert measure.main(["output_noise", str(output_noise_run(tmp_path / "run", swap=True))]) == 1
    assert "OUT must fall" in capsys.readouterr().err


def test_output_noise_refuses_a_sweep_that_ends_too_soon(tmp_path, capsys):
    folder = output_noise_run(tmp_path / "run")
    frequency = np.logspace(1, 9, 81)
    noise_raw(folder / "output_noise_open.raw", frequency, np.full_like(frequency, 30e-9), 1e-3 / frequency)
    assert measure.main(["output_noise", str(folder)]) == 1
    assert "last decade" in capsys.readouterr().err


def test_output_noise_refuses_a_core_sweep_that_stops_at_the_clock(tmp_path, capsys):
    folder = output_noise_run(tmp_path / "run")
    core = np.logspace(0.5, 5.5, 101)
    write_columns(folder / "output_noise_core.data", core, np.full_like(core, 1e-12))
    assert measure.main(["output_noise", str(folder)]) == 1
    assert "not 10 to 3e+07 Hz" in capsys.readouterr().err


def test_output_noise_counts_a_core_peak_above_the_clock(tmp_path, capsys):
    # A tenfold density from 500 kHz to 700 kHz, where the sinc's second lobe lies.
    measure.main(["output_noise", str(output_noise_run(tmp_path / "flat"))])
    flat = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    folder = output_noise_run(tmp_path / "peak")
    core = np.logspace(0.5, 7.5, 1401)
    density = np.where((core > 5e5) & (core < 7e5), 1e-11, 1e-12)
    write_columns(folder / "output_noise_core.data", core, density)
    measure.main(["output_noise", str(folder)])
    peak = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    time = 2e-6
    lobe = 99e-24 * (np.trapezoid(np.sinc(np.linspace(5e5, 7e5, 20001) * time) ** 2, dx=10.0))
    expected = math.sqrt((float(flat["core_uv"]) * 1e-6 * 6e-6 / 0.7) ** 2 + lobe) * 0.7 / 6e-6
    assert float(peak["core_uv"]) == pytest.approx(expected * 1e6, rel=2e-2)


@pytest.mark.parametrize("damage", ["missing", "truncated", "word", "count", "log"])
def test_output_noise_fails_on_missing_or_garbled_input(tmp_path, capsys, damage):
    folder = output_noise_run(tmp_path / "run")
    raw = folder / "output_noise_reset.raw"
    text = raw.read_text()
    if damage == "missing":
        raw.unlink()
    elif damage == "truncated":
        raw.write_text(text[: len(text) // 2])
    elif damage == "word":
        raw.write_text(text.replace("e-08", "e-0x", 1))
    elif damage == "count":
        raw.write_text(text.replace("No. Variables: 8", "No. Variables: 9"))
    else:
        (folder / "run.log").write_text("out_xm020 = 1.25\n")
    assert measure.main(["output_noise", str(folder)]) == 1
    assert "measure output_noise:" in capsys.readouterr().err
