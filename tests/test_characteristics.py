import math

import pytest

from yelmir import characteristics
from yelmir.measure import MeasureError


def write_run(spec, bench, run, text, name="run.log"):
    folder = spec / bench / run
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)


def test_corners_are_told_apart_by_their_longest_name():
    assert characteristics.corner_of("ss_hot_x_0.4") == "ss_hot"
    assert characteristics.corner_of("tt") == "tt"
    assert characteristics.corner_of("tt_sample_3") == "tt"
    assert characteristics.corner_of("nokit_x_0.4") is None


def test_figures_take_meas_lines_and_post_lines(tmp_path):
    write_run(tmp_path, "channel", "tt", "out_xm020           =  1.167600e+00 at=  1.599900e-05\n")
    write_run(tmp_path, "channel", "tt", "line_error_pct = 0.007\nline_error_pct = 0.008\n", "post.log")
    found = characteristics.figures(tmp_path / "channel" / "tt")
    assert found == {"out_xm020": pytest.approx(1.1676), "line_error_pct": pytest.approx(0.008)}


def test_runs_leave_out_samples_and_the_hot_low_mim_runs(tmp_path):
    for run in ("tt", "tt_sample_1", "ss_cold", "ss_cold_temp_125_vdd_1.62"):
        write_run(tmp_path, "channel", run, "out_xp040 = 0.4\n")
    assert [corner for corner, _ in characteristics.runs_of(tmp_path, "channel")] == ["ss_cold", "tt"]
    assert [corner for corner, _ in characteristics.runs_of(tmp_path, "channel", hot_low_mim=True)] == ["ss_cold"]
    with pytest.raises(MeasureError, match="missing"):
        characteristics.runs_of(tmp_path, "noise")


def test_span_ends_of_one_corner_combine_to_the_worse():
    runs = [("tt", {"settle_us": 8.2}), ("tt", {"settle_us": 9.3}), ("ss_hot", {"settle_us": 13.3})]
    assert characteristics.per_corner(runs, lambda f: f["settle_us"], max) == {"tt": 9.3, "ss_hot": 13.3}
    with pytest.raises(MeasureError, match="prints no idd_ma"):
        characteristics.per_corner(runs, lambda f: f["idd_ma"], max)


def test_noise_at_out_adds_its_three_parts_in_power():
    assert characteristics.noise_uv({"core_uv": 3.0, "ota_uv": 4.0, "reset_uv": 12.0}) == pytest.approx(13.0)
    assert math.isfinite(characteristics.noise_uv({"core_uv": 0.0, "ota_uv": 0.0, "reset_uv": 0.0}))


def test_a_missing_run_fails_the_table(tmp_path, capsys):
    (tmp_path / "sheet").mkdir()
    (tmp_path / "sheet" / "command").write_text("signoff sim signoff/yelmir.toml noise\n")
    assert characteristics.main([str(tmp_path / "signoff"), str(tmp_path / "sheet"), str(tmp_path / "out.rst"),
                                 "--run", "a test"]) == 1
    assert "linearity" in capsys.readouterr().err
    assert not (tmp_path / "out.rst").exists()
