from pathlib import Path

import pytest

from yelmir import margins

CASES = Path(__file__).parent / "cases"


def case_devices():
    return margins.flatten(margins.read_cells([CASES / "margins_netlist.spice"]))


def write_wrdata(path, names, rows):
    lines = [" ".join(["time"] + names)]
    lines += [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


# device list

def test_flatten_names_nets_from_the_top():
    devices = {".".join(d.path): d for d in case_devices()}
    assert len(devices) == 11
    top = devices["xcell.xtop"]
    assert (top.drain, top.gate, top.source, top.body) == ("out", "in", "xcell.segment", "vss")
    assert top.model == "sky130_fd_pr__nfet_01v8"
    assert devices["xbias.xdiode"].cell == "yelmir_core_bias"


def test_signal_path_leaves_out_switches_bias_and_lower_segments():
    judged = sorted(".".join(d.path) for d in margins.signal_path(case_devices()))
    assert judged == ["xcell.xgain", "xcell.xtop", "xcell.xunit1", "xcell.xunit2"]


def test_logic_nets_follow_inverters_only():
    nets = margins.logic_nets(case_devices())
    assert "xcell.enb" in nets
    assert "xcell.mid" not in nets


def test_parallel_units_form_one_group():
    grouped = dict(margins.groups(margins.signal_path(case_devices())))
    assert sorted(grouped) == ["xcell.xgain", "xcell.xtop", "xcell.xunit1..2"]
    assert len(grouped["xcell.xunit1..2"]) == 2


def test_vector_name_reaches_the_kit_device():
    unit = [d for d in case_devices() if d.path[-1] == "xunit1"][0]
    assert margins.vector(unit, "vdsat") == "@m.xdut.xcell.xunit1.msky130_fd_pr__pfet_01v8_lvt[vdsat]"


def test_missing_top_cell_fails(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt other A B\nXm A A B B sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends other\n")
    with pytest.raises(margins.MarginError):
        margins.flatten(margins.read_cells([netlist]))


# margins of one run

def unit_values(first, second):
    """vds and vdsat of the two parallel units, PMOS signs as ngspice may print them."""
    units = [d for d in case_devices() if d.path[-1].startswith("xunit")]
    values = {}
    for device, (vds, vdsat) in zip(units, (first, second)):
        values[margins.vector(device, "vds")] = vds
        values[margins.vector(device, "vdsat")] = vdsat
    return values


@pytest.mark.parametrize("first, second", [((-0.30, -0.20), (-0.25, -0.22)), ((-0.25, -0.22), (-0.30, -0.20))])
def test_least_margin_of_a_group_in_either_order(first, second):
    grouped = [g for g in margins.groups(margins.signal_path(case_devices())) if g[0] == "xcell.xunit1..2"]
    least = margins.least_margins(unit_values(first, second), grouped)
    margin, vds, vdsat = least["xcell.xunit1..2"]
    assert margin == pytest.approx(30.0)
    assert (vds, vdsat) == pytest.approx((0.25, 0.22))


def test_missing_vector_fails():
    grouped = margins.groups(margins.signal_path(case_devices()))
    with pytest.raises(margins.MarginError):
        margins.least_margins(unit_values((0.3, 0.2), (0.3, 0.2)), grouped)


def test_read_last_row_takes_the_end_of_the_integration(tmp_path):
    end = margins.END_OF_INTEGRATION
    path = write_wrdata(tmp_path / "margins_00.data", ["v(out)", "a"], [[0, 0.9, 1.0], [end, 0.37, 2.0]])
    assert margins.read_last_row(path) == {"time": end, "v(out)": 0.37, "a": 2.0}


@pytest.mark.parametrize("text", ["", "time v(out)\n", "time v(out)\n3.999e-06 0.4 0.5\n",
                                  "time v(out)\n3.999e-06 abc\n", "time v(out)\n2e-06 0.4\n"])
def test_read_last_row_rejects_garbled_data(tmp_path, text):
    path = tmp_path / "margins_00.data"
    path.write_text(text)
    with pytest.raises(margins.MarginError):
        margins.read_last_row(path)


def test_read_run_without_data_fails(tmp_path):
    with pytest.raises(margins.MarginError):
        margins.read_run(tmp_path)
    with pytest.raises(margins.MarginError):
        margins.read_last_row(tmp_path / "absent.data")


# report

def test_report_lists_a_device_under_the_limit_as_a_miss():
    results = {}
    for corner in ("tt", "ff_hot"):
        for x in margins.SPAN_ENDS:
            thin = 49.0 if (corner, x) == ("ff_hot", "0.4") else 80.0
            results[(corner, x)] = (0.5, {"xcore.xcopy.xrefdivc": (thin, 0.18, 0.13),
                                          "xcore.xcopy.xrefdiv": (51.0, 0.56, 0.51)})
    text, misses = margins.report(results, ["tt", "ff_hot"], "make margins")
    assert text.startswith(".. Written by `make margins`")
    assert [miss[:3] for miss in misses] == [["xcopy.xrefdivc", "ff_hot", "0.4"]]
    assert "49.0" in text and "ff_hot x=0.4" in text


def test_read_run_needs_the_output(tmp_path):
    write_wrdata(tmp_path / "margins_00.data", ["a"], [[margins.END_OF_INTEGRATION, 1.0]])
    with pytest.raises(margins.MarginError):
        margins.read_run(tmp_path)


# deck includes

def split_netlist(folder):
    text = (CASES / "margins_netlist.spice").read_text()
    top, rest = text.split(".ends yelmir\n")
    (folder / "top.spice").write_text(top + ".ends yelmir\n")
    (folder / "cells.spice").write_text(rest)
    return [folder / "top.spice", folder / "cells.spice"]


def test_deck_includes_the_levels_above_the_listed_cells(tmp_path):
    paths = split_netlist(tmp_path)
    cells = margins.read_cells(paths)
    includes = margins.deck_includes(cells, margins.defining_files(paths), [tmp_path / "cells.spice"])
    assert includes == [tmp_path / "top.spice"]


def test_project_deck_includes_the_top_and_the_integrator():
    netlists = sorted(margins.ROOT.glob(margins.NETLISTS))
    includes = margins.deck_includes(margins.read_cells(netlists), margins.defining_files(netlists),
                                     margins.listed_schematics(margins.ROOT / margins.CONFIG))
    assert sorted(path.name for path in includes) == ["yelmir.spice", "yelmir_integrator.spice"]


def test_subcircuit_defined_nowhere_fails(tmp_path):
    paths = split_netlist(tmp_path)
    paths[1].unlink()
    cells = margins.read_cells(paths[:1])
    with pytest.raises(margins.MarginError, match="cell"):
        margins.deck_includes(cells, margins.defining_files(paths[:1]), [])
