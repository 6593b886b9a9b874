"""The blocks are transistor circuits on the kit's devices: no ideal element stands in them."""
import re

import pytest

from conftest import ROOT

BLOCKS = ["chanfilter", "opamp", "opamp_core", "bias", "r2r"]
KIT = re.compile(r"^sky130_fd_pr__(nfet_01v8|nfet_01v8_lvt|pfet_01v8|pfet_01v8_lvt|res_high_po|cap_mim_m3_1)$")
MOSFET = re.compile(r"fet_01v8")


def cards(name):
    text = (ROOT / "circuits" / f"{name}.spice").read_text()
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.splitlines():
        line = re.split(r"\s\$\s|\s\$$", line)[0].strip()
        if line and not line.startswith("*"):
            yield line


@pytest.mark.parametrize("name", BLOCKS)
def test_block_uses_only_kit_devices_and_own_blocks(name):
    subcircuits = []
    for line in cards(name):
        words = line.split()
        card = words[0].lower()
        if card.startswith(".subckt"):
            subcircuits.append(words[1])
            assert words[1] == name
            continue
        if card.startswith(".ends") or card.startswith(".param"):
            continue
        if card.startswith("c"):
            # estimated wire loads, top level only, until the layout replaces them
            assert name == "chanfilter" and card.startswith("cw"), line
            continue
        assert card.startswith("x"), f"{name}: ideal or unknown element: {line}"
        model = [word for word in words[1:] if "=" not in word][-1]
        assert KIT.match(model) or model in BLOCKS, f"{name}: {model}"
        if MOSFET.search(model):
            sizes = {word.split("=")[0] for word in words if "=" in word}
            assert {"ad", "as", "pd", "ps"} <= sizes, f"{name}: no junction areas: {line}"
        assert not any(word.startswith("m=") for word in words), f"{name}: m= on {line}"
    assert subcircuits == [name]


def test_checker_rejects_an_ideal_source(tmp_path, monkeypatch):
    fake = tmp_path / "circuits"
    fake.mkdir()
    (fake / "opamp.spice").write_text(".subckt opamp a b\nvbad a b 1\n.ends\n")
    monkeypatch.setattr("test_netlists.ROOT", tmp_path)
    with pytest.raises(AssertionError):
        test_block_uses_only_kit_devices_and_own_blocks("opamp")
