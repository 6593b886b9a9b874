"""The ladder drawing script reads each leaf's subcircuit and keeps the matching of the placement table."""
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "layout"))
import opamp  # noqa: E402
import r2r  # noqa: E402

LADDERS = ROOT / "circuits" / "r2r.spice"


@pytest.fixture(scope="module", params=r2r.CELLS)
def leaf(request):
    ports, devices = r2r.read_netlist(LADDERS, request.param)
    return request.param, ports, devices, r2r.build(request.param, LADDERS)


def resistors(drawing, row):
    return sorted(((name, body) for name, kind, body, _ in drawing.resistors if kind == row),
                  key=lambda item: item[1].center().x)


def centroid(bodies):
    return sum(body.center().x for body in bodies) / len(bodies)


def half(name):
    return name.rstrip("0123456789")[-1]


def bit(name):
    return name[-1] if name[-1].isdigit() else "term"


def test_netlist_gives_leaf_sizes():
    ports, devices = r2r.read_netlist(LADDERS, "r2r_2500")
    assert ports[:5] == ["inp", "inn", "outp", "outn", "dump"] and ports[-1] == "vss"
    series = devices["rserp7"]
    assert (series.first, series.second, series.bulk) == ("inp", "nodep6", "vss")
    assert (series.width, series.length) == (1410, 9650)
    assert devices["rlegn0"].length == 20420
    switch = devices["moutp7"]
    assert (switch.drain, switch.gate, switch.source, switch.bulk) == ("outp", "code7", "legp7", "vss")
    assert (switch.width, switch.length, switch.nf, switch.lvt) == (80000, 150, 2, True)
    _, devices = r2r.read_netlist(LADDERS, "r2r_1136")
    assert (devices["mtermn2"].width, devices["mtermn2"].nf, devices["rsern1"].length) == (88030, 4, 3725)


def test_every_switch_is_drawn_with_its_fingers(leaf):
    _, _, devices, drawing = leaf
    for name, device in devices.items():
        if isinstance(device, r2r.Resistor):
            continue
        boxes = [box for island, box in drawing.islands if island == name]
        assert len(boxes) == 1, name
        assert boxes[0].height() == device.width
        # half of the shared source stripe belongs to each switch of the pair
        assert boxes[0].width() == device.nf * (opamp.REGION + device.length) + opamp.REGION // 2


def test_switches_of_a_leg_share_one_diffusion(leaf):
    _, _, _, drawing = leaf
    islands = dict(drawing.islands)
    for _, _, out, dump in r2r.COLUMNS:
        assert islands[out].right == islands[dump].left
        assert (islands[out].bottom, islands[out].top) == (islands[dump].bottom, islands[dump].top)


def test_every_resistor_is_drawn_once_at_one_width_upright(leaf):
    _, _, devices, drawing = leaf
    drawn = [name for name, _, _, _ in drawing.resistors if name]
    assert sorted(drawn) == sorted(name for name, device in devices.items() if isinstance(device, r2r.Resistor))
    for name, _, body, _ in drawing.resistors:
        assert body.width() == 1410
        if name:
            assert body.height() == devices[name].length > body.width()


@pytest.mark.parametrize("row", ["series", "leg"])
def test_halves_share_one_centroid(leaf, row):
    # a row of an odd count of each half cannot centre exactly, so a seventh of a pitch is allowed
    _, _, _, drawing = leaf
    placed = [(name, body) for name, body in resistors(drawing, row) if name]
    positive = [body for name, body in placed if half(name) == "p"]
    negative = [body for name, body in placed if half(name) == "n"]
    assert len(positive) == len(negative) == len(placed) // 2
    pitch = placed[1][1].center().x - placed[0][1].center().x
    assert abs(centroid(positive) - centroid(negative)) <= pitch / 7 + 1


def test_halves_alternate_bit_by_bit(leaf):
    _, _, _, drawing = leaf
    legs = [name for name, _ in resistors(drawing, "leg") if name]
    assert [bit(name) for name in legs[::2]] == [bit(name) for name in legs[1::2]]
    assert all({half(first), half(second)} == {"p", "n"} for first, second in zip(legs[::2], legs[1::2]))


@pytest.mark.parametrize("row", ["series", "leg"])
def test_dummies_end_every_row(leaf, row):
    _, _, devices, drawing = leaf
    placed = resistors(drawing, row)
    assert placed[0][0] is None and placed[-1][0] is None
    assert all(name for name, _ in placed[1:-1])
    size = (placed[1][1].width(), placed[1][1].height())
    assert all((body.width(), body.height()) == size for _, body in placed)
    dummies = [nets for name, kind, _, nets in drawing.resistors if kind == row and name is None]
    assert dummies == [("vss", "vss")] * 2


def test_switches_sit_under_their_leg(leaf):
    _, _, _, drawing = leaf
    legs = dict(resistors(drawing, "leg")[1:-1])
    pitch = sorted(body.center().x for body in legs.values())[1] - min(body.center().x for body in legs.values())
    for series, leg, *switches in r2r.COLUMNS:
        for name in switches:
            box = next(box for island, box in drawing.islands if island == name)
            assert abs(box.center().x - legs[leg].center().x) < pitch / 2
            assert box.top < legs[leg].bottom


def test_every_net_is_labelled_and_every_port_pinned(leaf):
    _, ports, devices, drawing = leaf
    nets = set()
    for device in devices.values():
        if isinstance(device, r2r.Resistor):
            nets |= {device.first, device.second, device.bulk}
        else:
            nets |= {device.drain, device.gate, device.source, device.bulk}
    labels = {net: port for net, _, _, _, port in drawing.texts}
    assert len(drawing.texts) == len(labels)
    assert set(labels) == nets
    assert {net for net, port in labels.items() if port} == set(ports)
    assert {"nodep0", "noden6", "legp7", "termn"} <= set(labels)


def test_placement_must_name_every_device(tmp_path):
    extra = LADDERS.read_text().replace(
        ".ends r2r_2500",
        "xrspare inp vss vss sky130_fd_pr__res_high_po w=1.41 l=9.65\n.ends r2r_2500")
    netlist = tmp_path / "r2r.spice"
    netlist.write_text(extra)
    with pytest.raises(ValueError, match="rspare"):
        r2r.build("r2r_2500", netlist)


@pytest.mark.parametrize("cell, line, edit, match", [
    # a switch whose finger count differs from the placement table
    ("r2r_2500", "xmdumpp3 dump codeb3 legp3 vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=2 ",
     ("nf=2", "nf=4"), "mdumpp3: 2 fingers placed, nf=4"),
    # a switch whose source is not on its own leg
    ("r2r_2995", "xmoutn5 outn code5 legn5 vss sky130_fd_pr__nfet_01v8_lvt w=133.56 ",
     ("legn5", "legn4"), "moutn5: source on legn4"),
    # a leg resistor of another size than its row
    ("r2r_2087", "xrlegn3 noden3 legn3 vss sky130_fd_pr__res_high_po w=1.41 l=16.845",
     ("l=16.845", "l=16.9"), "differ in size"),
], ids=["finger_count", "switch_off_its_leg", "uneven_row"])
def test_netlist_slip_fails(tmp_path, cell, line, edit, match):
    text = LADDERS.read_text()
    assert line in text
    netlist = tmp_path / "r2r.spice"
    netlist.write_text(text.replace(line, line.replace(*edit)))
    with pytest.raises(ValueError, match=match):
        r2r.build(cell, netlist)


def test_garbled_netlist_fails(tmp_path):
    text = LADDERS.read_text()
    netlist = tmp_path / "r2r.spice"
    netlist.write_text(text.replace(".subckt r2r_2500", ".subckt r2r_other"))
    with pytest.raises(ValueError):
        r2r.build("r2r_2500", netlist)
    netlist.write_text(text[:200])
    with pytest.raises(ValueError):
        r2r.build("r2r_1136", netlist)
    netlist.write_text(text[:text.index(".ends r2r_1136")])
    with pytest.raises(ValueError):
        r2r.build("r2r_1136", netlist)
    netlist.write_text(text.replace("xrserp4 nodep4 nodep3 vss", "xrserp4 nodep4 vss", 1))
    with pytest.raises(ValueError):
        r2r.build("r2r_1136", netlist)
    netlist.write_text(text.replace("l=3.725", "l=3.72x", 1))
    with pytest.raises(ValueError):
        r2r.build("r2r_1136", netlist)
