"""Yelmir bridge core layout, drawn from SKY130 layers with klayout.db."""

import sys
from pathlib import Path

import draw
from draw import MET3, VIA2, Row, dummy, draw_block, fit, flatten, read_subcircuits, track_width, via_array

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ["yelmir_core", "yelmir_core_bias", "yelmir_excitation_mirror", "yelmir_equipotential_amp", "yelmir_copy_mirrors"]
PORTS = ["VDD", "VSS", "IREF", "SENSE", "SENSE_K", "REF", "REF_K", "IOUT", "EN", "IBIAS"]

# The supplies carry the summed source currents of the matched units, so their tracks and
# columns are wide enough to keep the drop along a row well under a millivolt. The arm drains
# are wide too, because a drop there that follows the arm current moves the arm units' drain
# voltage but not their copy's, which bends the transfer.
WIDE = {"vdd": 3.0, "vss": 3.0, "xexc.din": 3.0, "xexc.dexc": 3.0, "xcopy.dref": 3.0}
# The input diode's current enters IREF at the bottom and leaves at the input cascodes, below
# the unit array, so none of it flows past the gate taps of the units.
LOW_LABELS = {"iref"}
MIM_GROUP = ("nmos", "pair", "bias")
PLANE_GROUP = "units"

# Unit array, point-symmetric about its centre so that every group's centroid sits there.
# The two copies and the two bias units take the middle of the centre row, which is one
# unit longer than the others and centred on them.
PATTERN = ["IERIERIERIE", "RIERbernREIR", "EIREIREIREI"]
SINGLES = {"e": "xexc.xexcdiv", "r": "xcopy.xrefdiv", "b": "xbias.xib", "n": "xbias.xnrefp"}


def read_core():
    bodies = read_subcircuits([ROOT / "ip" / f"{name}.spice" for name in SCHEMATIC])
    ports = bodies["yelmir_core"]["ports"]
    return {device.name: device for device in flatten(bodies, "yelmir_core", "", {port: port for port in ports})}



def floorplan(devices):
    """Rows from the bottom: NMOS, the amplifier's pair and PMOS bias, the arm cascodes, then the unit array."""
    def row(names, height, group, gap=1.4, indent=0.0):
        return Row([fit(devices[name], height) for name in names], gap, group, indent)

    exc = [f"xexc.xexc{index}" for index in range(1, 11)]
    inp = [f"xexc.xin{index}" for index in range(1, 11)]
    ref = [f"xcopy.xref{index}" for index in range(1, 11)]
    cascode = {name: name.replace("xexc.xexc", "xexc.xexcc").replace("xexc.xin", "xexc.xinc").replace("xcopy.xref", "xcopy.xrefc")
               for name in exc + inp + ref}
    cascode.update({"xexc.xexcdiv": "xexc.xexcdivc", "xcopy.xrefdiv": "xcopy.xrefdivc", "xbias.xib": "xbias.xibsw"})
    outer = {name: name.replace("xexc.xexc", "xexc.xexco").replace("xcopy.xref", "xcopy.xrefo") for name in exc + ref}

    pools = {"I": iter(inp), "E": iter(exc), "R": iter(ref)}
    array = [[SINGLES[key] if key in SINGLES else next(pools[key]) for key in line] for line in PATTERN]
    order = sorted(((index + (0.0 if len(line) == 12 else 0.5), depth, name) for depth, line in enumerate(array)
                    for index, name in enumerate(line)))
    cascodes = [cascode[name] for _, _, name in order if name in cascode]
    outers = [outer[name] for _, _, name in order if name in outer]
    half = (len(cascodes) + 1) // 2

    rows = [
        # The fold sinks and the fold cascodes are common-centroid quads over the first two rows,
        # beside the subtraction mirror's segments.
        row(["xcopy.xsin1", "xcopy.xsout1", "xamp.xns1a", "xamp.xns2a", "xamp.xnc1a", "xamp.xnc2a", "xcopy.xsinc",
             "xcopy.xsoutc", "xcopy.xsoff", "xexc.xexcen", "xcopy.xrefen", "xcopy.xtien", "xamp.xnbc", "xamp.xnbp",
             "xamp.xg5n", "xamp.xg5off", "xamp.xpdn", "xamp.xnpr", "xamp.xnprsw"], 44, "nmos", 0.6),
        row(["xcopy.xsout2", "xcopy.xsin2", "xamp.xns2b", "xamp.xns1b", "xamp.xnc2b", "xamp.xnc1b", "xamp.xn5",
             "xcopy.xra1", "xcopy.xra2", "xcopy.xrt", "xcopy.xrb1", "xcopy.xrb2", "xcopy.xrn1", "xcopy.xrn2",
             "xcopy.xrpn"], 44, "nmos", 0.6),
        row(["xbias.xnref", "xbias.xcpsink", "xbias.xab", "xbias.xabsw", "xbias.xcnrep", "xbias.xcntop1", "xbias.xcntop2",
             "xbias.xcnn", "xbias.xcnoff", "xbias.xcpn", "xbias.xinvn", "xbias.xcpres", "xbias.xcptap"], 44, "nmos", 0.6),
        row(["xamp.xrz", "xamp.xrbc"], 44, "nmos", 0.6),
        row(["xamp.xp1a", "xamp.xp2a"], 44, "pair"),
        row(["xamp.xp2b", "xamp.xp1b"], 44, "pair"),
        # the PMOS mirror load and its cascodes, each a common-centroid quad over the two rows
        row(["xamp.xpl1a", "xamp.xpl2a", "xamp.xpc1a", "xamp.xpc2a", "xamp.xpb", "xamp.xpt", "xamp.xpen", "xbias.xinvp",
             "xbias.xcpp", "xbias.xcpoff", "xbias.xcnp", "xcopy.xtiep", "xbias.xcnsrc", "xbias.xcptop", "xbias.xcprep",
             "xamp.xpbc", "xamp.xpbp"], 44, "bias"),
        row(["xamp.xpl2b", "xamp.xpl1b", "xamp.xpc2b", "xamp.xpc1b", "xamp.xg5p", "xamp.xprs", "xamp.xpri",
             "xamp.xpd", "xamp.xpdp", "xamp.xpdoff", "xcopy.xrd1", "xcopy.xrd2", "xcopy.xrm1", "xcopy.xrm2", "xcopy.xrc",
             "xcopy.xrpp"], 44, "bias"),
        row(outers, 88, "cascodes"),
        row(cascodes[:half], 88, "cascodes"),
        row(cascodes[half:], 88, "cascodes"),
    ]
    # The Mref/10 gate switch takes GREF from the units' own gate track. The amplifier's
    # second-stage current flows in GREF between its two output devices, and a tap there sat
    # 0.25 mV below the Mref gates.
    for line in array:
        names = [dummy(devices, line[0])] + line + [dummy(devices, line[0])]
        if len(line) == 12:
            names += ["xcopy.xdivtp", "xcopy.xdivoff", "xcopy.xdivtn"]
        unit = row(names, 50, "units")
        unit.even = True
        if len(line) == 11:
            unit.indent = "half"
        rows.append(unit)
    return rows


def build(out=None):
    draw.WIDE.update(WIDE)
    devices = read_core()
    # The first stage's capacitor lies over the rows below the arm cascodes, which are no wider
    # than the integrator's place beside them allows.
    block = draw_block("yelmir_core", devices, floorplan(devices), PORTS, MIM_GROUP, LOW_LABELS)

    # VDD plane over the unit array
    # The sources of the matched units draw their current along the VDD tracks, and the drop
    # there moved with x and differed between the copies in the middle and their arm groups.
    # A met3 sheet, stitched to each VDD track, holds every unit source at one level.
    canvas = block.canvas
    x1, y1, x2, y2 = block.rings[PLANE_GROUP]
    canvas.box(MET3, 1.5, y1 + 0.5, x2 - 0.5, y2 - 0.5)
    for channel in block.channels:
        y = channel.tracks.get("vdd")
        if y is None or not y1 < y < y2:
            continue
        xs = [stub.x for stub in channel.stubs if stub.net == "vdd"]
        for x in range(int(max(3.0, min(xs))), int(max(xs) - 2.0), 10):
            via_array(canvas, VIA2, x + 1.0, y, 1.8, track_width("vdd") - 0.2, 0.2, 0.2)
    if out:
        canvas.write(out)
    return canvas


if __name__ == "__main__":
    build(out=sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "gds" / "yelmir_core.gds")
