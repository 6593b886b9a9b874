import argparse
import pathlib
import re
import sys

import klayout.db as db

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import opamp  # noqa: E402
from opamp import CUT, MIRROR, STRAP, VIA1, VIA2, Pin, cut_positions, snap  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
NETLIST = ROOT / "circuits" / "bias.spice"
CELL = "bias"
RAIL = "vss"

# PLACEMENT
# Transistor rows as in the op-amp, from top to bottom. The passive rows follow below
# them: a resistor row holds chains, each a list of series segments in the order of the
# netlist and flanked by a dummy segment at both ends; the capacitor row holds MIMs.
ROWS = [
    # mirror pair common-centroid, the two nearest outputs beside it
    [[("mo2", 4), ("mo1", 4), ("m3", 4), ("m4", 4), ("m4", 4, MIRROR), ("m3", 4, MIRROR),
      ("mo1", 4, MIRROR), ("mo2", 4, MIRROR)]],
    # the other outputs, each centred on the mirror
    [[("mo5", 4), ("mo4", 4), ("mo3", 4), ("mo3", 4, MIRROR), ("mo4", 4, MIRROR), ("mo5", 4, MIRROR)]],
    # ready and tail replicas, start-up and power-down, logic
    [[("mrp", 2), ("mo6", 1), ("mtref", 1)],
     [("mkup", 1), ("mpoff", 1), ("mtoff", 1), ("mtcut", 1)],
     [("mi1p", 1), ("mn1p", 1), ("mn3p", 1), ("mn2p", 1)]],
    # beta multiplier nfets, m1 in the middle of its four unit copies
    [[("m2a", 1), ("m2b", 1), ("m1", 1), ("m2c", 1, MIRROR), ("m2d", 1, MIRROR)]],
    # replicas of the core and the tail
    [[("mrn", 1), ("mksense", 1)], [("mbr", 1), ("mts", 1)], [("mtr", 1)]],
    # switches and logic
    [[("mnoff", 1), ("mkoff", 1), ("mstart", 1), ("msten", 1), ("mroff", 1), ("mbroff", 1), ("mtroff", 1)],
     [("mi1n", 1), ("mn1n", 1), ("mn2n", 1), ("mn3n", 1)]],
]
RESISTOR_ROWS = [
    [["rcore"], ["rready1", "rready2", "rready3", "rready4", "rready5", "rready6"]],
    [["rtr%d" % index for index in range(1, 13)]],
]
CAPACITORS = ["csense", "cbr"]

# LAYERS
PASSIVE_LAYERS = {"polyres": (66, 13), "rpm": (86, 20), "via3": (70, 44), "met4": (71, 20),
                  "via4": (71, 44), "met5": (72, 20), "capm2": (97, 44)}
LAYERS = {**opamp.LAYERS, **PASSIVE_LAYERS}
LABELS = {**opamp.LABELS}

# RESISTOR HEADS, NM
# Taken from the kit's Magic generator for res_high_po_0p35 and _0p69: one 0.19 x 2.0 um
# licon slot on the axis of each head, li 80 nm into the body. Magic extracts l as the
# POLYRES length.
HEAD = 2080
SLOT = (190, 2000)
HEAD_LI = (80, 2080)
HEAD_MET1 = (55, 2050)
SEGMENT_GAP = 480
RPM_MARGIN = 200
PSDM_MARGIN = 110
NPC_MARGIN = 95
MCON_SPACE = 190
CHAIN_GAP = 2000
WIDTHS = (350, 690)

# MIM, NM
# cap_mim_m3_2 as the kit's Magic generator draws it: met4 bottom plate 0.4 um around
# capm2, via4 on a 1.6 um pitch 0.6 um inside capm2, met5 0.08 um inside capm2.
CAPM_MARGIN = 400
VIA4 = 800
VIA4_INSET = 600
MET5_INSET = 80
PAD = 1600
PAD_GAP = 1000  # keeps the top plate pad 1.34 um from capm2
CAP_GAP = 3000
VIA3 = 200
STACK_PAD = 500


# NETLIST
class Resistor:
    def __init__(self, name, nets, model, params):
        self.name = name
        self.first, self.second, self.bulk = nets
        self.model = model
        self.width = opamp.nm(params["w"])
        self.length = opamp.nm(params["l"])


class Capacitor:
    def __init__(self, name, nets, model, params):
        self.name = name
        self.top, self.bottom = nets
        self.model = model
        self.width = opamp.nm(params["w"])
        self.length = opamp.nm(params["l"])


def read_netlist(path):
    text = re.sub(r"\n\+", " ", path.read_text())
    ports, devices, inside = None, {}, False
    for line in text.splitlines():
        line = line.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1] == CELL
            if inside:
                ports = words[2:]
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside:
            continue
        params, plain = {}, []
        for word in words[1:]:
            if "=" in word:
                key, value = word.split("=", 1)
                params[key.lower()] = float(value)
            else:
                plain.append(word)
        if not keyword.startswith("x") or "w" not in params or "l" not in params:
            raise ValueError(f"{path}: not a sized kit device: {line}")
        name = keyword[1:]
        if len(plain) == 5 and "fet" in plain[4]:
            devices[name] = opamp.Device(name, plain[:4], plain[4], params)
        elif len(plain) == 4 and "res_high_po" in plain[3]:
            devices[name] = Resistor(name, plain[:3], plain[3], params)
        elif len(plain) == 3 and "cap_mim_m3_2" in plain[2]:
            devices[name] = Capacitor(name, plain[:2], plain[2], params)
        else:
            raise ValueError(f"{path}: neither a MOSFET, a res_high_po nor a cap_mim_m3_2: {line}")
    if ports is None:
        raise ValueError(f"{path}: no .subckt {CELL}")
    return ports, devices


def check_placement(devices):
    fingers, placed = {}, []
    for row in ROWS:
        kinds = set()
        for group in row:
            for name, count, *_ in group:
                if not isinstance(devices.get(name), opamp.Device):
                    raise ValueError(f"placement names {name}, which is not a MOSFET of the netlist")
                kinds.add(devices[name].kind)
                fingers[name] = fingers.get(name, 0) + count
        if len(kinds) != 1:
            raise ValueError(f"row {row} mixes nfets and pfets")
    for row in RESISTOR_ROWS:
        for chain in row:
            for index, name in enumerate(chain):
                if not isinstance(devices.get(name), Resistor):
                    raise ValueError(f"placement names {name}, which is not a resistor of the netlist")
                if index and devices[chain[index - 1]].second != devices[name].first:
                    raise ValueError(f"{chain[index - 1]} and {name} are not in series")
            sizes = {(devices[name].width, devices[name].length) for name in chain}
            if len(sizes) != 1 or devices[chain[0]].width not in WIDTHS:
                raise ValueError(f"chain {chain[0]}: segments must share one drawn width and length")
            placed += chain
    for name in CAPACITORS:
        if not isinstance(devices.get(name), Capacitor):
            raise ValueError(f"placement names {name}, which is not a capacitor of the netlist")
        placed.append(name)
    for name, device in devices.items():
        if isinstance(device, opamp.Device):
            if device.bulk != opamp.RAILS[device.kind]:
                raise ValueError(f"{name}: body on {device.bulk}, the guard ring is on {opamp.RAILS[device.kind]}")
            if fingers.get(name, 0) != device.nf:
                raise ValueError(f"{name}: {fingers.get(name, 0)} fingers placed, nf={device.nf}")
        else:
            if placed.count(name) != 1:
                raise ValueError(f"{name} is placed {placed.count(name)} times")
            if getattr(device, "bulk", RAIL) != RAIL or getattr(device, "bottom", RAIL) != RAIL:
                raise ValueError(f"{name}: substrate or bottom plate off {RAIL}")


# DRAWING
class Drawing(opamp.Drawing):
    def __init__(self):
        super().__init__()
        self.shapes.update({layer: db.Region() for layer in PASSIVE_LAYERS})
        self.resistors = []  # (device or None for a dummy, body box)
        self.capacitors = []  # (device, capm2 box)

    def place(self, other, dy):
        super().place(other, dy)
        self.resistors += [(device, box.moved(0, dy)) for device, box in other.resistors]
        self.capacitors += [(device, box.moved(0, dy)) for device, box in other.capacitors]


def fet_row(row, devices):
    drawing, pins, height = opamp.draw_row(row, devices)
    result = Drawing()
    for layer, region in drawing.shapes.items():
        result.shapes[layer] = region
    result.islands = drawing.islands
    return result, pins, height


# PASSIVES
def draw_segment(drawing, x, bottom, width, length):
    """A vertical res_high_po body from bottom to bottom + length, centred on x, with both heads."""
    half = width // 2
    top = bottom + length
    drawing.box("poly", x - half, bottom - HEAD, x + half, top + HEAD)
    drawing.box("polyres", x - half, bottom, x + half, top)
    met1_half = max(half, STRAP // 2)
    for edge, outward in ((top, 1), (bottom, -1)):
        drawing.box("licon", x - SLOT[0] // 2, edge, x + SLOT[0] // 2, edge + outward * SLOT[1])
        drawing.box("li", x - half, edge - outward * HEAD_LI[0], x + half, edge + outward * HEAD_LI[1])
        met1 = sorted((edge - outward * HEAD_MET1[0], edge + outward * HEAD_MET1[1]))
        drawing.box("met1", x - met1_half, met1[0], x + met1_half, met1[1])
        for cut_y in cut_positions(met1[0] + 65, met1[1] - 65, CUT, MCON_SPACE):
            for cut_x in cut_positions(x - half + 30, x + half - 30, CUT, MCON_SPACE):
                drawing.square("mcon", cut_x, cut_y, CUT)
    return db.Box(x - half, bottom, x + half, top)


def resistor_row(row, devices):
    """Chains side by side, bodies from y = RPM_MARGIN + HEAD, centred on x = 0."""
    drawing = Drawing()
    pins = []
    length = max(devices[chain[0]].length for chain in row)
    bottom = RPM_MARGIN + HEAD
    height = bottom + length + HEAD + RPM_MARGIN
    spans = []
    for chain in row:
        width = devices[chain[0]].width
        spans.append((width + SEGMENT_GAP) * (len(chain) + 2) - SEGMENT_GAP)
    x = snap(-(sum(spans) + CHAIN_GAP * (len(row) - 1)) // 2)
    for chain, span in zip(row, spans):
        width = devices[chain[0]].width
        pitch = width + SEGMENT_GAP
        chain_bottom = bottom + (length - devices[chain[0]].length) // 2
        chain_length = devices[chain[0]].length
        low, high = chain_bottom - HEAD // 2, chain_bottom + chain_length + HEAD // 2
        centres = [x + width // 2 + index * pitch for index in range(len(chain) + 2)]
        for index, centre in enumerate(centres):
            device = None if index in (0, len(centres) - 1) else devices[chain[index - 1]]
            body = draw_segment(drawing, centre, chain_bottom, width, chain_length)
            drawing.resistors.append((device, body))
            if device is None:
                pins += [Pin(RAIL, centre, True, high), Pin(RAIL, centre, False, low)]

        # heads joined in turn at the top and the bottom
        met1_half = max(width // 2, STRAP // 2)
        segments = centres[1:-1]
        for index in range(len(segments) - 1):
            y = high if index % 2 == 0 else low
            drawing.box("met1", segments[index] - met1_half, y - 500, segments[index + 1] + met1_half, y + 500)
        pins.append(Pin(devices[chain[0]].first, segments[0], False, low))
        end_up = len(segments) % 2 == 1
        pins.append(Pin(devices[chain[-1]].second, segments[-1], end_up, high if end_up else low))

        # implants and marker over the whole chain
        poly = db.Box(centres[0] - width // 2, chain_bottom - HEAD, centres[-1] + width // 2,
                      chain_bottom + chain_length + HEAD)
        for layer, margin in (("rpm", RPM_MARGIN), ("psdm", PSDM_MARGIN), ("npc", NPC_MARGIN)):
            enlarged = poly.enlarged(margin, margin)
            drawing.box(layer, enlarged.left, enlarged.bottom, enlarged.right, enlarged.top)
        x += span + CHAIN_GAP
    return drawing, pins, height


def via_stack(drawing, x, y):
    """met4 down to met1 at one point."""
    drawing.square("via3", x, y, VIA3)
    drawing.square("met3", x, y, STACK_PAD)
    drawing.square("via2", x, y, VIA2)
    drawing.square("met2", x, y, STACK_PAD)
    drawing.square("via1", x, y, VIA1)
    drawing.square("met1", x, y, STACK_PAD)


def capacitor_row(names, devices):
    """MIMs side by side, bottom plates at y = 0, both plates brought down to met1 above them."""
    drawing = Drawing()
    pins = []
    plates = [(devices[name].width + 2 * CAPM_MARGIN, devices[name].length + 2 * CAPM_MARGIN) for name in names]
    height = max(length for _, length in plates) + PAD_GAP + PAD
    x = snap(-(sum(width for width, _ in plates) + CAP_GAP * (len(names) - 1)) // 2)
    for name, (width, length) in zip(names, plates):
        capacitor = devices[name]
        top_y = height - PAD // 2
        drawing.box("met4", x, 0, x + width, length)
        capm = db.Box(x + CAPM_MARGIN, CAPM_MARGIN, x + width - CAPM_MARGIN, length - CAPM_MARGIN)
        drawing.box("capm2", capm.left, capm.bottom, capm.right, capm.top)
        drawing.capacitors.append((capacitor, capm))
        for via_x in cut_positions(capm.left + VIA4_INSET, capm.right - VIA4_INSET, VIA4, VIA4):
            for via_y in cut_positions(capm.bottom + VIA4_INSET, capm.top - VIA4_INSET, VIA4, VIA4):
                drawing.square("via4", via_x, via_y, VIA4)
        drawing.box("met5", capm.left + MET5_INSET, capm.bottom + MET5_INSET,
                    capm.right - MET5_INSET, capm.top - MET5_INSET)

        # bottom plate by a met4 tab at the left, top plate by met5 to a met4 pad at the right
        drawing.box("met4", x, length, x + PAD, height)
        via_stack(drawing, x + PAD // 2, top_y)
        pins.append(Pin(capacitor.bottom, x + PAD // 2, True, top_y))
        pad_x = capm.right - MET5_INSET - PAD // 2
        drawing.box("met4", pad_x - PAD // 2, height - PAD, pad_x + PAD // 2, height)
        drawing.box("met5", pad_x - PAD // 2, capm.top - MET5_INSET - PAD, pad_x + PAD // 2, height)
        drawing.square("via4", pad_x, top_y, VIA4)
        via_stack(drawing, pad_x, top_y)
        pins.append(Pin(capacitor.top, pad_x, True, top_y))
        x += width + CAP_GAP
    return drawing, pins, height


# ROUTING
# The op-amp's channels and trunks: every row has a channel of met2 tracks above it for its
# up straps and one below for its down straps, and a net on more than one track gets one
# met3 trunk.
def build(netlist=NETLIST):
    ports, devices = read_netlist(netlist)
    check_placement(devices)
    rows = [fet_row(row, devices) for row in ROWS]
    rows += [resistor_row(row, devices) for row in RESISTOR_ROWS]
    rows.append(capacitor_row(CAPACITORS, devices))

    top = Drawing()
    tracks = opamp.stack_rows(top, rows)
    nets, trunks = opamp.route_tracks(top, tracks)
    opamp.label_nets(top, nets, trunks, ports)
    return top


def write(netlist, output):
    opamp.save(build(netlist), CELL, LAYERS, output)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("output", type=pathlib.Path)
    parser.add_argument("--netlist", type=pathlib.Path, default=NETLIST)
    arguments = parser.parse_args()
    write(arguments.netlist, arguments.output)


if __name__ == "__main__":
    main()
