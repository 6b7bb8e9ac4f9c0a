import numpy as np
import pytest

from yelmir import model_records


def test_calibration_reads_a_straight_line_back_exactly():
    x = np.array([-0.2, 0.0, 0.2, 0.4])
    levels = 0.9 - 1.3 * (x + 0.01)
    assert model_records.calibrate(x, levels) == pytest.approx(x, abs=1e-12)


def test_calibration_error_of_a_known_bow():
    x = np.array([-0.2, 0.0, 0.2, 0.4])
    bow = 2e-3 * (x + 0.2) * (x - 0.4) / 0.09
    # The ends stay on the line, so the read-back error is the bow over the slope.
    error = model_records.calibrate(x, 0.9 - 1.3 * x + bow) - x
    assert error == pytest.approx(-bow / 1.3, abs=1e-12)
    error = model_records.calibrate(x, -(0.9 - 1.3 * x + bow)) - x
    assert error == pytest.approx(-bow / 1.3, abs=1e-12)


def test_a_corner_without_its_run_is_named_with_its_reason(tmp_path):
    runs = model_records.corner_runs(tmp_path)
    assert set(runs) == set(model_records.CORNERS)
    assert all(isinstance(reason, str) and "can't read" in reason for reason in runs.values())
