"""The xschem symbol of the macro follows its subcircuit and the Pins table, and netlists as one instance."""
import os
import re
import shutil
import subprocess

import pytest

from conftest import CASES, ROOT

SYMBOL = ROOT / "circuits" / "chanfilter.sym"
SUBCIRCUIT = ROOT / "circuits" / "chanfilter.spice"
README = ROOT / "README.md"
DIRECTIONS = {"in": "in", "out": "out", "inout": "inout", "supply": "inout"}


class NetlistFailed(Exception):
    pass


# READERS
def symbol_pins(text):
    pins = []
    for line in text.splitlines():
        if line.startswith("B 5 "):
            attributes = dict(re.findall(r"(\w+)=(\S+?)[\s}]", line[line.index("{"):]))
            pins.append((attributes["name"], attributes["dir"]))
    if not pins:
        raise ValueError("the symbol has no pins")
    return pins


def subckt_ports(text, name):
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return [word for word in words[2:] if "=" not in word]
    raise ValueError(f"no .subckt {name}")


def pin_names(cell):
    names = []
    for part in cell.split(","):
        part = part.strip()
        span = re.fullmatch(r"([a-z]+)(\d+) to \1(\d+)", part)
        if span:
            names += [f"{span[1]}{bit}" for bit in range(int(span[2]), int(span[3]) + 1)]
        elif re.fullmatch(r"[a-z]\w*", part):
            names.append(part)
        else:
            raise ValueError(f"cannot read pin {part!r}")
    return names


def readme_pins(text):
    section = re.search(r"^## Pins\n(.*?)(?=^## |\Z)", text, re.M | re.S)
    if section is None:
        raise ValueError("README has no Pins section")
    rows = [line for line in section.group(1).splitlines() if line.startswith("|")]
    if len(rows) < 3 or [cell.strip() for cell in rows[0].strip("|").split("|")][:2] != ["Pin", "Direction"]:
        raise ValueError("README has no Pins table")
    pins = {}
    for row in rows[2:]:
        cells = [cell.strip() for cell in row.strip("|").split("|")]
        if len(cells) < 2 or cells[1] not in DIRECTIONS:
            raise ValueError(f"unknown direction in {row!r}")
        for name in pin_names(cells[0]):
            pins[name] = DIRECTIONS[cells[1]]
    return pins


def check_symbol(symbol, subcircuit, readme):
    assert re.search(r"^K \{type=subcircuit\n", symbol, re.M)
    assert 'format="@name @pinlist @symname"' in symbol
    pins = symbol_pins(symbol)
    ports = subckt_ports(subcircuit, "chanfilter")
    assert [name for name, _ in pins] == ports
    table = readme_pins(readme)
    assert sorted(table) == sorted(ports), "README pins differ from the subcircuit ports"
    for name, direction in pins:
        assert direction == table[name], f"{name}: {direction} in the symbol, {table[name]} in README"


# NETLISTER
def netlist(schematic, folder):
    """Netlist a schematic with xschem in batch mode; fail on a missing tool, an error line or no output."""
    xschem = shutil.which("xschem")
    if xschem is None:
        raise NetlistFailed("xschem is not installed")
    home = folder / "home"
    output = folder / "netlist"
    home.mkdir()
    output.mkdir()
    environment = {key: value for key, value in os.environ.items() if key != "DISPLAY"}
    environment["HOME"] = str(home)
    command = [xschem, "-n", "-s", "-q", "-x", "-r", "-o", str(output),
               "--tcl", f"append XSCHEM_LIBRARY_PATH {{:{ROOT / 'circuits'}}}", str(schematic)]
    done = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True,
                          timeout=60)
    log = done.stdout + done.stderr
    errors = [line for line in log.splitlines() if line.lstrip().startswith("Error")]
    if done.returncode != 0 or errors:
        raise NetlistFailed("\n".join(errors) or f"xschem exited with {done.returncode}")
    result = output / f"{schematic.stem}.spice"
    if not result.exists():
        raise NetlistFailed(f"xschem wrote no {result.name}")
    return result.read_text()


# SYMBOL AGAINST SUBCIRCUIT AND README
def test_symbol_pins_follow_subckt_and_readme():
    check_symbol(SYMBOL.read_text(), SUBCIRCUIT.read_text(), README.read_text())


@pytest.mark.parametrize("old, new", [
    ("{name=inp dir=in}", "{name=inn dir=in}"),
    ("{name=outp dir=out}", "{name=outp dir=in}"),
    ("{name=vdd dir=inout}", "{name=vdd dir=in}"),
    ("{name=vss dir=inout}", "{name=gnd dir=inout}"),
])
def test_check_rejects_a_faulty_symbol(old, new):
    symbol = SYMBOL.read_text()
    assert old in symbol
    with pytest.raises(AssertionError):
        check_symbol(symbol.replace(old, new), SUBCIRCUIT.read_text(), README.read_text())


def test_check_rejects_a_pin_missing_from_readme():
    readme = README.read_text().replace("| vcm | out |", "| vref | out |")
    assert readme != README.read_text()
    with pytest.raises(AssertionError):
        check_symbol(SYMBOL.read_text(), SUBCIRCUIT.read_text(), readme)


def test_readme_reader_expands_ranges_and_maps_supplies():
    text = "## Pins\n\n| Pin | Direction | Function |\n|---|---|---|\n" \
           "| a, b | in | x |\n| d2 to d4 | out | y |\n| vdd | supply | z |\n"
    assert readme_pins(text) == {"a": "in", "b": "in", "d2": "out", "d3": "out", "d4": "out",
                                 "vdd": "inout"}


@pytest.mark.parametrize("text", [
    "# chip\n\n## Results\n\n| Row | Limit |\n|---|---|\n",
    "## Pins\n\nNo table yet.\n",
    "## Pins\n\n| Pin | Direction |\n|---|---|\n| en | sideways |\n",
    "## Pins\n\n| Pin | Direction |\n|---|---|\n| en (active high) | in |\n",
])
def test_readme_reader_rejects_missing_or_garbled_table(text):
    with pytest.raises(ValueError):
        readme_pins(text)


def test_subckt_reader_rejects_a_missing_subcircuit():
    with pytest.raises(ValueError):
        subckt_ports(".subckt opamp a b\n.ends\n", "chanfilter")


# XSCHEM NETLIST
def test_xschem_netlists_one_instance_in_subckt_order(tmp_path):
    text = netlist(CASES / "chanfilter_top.sch", tmp_path)
    instances = [line.split() for line in text.splitlines()
                 if line[:1].lower() == "x" and line.split()[-1] == "chanfilter"]
    assert len(instances) == 1
    assert instances[0][1:-1] == subckt_ports(SUBCIRCUIT.read_text(), "chanfilter")

    # An empty .subckt written by xschem would shadow the hand-written one.
    assert not re.search(r"^\.subckt chanfilter\b", text, re.M | re.I)
    for block in ("opamp", "bias", "r2r", "chanfilter"):
        assert f".include {SUBCIRCUIT.parent / block}.spice" in text


def test_netlist_fails_without_xschem(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(NetlistFailed):
        netlist(CASES / "chanfilter_top.sch", tmp_path)


def test_netlist_fails_on_a_missing_symbol(tmp_path):
    schematic = tmp_path / "missing.sch"
    schematic.write_text((CASES / "chanfilter_top.sch").read_text().replace("chanfilter.sym", "nosuch.sym"))
    with pytest.raises(NetlistFailed):
        netlist(schematic, tmp_path)
