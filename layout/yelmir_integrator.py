"""Yelmir integrator layout: the OTA and the reset switch as leaf cells, and the integrator around them."""

import sys
from pathlib import Path

import klayout.db as db

import draw
from draw import (MET2, MET3, MET3_LABEL, MET4, VIA2, VIA3, Canvas, Row, column_width, draw_block, draw_mim,
                  fit, flatten, merge_capacitors, plates, read_subcircuits, via_array)

ROOT = Path(__file__).resolve().parent.parent
OTA_PORTS = ["VDD", "VSS", "INN", "INP", "OUT", "EN", "IBIAS"]
SWITCH_PORTS = ["VDD", "VSS", "RST", "SUM", "PLATE", "OUT"]
PORTS = ["VDD", "VSS", "SUM", "OUT", "VCM", "RST", "EN", "IBIAS"]
WIDE = {"vdd": 2.0, "vss": 2.0}

# The 30 pF load hangs from the top of the OTA, which leaves the lower rows free for the Cf
# array of the level above.
LOAD_ACROSS = 2
CF_ACROSS = 2

# Bus below the leaves, bottom up. SUM takes the track nearest the leaves, and the supplies
# lie between it and OUT. PLATE joins the two leaves above the bus.
BUS = ["rst", "en", "ibias", "out", "vdd", "vss", "vcm", "sum"]
BUS_WIDTH = {"vdd": 3.0, "vss": 3.0}
BUS_SPACE = 1.0
PIN_WIDTH = {"vdd": 6.0, "vss": 6.0}
PIN_SPACE = 2.5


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
    """Bias mirrors, the NMOS quads, the resistors, the fold quads, then the cascode quad with the PMOS bias."""
    def row(names, height, group, gap=1.4):
        return Row([fit(devices[name], height) for name in names], gap, group)

    pair_lower, pair_upper = quads([("xm1", "xm2"), ("xm3", "xm4"), ("xm9", "xm10"), ("xm7", "xm8")])
    fold_lower, fold_upper = quads([("xmp1", "xmp2"), ("xmpc1", "xmpc2")])
    bleed_lower, bleed_upper = quads([("xmpb1", "xmpb2")])
    return [
        row(["xmt", "xmen", "xmon1", "xmon2", "xmon3", "xmon4"], 40, "mirrors", 0.6),
        row(["xmb0", "xmb1", "xmb2", "xmb3", "xmncb", "xmns"], 40, "mirrors", 0.6),
        row(pair_lower, 25, "pair", 0.6),
        row(pair_upper, 25, "pair", 0.6),
        row(["xrs"], 0, "resistors"),
        row(["xrp", "xrn"], 0, "resistors"),
        row(fold_lower, 50, "fold"),
        row(fold_upper, 50, "fold"),
        row(bleed_lower + ["xmpr", "xmprc"], 50, "bias"),
        row(bleed_upper + ["xmpn", "xmpnc"], 50, "bias"),
        row(["xmpcb", "xmpbr", "xmps", "xmep", "xmop1", "xmop2", "xmop3"], 25, "bias"),
    ]


def switch_floorplan(devices):
    def row(names, height, group):
        return Row([fit(devices[name], height) for name in names], 1.4, group)

    return [row(["xmc", "xms", "xmj"], 10, "switch"), row(["xmi1n", "xmi2n", "xmi3n", "xmi1p", "xmi2p", "xmi3p"], 4, "driver")]


def leaf(name, files, floorplan, ports):
    devices = read_cell(name, files)
    return devices, draw_block(name, devices, floorplan(devices), ports, floor=0.0)


def hang_load(block, load):
    """The load array hung from the top ring, two units across, with its plates strapped to their columns."""
    canvas, columns = block.canvas, block.columns
    top_net, bottom_net = plates(load)
    rows = -(-int(load.params["m"]) // LOAD_ACROSS)
    tall = 0.4 + rows * (load.params["w"] + 0.84) - 0.84
    top = max(ring[3] for ring in block.rings.values()) - 0.5
    draw_mim(canvas, load, 1.5, top - tall, LOAD_ACROSS)

    # plate columns up to the straps at the middle of the array
    y = top - tall / 2
    for net in (top_net, bottom_net):
        reach = max(channel.tracks[net] for channel in block.channels if net in channel.tracks)
        half = column_width(net) / 2
        canvas.box(MET3, columns[net] - half, min(reach, y - 5.0), columns[net] + half, y + 1.0)
    canvas.box(MET3, columns[bottom_net] - 0.3, y - 1.0, 2.0, y + 1.0)
    canvas.box(MET4, columns[top_net] - 0.5, y - 5.0, 3.0, y - 3.0)
    via_array(canvas, VIA3, columns[top_net], y - 4.0, column_width(top_net) - 0.2, 1.8, 0.2, 0.2)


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
    devices, ota = leaf("yelmir_ota", ["yelmir_ota"], ota_floorplan, OTA_PORTS)
    hang_load(ota, merge_capacitors(devices)[0])
    switch = leaf("yelmir_reset_switch", ["yelmir_reset_switch"], switch_floorplan, SWITCH_PORTS)[1]
    for block in (ota, switch):
        block.canvas.write(ROOT / "build" / "gds" / f"{block.canvas.cell.name}.gds")
    parent = read_cell("yelmir_integrator", ["yelmir_integrator", "yelmir_ota", "yelmir_reset_switch"])
    cf = merge_capacitors({name: device for name, device in parent.items() if name.startswith("xcf")})[0]

    # bus tracks
    canvas = Canvas("yelmir_integrator")
    tracks = {}
    y = BUS_SPACE
    for net in BUS:
        width = BUS_WIDTH.get(net, 1.0)
        tracks[net] = y + width / 2
        y += width + BUS_SPACE
    floor = y + 1.0

    # switch above the bus, under the OTA's rows, and the OTA above both
    spine = -ota.canvas.cell.dbbox().left
    switch_offset, switch_box = place(canvas, switch, spine + 6.0, floor)
    ota_offset, ota_box = place(canvas, ota, 0.0, floor + switch_box.height() + 3.0)

    # Cf array over the OTA's lower rows
    cf_x = ota_offset.x + 1.5
    cf_y = ota_offset.y + 0.3
    cf_width, cf_height = draw_mim(canvas, cf, cf_x, cf_y, CF_ACROSS)

    # leaf ports down to the bus
    reaches = {net: [] for net in BUS}
    renamed = {"inn": "plate", "inp": "vcm"}
    plate = []
    for block, offset, ports in ((ota, ota_offset, OTA_PORTS), (switch, switch_offset, SWITCH_PORTS)):
        for net, x in block.columns.items():
            if net.upper() not in ports:
                continue
            bus = renamed.get(net, net)
            x += offset.x
            if bus == "plate":
                plate.append((x, offset.y + block.canvas.cell.dbbox().bottom, column_width(net)))
                continue
            half = column_width(net) / 2
            bottom = offset.y + block.canvas.cell.dbbox().bottom
            width = BUS_WIDTH.get(bus, 1.0)
            canvas.box(MET3, x - half, tracks[bus] - width / 2, x + half, bottom + 0.5)
            via_array(canvas, VIA2, x, tracks[bus], 2 * half - 0.2, width - 0.2, 0.2, 0.2)
            reaches[bus] += [x - half, x + half]

    # PLATE from the OTA's INN column down into the switch cell, then across in met4
    # A met4 bar at the foot of the switch cell keeps PLATE off the bus, so the outline stays.
    link = switch_offset.y + 1.0
    (ota_x, ota_bottom, ota_width), (switch_x, _, switch_width) = plate
    canvas.box(MET3, ota_x - ota_width / 2, link - 1.0, ota_x + ota_width / 2, ota_bottom + 0.5)
    canvas.box(MET4, min(ota_x, switch_x) - 1.0, link - 1.0, max(ota_x, switch_x) + 1.0, link + 1.0)
    for x, width in ((ota_x, ota_width), (switch_x, switch_width)):
        via_array(canvas, VIA3, x, link, width - 0.2, 1.8, 0.2, 0.2)

    # PLATE from the Cf top plate straight across to the OTA's INN column in met4
    inn = ota.columns["inn"] + ota_offset.x
    y = cf_y + cf_height / 2
    canvas.box(MET4, inn - 1.0, y - 1.0, cf_x + 3.0, y + 1.0)
    via_array(canvas, VIA3, inn, y, column_width("inn") - 0.2, 1.8, 0.2, 0.2)

    # OUT from the Cf bottom plate down to its track
    x = cf_x + 1.5
    canvas.box(MET3, x - 1.0, tracks["out"] - 0.5, x + 1.0, cf_y + 1.0)
    via_array(canvas, VIA2, x, tracks["out"], 1.8, 0.8, 0.2, 0.2)
    reaches["out"] += [x - 1.0, x + 1.0]

    # pins under the switch's rows, each a met3 strip from its track to the bottom edge
    x = switch_offset.x + max(switch.columns.values()) + 3.0
    for net in PORTS:
        bus = net.lower()
        width = PIN_WIDTH.get(bus, 1.5)
        centre = x + width / 2
        top = tracks[bus] + BUS_WIDTH.get(bus, 1.0) / 2
        canvas.box(MET3, x, 0.0, x + width, top)
        canvas.box(MET3_LABEL, x, 0.0, x + width, top)
        canvas.text(MET3_LABEL, net, centre, top / 2)
        via_array(canvas, VIA2, centre, tracks[bus], width - 0.2, BUS_WIDTH.get(bus, 1.0) - 0.2, 0.2, 0.2)
        reaches[bus] += [x, x + width]
        x += width + PIN_SPACE

    for net, xs in reaches.items():
        half = BUS_WIDTH.get(net, 1.0) / 2
        canvas.box(MET2, min(xs) - 0.5, tracks[net] - half, max(xs) + 0.5, tracks[net] + half)
    canvas.write(out)
    return canvas


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "gds" / "yelmir_integrator.gds")
