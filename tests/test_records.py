import tomllib

from yelmir import records


def test_crossings_cover_every_range_end_once():
    corners = records.crossing_corners()
    assert len(corners) == 5 * 2 * 2 * 2
    assert len({corner["name"] for corner in corners}) == len(corners)
    assert {corner["process"] for corner in corners} == {"tt", "ss", "ff", "sf", "fs"}
    assert {(corner["vdd"], corner["temp"]) for corner in corners} == {(1.62, -40), (1.62, 125), (1.98, -40), (1.98, 125)}
    assert all(corner["res"] == corner["cap"] for corner in corners)


def test_written_tables_read_back():
    text = records.table("spec", {"name": "phase_margin", "min": 50, "at": {"x": [-0.2, 0.4]}, "about": 'a "quoted" word'})
    row = tomllib.loads(text)["spec"][0]
    assert row == {"name": "phase_margin", "min": 50, "at": {"x": [-0.2, 0.4]}, "about": 'a "quoted" word'}
