"""The op-amp drawing script reads the schematic and keeps the placement table's matching."""
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "layout"))
import opamp  # noqa: E402
import bias  # noqa: E402

CORE = ROOT / "circuits" / "opamp.spice"


@pytest.fixture(scope="module")
def drawing():
    return opamp.build(CORE)


def centroid(drawing, name):
    boxes = [box for device, box in drawing.islands if device == name]
    assert boxes, f"{name} is not drawn"
    area = sum(box.area() for box in boxes)
    x = sum(box.center().x * box.area() for box in boxes) / area
    y = sum(box.center().y * box.area() for box in boxes) / area
    return x, y, area


def test_netlist_gives_finger_sizes():
    ports, devices, _ = opamp.read_netlist(CORE)
    assert ports[:4] == ["inp", "inn", "outp", "outn"] and ports[-2:] == ["vdd", "vss"]
    pair = devices["min1"]
    assert (pair.drain, pair.gate, pair.source, pair.bulk) == ("f1p", "inp", "tail", "vss")
    assert (pair.width, pair.length, pair.nf, pair.kind, pair.lvt) == (10000, 500, 20, "n", True)
    load = devices["mcs2"]
    assert (load.width, load.length, load.nf, load.kind, load.lvt) == (9500, 350, 16, "p", False)


def test_every_device_is_drawn_with_its_width(drawing):
    _, devices, _ = opamp.read_netlist(CORE)
    for name, device in devices.items():
        _, _, area = centroid(drawing, name)
        gate_width = sum(box.height() for dev, box in drawing.islands if dev == name)
        assert gate_width > 0 and area > 0
        fingers = sum(entry[1] for row in opamp.ROWS for group in row for entry in group if entry[0] == name)
        assert fingers == device.nf


def test_input_quad_is_common_centroid(drawing):
    first = centroid(drawing, "min1")
    second = centroid(drawing, "min2")
    assert first[2] == second[2]
    assert abs(first[0]) < 1 and abs(second[0]) < 1
    assert abs(first[1] - second[1]) < 1


def boxes(drawing, name, mirror=False):
    found = [(box.left, box.right, box.bottom) for device, box in drawing.islands if device == name]
    if mirror:
        found = [(-right, -left, bottom) for left, right, bottom in found]
    return sorted(found)


@pytest.mark.parametrize("left, right", [("mfold1", "mfold2"), ("mcs1", "mcs2"), ("mpc1", "mpc2"),
                                         ("msink1", "msink2"), ("mcm2a", "mcm2b")])
def test_pairs_mirror_about_one_axis(drawing, left, right):
    assert boxes(drawing, left) == boxes(drawing, right, mirror=True)
    assert boxes(drawing, left) != boxes(drawing, right)


@pytest.mark.parametrize("name", ["mff1", "mff2", "min1", "min2", "mrep1", "mrep2", "mrepc1", "mrepc2"])
def test_split_devices_are_symmetric_about_the_axis(drawing, name):
    assert boxes(drawing, name) == boxes(drawing, name, mirror=True)


def test_every_net_is_labelled_and_every_port_pinned(drawing):
    ports, devices, _ = opamp.read_netlist(CORE)
    nets = {net for device in devices.values()
            for net in (device.drain, device.gate, device.source, device.bulk)}
    labels = {net: port for net, _, _, _, port in drawing.texts}
    assert nets <= set(labels)
    assert {net for net, port in labels.items() if port} == set(ports)
    assert {"tail", "f1p", "f1n", "nrep", "tailff", "cm2mir"} <= set(labels)


def test_placement_must_name_every_device(tmp_path):
    extra = CORE.read_text().replace(
        ".ends opamp",
        "xmspare vss vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58\n"
        ".ends opamp")
    netlist = tmp_path / "opamp.spice"
    netlist.write_text(extra)
    with pytest.raises(ValueError, match="mspare"):
        opamp.build(netlist)


def test_placement_must_match_finger_count(tmp_path):
    text = CORE.read_text()
    assert "w=152 l=0.35 nf=16 " in text
    netlist = tmp_path / "opamp.spice"
    netlist.write_text(text.replace("w=152 l=0.35 nf=16 ", "w=142.5 l=0.35 nf=15 ", 1))
    with pytest.raises(ValueError, match="nf=15"):
        opamp.build(netlist)


def test_body_off_the_ring_rail_fails(tmp_path):
    text = CORE.read_text()
    assert "xmcs1 outp d1p vdd vdd " in text
    netlist = tmp_path / "opamp.spice"
    netlist.write_text(text.replace("xmcs1 outp d1p vdd vdd ", "xmcs1 outp d1p vdd outp "))
    with pytest.raises(ValueError, match="mcs1: body on outp"):
        opamp.build(netlist)


def test_garbled_netlist_fails(tmp_path):
    netlist = tmp_path / "opamp.spice"
    netlist.write_text(CORE.read_text().replace(".subckt opamp ", ".subckt opamp_other "))
    with pytest.raises(ValueError):
        opamp.build(netlist)
    netlist.write_text(CORE.read_text()[:200])
    with pytest.raises(ValueError):
        opamp.build(netlist)


def test_resistors_are_serpentines_of_one_length():
    _, _, passives = opamp.read_netlist(CORE)
    arrays = opamp.resistor_arrays(passives)
    assert {name: len(chain) for name, chain in arrays.items()} == \
        {"rtail": 41, "rcm1": 11, "rcm2": 11, "rsense1": 9, "rsense2": 9}
    order = opamp.array_order(("rcm1", "rcm2"), arrays)
    assert order[0] is None and order[-1] is None
    assert [segment.name.split("_")[0] for segment in order[1:5]] == ["rcm1", "rcm2", "rcm1", "rcm2"]


def test_capacitors_are_drawn_at_their_netlist_size(drawing):
    _, _, passives = opamp.read_netlist(CORE)
    plates = sorted((box.width(), box.height()) for box in drawing.shapes["capm2"].merged().each()
                    for box in [box.bbox()])
    sizes = sorted((cap.width, cap.length) for cap in passives.values() if isinstance(cap, opamp.Capacitor))
    assert plates == sizes


def test_broken_serpentine_fails(tmp_path):
    text = CORE.read_text()
    assert "xrcm1_5 rcm1_4 rcm1_5 " in text
    netlist = tmp_path / "opamp.spice"
    netlist.write_text(text.replace("xrcm1_5 rcm1_4 rcm1_5 ", "xrcm1_5 rcm1_3 rcm1_5 "))
    with pytest.raises(ValueError, match="rcm1_5 does not continue"):
        opamp.build(netlist)


# BIAS

BIAS = ROOT / "circuits" / "bias.spice"


@pytest.fixture(scope="module")
def bias_drawing():
    return bias.build(BIAS)


def test_bias_draws_every_device_of_its_netlist(bias_drawing):
    _, devices = bias.read_netlist(BIAS)
    resistors = [device.name for device, _ in bias_drawing.resistors if device]
    for name, device in devices.items():
        if isinstance(device, opamp.Device):
            fingers = sum(entry[1] for row in bias.ROWS for group in row for entry in group if entry[0] == name)
            assert fingers == device.nf
            assert centroid(bias_drawing, name)[2] > 0
        elif isinstance(device, bias.Resistor):
            assert resistors.count(name) == 1
            body = next(box for drawn, box in bias_drawing.resistors if drawn and drawn.name == name)
            assert (body.width(), body.height()) == (device.width, device.length)
    capacitors = {device.name: box for device, box in bias_drawing.capacitors}
    for name in ("csense", "cbr"):
        assert (capacitors[name].width(), capacitors[name].height()) == (devices[name].width, devices[name].length)


def test_bias_core_and_mirror_are_common_centroid(bias_drawing):
    unit = centroid(bias_drawing, "m1")
    copies = [centroid(bias_drawing, name) for name in ("m2a", "m2b", "m2c", "m2d")]
    assert abs(sum(x for x, _, _ in copies) / 4 - unit[0]) < 1
    for name in ("m3", "m4", "mo1", "mo2", "mo3", "mo4", "mo5"):
        assert abs(centroid(bias_drawing, name)[0]) < 1


def test_bias_chain_of_mixed_segments_fails(tmp_path):
    text = BIAS.read_text()
    assert "xrtr2 rtr1 rtr2 vss sky130_fd_pr__res_high_po w=0.35 l=53.055" in text
    netlist = tmp_path / "bias.spice"
    netlist.write_text(text.replace("xrtr2 rtr1 rtr2 vss sky130_fd_pr__res_high_po w=0.35 l=53.055",
                                    "xrtr2 rtr1 rtr2 vss sky130_fd_pr__res_high_po w=0.35 l=50"))
    with pytest.raises(ValueError, match="chain rtr1"):
        bias.build(netlist)
