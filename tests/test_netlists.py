"""The blocks are transistor circuits on the kit's devices: no ideal element stands in them."""
import re
import tomllib

import pytest

from conftest import ROOT

LADDERS = ["r2r_1136", "r2r_2087", "r2r_2500", "r2r_2995"]
FILES = {"chanfilter": ["chanfilter"], "opamp": ["opamp"], "opamp_core": ["opamp_core"], "bias": ["bias"],
         "r2r": LADDERS}
BLOCKS = [name for names in FILES.values() for name in names]
KIT = re.compile(r"^sky130_fd_pr__(nfet_01v8|nfet_01v8_lvt|pfet_01v8|pfet_01v8_lvt|res_high_po|cap_mim_m3_1|cap_mim_m3_2)$")
MOSFET = re.compile(r"fet_01v8")


def cards(name):
    text = (ROOT / "circuits" / f"{name}.spice").read_text()
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.splitlines():
        line = re.split(r"\s\$\s|\s\$$", line)[0].strip()
        if line and not line.startswith("*"):
            yield line


@pytest.mark.parametrize("name", sorted(FILES))
def test_block_uses_only_kit_devices_and_own_blocks(name):
    subcircuits = []
    for line in cards(name):
        words = line.split()
        card = words[0].lower()
        if card.startswith(".subckt"):
            subcircuits.append(words[1])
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
    assert subcircuits == FILES[name]


def test_checker_rejects_an_ideal_source(tmp_path, monkeypatch):
    fake = tmp_path / "circuits"
    fake.mkdir()
    (fake / "opamp.spice").write_text(".subckt opamp a b\nvbad a b 1\n.ends\n")
    monkeypatch.setattr("test_netlists.ROOT", tmp_path)
    with pytest.raises(AssertionError):
        test_block_uses_only_kit_devices_and_own_blocks("opamp")


def instances(lines):
    for line in lines:
        words = line.split()
        if words[0].lower().startswith("x"):
            yield words[0], [word for word in words[1:] if "=" not in word][-1]


def test_filter_calls_only_the_drawn_ladder_leaves():
    config = tomllib.loads((ROOT / "signoff" / "chanfilter.toml").read_text())
    drawn = {cell["name"] for cell in config["cell"] if cell.get("layout")}
    ladders = [(name, model) for name, model in instances(cards("chanfilter")) if name.startswith("xlad")]
    assert len(ladders) == 11
    assert {model for _, model in ladders} == set(LADDERS)
    assert set(LADDERS) <= drawn
    assert set(LADDERS) <= set(config["library"]["cells"])
    assert "r2r" not in config["library"]["cells"]


@pytest.mark.parametrize("deck", ["benches/r2r.sp", "benches/model/passives.inc", "benches/r2r_sum.sp"])
def test_ladder_benches_call_a_leaf(deck):
    text = re.sub(r"\n\+", " ", (ROOT / deck).read_text())
    called = [model for _, model in instances(line for line in text.splitlines() if line.strip())
              if model.startswith("r2r")]
    assert called and set(called) <= set(LADDERS)
