"""Device drawing, rows, channels and rings shared by the layout scripts."""

import math
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

# layers (GDS layer, datatype)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
POLY_RES = (66, 13)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)
CAPM = (89, 44)
RPM = (86, 20)
DIODE = (81, 23)     # areaid.diode, which Magic needs to read n+ diffusion as a diode
MET3_LABEL = (70, 5)

GRID = 0.005

# rules used below, um
SD = 0.29            # contacted source or drain length
CONTACT = 0.17       # licon and mcon
LICON_PITCH = 0.34
MCON_PITCH = 0.36
LICON_END = 0.06     # licon from the diff ends
TAP_WIDTH = 0.41
TAP_ENCLOSURE = 0.12  # licon and mcon inside a diode or tap
TAP_GAP = 0.40       # diff to tap, the implants meet halfway
ENDCAP = 0.13
BAR_GAP = 0.30       # diff to gate bar
BAR = 0.33
WELL = 0.38          # nwell around diff and tap
LVT = 0.18
IMPLANT = 0.125
STUB = 0.26
VIA = 0.15
TRACK = 0.40
TRACK_SPACE = 0.40
COLUMN = 0.60
COLUMN_SPACE = 0.60
RING_SPACE = 1.2

# Nets with tracks and columns wider than TRACK and COLUMN, set by each script
WIDE = {}


def snap(value):
    return round(value / GRID) * GRID


class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.layers = {}

    def _layer(self, layer):
        if layer not in self.layers:
            self.layers[layer] = self.layout.layer(*layer)
        return self.layers[layer]

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.cell.shapes(self._layer(layer)).insert(db.DBox(x1, y1, x2, y2))

    def square(self, layer, x, y, size):
        x, y = snap(x), snap(y)
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def text(self, layer, name, x, y):
        self.cell.shapes(self._layer(layer)).insert(db.DText(name, db.DTrans(db.DVector(snap(x), snap(y)))))

    def write(self, path):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))


# schematic

@dataclass
class Device:
    name: str
    model: str
    nets: list
    params: dict

    @property
    def kind(self):
        return self.model.replace("sky130_fd_pr__", "")


def read_subcircuits(paths):
    """Subcircuit bodies of SPICE files, with continuation lines joined."""
    bodies = {}
    for path in paths:
        lines = []
        for raw in Path(path).read_text().splitlines():
            line = raw.split("$")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                lines.append(line)
        current = None
        for line in lines:
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1].lower()
                bodies[current] = {"ports": [word.lower() for word in words[2:]], "lines": []}
            elif keyword == ".ends":
                current = None
            elif current:
                bodies[current]["lines"].append(words)
    return bodies


def flatten(bodies, name, prefix="", mapping=None):
    """Kit devices of a subcircuit, named by path, with nets in the top cell's names."""
    mapping = mapping or {}
    devices = []
    for words in bodies[name]["lines"]:
        element = words[0].lower()
        if not element.startswith("x"):
            raise ValueError(f"{name}: {words[0]} is not a kit device or subcircuit; the layout draws no ideal element")
        nodes = [word.lower() for word in words[1:] if "=" not in word]
        params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        model = nodes.pop()
        local = [mapping.get(node, prefix + node) for node in nodes]
        if model.startswith("sky130_fd_pr__"):
            devices.append(Device(prefix + element, model, local, {key: float(value) for key, value in params.items()}))
        else:
            inner = dict(zip(bodies[model]["ports"], local))
            devices += flatten(bodies, model, prefix + element + ".", inner)
    return devices


# devices

@dataclass
class Stub:
    net: str
    x: float
    y: float
    up: bool


@dataclass
class Placed:
    width: float
    bottom: float
    top: float
    stubs: list = field(default_factory=list)
    well: str = None


def contact_column(canvas, x, y1, y2, on_tap=False):
    """licon, li and mcon up a diffusion strip, met1 over it."""
    count = max(1, int((y2 - y1 - 2 * LICON_END - CONTACT) / LICON_PITCH) + 1)
    start = snap((y1 + y2) / 2 - (count - 1) * LICON_PITCH / 2)
    for index in range(count):
        canvas.square(LICON, x, start + index * LICON_PITCH, CONTACT)
    low = start - CONTACT / 2
    high = start + (count - 1) * LICON_PITCH + CONTACT / 2
    canvas.box(LI, x - CONTACT / 2, low - 0.08, x + CONTACT / 2, high + 0.08)
    mcons = max(1, int((high - low - CONTACT) / MCON_PITCH) + 1)
    mstart = snap((low + high) / 2 - (mcons - 1) * MCON_PITCH / 2)
    for index in range(mcons):
        canvas.square(MCON, x, mstart + index * MCON_PITCH, CONTACT)
    canvas.box(MET1, x - STUB / 2, mstart - CONTACT / 2 - 0.06, x + STUB / 2, y2)


def draw_mos(canvas, device, x0, y0, fingers, segments=1):
    """A transistor of equal fingers with a tap on each side, as one or more side-by-side pieces.

    Sources and drains leave upwards, the gate downwards. Pieces keep every diffusion within the
    kit's 15 um latch-up distance of a tap.
    """
    x = x0
    stubs = []
    for _ in range(segments):
        piece = draw_piece(canvas, device, x, y0, fingers, device.params["w"] / fingers / segments)
        stubs += piece.stubs
        x = snap(x + piece.width)
    return Placed(x - x0, piece.bottom, piece.top, stubs, device.nets[3] if "pfet" in device.model else None)


def draw_piece(canvas, device, x0, y0, fingers, width):
    drain, gate, source, body = device.nets
    length = device.params["l"]
    pmos = "pfet" in device.model
    lvt = "lvt" in device.model
    # NMOS pieces abut with their p-tap implants merged
    margin = WELL if pmos else 0.2
    tap_x1 = x0 + margin
    diff_x1 = tap_x1 + TAP_WIDTH + TAP_GAP
    diff_x2 = diff_x1 + fingers * length + (fingers + 1) * SD
    tap_x2 = diff_x2 + TAP_GAP
    right = tap_x2 + TAP_WIDTH + margin
    top = y0 + width
    stubs = []

    canvas.box(DIFF, diff_x1, y0, diff_x2, top)
    own, other = (PSDM, NSDM) if pmos else (NSDM, PSDM)
    canvas.box(own, diff_x1 - TAP_GAP / 2, y0 - IMPLANT, diff_x2 + TAP_GAP / 2, top + IMPLANT)
    for tap, inner in ((tap_x1, 1), (tap_x2, -1)):
        canvas.box(TAP, tap, y0, tap + TAP_WIDTH, top)
        side = tap + TAP_WIDTH / 2 + inner * (TAP_WIDTH / 2 + TAP_GAP / 2)
        outside = tap + TAP_WIDTH / 2 - inner * (TAP_WIDTH / 2 + (IMPLANT if pmos else margin))
        canvas.box(other, side, y0 - IMPLANT, outside, top + IMPLANT)
        contact_column(canvas, tap + TAP_WIDTH / 2, y0, top)
        stubs.append(Stub(body, tap + TAP_WIDTH / 2, top, True))
    if pmos:
        canvas.box(NWELL, x0, y0 - WELL, right, top + WELL)

    # strips, source first
    for index in range(fingers + 1):
        x = diff_x1 + index * (length + SD) + SD / 2
        contact_column(canvas, x, y0, top)
        stubs.append(Stub(source if index % 2 == 0 else drain, x, top, True))

    # gates and the bar below them
    gate_x1 = diff_x1 + SD
    gate_x2 = diff_x2 - SD
    bar_top = y0 - BAR_GAP
    bar_bottom = bar_top - BAR
    for index in range(fingers):
        x = gate_x1 + index * (length + SD)
        canvas.box(POLY, x, bar_top, x + length, top + ENDCAP)
    bar_x1, bar_x2 = gate_x1, gate_x2
    if bar_x2 - bar_x1 < 0.6:
        centre = (bar_x1 + bar_x2) / 2
        bar_x1, bar_x2 = centre - 0.3, centre + 0.3
    canvas.box(POLY, bar_x1, bar_bottom, bar_x2, bar_top)
    bar_y = (bar_top + bar_bottom) / 2
    count = max(1, int((bar_x2 - bar_x1 - 0.1 - CONTACT) / 0.5) + 1)
    start = snap((bar_x1 + bar_x2) / 2 - (count - 1) * 0.5 / 2)
    for index in range(count):
        canvas.square(LICON, start + index * 0.5, bar_y, CONTACT)
        canvas.square(MCON, start + index * 0.5, bar_y, CONTACT)
    low, high = start - CONTACT / 2, start + (count - 1) * 0.5 + CONTACT / 2
    canvas.box(NPC, low - 0.1, bar_y - CONTACT / 2 - 0.1, high + 0.1, bar_y + CONTACT / 2 + 0.1)
    canvas.box(LI, low - 0.08, bar_y - CONTACT / 2, high + 0.08, bar_y + CONTACT / 2)
    met1_low, met1_high = low - 0.06, high + 0.06
    if met1_high - met1_low < 0.4:
        centre = (met1_low + met1_high) / 2
        met1_low, met1_high = centre - 0.2, centre + 0.2
    canvas.box(MET1, met1_low, bar_y - STUB / 2, met1_high, bar_y + STUB / 2)
    stubs.append(Stub(gate, (bar_x1 + bar_x2) / 2, bar_y + STUB / 2, False))

    if lvt:
        canvas.box(LVTN, gate_x1 - LVT, y0 - LVT, gate_x2 + LVT, top + LVT)
    return Placed(right - x0, bar_bottom - 0.1 - y0, top + margin - y0, stubs)


def draw_res(canvas, device, x0, y0):
    """A straight res_high_po along x, heads at both ends."""
    first, second = device.nets[:2]
    width = device.params["w"]
    length = device.params["l"]
    head = 2.08
    margin = 0.635
    poly_x1 = x0 + margin
    poly_x2 = poly_x1 + length + 2 * head
    y_mid = y0 + margin
    canvas.box(POLY, poly_x1, y_mid - width / 2, poly_x2, y_mid + width / 2)
    canvas.box(POLY_RES, poly_x1 + head, y_mid - width / 2, poly_x2 - head, y_mid + width / 2)
    for rule_layer in (RPM, PSDM):
        canvas.box(rule_layer, poly_x1 - 0.2, y_mid - margin, poly_x2 + 0.2, y_mid + margin)
    canvas.box(NPC, poly_x1 - 0.095, y_mid - width / 2 - 0.095, poly_x2 + 0.095, y_mid + width / 2 + 0.095)
    stubs = []
    for net, body_end, outer in ((first, poly_x1 + head, poly_x1), (second, poly_x2 - head, poly_x2)):
        toward = 1 if body_end > outer else -1
        licon_x2 = body_end
        licon_x1 = body_end - toward * 2.0
        canvas.box(LICON, licon_x1, y_mid - 0.095, licon_x2, y_mid + 0.095)
        li_x1 = body_end + toward * 0.08 - toward * 2.16
        canvas.box(LI, li_x1, y_mid - width / 2, body_end + toward * 0.08, y_mid + width / 2)
        centre = (licon_x1 + licon_x2) / 2
        for index in range(5):
            canvas.square(MCON, centre + (index - 2) * MCON_PITCH, y_mid, CONTACT)
        canvas.box(MET1, centre - 2 * MCON_PITCH - 0.145, y_mid - STUB / 2, centre + 2 * MCON_PITCH + 0.145, y_mid + STUB / 2)
        stubs.append(Stub(net, centre, y_mid + STUB / 2, True))
    return Placed(poly_x2 + 0.2 + margin - x0, 0, 2 * margin, stubs)


def plates(device):
    """The capm (top) plate's net, then the met3 (bottom) plate's."""
    top_net, bottom_net = device.nets[:2]
    return top_net, bottom_net


def draw_mim(canvas, device, x0, y0, columns):
    """cap_mim_m3_1 units on one met3 bottom plate, their capm plates joined by met4 over the via3 rows."""
    side = device.params["w"]
    units = int(device.params.get("m", 1))
    rows = -(-units // columns)
    pitch = side + 0.84
    plate = 0.2
    via_rows = {}
    for index in range(units):
        x = x0 + plate + (index % columns) * pitch
        y = y0 + plate + (index // columns) * pitch
        canvas.box(CAPM, x, y, x + side, y + side)
        steps = int((side - 0.6) / 3.0)
        row_steps = max(1, int((side - 0.6) / 9.0))
        for i in range(steps + 1):
            for j in range(row_steps + 1):
                via_x, via_y = snap(x + 0.4 + i * (side - 0.8) / steps), snap(y + 0.4 + j * (side - 0.8) / row_steps)
                canvas.square(VIA3, via_x, via_y, 0.2)
                via_rows.setdefault(via_y, []).append(via_x)
    width = 2 * plate + columns * pitch - 0.84
    height = 2 * plate + rows * pitch - 0.84
    canvas.box(MET3, x0, y0, x0 + width, y0 + height)

    # met4 strips over the via rows, joined by a bar over the leftmost via column
    # Magic's extraction counts met4 over the met3 plate as wiring capacitance even where the capm
    # plate lies between them, mostly at the strips' edges, so the via rows lie about 9 um apart.
    # A full met4 sheet read 0.62 pF too much across the Cf array.
    left = min(min(xs) for xs in via_rows.values())
    for via_y, xs in via_rows.items():
        canvas.box(MET4, left - 0.2, via_y - 0.2, max(xs) + 0.2, via_y + 0.2)
    canvas.box(MET4, left - 0.2, min(via_rows) - 0.2, left + 0.2, max(via_rows) + 0.2)
    return width, height


def draw_diode(canvas, device, x, bottom):
    """An n+ diode to the substrate in a p-tap ring, centred on x with the ring's lower edge at bottom.

    The diode takes the schematic's area and perimeter, and its via stack reaches met3. Returns the
    ring's box and the met1 strap along its lower side, which the caller joins to the substrate's net.
    """
    half = device.params["perim"] / 4
    spread = math.sqrt(max(half * half - device.params["area"], 0.0))
    width, height = snap(half + spread), snap(half - spread)
    margin = TAP_WIDTH + TAP_GAP
    x1, y1 = snap(x - width / 2), snap(bottom + margin)
    x2, y2 = x1 + width, y1 + height
    y = (y1 + y2) / 2

    # diode, its implant and marker
    for layer in (DIFF, DIODE):
        canvas.box(layer, x1, y1, x2, y2)
    canvas.box(NSDM, x1 - IMPLANT, y1 - IMPLANT, x2 + IMPLANT, y2 + IMPLANT)

    # contacts and vias up to met3
    inner = (width - 2 * TAP_ENCLOSURE, height - 2 * TAP_ENCLOSURE)
    via_array(canvas, LICON, x, y, *inner, CONTACT, CONTACT)
    via_array(canvas, MCON, x, y, *inner, CONTACT, MCON_PITCH - CONTACT)
    canvas.box(LI, x1 + 0.04, y1 + 0.04, x2 - 0.04, y2 - 0.04)
    for layer in (MET1, MET2, MET3):
        canvas.box(layer, x1, y1, x2, y2)
    via_array(canvas, VIA1, x, y, width - 0.4, height - 0.4, VIA, 0.17)
    via_array(canvas, VIA2, x, y, width - 0.4, height - 0.4, 0.2, 0.2)

    # tap ring, strapped on its lower side
    ring = (x1 - margin, y1 - margin, x2 + margin, y2 + margin)
    draw_ring(canvas, *ring)
    strap_y = ring[1] + TAP_WIDTH / 2
    via_array(canvas, MCON, x, strap_y, ring[2] - ring[0] - 1.0, CONTACT, CONTACT, MCON_PITCH - CONTACT)
    strap = (ring[0] + 0.3, strap_y - STUB / 2, ring[2] - 0.3, strap_y + STUB / 2)
    canvas.box(MET1, *strap)
    return ring, strap


# floorplan and routing

@dataclass
class Slot:
    device: str
    fingers: int = 1
    segments: int = 1


@dataclass
class Row:
    slots: list
    gap: float = 1.4
    group: str = ""
    indent: object = 0.0
    even: bool = False


def draw_rows(canvas, devices, rows, x0):
    """Places the rows bottom up, each between a gate channel below and a drain channel above.

    Rows of one group share a substrate-tie ring around them and their channels. Consecutive
    even rows of a group sit at one pitch, the largest their channels need.
    """
    pitch = {}
    if any(row.even for row in rows):
        bases = place_rows(Canvas("scratch"), devices, rows, x0, {})[4]
        for index in range(1, len(rows)):
            previous, row = rows[index - 1], rows[index]
            if row.even and previous.even and row.group == previous.group:
                pitch[row.group] = max(pitch.get(row.group, 0.0), bases[index] - bases[index - 1])
    return place_rows(canvas, devices, rows, x0, pitch)[:4]


def place_rows(canvas, devices, rows, x0, pitch):
    y = RING_SPACE
    bases = []
    channels = []
    drawn = set()
    groups = []
    previous = None
    for row in rows:
        if not groups or groups[-1][0] != row.group:
            if groups:
                y += 2 * RING_SPACE
            groups.append([row.group, y - RING_SPACE, y, x0])
        gate_nets = {devices[slot.device].nets[1] for slot in row.slots if devices[slot.device].kind.startswith(("pfet", "nfet"))}
        gate_height = channel_height(gate_nets) + 2.0
        base = y + gate_height
        if row.even and previous and previous.even and previous.group == row.group and row.group in pitch:
            base = snap(bases[-1] + pitch[row.group])
        bases.append(base)
        previous = row
        x = x0 + (row.indent if row.indent != "half" else piece_width(devices, row.slots[0]) / 2)
        placed = []
        well = None
        for slot in row.slots:
            device = devices[slot.device]
            x = snap(x)
            if device.kind.startswith(("pfet", "nfet")):
                shared = "pfet" in device.model and device.nets[3] == well
                if placed and not shared:
                    x += row.gap
                shape = draw_mos(canvas, device, x, base, slot.fingers, slot.segments)
            elif device.kind.startswith("res"):
                x += row.gap if placed else 0
                shape = draw_res(canvas, device, x, base)
            else:
                raise ValueError(f"{slot.device}: {device.model} is not drawn in rows")
            placed.append(shape)
            drawn.add(slot.device)
            well = shape.well
            x += shape.width
        top = base + max(shape.top for shape in placed)
        up_stubs = [stub for shape in placed for stub in shape.stubs if stub.up]
        down_stubs = [stub for shape in placed for stub in shape.stubs if not stub.up]
        channels.append(Channel(base - 1.0 + min(shape.bottom for shape in placed), down_stubs, up=False))
        up_nets = {stub.net for stub in up_stubs}
        channels.append(Channel(top + 0.6, up_stubs, up=True))
        y = top + 0.6 + channel_height(up_nets) + 1.0
        groups[-1][2] = y
        groups[-1][3] = max(groups[-1][3], x)
    rings = {name: (x0 - RING_SPACE, low, right + RING_SPACE, high + RING_SPACE) for name, low, high, right in groups}
    return channels, drawn, y + RING_SPACE, rings, bases


def piece_width(devices, slot):
    scratch = Canvas("scratch")
    return draw_mos(scratch, devices[slot.device], 0.0, 0.0, slot.fingers, slot.segments).width


def draw_ring(canvas, x1, y1, x2, y2):
    """p-tap ring with licon and li only, so that met1 stubs and met2 tracks pass over it."""
    half = TAP_WIDTH / 2
    sides = [(x1, y1, x2, y1 + TAP_WIDTH), (x1, y2 - TAP_WIDTH, x2, y2),
             (x1, y1, x1 + TAP_WIDTH, y2), (x2 - TAP_WIDTH, y1, x2, y2)]
    for sx1, sy1, sx2, sy2 in sides:
        canvas.box(TAP, sx1, sy1, sx2, sy2)
        canvas.box(PSDM, sx1 - IMPLANT, sy1 - IMPLANT, sx2 + IMPLANT, sy2 + IMPLANT)
        canvas.box(LI, sx1 + half - CONTACT / 2, sy1 + half - CONTACT / 2, sx2 - half + CONTACT / 2, sy2 - half + CONTACT / 2)
        horizontal = sx2 - sx1 > sy2 - sy1
        length = (sx2 - sx1) if horizontal else (sy2 - sy1)
        count = int((length - 2.0) / 1.0)
        for index in range(count + 1):
            along = 1.0 + index * (length - 2.0) / max(count, 1)
            if horizontal:
                canvas.square(LICON, sx1 + along, sy1 + half, CONTACT)
            else:
                canvas.square(LICON, sx1 + half, sy1 + along, CONTACT)


def track_width(net):
    return WIDE.get(net, TRACK)


def channel_height(nets):
    return sum(track_width(net) + TRACK_SPACE for net in nets)


@dataclass
class Channel:
    edge: float          # the row side of the channel
    stubs: list
    up: bool
    tracks: dict = field(default_factory=dict)

    def assign(self):
        order = sorted({stub.net for stub in self.stubs}, key=lambda net: min(stub.x for stub in self.stubs if stub.net == net))
        side = 1 if self.up else -1
        offset = TRACK_SPACE
        for net in order:
            self.tracks[net] = self.edge + side * (offset + track_width(net) / 2)
            offset += track_width(net) + TRACK_SPACE


def route(canvas, channels, columns):
    """Met1 stubs to met2 tracks, tracks to the met3 columns of nets that leave the channel."""
    for channel in channels:
        for stub in channel.stubs:
            y = channel.tracks[stub.net]
            end = y + VIA / 2 + 0.085 if channel.up else y - VIA / 2 - 0.085
            canvas.box(MET1, stub.x - STUB / 2, stub.y, stub.x + STUB / 2, end)
            canvas.square(VIA1, stub.x, y, VIA)
        for net, y in channel.tracks.items():
            xs = [stub.x for stub in channel.stubs if stub.net == net]
            left = min(xs) - 0.2
            half = track_width(net) / 2
            if net in columns:
                left = columns[net] - column_width(net) / 2
                via_array(canvas, VIA2, columns[net], y, column_width(net) - 0.2, 2 * half - 0.2, 0.2, 0.2)
            canvas.box(MET2, left, y - half, max(xs) + 0.2, y + half)


def column_width(net):
    return WIDE.get(net, COLUMN)


def via_array(canvas, layer, x, y, width, height, size, space):
    """As many vias as fit in a width by height box around (x, y)."""
    across = max(1, int((width - size) / (size + space)) + 1)
    up = max(1, int((height - size) / (size + space)) + 1)
    for i in range(across):
        for j in range(up):
            canvas.square(layer, x + (i - (across - 1) / 2) * (size + space), y + (j - (up - 1) / 2) * (size + space), size)


def draw_columns(canvas, channels, columns, ports, extra, low_labels=(), floor=None):
    """Met3 columns over their tracks. With a floor, port columns run down to it."""
    for net, x in columns.items():
        ys = [channel.tracks[net] for channel in channels if net in channel.tracks] + extra.get(net, [])
        reach = track_width(net) / 2 + 0.3
        low, high = min(ys) - reach, max(ys) + reach
        if floor is not None and net in ports:
            low = floor
        canvas.box(MET3, x - column_width(net) / 2, low, x + column_width(net) / 2, high)
        if net in ports:
            canvas.text(MET3_LABEL, net.upper(), x, low + 0.3 if net in low_labels else high - 0.3)


def fit(device, height, widest=25.0):
    """Fingers no taller than the row and pieces no wider than the latch-up distance allows."""
    if not device.kind.startswith(("pfet", "nfet")):
        return Slot(device.name)
    length = device.params["l"]
    fingers = -(-device.params["w"] // height)
    most = max(1, int((widest - SD) // (length + SD)))
    segments = int(-(-fingers // most))
    per_segment = int(-(-fingers // segments))
    return Slot(device.name, per_segment, segments)


def dummy(devices, like):
    name = f"dummy{sum(1 for key in devices if key.startswith('dummy'))}"
    devices[name] = Device(name, devices[like].model, ["vdd"] * 4, dict(devices[like].params))
    return name


def merge_capacitors(devices):
    """MIM units with the same plates and size, as one array device of m units."""
    arrays = {}
    for device in devices.values():
        if not device.kind.startswith("cap_mim"):
            continue
        key = (device.model, *device.nets[:2], device.params["w"], device.params["l"])
        if key in arrays:
            arrays[key].params["m"] += device.params.get("m", 1)
        else:
            arrays[key] = Device(device.name, device.model, device.nets, dict(device.params, m=device.params.get("m", 1)))
    return list(arrays.values())


@dataclass
class Block:
    canvas: Canvas
    channels: list
    rings: dict
    columns: dict


def draw_block(name, devices, rows, ports, capacitor_group=None, low_labels=(), floor=None, capacitor_right=None):
    """Rows, channels, met3 columns on a spine left of the rows, rings, and MIM arrays over a group.

    capacitor_group may name several groups, and the arrays then lie over the rings around all of
    them. With capacitor_right, an array may run past the ring up to that x.
    """
    schematic = set(devices)
    capacitors = merge_capacitors(devices)
    port_nets = {port.lower() for port in ports}

    # nets that leave their channel get a met3 column, the MIM's plates the two nearest the rows
    channels, _, height, _ = draw_rows(Canvas(name), devices, rows, 0.0)
    appearances = {}
    for channel in channels:
        for net in {stub.net for stub in channel.stubs}:
            appearances[net] = appearances.get(net, 0) + 1
    plate_nets = [net for capacitor in capacitors for net in plates(capacitor)]
    spine = sorted(net for net in appearances if (appearances[net] > 1 or net in port_nets) and net not in plate_nets)
    columns = {}
    x = -0.7
    for net in reversed(spine + plate_nets):
        columns[net] = x - column_width(net) / 2
        x -= column_width(net) + (1.4 if net in plate_nets else COLUMN_SPACE)

    canvas = Canvas(name)
    channels, drawn, height, rings = draw_rows(canvas, devices, rows, 0.0)
    missing = sorted(schematic - drawn - {name for name, device in devices.items() if device.kind.startswith("cap_mim")})
    if missing:
        raise ValueError(f"devices not placed: {', '.join(missing)}")
    for channel in channels:
        channel.assign()
    route(canvas, channels, columns)

    # MIM arrays over their group, or left to the script when there is none
    extra = {}
    for capacitor in capacitors if capacitor_group else []:
        top_net, bottom_net = plates(capacitor)
        groups = [capacitor_group] if isinstance(capacitor_group, str) else capacitor_group
        x1, y1 = min(rings[group][0] for group in groups), min(rings[group][1] for group in groups)
        x2, y2 = max(rings[group][2] for group in groups), max(rings[group][3] for group in groups)
        pitch = capacitor.params["w"] + 0.84
        across = min(int(capacitor.params.get("m", 1)), int(((capacitor_right or x2) - 3.0) / pitch))
        tall = 0.4 + -(-int(capacitor.params.get("m", 1)) // across) * pitch - 0.84
        width, tall = draw_mim(canvas, capacitor, 1.5, (y1 + y2 - tall) / 2, across)
        y = (y1 + y2) / 2
        canvas.box(MET3, columns[bottom_net] - COLUMN / 2, y - 1.0, 2.0, y + 1.0)
        canvas.box(MET4, columns[top_net] - 0.5, y - 5.0, 3.0, y - 3.0)
        canvas.square(VIA3, columns[top_net], y - 4.0, 0.2)
        extra.setdefault(bottom_net, []).append(y)
        extra.setdefault(top_net, []).append(y - 4.0)

    # substrate-tie rings, each strapped to VSS at its lower left corner
    for x1, y1, x2, y2 in rings.values():
        draw_ring(canvas, x1, y1, x2, y2)
        x, y = x1 + TAP_WIDTH / 2, y1 + TAP_WIDTH / 2
        canvas.square(MCON, x, y, CONTACT)
        canvas.box(MET1, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        canvas.square(VIA1, x, y, VIA)
        canvas.box(MET2, columns["vss"] - column_width("vss") / 2, y - TRACK / 2, x + 0.2, y + TRACK / 2)
        canvas.square(VIA2, columns["vss"], y, 0.2)
        extra.setdefault("vss", []).append(y)
    draw_columns(canvas, channels, columns, port_nets, extra, low_labels, floor)
    return Block(canvas, channels, rings, columns)
