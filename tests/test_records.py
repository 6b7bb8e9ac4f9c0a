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


def test_netlist_sentence_follows_the_drawn_cells():
    cells = [{"name": "yelmir_core", "layout": "core.gds"}, {"name": "yelmir_ota", "layout": "ota.gds"}]
    sentence = records.netlist_sentence(cells)
    assert "yelmir_core and yelmir_ota as Magic extracts them" in sentence
    assert "schematic" not in sentence
    sentence = records.netlist_sentence(cells[:1] + [{"name": "yelmir_ota"}])
    assert "yelmir_core as Magic extracts it" in sentence
    assert "yelmir_ota as its schematic" in sentence


def test_project_cells_are_all_drawn():
    sentence = records.netlist_sentence(records.project_cells())
    for name in ("yelmir_core", "yelmir_ota", "yelmir_reset_switch"):
        assert name in sentence
    assert "schematic" not in sentence


def test_wire_configuration_extracts_drawn_cells_with_resistance(tmp_path):
    config = tomllib.loads(records.write_wire_config(tmp_path).read_text())
    assert config["patience"] >= 3
    assert [cell.get("parasitics") for cell in config["cell"]] == ["rc"] * len(config["cell"])
    assert [bench["name"] for bench in config["bench"]] == ["linearity"]
