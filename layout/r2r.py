import argparse
import pathlib
import re
import sys

import klayout.db as db

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import opamp  # noqa: E402
from opamp import CHANNEL_MARGIN, GROUP_GAP, STRAP, TRACK, TRACK_PITCH, TRUNK, VIA1, VIA2  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
NETLIST = ROOT / "circuits" / "r2r.spice"
CELLS = ["r2r_1136", "r2r_2087", "r2r_2500", "r2r_2995"]

# PLACEMENT
# One column for each leg, left to right: its series resistor (None once the chain has
# ended), its leg resistor, and its switches to the summing node and to the dump, which
# share one diffusion in a guard ring under the leg. Each half has an odd count in a row,
# so its centroid cannot meet the other's exactly. Pairs in P N N P order leave them a
# ninth of a pitch apart in the leg row and a seventh in the series row.
COLUMNS = [
    ("rserp7", "rlegp7", "moutp7", "mdumpp7"),
    ("rsern7", "rlegn7", "moutn7", "mdumpn7"),
    ("rsern6", "rlegn6", "moutn6", "mdumpn6"),
    ("rserp6", "rlegp6", "moutp6", "mdumpp6"),
    ("rserp5", "rlegp5", "moutp5", "mdumpp5"),
    ("rsern5", "rlegn5", "moutn5", "mdumpn5"),
    ("rsern4", "rlegn4", "moutn4", "mdumpn4"),
    ("rserp4", "rlegp4", "moutp4", "mdumpp4"),
    ("rserp3", "rlegp3", "moutp3", "mdumpp3"),
    ("rsern3", "rlegn3", "moutn3", "mdumpn3"),
    ("rsern2", "rlegn2", "moutn2", "mdumpn2"),
    ("rserp2", "rlegp2", "moutp2", "mdumpp2"),
    ("rserp1", "rlegp1", "moutp1", "mdumpp1"),
    ("rsern1", "rlegn1", "moutn1", "mdumpn1"),
    (None, "rlegn0", "moutn0", "mdumpn0"),
    (None, "rlegp0", "moutp0", "mdumpp0"),
    (None, "rtermp", "mtermp1", "mtermp2"),
    (None, "rtermn", "mtermn1", "mtermn2"),
]
FINGERS = {"r2r_1136": 4, "r2r_2087": 2, "r2r_2500": 2, "r2r_2995": 2}  # each switch of a pair
RAIL = "vss"

# LAYERS
RESISTOR_LAYERS = {"polyres": (66, 13), "rpm": (86, 20)}
LAYERS = {**opamp.LAYERS, **RESISTOR_LAYERS}

# RESISTOR HEADS, NM
# Taken from the kit's Magic generator for res_high_po_1p41. The head licons must be
# 0.19 x 2.0 um slots, and Magic extracts l as the POLYRES length.
WIDTH = 1410
HEAD = 2080             # poly beyond POLYRES
SLOT = (190, 2000)
SLOT_X = 355            # slot centres either side of the axis
HEAD_LI = (80, 2080)    # li from POLYRES edge, inward and outward
HEAD_MET1 = (55, 2050)
MET1_HALF = 655
RPM_MARGIN = 200
PSDM_MARGIN = 110
NPC_MARGIN = 95
MCON_SPACE = 190

# ROUTING, NM
STUB = 400              # strap offset from the column axis, so straps from above and below pass
SIDE = 1500             # strap beside the body that brings a top head down
PACK_GAP = 1000         # between two tracks that share a height


# NETLIST
class Resistor:
    def __init__(self, name, nets, model, params):
        self.name = name
        self.first, self.second, self.bulk = nets
        self.model = model
        self.width = opamp.nm(params["w"])
        self.length = opamp.nm(params["l"])


def read_netlist(path, cell):
    text = re.sub(r"\n\+", " ", path.read_text())
    ports, devices, inside, closed = None, {}, False, False
    for line in text.splitlines():
        line = line.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1] == cell
            if inside:
                ports = words[2:]
            continue
        if keyword == ".ends":
            closed = closed or inside
            inside = False
            continue
        if not inside:
            continue
        if not keyword.startswith("x"):
            raise ValueError(f"{path}: {cell} holds an element that is not a subcircuit: {line}")
        params, plain = {}, []
        for word in words[1:]:
            if "=" in word:
                key, value = word.split("=", 1)
                try:
                    params[key.lower()] = float(value)
                except ValueError:
                    raise ValueError(f"{path}: {key} is not a number: {line}") from None
            else:
                plain.append(word)
        if "w" not in params or "l" not in params:
            raise ValueError(f"{path}: no w or l: {line}")
        name = keyword[1:]
        if len(plain) == 5 and "fet" in plain[4]:
            devices[name] = opamp.Device(name, plain[:4], plain[4], params)
        elif len(plain) == 4 and "res_high_po" in plain[3]:
            devices[name] = Resistor(name, plain[:3], plain[3], params)
        else:
            raise ValueError(f"{path}: neither a MOSFET nor a res_high_po: {line}")
    if ports is None:
        raise ValueError(f"{path}: no .subckt {cell}")
    if not closed:
        raise ValueError(f"{path}: {cell} has no .ends")
    return ports, devices


def check_placement(cell, devices):
    if cell not in FINGERS:
        raise ValueError(f"{cell} is not in the placement table")
    placed = []
    for series, leg, *switches in COLUMNS:
        names = ([series] if series else []) + [leg] + switches
        for name in names:
            if name not in devices:
                raise ValueError(f"placement names {name}, which is not in the {cell} netlist")
        for name in [series, leg]:
            if name and not isinstance(devices[name], Resistor):
                raise ValueError(f"{name} is placed as a resistor")
        if series and devices[series].first != devices[leg].first:
            raise ValueError(f"{series} and {leg} do not share their top node")
        for name in switches:
            switch = devices[name]
            if not isinstance(switch, opamp.Device):
                raise ValueError(f"{name} is placed as a switch")
            if switch.source != devices[leg].second:
                raise ValueError(f"{name}: source on {switch.source}, its leg ends on {devices[leg].second}")
            if switch.nf != FINGERS[cell]:
                raise ValueError(f"{name}: {FINGERS[cell]} fingers placed, nf={switch.nf}")
        out, dump = (devices[name] for name in switches)
        if (out.width, out.length, out.model) != (dump.width, dump.length, dump.model):
            raise ValueError(f"{out.name} and {dump.name} share a diffusion and must match in size")
        placed += names
    for name, device in devices.items():
        if placed.count(name) != 1:
            raise ValueError(f"{name} is placed {placed.count(name)} times")
        if device.bulk != RAIL:
            raise ValueError(f"{name}: body on {device.bulk}, the guard ring is on {RAIL}")
    # dummies copy the row's size, so every row must hold one size
    for row in (series_row(), leg_row()):
        sizes = {(devices[name].width, devices[name].length) for name in row}
        if len(sizes) != 1:
            raise ValueError(f"resistors {row} differ in size: {sorted(sizes)}")
    widths = {devices[name].width for name in series_row() + leg_row()}
    if widths != {WIDTH}:
        raise ValueError(f"resistor widths {sorted(widths)} nm, the heads are drawn for {WIDTH} nm")


def series_row():
    return [column[0] for column in COLUMNS if column[0]]


def leg_row():
    return [column[1] for column in COLUMNS]


# DRAWING
class Ladder(opamp.Drawing):
    def __init__(self):
        super().__init__()
        self.shapes.update({layer: db.Region() for layer in RESISTOR_LAYERS})
        self.resistors = []  # (device, or None for a dummy; row; body box; nets)


def draw_resistor(drawing, x, bottom, width, length):
    """A vertical res_high_po, POLYRES from bottom to bottom + length, centred on x."""
    half = width // 2
    top = bottom + length
    poly = db.Box(x - half, bottom - HEAD, x + half, top + HEAD)
    drawing.box("poly", poly.left, poly.bottom, poly.right, poly.top)
    drawing.box("polyres", x - half, bottom, x + half, top)
    for layer, margin in (("rpm", RPM_MARGIN), ("psdm", PSDM_MARGIN), ("npc", NPC_MARGIN)):
        enlarged = poly.enlarged(margin, margin)
        drawing.box(layer, enlarged.left, enlarged.bottom, enlarged.right, enlarged.top)
    for edge, outward in ((top, 1), (bottom, -1)):
        for dx in (-SLOT_X, SLOT_X):
            drawing.box("licon", x + dx - SLOT[0] // 2, edge, x + dx + SLOT[0] // 2, edge + outward * SLOT[1])
        drawing.box("li", x - half, edge - outward * HEAD_LI[0], x + half, edge + outward * HEAD_LI[1])
        met1 = sorted((edge - outward * HEAD_MET1[0], edge + outward * HEAD_MET1[1]))
        drawing.box("met1", x - MET1_HALF, met1[0], x + MET1_HALF, met1[1])
        for cut_y in opamp.cut_positions(met1[0] + 65, met1[1] - 65, opamp.CUT, MCON_SPACE):
            for cut_x in opamp.cut_positions(x - MET1_HALF + 30, x + MET1_HALF - 30, opamp.CUT, MCON_SPACE):
                drawing.square("mcon", cut_x, cut_y, opamp.CUT)
    return db.Box(x - half, bottom, x + half, top)


def draw_pair(drawing, out, dump, x):
    """A leg's two switches in one diffusion, sharing its middle source stripe, in a ring at (x, 0).

    draw_group puts one device in an island, so the pair goes in as one device of twice the
    fingers, and the right half then gets the dump switch's drains, gate and half of the bar.
    """
    params = {"w": 2 * out.nf * out.width / 1000, "l": out.length / 1000, "nf": 2 * out.nf}
    pair = opamp.Device(f"{out.name}+{dump.name}", [out.drain, out.gate, out.source, out.bulk], out.model, params)
    outer, pins = opamp.draw_group(drawing, [(pair.name, pair.nf)], {pair.name: pair}, x, 0)
    _, box = drawing.islands.pop()
    shared = box.left + out.nf * (opamp.REGION + out.length)
    centre = shared + opamp.REGION // 2
    bar = box.top + opamp.BAR_GAP
    drawing.shapes["poly"] -= db.Region(db.Box(shared, bar, shared + opamp.REGION, bar + opamp.BAR))
    drawing.islands += [(out.name, db.Box(box.left, box.bottom, centre, box.top)),
                        (dump.name, db.Box(centre, box.bottom, box.right, box.top))]
    for pin in pins:
        if pin.x > centre and pin.net == out.drain:
            pin.net = dump.drain
        elif pin.x > centre and pin.net == out.gate:
            pin.net = dump.gate
    return outer, pins


def head_middle(bottom, length, top_head):
    return bottom + length + HEAD // 2 if top_head else bottom - HEAD // 2


class Channel:
    """Met2 tracks between two rows, where nets whose spans stay apart share a height."""

    def __init__(self):
        self.pins = []
        self.levels = {}
        self.tracks = {}
        self.bottom = 0

    def add(self, pin):
        self.pins.append(pin)

    def pack(self, extra):
        spans = {}
        for pin in self.pins:
            spans.setdefault(pin.net, []).append(pin.x)
        for net in spans.keys() & extra.keys():
            spans[net] += extra[net]
        ends = []
        for net in sorted(spans, key=lambda name: (min(spans[name]), name)):
            level = next((index for index, end in enumerate(ends) if end + PACK_GAP <= min(spans[net])), len(ends))
            if level == len(ends):
                ends.append(0)
            ends[level] = max(spans[net])
            self.levels[net] = level

    def height(self):
        return 2 * CHANNEL_MARGIN + TRACK + max(self.levels.values(), default=0) * TRACK_PITCH

    def place(self, bottom):
        self.bottom = bottom
        self.tracks = {net: opamp.Track(net, bottom + CHANNEL_MARGIN + TRACK // 2 + level * TRACK_PITCH)
                       for net, level in self.levels.items()}


def build(cell, netlist=NETLIST):
    ports, devices = read_netlist(netlist, cell)
    check_placement(cell, devices)
    top = Ladder()

    # switch pairs in their rings, bottom at y = 0
    pairs = [(devices[out], devices[dump]) for _, _, out, dump in COLUMNS]
    outer, _ = draw_pair(Ladder(), *pairs[0], 0)
    ring_width, ring_height = outer[2], outer[3]
    pitch = ring_width + GROUP_GAP
    below, middle, above = Channel(), Channel(), Channel()
    for index, (out, dump) in enumerate(pairs):
        _, pins = draw_pair(top, out, dump, index * pitch)
        for pin in pins:
            (middle if pin.up else below).add(pin)
    centres = [index * pitch + ring_width // 2 for index in range(-1, len(COLUMNS) + 1)]

    # resistor heads, heights still open
    # The series row reaches only the channel below it, its top heads by a strap beside
    # the body, so the chain's nodes meet the legs' top heads in one channel.
    series = [devices[name] for name in series_row()]
    legs = [devices[name] for name in leg_row()]
    rows = [("series", [None] + series + [None], series[0].length, []),
            ("leg", [None] + legs + [None], legs[0].length, [])]
    for row, columns, _, heads in rows:
        for x, device in zip(centres, columns):
            first, second = (device.first, device.second) if device else (RAIL, RAIL)
            if row == "series":
                heads += [(opamp.Pin(first, x + SIDE, False, 0), True, above),
                          (opamp.Pin(second, x - STUB, False, 0), False, above)]
            else:
                heads += [(opamp.Pin(first, x + STUB, True, 0), True, above),
                          (opamp.Pin(second, x, False, 0), False, middle)]
        for pin, _, channel in heads:
            channel.add(pin)

    # channels and rows, bottom to top
    channels = (below, middle, above)
    for net in {pin.net for channel in channels for pin in channel.pins} - {RAIL}:
        if sum(any(pin.net == net for pin in channel.pins) for channel in channels) > 1:
            raise ValueError(f"{net} reaches two channels, and only {RAIL} has a trunk")
    trunk_x = centres[0] - SIDE
    for channel in channels:
        channel.pack({RAIL: [trunk_x]})
    below.place(-below.height())
    middle.place(ring_height)
    leg_bottom = middle.bottom + middle.height() + HEAD + RPM_MARGIN
    above.place(leg_bottom + legs[0].length + HEAD + RPM_MARGIN)
    series_bottom = above.bottom + above.height() + HEAD + RPM_MARGIN

    # resistors and their heads
    width = legs[0].width
    for (row, columns, length, heads), bottom in zip(rows, (series_bottom, leg_bottom)):
        for x, device in zip(centres, columns):
            body = draw_resistor(top, x, bottom, width, length)
            nets = (device.first, device.second) if device else (RAIL, RAIL)
            top.resistors.append((device.name if device else None, row, body, nets))
        for pin, top_head, _ in heads:
            pin.y = head_middle(bottom, length, top_head)
            if top_head and not pin.up:
                top.box("met1", pin.x - SIDE + MET1_HALF - 10, pin.y - 250, pin.x + STRAP // 2, pin.y + 250)

    # straps, tracks and the rail trunk
    for channel in channels:
        for pin in channel.pins:
            track = channel.tracks[pin.net]
            end = track.y + (VIA1 // 2 + 125 if pin.up else -VIA1 // 2 - 125)
            top.box("met1", pin.x - STRAP // 2, pin.y, pin.x + STRAP // 2, end)
            top.square("via1", pin.x, track.y, VIA1)
            track.xs.append(pin.x)
    rails = [channel.tracks[RAIL] for channel in channels if RAIL in channel.tracks]
    low = min(track.y for track in rails) - TRACK // 2 - 100
    high = max(track.y for track in rails) + TRACK // 2 + 100
    top.box("met3", trunk_x - TRUNK // 2, low, trunk_x + TRUNK // 2, high)
    for track in rails:
        top.square("via2", trunk_x, track.y, VIA2)
        track.xs.append(trunk_x)
    tracks = [track for channel in channels for track in channel.tracks.values()]
    for track in tracks:
        top.box("met2", min(track.xs) - 300, track.y - TRACK // 2, max(track.xs) + 300, track.y + TRACK // 2)

    # labels on every net, pins on the ports
    labelled = set()
    for track in tracks:
        if track.net == RAIL or track.net in labelled:
            continue
        labelled.add(track.net)
        top.texts.append((track.net, "met2", min(track.xs), track.y, track.net in ports))
    top.texts.append((RAIL, "met3", trunk_x, high - TRUNK, RAIL in ports))
    missing = [port for port in ports if port not in labelled | {RAIL}]
    if missing:
        raise ValueError(f"ports with no device: {missing}")
    return top


def write(cell, netlist, output):
    opamp.save(build(cell, netlist), cell, LAYERS, output)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("cell", choices=CELLS)
    parser.add_argument("output", type=pathlib.Path)
    parser.add_argument("--netlist", type=pathlib.Path, default=NETLIST)
    arguments = parser.parse_args()
    write(arguments.cell, arguments.netlist, arguments.output)


if __name__ == "__main__":
    main()
