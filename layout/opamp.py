import argparse
import pathlib
import re

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parent.parent
NETLIST = ROOT / "circuits" / "opamp.spice"
CELL = "opamp"

# PLACEMENT
# Rows run from top to bottom and every row is centred on the symmetry axis. A row holds
# groups, each in its own guard ring, and a group holds islands left to right. An island
# is (device, fingers) with optional flags: MIRROR draws it reflected about its own centre,
# FLIP sends the source straps down and the drain straps up. The fingers of all islands of
# a device must add up to its nf.
MIRROR = "mirror"
FLIP = "flip"
RAILS = {"n": "vss", "p": "vdd"}

ROWS = [
    # second stage outside, fold sources inside
    [[("mcs1", 16), ("mfold1", 16), ("mfold2", 16, MIRROR), ("mcs2", 16, MIRROR)]],
    # folding cascodes outside the second-stage replica
    [[("mpc1", 4)], [("mrep1", 5), ("mrep2", 5), ("mrep2", 5, MIRROR), ("mrep1", 5, MIRROR)], [("mpc2", 4, MIRROR)]],
    # output CMFB mirror, its output and the start-up current into nrep, power-down
    [[("moffp4", 1), ("mcm2dump", 4), ("mcm2mir", 4), ("moffp3", 1)],
     [("mcm2out", 12), ("mrepstart", 1), ("moffp2", 1), ("moffp5", 1, MIRROR)]],
    # feedforward pair between the output CMFB pair
    [[("mcm2a", 2)],
     [("mff1", 10), ("mff2", 10), ("mff2", 10, MIRROR), ("mff1", 10, MIRROR)],
     [("mcm2b", 2, MIRROR)]],
    # replica of the feedforward pair, first-stage sinks outside
    [[("msink1", 2)],
     [("mrepc1", 8), ("mrepc2", 8), ("mrepc2", 8, MIRROR), ("mrepc1", 8, MIRROR)],
     [("msink2", 2, MIRROR)]],
    # feedforward tail with the replica diode, the CMFB tail and the start-up switch, all on nrep
    [[("moffn2", 1), ("mrepstop", 1), ("mtailff", 11), ("mcm2tail", 2), ("mrepd", 16), ("mtailff", 11, MIRROR)]],
    # input pair, common-centroid quad
    [[("min1", 5), ("min2", 5), ("min2", 5, MIRROR), ("min1", 5, MIRROR)]],
    [[("min2", 5), ("min1", 5), ("min1", 5, MIRROR), ("min2", 5, MIRROR)]],
    # pair tail, the ibias diode and power-down
    [[("moffn1", 1), ("mbias", 1), ("mtail", 20)],
     [("mtail", 20, MIRROR), ("moffn3", 1)]],
]

# Resistor rows sit below the transistor rows. Each entry is an array of one resistor, or of
# a matched pair interleaved segment by segment, with a dummy segment at each end.
RESISTOR_ROWS = [
    [("rtail",)],
    [("rcm1", "rcm2"), ("rsense1", "rsense2")],
]
# Capacitors from the top of the cell down, each across the whole width.
CAPACITORS = ["ccomp1", "ccomp2", "ccm1", "ccm2", "cbias", "csense"]
DUMMY_NET = "vss"

# LAYERS
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "lvtn": (125, 44), "polyres": (66, 13), "rpm": (86, 20), "via3": (70, 44), "met4": (71, 20),
    "via4": (71, 44), "met5": (72, 20), "capm2": (97, 44),
}
LABELS = {"met2": (69, 5), "met3": (70, 5)}
PINS = {"met2": (69, 16), "met3": (70, 16)}

# RULES AND PITCHES, NM
CUT = 170              # licon and mcon
REGION = 330           # contacted source or drain between two gates
LICON_EDGE = 120       # diff to first licon along a finger
ENDCAP = 150
BAR_GAP = 380          # diff top to the gate bar
BAR = 330
PAD_OFFSET = 320       # diff end to the gate pad centre
DUMMY_PAD = 350        # diff bottom to the dummy gate pad centre
DUMMY_SPACE = 75       # diff end to the dummy poly
ISLAND_GAP = 600
RING_MARGIN = 300
TAP = 410
GROUP_GAP = 1000
STRAP = 290
VIA1 = 150
VIA2 = 200
TRACK = 400
TRACK_PITCH = 800
TRUNK = 500
TRUNK_PITCH = 900
CHANNEL_MARGIN = 500


# NETLIST
class Device:
    def __init__(self, name, nets, model, params):
        self.name = name
        self.drain, self.gate, self.source, self.bulk = nets
        self.model = model
        self.kind = "p" if "pfet" in model else "n"
        self.lvt = model.endswith("_lvt")
        self.nf = int(params.get("nf", 1))
        self.width = nm(params["w"] / self.nf)
        self.length = nm(params["l"])


def nm(value):
    result = round(value * 1000)
    if result % 5:
        raise ValueError(f"{value} um is off the 5 nm grid")
    return result


def read_netlist(path):
    text = re.sub(r"\n\+", " ", path.read_text())
    ports, devices, passives = None, {}, {}
    for line in text.splitlines():
        line = line.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            if words[1] != CELL:
                raise ValueError(f"{path}: subcircuit {words[1]}, expected {CELL}")
            ports = words[2:]
        elif words[0].lower().startswith("x"):
            params = {}
            plain = []
            for word in words[1:]:
                if "=" in word:
                    key, value = word.split("=", 1)
                    params[key.lower()] = float(value)
                else:
                    plain.append(word)
            if "w" not in params or "l" not in params:
                raise ValueError(f"{path}: no w or l: {line}")
            name = words[0][1:].lower()
            if len(plain) == 5 and "fet" in plain[4]:
                devices[name] = Device(name, plain[:4], plain[4], params)
            elif len(plain) == 4 and "res_high_po" in plain[3]:
                passives[name] = Segment(name, plain[:3], params)
            elif len(plain) == 3 and "cap_mim_m3_2" in plain[2]:
                passives[name] = Capacitor(name, plain[:2], params)
            else:
                raise ValueError(f"{path}: neither a MOSFET, a res_high_po nor a cap_mim_m3_2: {line}")
    if ports is None:
        raise ValueError(f"{path}: no .subckt {CELL}")
    return ports, devices, passives


def check_placement(devices):
    fingers = {}
    for row in ROWS:
        kinds = set()
        for group in row:
            for entry in group:
                name, count = entry[0], entry[1]
                if name not in devices:
                    raise ValueError(f"placement names {name}, which is not in the netlist")
                kinds.add(devices[name].kind)
                fingers[name] = fingers.get(name, 0) + count
        if len(kinds) != 1:
            raise ValueError(f"row {row} mixes nfets and pfets")
    for name, device in devices.items():
        # every group sits in one guard ring on its rail, so a body on any other net is not drawn
        if device.bulk != RAILS[device.kind]:
            raise ValueError(f"{name}: body on {device.bulk}, the guard ring is on {RAILS[device.kind]}")
        if fingers.get(name, 0) != device.nf:
            raise ValueError(f"{name}: {fingers.get(name, 0)} fingers placed, nf={device.nf}")


# DRAWING
class Drawing:
    def __init__(self):
        self.shapes = {layer: db.Region() for layer in LAYERS}
        self.texts = []
        self.islands = []  # (device, diffusion box)
        self.trunks = {}  # net: (x, low, high) of its met3 trunk

    def box(self, layer, x1, y1, x2, y2):
        self.shapes[layer].insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size):
        half = size // 2
        self.box(layer, x - half, y - half, x + half, y + half)

    def place(self, other, dy):
        """Adds another drawing's shapes and islands, moved up by dy."""
        for layer, region in other.shapes.items():
            self.shapes[layer] += region.moved(0, dy)
        self.islands += [(name, box.moved(0, dy)) for name, box in other.islands]


def cut_positions(start, stop, size, space):
    """Centres of as many cuts as fit in [start, stop], centred in the span."""
    count = (stop - start - size) // (size + space) + 1
    if count < 1:
        raise ValueError(f"no room for a cut in {stop - start} nm")
    used = count * size + (count - 1) * space
    first = start + snap((stop - start - used) // 2) + size // 2
    return [first + index * (size + space) for index in range(count)]


def snap(value):
    return value - value % 5


class Pin:
    """A met1 strap leaving an island or ring, up or down to its net's track."""

    def __init__(self, net, x, up, y):
        self.net, self.x, self.up, self.y = net, x, up, y


class Island:
    """One diffusion strip of fingers between two dummy poly lines."""

    def __init__(self, device, fingers, flags):
        self.device = device
        self.fingers = fingers
        self.mirror = MIRROR in flags
        self.flip = FLIP in flags
        gate = device.length
        self.diff_width = (fingers + 1) * REGION + fingers * gate
        self.left = min(-PAD_OFFSET - BAR // 2, -DUMMY_SPACE - gate, -DUMMY_SPACE - gate // 2 - BAR // 2)
        self.right = self.diff_width - self.left
        self.bottom = -DUMMY_PAD - BAR // 2
        self.top = device.width + BAR_GAP + BAR

    def draw(self, drawing, x0, y0):
        """Draws with the diffusion's lower left corner at (x0, y0); returns the pins and dummy pads."""
        device = self.device
        width, gate = device.width, device.length
        pins = []

        nets = [device.source if index % 2 == 0 else device.drain for index in range(self.fingers + 1)]
        if self.mirror:
            nets.reverse()
        up_net = device.drain if self.flip else device.source

        # diffusion and implants
        drawing.box("diff", x0, y0, x0 + self.diff_width, y0 + width)
        drawing.islands.append((device.name, db.Box(x0, y0, x0 + self.diff_width, y0 + width)))
        implant = "psdm" if device.kind == "p" else "nsdm"
        drawing.box(implant, x0 - 125, y0 - 125, x0 + self.diff_width + 125, y0 + width + 125)
        if device.lvt:
            drawing.box("lvtn", x0 - 180, y0 - 180, x0 + self.diff_width + 180, y0 + width + 180)

        # sources and drains
        licons = cut_positions(LICON_EDGE, width - LICON_EDGE, CUT, CUT)
        li_bottom = licons[0] - CUT // 2 - 80
        li_top = licons[-1] + CUT // 2 + 80
        mcons = cut_positions(li_bottom, li_top, CUT, 190)
        for index, net in enumerate(nets):
            left = x0 + index * (REGION + gate)
            centre = left + REGION // 2
            for y in licons:
                drawing.square("licon", centre, y0 + y, CUT)
            # li needs its 80 nm over the licons on one side only, which keeps short gates apart
            drawing.box("li", centre - CUT // 2 - 80, y0 + li_bottom, centre + CUT // 2, y0 + li_top)
            for y in mcons:
                drawing.square("mcon", centre, y0 + y, CUT)
            up = net == up_net
            start = y0 + (mcons[0] - CUT // 2 - 60 if up else mcons[-1] + CUT // 2 + 60)
            pins.append(Pin(net, centre, up, start))

        # gates and gate bar
        bar_bottom = y0 + width + BAR_GAP
        for index in range(self.fingers):
            left = x0 + REGION + index * (REGION + gate)
            drawing.box("poly", left, y0 - ENDCAP, left + gate, bar_bottom)
        pad_left = x0 - PAD_OFFSET
        pad_right = x0 + self.diff_width + PAD_OFFSET
        drawing.box("poly", pad_left - BAR // 2, bar_bottom, pad_right + BAR // 2, bar_bottom + BAR)
        pad_y = bar_bottom + BAR // 2
        for x in (pad_left, pad_right):
            contact_poly(drawing, x, pad_y)
            drawing.square("mcon", x, pad_y, CUT)
            drawing.square("met1", x, pad_y, STRAP)
            pins.append(Pin(device.gate, x, True, pad_y - STRAP // 2))

        # dummy poly beside the diffusion, tied to the ring through li
        dummies = []
        for left in (x0 - DUMMY_SPACE - gate, x0 + self.diff_width + DUMMY_SPACE):
            centre = left + gate // 2
            pad_y = y0 - DUMMY_PAD
            drawing.box("poly", left, pad_y, left + gate, y0 + width + ENDCAP)
            contact_poly(drawing, centre, pad_y)
            dummies.append((centre, pad_y))
        return pins, dummies


def contact_poly(drawing, x, y):
    drawing.square("poly", x, y, BAR)
    drawing.square("licon", x, y, CUT)
    drawing.square("npc", x, y, CUT + 200)
    drawing.square("li", x, y, BAR)


def draw_group(drawing, group, devices, x0, y0):
    """Islands of one group in their guard ring, whose outer lower left corner is (x0, y0)."""
    kind = devices[group[0][0]].kind
    rail = RAILS[kind]
    islands = [Island(devices[entry[0]], entry[1], entry[2:]) for entry in group]
    inner_left = x0 + TAP
    inner_bottom = y0 + TAP
    diff_y = inner_bottom + RING_MARGIN - min(island.bottom for island in islands)
    inner_top = diff_y + max(island.top for island in islands) + RING_MARGIN
    pins, dummies = [], []
    x = inner_left + RING_MARGIN
    for island in islands:
        island_pins, island_dummies = island.draw(drawing, x - island.left, diff_y)
        pins += island_pins
        dummies += island_dummies
        x += island.right - island.left + ISLAND_GAP
    inner_right = x - ISLAND_GAP + RING_MARGIN
    outer = (x0, y0, inner_right + TAP, inner_top + TAP)

    # guard ring
    tap_implant = "nsdm" if kind == "p" else "psdm"
    sides = [(x0, y0, outer[2], inner_bottom), (x0, inner_top, outer[2], outer[3]),
             (x0, inner_bottom, inner_left, inner_top), (inner_right, inner_bottom, outer[2], inner_top)]
    for x1, y1, x2, y2 in sides:
        drawing.box("tap", x1, y1, x2, y2)
        drawing.box(tap_implant, x1 - 125, y1 - 125, x2 + 125, y2 + 125)
    drawing.shapes["li"] += (db.Region(db.Box(*outer).enlarged(-40, -40))
                             - db.Region(db.Box(inner_left, inner_bottom, inner_right, inner_top).enlarged(40, 40)))
    half = TAP // 2
    for y in (y0 + half, inner_top + half):
        for x in cut_positions(x0 + 120, outer[2] - 120, CUT, 340):
            drawing.square("licon", x, y, CUT)
    for x in (x0 + half, inner_right + half):
        for y in cut_positions(inner_bottom + 200, inner_top - 200, CUT, 340):
            drawing.square("licon", x, y, CUT)
    if kind == "p":
        drawing.box("nwell", x0 - 180, y0 - 180, outer[2] + 180, outer[3] + 180)

    # dummy gates to the ring
    for x, y in dummies:
        drawing.box("li", x - BAR // 2, inner_bottom - 100, x + BAR // 2, y)

    # ring pins at the corners
    for x in (x0 + half, inner_right + half):
        for y, up in ((inner_top + half, True), (y0 + half, False)):
            drawing.square("mcon", x, y, CUT)
            drawing.square("met1", x, y, STRAP)
            pins.append(Pin(rail, x, up, y + (-STRAP // 2 if up else STRAP // 2)))
    return outer, pins


def draw_row(row, devices):
    """One row in its own drawing, bottom at y = 0 and centred on x = 0."""
    sizes = []
    for group in row:
        outer, _ = draw_group(Drawing(), group, devices, 0, 0)
        sizes.append((outer[2], outer[3]))
    total = sum(width for width, _ in sizes) + GROUP_GAP * (len(row) - 1)
    height = max(height for _, height in sizes)
    drawing = Drawing()
    pins = []
    x = snap(-total // 2)
    for group, (width, group_height) in zip(row, sizes):
        _, group_pins = draw_group(drawing, group, devices, x, snap((height - group_height) // 2))
        pins += group_pins
        x += width + GROUP_GAP
    # one well for a row of pfet groups, so that no two wells come closer than their spacing
    if not drawing.shapes["nwell"].is_empty():
        drawing.shapes["nwell"] = db.Region(drawing.shapes["nwell"].bbox())
    return drawing, pins, height


# PASSIVES
# res_high_po at 0.35 um, heads as the kit's Magic generator draws res_high_po_0p35: one
# 0.19 x 2.0 um licon slot per head, and Magic extracts l as the POLYRES length.
RES_WIDTH = 350
RES_PITCH = 830
RES_HEAD = 2080         # poly beyond POLYRES
RES_SLOT = (190, 2000)
RES_LI = (80, 2080)     # li from POLYRES edge, inward and outward
RES_MET1 = (55, 2050)
RES_MET1_HALF = 125
RES_RPM = (460, 200)
RES_PSDM = 110
RES_NPC = 95
JOIN_GAP = 500          # head end to the first level of serpentine joins
ARRAY_GAP = 2000

# cap_mim_m3_2 as the kit's Magic generator draws it
CAP_PLATE = 400         # met4 beyond CAPM2
CAP_TOP_INSET = 80      # met5 inside CAPM2
VIA4 = 800
VIA4_INSET = 500
VIA4_SPACE = 800
CAP_GAP = 5000          # CAPM2 to CAPM2, room for the skirt and the top-plate pad below each
SKIRT = 800             # bottom plate below CAPM2, where its via3 lands
SKIRT_VIA = 550         # via3 centre below CAPM2
PAD = 1200
PAD_DEPTH = 2600        # top-plate pad centre below CAPM2
VIA3 = 200


class Segment:
    def __init__(self, name, nets, params):
        self.name = name
        self.first, self.second, self.bulk = nets
        self.width = nm(params["w"])
        self.length = nm(params["l"])


class Capacitor:
    def __init__(self, name, nets, params):
        self.name = name
        self.top, self.bottom = nets
        self.width = nm(params["w"])
        self.length = nm(params["l"])


def resistor_arrays(passives):
    """Each resistor's segments in chain order, named NAME_1, NAME_2, ..."""
    chains = {}
    for name, device in passives.items():
        if isinstance(device, Segment):
            base, _, index = name.rpartition("_")
            if not base or not index.isdigit():
                raise ValueError(f"{name}: a resistor segment is named NAME_INDEX")
            chains.setdefault(base, {})[int(index)] = device
    lengths = {device.length for chain in chains.values() for device in chain.values()}
    widths = {device.width for chain in chains.values() for device in chain.values()}
    if len(lengths) > 1 or widths - {RES_WIDTH}:
        raise ValueError(f"resistor segments must share one length and be {RES_WIDTH} nm wide")
    placed = [name for row in RESISTOR_ROWS for array in row for name in array]
    if sorted(placed) != sorted(chains):
        raise ValueError(f"resistors placed {sorted(placed)}, in the netlist {sorted(chains)}")
    result = {}
    for base, chain in chains.items():
        if sorted(chain) != list(range(1, len(chain) + 1)):
            raise ValueError(f"{base}: segments are not numbered 1 to {len(chain)}")
        ordered = [chain[index] for index in sorted(chain)]
        for before, after in zip(ordered, ordered[1:]):
            if before.second != after.first:
                raise ValueError(f"{after.name} does not continue {before.name}")
        for segment in ordered:
            if segment.bulk != DUMMY_NET:
                raise ValueError(f"{segment.name}: body on {segment.bulk}, expected {DUMMY_NET}")
        result[base] = ordered
    return result


def draw_segment(drawing, x, bottom, length):
    """One vertical segment, POLYRES from bottom to bottom + length, centred on x."""
    half = RES_WIDTH // 2
    top = bottom + length
    poly = db.Box(x - half, bottom - RES_HEAD, x + half, top + RES_HEAD)
    drawing.box("poly", poly.left, poly.bottom, poly.right, poly.top)
    drawing.box("polyres", x - half, bottom, x + half, top)
    enlarged = poly.enlarged(RES_NPC, RES_NPC)
    drawing.box("npc", enlarged.left, enlarged.bottom, enlarged.right, enlarged.top)
    for edge, outward in ((top, 1), (bottom, -1)):
        drawing.box("licon", x - RES_SLOT[0] // 2, edge, x + RES_SLOT[0] // 2, edge + outward * RES_SLOT[1])
        drawing.box("li", x - half, edge - outward * RES_LI[0], x + half, edge + outward * RES_LI[1])
        met1 = sorted((edge - outward * RES_MET1[0], edge + outward * RES_MET1[1]))
        drawing.box("met1", x - RES_MET1_HALF, met1[0], x + RES_MET1_HALF, met1[1])
        for cut_y in cut_positions(met1[0] + 65, met1[1] - 65, CUT, 190):
            drawing.square("mcon", x, cut_y, CUT)


def array_order(array, arrays):
    """Segments left to right, None for a dummy, with pairs interleaved."""
    chains = [arrays[name] for name in array]
    if len({len(chain) for chain in chains}) != 1:
        raise ValueError(f"{array}: interleaved resistors need one segment count")
    order = [None]
    for segments in zip(*chains):
        order += segments
    return order + [None]


def head_nets(chain):
    """(top net, bottom net) of every segment, so that each joins the next at one end."""
    ends = []
    for index, segment in enumerate(chain):
        if index % 2 == 0:
            ends.append((segment.second, segment.first))
        else:
            ends.append((segment.first, segment.second))
    return ends


def draw_resistor_row(row, arrays, ports, devices, passives):
    """Resistor arrays side by side, bottom at y = 0 and centred on x = 0."""
    length = next(iter(arrays.values()))[0].length
    outside = set(ports)
    for device in devices.values():
        outside.update((device.drain, device.gate, device.source, device.bulk))
    for device in passives.values():
        if isinstance(device, Capacitor):
            outside.update((device.top, device.bottom))

    heads = []  # (net, x, up)
    widths = [len(array_order(array, arrays)) * RES_PITCH for array in row]
    x = snap(-(sum(widths) + ARRAY_GAP * (len(row) - 1)) // 2)
    for array, width in zip(row, widths):
        order = array_order(array, arrays)
        ends = {}
        for name in array:
            for segment, (top_net, bottom_net) in zip(arrays[name], head_nets(arrays[name])):
                ends[segment.name] = (top_net, bottom_net)
        for index, segment in enumerate(order):
            centre = x + RES_PITCH // 2 + index * RES_PITCH
            top_net, bottom_net = ends[segment.name] if segment else (DUMMY_NET, DUMMY_NET)
            heads += [(top_net, centre, True), (bottom_net, centre, False)]
        x += width + ARRAY_GAP

    # serpentine joins on met2 levels beside the heads, packed where they do not overlap
    joins = {True: {}, False: {}}
    pins = []
    for net, x, up in heads:
        if net in outside:
            pins.append((net, x, up))
        else:
            joins[up].setdefault(net, []).append(x)
    levels = {}
    for up in (True, False):
        rows = []
        for net, xs in sorted(joins[up].items(), key=lambda item: min(item[1])):
            if len(xs) != 2:
                raise ValueError(f"{net} joins {len(xs)} heads")
            span = (min(xs) - 300, max(xs) + 300)
            for level, used in enumerate(rows):
                if all(span[0] > other[1] + 200 or span[1] < other[0] - 200 for other in used):
                    used.append(span)
                    break
            else:
                level = len(rows)
                rows.append([span])
            joins[up][net] = (xs, level)
        levels[up] = len(rows)

    drawing = Drawing()
    bottom = RES_HEAD + JOIN_GAP + levels[False] * TRACK_PITCH
    head_top = bottom + length + RES_HEAD
    height = head_top + JOIN_GAP + levels[True] * TRACK_PITCH
    for net, x, up in heads:
        if up:
            draw_segment(drawing, x, bottom, length)
    poly = drawing.shapes["poly"].bbox()
    drawing.box("rpm", poly.left - RES_RPM[0], poly.bottom - RES_RPM[1], poly.right + RES_RPM[0], poly.top + RES_RPM[1])
    drawing.box("psdm", poly.left - RES_PSDM, poly.bottom - RES_PSDM, poly.right + RES_PSDM, poly.top + RES_PSDM)
    for up in (True, False):
        for net, (xs, level) in joins[up].items():
            y = head_top + JOIN_GAP + TRACK // 2 + level * TRACK_PITCH if up \
                else bottom - RES_HEAD - JOIN_GAP - TRACK // 2 - level * TRACK_PITCH
            for x in xs:
                start = head_top - 300 if up else bottom - RES_HEAD + 300
                end = y + (VIA1 // 2 + 125 if up else -VIA1 // 2 - 125)
                drawing.box("met1", x - STRAP // 2, start, x + STRAP // 2, end)
                drawing.square("via1", x, y, VIA1)
            drawing.box("met2", min(xs) - 300, y - TRACK // 2, max(xs) + 300, y + TRACK // 2)
    row_pins = [Pin(net, x, up, head_top - 300 if up else bottom - RES_HEAD + 300) for net, x, up in pins]
    return drawing, row_pins, height


def draw_capacitors(top, passives):
    """MIM capacitors stacked down from the top of the cell, each plate tied to its net's trunk."""
    box = top.shapes["met2"].bbox() + top.shapes["met3"].bbox()
    names = [name for name, device in passives.items() if isinstance(device, Capacitor)]
    if sorted(names) != sorted(CAPACITORS):
        raise ValueError(f"capacitors placed {sorted(CAPACITORS)}, in the netlist {sorted(names)}")
    upper = box.top - CAP_PLATE
    for name in CAPACITORS:
        cap = passives[name]
        half = cap.width // 2
        lower = upper - cap.length
        top.box("capm2", -half, lower, half, upper)
        top.box("met4", -half - CAP_PLATE, lower - SKIRT, half + CAP_PLATE, upper + CAP_PLATE)
        top.box("met5", -half + CAP_TOP_INSET, lower + CAP_TOP_INSET, half - CAP_TOP_INSET, upper - CAP_TOP_INSET)
        for x in cut_positions(-half + VIA4_INSET, half - VIA4_INSET, VIA4, VIA4_SPACE):
            for y in cut_positions(lower + VIA4_INSET, upper - VIA4_INSET, VIA4, VIA4_SPACE):
                top.square("via4", x, y, VIA4)

        # bottom plate down to its trunk
        x = trunk_at(top, cap.bottom, lower - SKIRT_VIA, name)
        top.square("via3", x, lower - SKIRT_VIA, VIA3)

        # top plate through a met4 pad below the skirt
        y = lower - PAD_DEPTH
        x = trunk_at(top, cap.top, y, name)
        top.square("met4", x, y, PAD)
        top.square("via4", x, y, VIA4)
        top.square("via3", x, y, VIA3)
        top.box("met5", x - 800, y - VIA4 // 2 - 310, x + 800, lower + CAP_TOP_INSET + 800)
        upper = lower - CAP_GAP


def trunk_at(top, net, y, name):
    if net not in top.trunks:
        raise ValueError(f"{name}: {net} has no met3 trunk")
    x, low, high = top.trunks[net]
    if not low + 300 <= y <= high - 300:
        raise ValueError(f"{name}: the {net} trunk ends at {low / 1000:.2f} to {high / 1000:.2f} um, the plate needs it at {y / 1000:.2f} um")
    return x


# ROUTING
# Every row has a channel above it for its up straps and one below for its down straps,
# each with one met2 track for every net that reaches it, so straps from two rows never
# meet. Nets on more than one track are joined by one vertical met3 trunk.
class Track:
    def __init__(self, net, y):
        self.net, self.y = net, y
        self.xs = []


def stack_rows(top, rows):
    """Places the drawn rows from the top down and straps every pin to its track; returns the tracks."""
    tracks = []
    cursor = 0
    for drawing, pins, height in rows:
        up_tracks = [Track(net, 0) for net in sorted({pin.net for pin in pins if pin.up})]
        down_tracks = [Track(net, 0) for net in sorted({pin.net for pin in pins if not pin.up})]
        for track in up_tracks:
            track.y = cursor
            cursor -= TRACK_PITCH
        row_bottom = cursor + TRACK_PITCH - CHANNEL_MARGIN - height
        cursor = row_bottom - CHANNEL_MARGIN
        for track in down_tracks:
            track.y = cursor
            cursor -= TRACK_PITCH
        top.place(drawing, row_bottom)

        # straps
        by_net = {(track.net, True): track for track in up_tracks}
        by_net.update({(track.net, False): track for track in down_tracks})
        for pin in pins:
            track = by_net[(pin.net, pin.up)]
            start = pin.y + row_bottom
            end = track.y + (VIA1 // 2 + 125 if pin.up else -VIA1 // 2 - 125)
            top.box("met1", pin.x - STRAP // 2, start, pin.x + STRAP // 2, end)
            top.square("via1", pin.x, track.y, VIA1)
            track.xs.append(pin.x)
        tracks += up_tracks + down_tracks
    return tracks


def route_tracks(top, tracks, plates=frozenset()):
    """Joins each net's tracks by one met3 trunk and draws the tracks; returns the tracks by net and each trunk's label point.

    A capacitor plate can land anywhere down the cell, so the nets in plates take trunks of
    full height, even on one track.
    """
    trunks = {}
    nets = {}
    for track in tracks:
        nets.setdefault(track.net, []).append(track)
    spans = []
    bottom = min(track.y for track in tracks) - TRACK // 2 - 100
    ceiling = max(track.y for track in tracks) + TRACK // 2 + 100
    for net in sorted(nets, key=lambda name: (name not in plates, min(t.y for t in nets[name]) - max(t.y for t in nets[name]))):
        net_tracks = nets[net]
        if len(net_tracks) < 2 and net not in plates:
            continue
        low = min(track.y for track in net_tracks) - TRACK // 2 - 100
        high = max(track.y for track in net_tracks) + TRACK // 2 + 100
        if net in plates:
            low, high = bottom, ceiling
        xs = [x for track in net_tracks for x in track.xs]
        x = free_slot(snap(sum(xs) // len(xs)), low, high, spans)
        spans.append((x, low, high))
        top.box("met3", x - TRUNK // 2, low, x + TRUNK // 2, high)
        for track in net_tracks:
            top.square("via2", x, track.y, VIA2)
            track.xs.append(x)
        trunks[net] = (x, high - TRUNK)
        top.trunks[net] = (x, low, high)

    for track in tracks:
        top.box("met2", min(track.xs) - 300, track.y - TRACK // 2, max(track.xs) + 300, track.y + TRACK // 2)
    return nets, trunks


def label_nets(top, nets, trunks, ports):
    """A label on every net, on its trunk where it has one, and a pin on every port."""
    for net, net_tracks in nets.items():
        if net in trunks:
            layer, (x, y) = "met3", trunks[net]
        else:
            layer, (x, y) = "met2", (net_tracks[0].xs[0], net_tracks[0].y)
        top.texts.append((net, layer, x, y, net in ports))
    missing = [port for port in ports if port not in nets]
    if missing:
        raise ValueError(f"ports with no device: {missing}")


def build(netlist):
    ports, devices, passives = read_netlist(netlist)
    check_placement(devices)
    arrays = resistor_arrays(passives)
    top = Drawing()
    drawn_rows = [draw_row(row, devices) for row in ROWS]
    drawn_rows += [draw_resistor_row(row, arrays, ports, devices, passives) for row in RESISTOR_ROWS]
    tracks = stack_rows(top, drawn_rows)
    plates = {net for device in passives.values() if isinstance(device, Capacitor) for net in (device.top, device.bottom)}
    nets, trunks = route_tracks(top, tracks, plates)

    label_nets(top, nets, trunks, ports)
    draw_capacitors(top, passives)
    return top


def free_slot(x, low, high, spans):
    """The x nearest the given one where a trunk keeps its spacing to every trunk beside it."""
    step = 0
    while True:
        for candidate in (x + step, x - step):
            if all(abs(candidate - other) >= TRUNK_PITCH or high + 500 < other_low or low - 500 > other_high
                   for other, other_low, other_high in spans):
                return candidate
        step += 100


def save(drawing, name, layers, output):
    """Write a drawing as the GDS cell name, its shapes on layers, its texts as labels or pins."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for shape, (layer, datatype) in layers.items():
        region = drawing.shapes[shape].merged()
        if not region.is_empty():
            cell.shapes(layout.layer(layer, datatype)).insert(region)
    for net, layer, x, y, port in drawing.texts:
        if port:
            index = layout.layer(*PINS[layer])
            cell.shapes(index).insert(db.Box(x - 150, y - 150, x + 150, y + 150))
        else:
            index = layout.layer(*LABELS[layer])
        cell.shapes(index).insert(db.Text(net, db.Trans(x, y)))
    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    box = cell.bbox()
    print(f"{output}: {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um")


def write(netlist, output):
    save(build(netlist), CELL, LAYERS, output)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("output", type=pathlib.Path)
    parser.add_argument("--netlist", type=pathlib.Path, default=NETLIST)
    arguments = parser.parse_args()
    write(arguments.netlist, arguments.output)


if __name__ == "__main__":
    main()
