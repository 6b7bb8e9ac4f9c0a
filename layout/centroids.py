"""Centroid of each group of the core's unit array, measured on the gates in a GDS."""

import sys
from pathlib import Path

import klayout.db as db

from draw import DIFF, POLY
from yelmir_core import PATTERN, read_core

ROOT = Path(__file__).resolve().parent.parent
NAMES = {"I": "input (Min)", "E": "excitation (Mexc)", "R": "reference (Mref)", "e": "Mexc/10", "r": "Mref/10",
         "b": "bias Mib", "n": "bias Mnrefp"}


def unit_gates(path):
    """Gate boxes of the array's units, row by row from the bottom, each row left to right."""
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.top_cell()
    gates = db.Region(cell.begin_shapes_rec(layout.layer(*POLY))) & db.Region(cell.begin_shapes_rec(layout.layer(*DIFF)))
    boxes = [polygon.bbox() for polygon in gates.merged().each()]

    # The array is the top group of gates of the unit's size, with a dummy at each row end.
    unit = read_core()["xexc.xexc1"].params
    size = (round(unit["l"] / layout.dbu), round(unit["w"] / layout.dbu))
    rows = {}
    for box in sorted((box for box in boxes if (box.width(), box.height()) == size), key=lambda box: box.center().x):
        rows.setdefault(box.center().y, []).append(box)
    lines = [rows[y][1:-1] for y in sorted(rows)[-len(PATTERN):]]
    if [len(line) for line in lines] != [len(line) for line in PATTERN]:
        raise ValueError(f"{path}: unit rows of {[len(line) for line in lines]} gates, the pattern has {[len(line) for line in PATTERN]}")
    return layout.dbu, lines


def centroids(path):
    dbu, lines = unit_gates(path)
    every = [box for line in lines for box in line]
    centre_x = (min(box.left for box in every) + max(box.right for box in every)) / 2 * dbu
    centre_y = (lines[0][0].center().y + lines[-1][0].center().y) / 2 * dbu
    points = {}
    for line, keys in zip(lines, PATTERN):
        for box, key in zip(line, keys):
            points.setdefault(key, []).append((box.center().x * dbu, box.center().y * dbu))
    result = {}
    for key, spots in points.items():
        x = sum(spot[0] for spot in spots) / len(spots)
        y = sum(spot[1] for spot in spots) / len(spots)
        result[key] = (len(spots), x - centre_x, y - centre_y)
    pitches = [(lines[index + 1][0].center().y - lines[index][0].center().y) * dbu for index in range(len(lines) - 1)]
    return result, pitches, (centre_x, centre_y)


def main(path):
    result, pitches, centre = centroids(path)
    print(f"array centre x = {centre[0]:.3f} um, y = {centre[1]:.3f} um")
    print("row pitch " + ", ".join(f"{pitch:.3f}" for pitch in pitches) + " um")
    print(f"{'group':<20} {'units':>5} {'dx um':>8} {'dy um':>8}")
    for key in "IERerbn":
        count, dx, dy = result[key]
        print(f"{NAMES[key]:<20} {count:>5} {dx:>8.3f} {dy:>8.3f}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "gds" / "yelmir_core.gds")
