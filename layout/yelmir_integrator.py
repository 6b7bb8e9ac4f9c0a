"""Yelmir integrator layout: the OTA and the reset switch as leaf cells, and the integrator around them."""

import sys
from pathlib import Path

import klayout.db as db

import draw
from draw import (MET2, MET3, MET3_LABEL, MET4, VIA2, VIA3, Canvas, Row, column_width, draw_block, draw_mim, fit,
                  flatten, plates, read_subcircuits, via_array)

ROOT = Path(__file__).resolve().parent.parent
OTA_PORTS = ["VDD", "VSS", "INN", "INP", "OUT", "EN", "IBIAS"]
SWITCH_PORTS = ["VDD", "VSS", "RST", "SUM", "OUT"]
PORTS = ["VDD", "VSS", "SUM", "OUT", "VCM", "RST", "EN", "IBIAS"]
WIDE = {"vdd": 2.0, "vss": 2.0}

# bus below the leaves, bottom up, and its pins
BUS = ["vdd", "vss", "ibias", "en", "vcm", "rst", "out", "sum"]
BUS_WIDTH = {"vdd": 3.0, "vss": 3.0}
BUS_SPACE = 1.0
PIN_WIDTH = {"vdd": 6.0, "vss": 6.0}
PIN_SPACE = 3.0


def read_cell(name, files):
    bodies = read_subcircuits([ROOT / "ip" / f"{file}.spice" for file in files])
    ports = bodies[name]["ports"]
    return {device.name: device for device in flatten(bodies, name, "", {port: port for port in ports})}


def quads(pairs):
    """The lower and upper rows of common-centroid quads, A B over B A, side by side."""
    lower = [name for first, second in pairs for name in (first + "a", second + "a")]
    upper = [name for first, second in pairs for name in (second + "b", first + "b")]
    return lower, upper


def ota_floorplan(devices):
    """NMOS mirrors, the NMOS quads, the resistors, the PMOS quads, then the PMOS bias."""
    def row(names, height, group, gap=1.4):
        return Row([fit(devices[name], height) for name in names], gap, group)

    pair_lower, pair_upper = quads([("xm1", "xm2"), ("xm3", "xm4"), ("xm9", "xm10"), ("xm7", "xm8")])
    fold_lower, fold_upper = quads([("xmp1", "xmp2"), ("xmpc1", "xmpc2"), ("xmpb1", "xmpb2")])
    return [
        row(["xmt", "xmb0", "xmb1", "xmb2", "xmb3", "xmncb", "xmns", "xmen", "xmon1", "xmon2", "xmon3", "xmon4"],
            20, "mirrors", 0.6),
        row(pair_lower, 25, "pair", 0.6),
        row(pair_upper, 25, "pair", 0.6),
        row(["xrs", "xrp", "xrn"], 0, "resistors"),
        row(fold_lower, 25, "fold"),
        row(fold_upper, 25, "fold"),
        row(["xmpr", "xmprc", "xmpcb", "xmpn", "xmpnc", "xmpbr", "xmps", "xmep", "xmop1", "xmop2", "xmop3"],
            20, "bias"),
    ]


def switch_floorplan(devices):
    def row(names, height, group):
        return Row([fit(devices[name], height) for name in names], 1.4, group)

    return [row(["xms"], 12, "switch"), row(["xmi1n", "xmi2n", "xmi1p", "xmi2p"], 4, "driver")]


def leaf(name, files, floorplan, ports, capacitor_group=None):
    devices = read_cell(name, files)
    block = draw_block(name, devices, floorplan(devices), ports, capacitor_group, floor=0.0)
    block.canvas.write(ROOT / "build" / "gds" / f"{name}.gds")
    return block


def place(canvas, block, x, y):
    """The leaf as a subcell whose lower left corner lands on (x, y); returns its offset."""
    cell = canvas.layout.create_cell(block.canvas.cell.name)
    cell.copy_tree(block.canvas.cell)
    box = cell.dbbox()
    offset = db.DVector(x - box.left, y - box.bottom)
    canvas.cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(offset)))
    return offset, box


def build(out):
    draw.WIDE.update(WIDE)
    ota = leaf("integrator_ota", ["integrator_ota"], ota_floorplan, OTA_PORTS, "fold")
    switch = leaf("reset_switch", ["reset_switch"], switch_floorplan, SWITCH_PORTS)
    parent = read_cell("yelmir_integrator", ["yelmir_integrator", "integrator_ota", "reset_switch"])
    cf = draw.merge_capacitors({name: device for name, device in parent.items() if name.startswith("xcf")})[0]

    # bus tracks
    canvas = Canvas("yelmir_integrator")
    tracks = {}
    y = BUS_SPACE
    for net in BUS:
        width = BUS_WIDTH.get(net, 1.0)
        tracks[net] = y + width / 2
        y += width + BUS_SPACE
    floor = y + 2.0

    # OTA on the left, switch and Cf array to its right
    ota_offset, ota_box = place(canvas, ota, 0.0, floor)
    switch_offset, switch_box = place(canvas, switch, ota_box.width() + 6.0, floor)
    cf_x = ota_box.width() + switch_box.width() + 12.0
    cf_width, cf_height = draw_mim(canvas, cf, cf_x, floor, 5)

    # leaf ports down to the bus
    reaches = {net: [] for net in BUS}
    names = {"integrator_ota": {"inn": "sum", "inp": "vcm"}, "reset_switch": {}}
    for block, offset in ((ota, ota_offset), (switch, switch_offset)):
        for net, x in block.columns.items():
            if net.upper() not in (OTA_PORTS if block is ota else SWITCH_PORTS):
                continue
            bus = names[block.canvas.cell.name].get(net, net)
            x += offset.x
            half = column_width(net) / 2
            canvas.box(MET3, x - half, tracks[bus] - BUS_WIDTH.get(bus, 1.0) / 2, x + half, floor + 0.5)
            via_array(canvas, VIA2, x, tracks[bus], 2 * half - 0.2, BUS_WIDTH.get(bus, 1.0) - 0.2, 0.2, 0.2)
            reaches[bus].append(x)

    # Cf plates: OUT on the met3 bottom plate, SUM on the capm plates through the met4 sheet
    top_net, bottom_net = plates(cf)
    x = cf_x + 2.0
    canvas.box(MET3, x - 1.0, tracks[bottom_net.lower()] - 0.5, x + 1.0, floor + 0.5)
    via_array(canvas, VIA2, x, tracks[bottom_net.lower()], 1.8, 0.8, 0.2, 0.2)
    reaches[bottom_net.lower()].append(x)
    x = cf_x + cf_width + 3.0
    canvas.box(MET4, cf_x + cf_width - 4.0, floor + 2.0, x + 1.0, floor + 4.0)
    via_array(canvas, VIA3, x, floor + 3.0, 1.8, 1.8, 0.2, 0.2)
    canvas.box(MET3, x - 1.0, tracks[top_net.lower()] - 0.5, x + 1.0, floor + 4.0)
    via_array(canvas, VIA2, x, tracks[top_net.lower()], 1.8, 0.8, 0.2, 0.2)
    reaches[top_net.lower()].append(x)

    # pins under the OTA, each a met3 strip from its track to the bottom edge
    x = 10.0
    for net in PORTS:
        bus = net.lower()
        width = PIN_WIDTH.get(bus, 1.5)
        centre = x + width / 2
        canvas.box(MET3, x, 0.0, x + width, tracks[bus] + BUS_WIDTH.get(bus, 1.0) / 2)
        via_array(canvas, VIA2, centre, tracks[bus], width - 0.2, BUS_WIDTH.get(bus, 1.0) - 0.2, 0.2, 0.2)
        canvas.text(MET3_LABEL, net, centre, 0.5)
        reaches[bus].append(centre)
        x += width + PIN_SPACE

    for net, xs in reaches.items():
        half = BUS_WIDTH.get(net, 1.0) / 2
        canvas.box(MET2, min(xs) - 1.5, tracks[net] - half, max(xs) + 1.5, tracks[net] + half)
    canvas.write(out)
    return canvas


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "gds" / "yelmir_integrator.gds")
