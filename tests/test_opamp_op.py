import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "doc"))
import opamp_op  # noqa: E402

CORE = """.subckt opamp_core inp inn outp vdd vss
* INPUT PAIR
xmin1 f1p inp tail vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.5 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4 $ weak inversion, nf splits into a quad
xmfold1 f1p pl vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.35 nf=16 ad=23.2 as=24.65 pd=169.3 ps=179.9
xcap a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends opamp_core
"""
NAMES = ["xmin1", "xmfold1"]
LOG = """opdevice xmin1.msky130_fd_pr__nfet_01v8_lvt 0.0004 0.008 0.9 0.1
opdevice xmfold1.msky130_fd_pr__pfet_01v8 0.0005 0.005 -0.55 -0.17
devices = 2
"""


def test_core_devices_read_sizes_and_nets():
    devices = opamp_op.core_devices(CORE)
    assert [device["name"] for device in devices] == NAMES
    assert devices[0]["model"] == "nfet_01v8_lvt"
    assert (devices[0]["w"], devices[0]["l"], devices[0]["nf"]) == (200, 0.5, 20)
    assert devices[0]["nets"] == ["f1p", "inp", "tail", "vss"]


def test_known_operating_point():
    table = opamp_op.parse_log(LOG, NAMES)
    assert table["xmin1"]["id"] == pytest.approx(4e-4)
    assert table["xmin1"]["gm_id"] == pytest.approx(20.0)
    assert table["xmin1"]["margin"] == pytest.approx(0.8)
    # a pfet reports negative Vds and Vdsat, and its margin is that of the magnitudes
    assert table["xmfold1"]["gm_id"] == pytest.approx(10.0)
    assert table["xmfold1"]["margin"] == pytest.approx(0.38)


def test_triode_device_reads_negative():
    log = LOG.replace("0.9 0.1", "0.05 0.1")
    assert opamp_op.parse_log(log, NAMES)["xmin1"]["margin"] == pytest.approx(-0.05)


def test_missing_device_fails():
    log = "\n".join(line for line in LOG.splitlines() if "xmfold1" not in line)
    with pytest.raises(opamp_op.TableError):
        opamp_op.parse_log(log, NAMES)


def test_unread_parameter_fails():
    with pytest.raises(opamp_op.TableError):
        opamp_op.parse_log(LOG.replace("0.005 -0.55", "1e99 -0.55"), NAMES)


def test_garbled_line_fails():
    with pytest.raises(opamp_op.TableError):
        opamp_op.parse_log(LOG.replace("0.008", "0.0.8"), NAMES)


def test_unfinished_run_fails():
    with pytest.raises(opamp_op.TableError):
        opamp_op.parse_log(LOG.replace("devices = 2", ""), NAMES)


def test_stale_deck_list_fails():
    devices = opamp_op.core_devices(CORE)
    with pytest.raises(opamp_op.TableError):
        opamp_op.check_deck(devices, ["xmin1.msky130_fd_pr__nfet_01v8_lvt"])


def test_project_deck_lists_every_core_device():
    devices = opamp_op.core_devices(opamp_op.CORE.read_text())
    opamp_op.check_deck(devices, opamp_op.deck_devices(opamp_op.DECK.read_text()))
