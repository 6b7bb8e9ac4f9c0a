import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")


def measure():
    """Row pitches and each group's centroid offset (units, dx, dy) from layout/centroids.py."""
    gds = ROOT / "build" / "gds" / "yelmir_core.gds"
    assert gds.exists(), f"there is no {gds}; run make layout"
    text = subprocess.run([PYTHON_EXE, str(ROOT / "layout" / "centroids.py"), str(gds)],
                          check=True, capture_output=True, text=True).stdout
    lines = text.splitlines()
    pitches = [float(value) for value in lines[1].removeprefix("row pitch ").removesuffix(" um").split(", ")]
    groups = {}
    for line in lines[3:]:
        *name, units, dx, dy = line.split()
        groups[" ".join(name)] = (int(units), float(dx), float(dy))
    return pitches, groups


def test_unit_rows_share_one_pitch_and_every_centroid_sits_on_the_centre():
    pitches, groups = measure()
    assert max(pitches) - min(pitches) < 0.01
    for name, (units, dx, dy) in groups.items():
        assert abs(dy) < 0.005, name
        if units > 1:
            assert abs(dx) < 0.005, name
    assert abs(groups["Mexc/10"][1] + groups["Mref/10"][1]) < 0.005
