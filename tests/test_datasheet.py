import importlib.util
import json
import math
import shutil
import struct

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)

CASE = ROOT / "tests" / "cases" / "datasheet"
CONFIG = CASE / "config.toml"
PENDING = CASE / "pending"
CORNERS = ["tt", "ff_hot"]
CROSSINGS = CASE / "crossings.md"

# Figures that the benches print to their logs: bench, corner, lines
LOGS = {
    ("tune", "tt"): {"code5": 66, "err5_pct": 0.41, "code10": 132},
    ("tune", "ff_hot"): {"code5": 53, "err5_pct": 0.48, "code10": 107},
    ("wakeup", "tt"): {"code": 66, "wake_us": 1.396, "code10": 132, "wake10_us": 1.391},
    ("wakeup", "ff_hot"): {"code": 53, "wake_us": 1.101, "code10": 107, "wake10_us": 1.14},
    ("power", "tt"): {"pdd_mw": 21.6},
    ("power", "ff_hot"): {"pdd_mw": 44.55},
    ("pd", "ff_hot"): {"idd_ua": 2.74},
    ("noise", "tt"): {"code": 66, "vn1m_nv": 80.5},
    ("noise", "ff_hot"): {"code": 53, "vn1m_nv": 89.5},
}
PLOTS = ["datasheet_response.png", "datasheet_codemap.png", "datasheet_noise.png", "datasheet_wakeup.png"]


@pytest.fixture
def build(tmp_path):
    folder = tmp_path / "build"
    (folder / "spec").mkdir(parents=True)
    shutil.copy(CASE / "values.csv", folder / "spec" / "values.csv")
    for corner in CORNERS:
        for bench, source, name in (("model", f"model_{corner}.json", "model.json"),
                                    ("wakeup", "wakeup_wave.txt", "wakeup_wave.txt")):
            (folder / "spec" / bench / corner).mkdir(parents=True)
            shutil.copy(CASE / source, folder / "spec" / bench / corner / name)
    for (bench, corner), figures in LOGS.items():
        log = folder / "spec" / bench / corner / "run.log"
        log.parent.mkdir(parents=True, exist_ok=True)
        lines = ["Doing analysis at TEMP = 27.000000", "gain0               =  3.45e-01"]
        log.write_text("\n".join(lines + [f"{name} = {value:.10e}" for name, value in figures.items()]) + "\n")
    (folder / "report.json").write_text(json.dumps({"figures": {"spec.noise": 89.5}}))
    (tmp_path / "opamp").mkdir()
    (tmp_path / "opamp" / "report.json").write_text(
        json.dumps({"figures": {"opamp.area_um2": 8912.18, "spec.opamp_ugf": 205.3}}))
    return folder


def run(build, out, config=CONFIG):
    return datasheet.main([str(build), str(out), "--config", str(config), "--pending", str(PENDING),
                           "--crossings", str(CROSSINGS)])


def table(build, config=CONFIG):
    config = datasheet.read_config(config)
    values = build / "spec" / "values.csv"
    figures = datasheet.read_values(values, config)
    pending = datasheet.read_pending(PENDING, config["name"])
    return {row["name"]: row for row in datasheet.table_rows(config, figures, pending, values)}


def edit_line(path, number, text):
    lines = path.read_text().splitlines()
    lines[number - 1] = text
    path.write_text("\n".join(lines) + "\n")


def drop_line(path, start):
    lines = [line for line in path.read_text().splitlines() if not line.startswith(start)]
    path.write_text("\n".join(lines) + "\n")


def figure(value, corner="tt"):
    return {"value": value, "corner": corner, "sample": None, "statistic": None, "count": None}


# KNOWN ANSWERS OF THE FIXTURE

def test_rows_of_the_fixture(build):
    rows = table(build)
    expected = {
        "rejection": ("41.2 dB", "tt", "extracted op-amp", "met"),
        "noise": ("89.5 nV/rtHz", "ff_hot", "extracted op-amp", "met"),
        "passband": ("0.4 dB", "ff_hot", "extracted op-amp", "met"),
        "model_cutoff": ("3.2%", "ff_hot", "model", "missed (pending)"),
        "pd_current": ("2.74 uA", "ff_hot", "extracted op-amp", "met"),
        "ripple": ("0.9 dB", "ff_hot", "extracted op-amp", "met (stretch)"),
        "opamp_offset": ("1.16 mV", "tt, sigma of 2 samples", "extracted op-amp", "measured (stretch)"),
        "bias_start": ("0.05 us", "tt", "schematic", "met"),
        "passband_mismatch": ("-0.95 dB", "tt sample 3 of 3", "extracted op-amp", "met"),
    }
    assert list(rows) == list(expected)
    for name, (worst, place, source, status) in expected.items():
        row = rows[name]
        assert (row["worst"], row["place"], row["source"], row["status"]) == (worst, place, source, status), name


def test_limits_are_worded():
    assert datasheet.limit_text({"min": 38.0, "unit": "dB"}) == "at least 38 dB"
    assert datasheet.limit_text({"max": 3.0, "unit": "%"}) == "at most 3%"
    assert datasheet.limit_text({"min": -1.0, "max": 0.5, "unit": "dB"}) == "-1 to 0.5 dB"
    assert datasheet.limit_text({"unit": "mV"}) == "none"


# WORST PICKS, BOTH ORDERS

@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("limits, values, expected", [
    ({"min": 38.0}, (44.6, 41.2), 41.2),
    ({"min": 38.0}, (44.6, 37.0), 37.0),
    ({"max": 110.0}, (80.5, 89.5), 89.5),
    ({"max": 3.0}, (-4.0, 2.0), 2.0),
    ({"min": -1.0, "max": 0.5}, (-0.2, 0.4), 0.4),
    ({"min": -1.0, "max": 0.5}, (-0.9, 0.3), -0.9),
    ({"min": -1.0, "max": 0.5}, (0.6, -0.95), 0.6),
    ({"min": -1.0, "max": 0.5}, (-1.2, 0.45), -1.2),
    ({"min": -1.0, "max": 0.5}, (-0.268, -0.061), -0.061),
    ({}, (0.8, 1.16), 1.16),
])
def test_worst_pick(order, limits, values, expected):
    figures = [figure(value, corner) for value, corner in zip(values, CORNERS)][::order]
    assert datasheet.worst(limits, figures)["value"] == expected


def test_worst_names_its_corner(build):
    values = build / "spec" / "values.csv"
    edit_line(values, 2, "rejection,tt,44.6,dB,schematic")
    edit_line(values, 3, "rejection,ff_hot,41.2,dB,schematic")
    row = table(build)["rejection"]
    assert (row["worst"], row["place"]) == ("41.2 dB", "ff_hot")


@pytest.mark.parametrize("spec, expected", [
    ({"figure": "power.pdd_mw", "about": "active supply power, from a transient"},
     "active supply power, from a transient, with the input at rest"),
    ({"figure": "power.pdd_mw", "about": "active supply power at every corner; printed with no limit"},
     "active supply power at every corner, with the input at rest; printed with no limit"),
    ({"figure": "pd.idd_ua", "about": "power-down supply current, from a transient"},
     "power-down supply current, from a transient"),
])
def test_about_names_the_input_at_rest(spec, expected):
    assert datasheet.about_text(spec) == expected


@pytest.mark.parametrize("limits, value, expected", [
    ({"min": -1.0, "max": 0.5}, 0.5, "met"),
    ({"min": -1.0, "max": 0.5}, 0.51, "missed"),
    ({"min": -1.0, "max": 0.5}, -1.01, "missed"),
    ({"min": 38.0}, 37.9, "missed"),
    ({"max": 20.0}, 2.74, "met"),
    ({}, 1.16, "measured"),
])
def test_verdict(limits, value, expected):
    assert datasheet.verdict(limits, value) == expected


# SIGMA OF MISMATCH SAMPLES

def test_sigma_of_listed_samples(build):
    values = build / "spec" / "values.csv"
    drop_line(values, "opamp_offset")
    with values.open("a") as handle:
        handle.write("opamp_offset,tt sample 1,1.0,mV,schematic\nopamp_offset,tt sample 2,3.0,mV,schematic\n")
    row = table(build)["opamp_offset"]
    assert row["figure"]["value"] == pytest.approx(math.sqrt(2), rel=1e-9)
    assert row["place"] == "tt, sigma of 2 samples"


def test_sigma_matches_signoff():
    # signoff sim offset --corner tt --samples 2 printed vos_mv=-0.14749..0.37515 and a sigma of 0.3695602.
    assert datasheet.sample_sigma([-0.14749, 0.37515]) == pytest.approx(0.3695602, rel=1e-4)
    assert datasheet.sample_sigma([1.0, 2.0, 6.0]) == pytest.approx(math.sqrt(7), rel=1e-9)


def test_a_lost_sample_fails(build, capsys, tmp_path):
    drop_line(build / "spec" / "values.csv", "passband_mismatch,tt#2")
    assert run(build, tmp_path / "doc") == 1
    error = capsys.readouterr().err
    assert "values.csv" in error and "passband_mismatch" in error and "2 of 3 samples" in error


# MISSING AND GARBLED INPUT

@pytest.mark.parametrize("path", [
    "spec/values.csv",
    "spec/model/ff_hot/model.json",
    "spec/wakeup/tt/wakeup_wave.txt",
])
def test_a_missing_file_fails(build, capsys, tmp_path, path):
    (build / path).unlink()
    assert run(build, tmp_path / "doc") == 1
    assert f"{build / path}: missing" in capsys.readouterr().err
    assert not (tmp_path / "doc").exists()


@pytest.mark.parametrize("path, line, text, message", [
    ("spec/values.csv", 1, "row,where,value,unit", "values.csv:1: header"),
    ("spec/values.csv", 3, "rejection,ff_hot,4x.6,dB,schematic", "values.csv:3: '4x.6' is not a number"),
    ("spec/values.csv", 5, "noise,ff_hot,89.5,schematic", "values.csv:5: 4 fields"),
    ("spec/values.csv", 4, "nosie,tt,80.5,nV/rtHz,schematic", "values.csv:4: unknown row 'nosie'"),
    ("spec/values.csv", 4, "noise,tt_hot,80.5,nV/rtHz,schematic", "values.csv:4: unknown corner"),
    ("spec/values.csv", 4, "noise,tt,80.5,uV/rtHz,schematic", "values.csv:4: unit"),
    ("spec/values.csv", 10, "pd_current,tt,2.74,uA,schematic", "values.csv:10: row pd_current is not held at tt"),
    ("spec/values.csv", 16, "passband_mismatch,tt,0.02,dB,schematic", "values.csv:16: row passband_mismatch needs"),
    ("spec/values.csv", 4, "noise,tt sample 1,80.5,nV/rtHz,schematic", "values.csv:4: row noise has no mismatch"),
    ("spec/wakeup/tt/wakeup_wave.txt", 6, " 1.0e-06 garbled", "wakeup_wave.txt:6: 'garbled' is not a number"),
    ("spec/wakeup/tt/wakeup_wave.txt", 7, " 1.0e-06", "wakeup_wave.txt:7: 1 columns"),
    ("spec/wakeup/ff_hot/wakeup_wave.txt", 1, "time v(outp)", "wakeup_wave.txt:1: header"),
    ("spec/model/tt/model.json", 3, ' "process" "tt",', "model.json:3:"),
    ("spec/model/tt/model.json", 14, '  "go_ms": "fast",', "model.json: params.go_ms is 'fast'"),
    ("spec/model/ff_hot/model.json", 30, ' "noise_1mhz_nv": null,', "noise_1mhz_nv is None"),
    ("spec/model/ff_hot/model.json", 2, ' "corner": "tt",', "corner 'tt', expected ff_hot"),
    ("spec/model/ff_hot/model.json", 37, ' "fc10_transistor_mhz": null,', "fc10_transistor_mhz is None"),
    ("spec/model/tt/model.json", 35, ' "code10": "127",', "code10 is '127'"),
])
def test_a_garbled_line_fails(build, capsys, tmp_path, path, line, text, message):
    edit_line(build / path, line, text)
    assert run(build, tmp_path / "doc") == 1
    error = capsys.readouterr().err
    assert message in error and str(build / path) in error
    assert not (tmp_path / "doc").exists()


@pytest.mark.parametrize("key", ["code10", "fc10_model_mhz", "fc10_transistor_mhz"])
def test_a_model_record_without_its_10_mhz_point_fails(build, capsys, tmp_path, key):
    drop_line(build / "spec" / "model" / "tt" / "model.json", f' "{key}"')
    assert run(build, tmp_path / "doc") == 1
    assert f"model.json: no {key}" in capsys.readouterr().err
    assert not (tmp_path / "doc").exists()


def test_a_lost_corner_fails(build, capsys, tmp_path):
    drop_line(build / "spec" / "values.csv", "noise,ff_hot")
    assert run(build, tmp_path / "doc") == 1
    assert "values.csv: row noise has no value at ff_hot" in capsys.readouterr().err


def test_a_pending_row_may_lack_a_corner(build):
    drop_line(build / "spec" / "values.csv", "model_cutoff,ff_hot")
    row = table(build)["model_cutoff"]
    assert (row["worst"], row["place"], row["status"]) == ("0.401%", "tt", "met (pending)")


def test_source_without_a_layout_is_schematic(build, tmp_path):
    config = tmp_path / "config.toml"
    config.write_text(CONFIG.read_text().replace('layout = "build/layout/opamp.gds"\n', ""))
    rows = table(build, config)
    assert rows["rejection"]["source"] == "schematic"
    assert rows["model_cutoff"]["source"] == "model"


# CODE MAP POINTS

@pytest.mark.parametrize("corner, points", [("tt", [(65, 4.99), (127, 9.971)]),
                                            ("ff_hot", [(53, 4.96), (105, 9.954)])])
def test_code_map_shows_both_transistor_points(build, corner, points):
    config = datasheet.read_config(CONFIG)
    model = datasheet.read_model(build / "spec" / "model" / corner / "model.json", corner, config)
    assert datasheet.transistor_points(model) == points


# END TO END

def test_datasheet_is_written(build, tmp_path):
    out = tmp_path / "doc"
    assert run(build, out) == 0
    text = (out / "datasheet.md").read_text()
    assert text.splitlines()[2].startswith("This file is generated by `doc/datasheet.py` from the run folder")
    for name in datasheet.read_config(CONFIG)["specs"]:
        assert f"| `{name}` |" in text
    assert "| `passband_mismatch` | gain at 1 MHz, 5 MHz code, every mismatch sample | -1 to 0.5 dB | -0.95 dB" in text
    assert "| `ron_ohm` |  | 19 | 15.5 |" in text
    assert "| model's 10 MHz code |  | 127 | 105 |" in text
    assert "| transistor cutoff at the model's 10 MHz code | MHz | 9.971 | 9.954 |" in text
    assert "| cutoff error at the model's 10 MHz code | % | 0.331 | 0.261 |" in text
    assert "| tt | 66 | 65 | 132 | 127 |" in text
    assert "| ff_hot | 53 | 53 | 107 | 105 |" in text
    assert "| Supply current, active, with the input at rest | 12 mA (tt), 22.5 mA (ff_hot) |" in text
    assert f"| First enable after the supply rises | {datasheet.FIRST_ENABLE} |" in text
    assert datasheet.SWING_POWER in text.split("## Interface")[1].split("## Cutoff codes")[0]
    assert datasheet.CODE_TEMPERATURE in text.split("## Cutoff codes")[1].split("## Specification")[0]
    assert "| Supply current, power-down | 2.74 uA (ff_hot) |" in text
    assert "| Enable edge to output within 1% of final, 10 MHz code | 1.391 us (tt), 1.14 us (ff_hot) |" in text
    assert "1.447 us (ss_hot_high), 1.629 us (ff_cold_high)" in text
    assert "| Shortest off time between frames | not measured |" in text
    assert "| Area, opamp | 8912 um2 |" in text
    assert "| Area, bias | not drawn |" in text
    assert "| Area, chanfilter (top level) | not drawn |" in text
    assert "| vcm source resistance | 301 kOhm (602 and 602 kOhm" in text
    assert "| tt | 66 | 80.5 |" in text and "| ff_hot | 53 | 89.5 |" in text
    assert "5 and 10 MHz codes (65 and 127 at tt, 53 and 105 at ff_hot)" in text
    for name in PLOTS:
        data = (out / name).read_bytes()
        assert data.startswith(b"\x89PNG") and len(data) < 60_000
        assert struct.unpack(">II", data[16:24]) == (640, 400)
        assert f"]({name})" in text
    layout = text.split("![op-amp layout](")[1].split(")")[0]
    assert (out / layout).resolve() == datasheet.LAYOUT_PNG


# SOURCE OF A ROW

LADDERS = datasheet.LADDER_CELLS
FILTER = ".include circuits/chanfilter.spice\n"
LADDER = "xdut inp inn outp outn dump code0 code1\n+ codeb0 codeb1 0 r2r_2500\n"


@pytest.mark.parametrize("text, cells, expected", [
    (FILTER, ["opamp", *LADDERS], ["op-amp", "ladders"]),
    (FILTER, ["opamp"], ["op-amp"]),
    (FILTER, ["opamp", *LADDERS[:3]], ["op-amp"]),
    (FILTER, list(LADDERS), ["ladders"]),
    ("xa inp inn outp outn vcm ib en enb vdd 0 opamp\n", ["opamp", *LADDERS], ["op-amp"]),
    ("xb en enb i1 i2 i3 i4 i5 ready vdd 0 bias\n", ["opamp", "bias"], ["bias"]),
    ("xa inp inn outp outn vcm ib en enb vdd 0 opamp\nxb en enb i1 i2 i3 i4 i5 ready vdd 0 bias\n",
     ["opamp", "bias"], ["op-amp", "bias"]),
    (FILTER, ["opamp", "bias", *LADDERS], ["op-amp", "bias", "ladders"]),
    (LADDER, ["r2r_2500"], ["ladder"]),
    (LADDER, ["opamp", "r2r_1136"], []),
    ("* no block\n", ["opamp", *LADDERS], []),
])
def test_extracted_parts_of_a_deck(text, cells, expected):
    config = {"cells": {name: {"name": name, "layout": f"build/layout/{name}.gds"} for name in cells}}
    config["cells"].setdefault("bias", {"name": "bias"})
    assert datasheet.extracted_parts(text, config) == expected


@pytest.mark.parametrize("cells, expected", [
    (["opamp", "bias", *LADDERS], "extracted op-amp and ladders"),
    (["bias", *LADDERS], "extracted ladders"),
    (["opamp", *LADDERS[:2]], "extracted op-amp"),
    (["bias"], "schematic"),
])
def test_source_of_a_command_bench(cells, expected):
    config = {"path": "chanfilter.toml",
              "cells": {name: {"name": name, "layout": f"build/layout/{name}.gds"} for name in ["opamp", *LADDERS]},
              "benches": {"loops": {"name": "loops", "command": "python3 benches/loops.py", "cell": cells}}}
    config["cells"]["bias"] = {"name": "bias"}
    assert datasheet.source("loop_pm", {"figure": "loops.loop_pm_deg"}, config) == expected


# BENCH LOGS

def test_printed_figures_of_a_log(build):
    figures = datasheet.read_printed(build / "spec" / "tune" / "ff_hot" / "run.log")
    assert figures == {"code5": 53, "err5_pct": 0.48, "code10": 107}


def test_corners_of_a_bench():
    config = datasheet.read_config(CONFIG)
    assert datasheet.bench_corners(config, "pd") == ["ff_hot"]
    assert datasheet.bench_corners(config, "noise") == CORNERS
    assert datasheet.bench_corners(config, "tune") == CORNERS


@pytest.mark.parametrize("log, name, text, message", [
    ("tune/tt", "code10", "code10 = 1.3x2e+02", "run.log:5: '1.3x2e+02' is not a number"),
    ("tune/tt", "err5_pct", "code5 = 6.7e+01", "run.log:4: code5 printed twice"),
    ("tune/ff_hot", "code5", "code5 = 5.35e+01", "code 53.5 is not one of 0 to 255"),
    ("noise/tt", "code", "code = 3.0e+02", "code 300 is not one of 0 to 255"),
    ("pd/ff_hot", "idd_ua", "idd = 2.74", "run.log: no idd_ua"),
    ("wakeup/ff_hot", "wake10_us", None, "run.log: no wake10_us"),
])
def test_a_garbled_log_fails(build, capsys, tmp_path, log, name, text, message):
    path = build / "spec" / log / "run.log"
    lines = [text if line.startswith(f"{name} = ") else line for line in path.read_text().splitlines()]
    path.write_text("\n".join(line for line in lines if line is not None) + "\n")
    assert run(build, tmp_path / "doc") == 1
    error = capsys.readouterr().err
    assert message in error and str(path) in error
    assert not (tmp_path / "doc").exists()


@pytest.mark.parametrize("log", ["tune/tt", "noise/ff_hot", "power/tt", "pd/ff_hot", "wakeup/tt"])
def test_a_missing_log_fails(build, capsys, tmp_path, log):
    (build / "spec" / log / "run.log").unlink()
    assert run(build, tmp_path / "doc") == 1
    assert f"{build / 'spec' / log / 'run.log'}: missing" in capsys.readouterr().err


# MODEL NOISE AT THE TRANSISTORS' CODE

def test_model_noise_is_taken_at_the_noise_bench_code(build):
    config = datasheet.read_config(CONFIG)
    model = datasheet.read_model(build / "spec" / "model" / "tt" / "model.json", "tt", config)
    here = datasheet.model_noise(model, 66, "tt")
    assert here != pytest.approx(datasheet.model_noise(model, 65, "tt"), rel=1e-3)
    interface = datasheet.read_interface(build, config, {"tt": model, "ff_hot": datasheet.read_model(
        build / "spec" / "model" / "ff_hot" / "model.json", "ff_hot", config)}, CROSSINGS, datasheet.NETLIST)
    assert interface["noise"]["tt"]["model_nv"] == pytest.approx(here, rel=1e-12)


# AREAS

def report(folder, figures):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "report.json").write_text(json.dumps({"figures": figures}))
    return folder / "report.json"


def test_areas_of_the_cells(tmp_path):
    config = datasheet.read_config(CONFIG)
    reports = [report(tmp_path / "chanfilter", {"spec.noise": 89.5}),
               report(tmp_path / "opamp", {"opamp.area_um2": 8912.18, "opamp.wiring_fF": 1209.4})]
    rows = datasheet.cell_areas(config, reports)
    assert [(cell, area) for cell, area, _ in rows] == [("opamp", 8912.18), ("bias", None), ("chanfilter", None)]
    assert rows[0][2] == reports[1]


@pytest.mark.parametrize("order", [1, -1])
def test_unequal_areas_of_one_cell_fail(tmp_path, order):
    reports = [report(tmp_path / "opamp", {"opamp.area_um2": 8912.18}),
               report(tmp_path / "chanfilter", {"opamp.area_um2": 9100.0})][::order]
    with pytest.raises(datasheet.DatasheetError, match="opamp.area_um2 is"):
        datasheet.read_areas(reports)


@pytest.mark.parametrize("figures, message", [
    ({"spec.opamp_ugf": 205.3}, "opamp is drawn, but no report gives opamp.area_um2"),
    ({"opamp.area_um2": "large"}, "opamp.area_um2 is 'large', not a number"),
    ({"opamp.area_um2": -5.0}, "not a positive area"),
])
def test_a_lost_or_garbled_area_fails(build, capsys, tmp_path, figures, message):
    report(tmp_path / "opamp", figures)
    assert run(build, tmp_path / "doc") == 1
    assert message in capsys.readouterr().err


def test_a_missing_report_fails(build, capsys, tmp_path):
    (build / "report.json").unlink()
    assert run(build, tmp_path / "doc") == 1
    assert f"{build / 'report.json'}: missing" in capsys.readouterr().err


# CROSSINGS RECORD

def test_wakeup_of_the_crossings():
    assert datasheet.read_crossings(CROSSINGS, "wakeup.wake_us") == {"ss_hot_high": 1.447, "ff_cold_high": 1.629}
    assert datasheet.read_crossings(CROSSINGS, "wakeup.wake10_us") == {}


@pytest.mark.parametrize("old, new, message", [
    ("| us | 1.447 | 1.629 |", "| us | 1.447 | fast |", "'fast' is not a number"),
    ("| us | 1.447 | 1.629 |", "| us | 1.447 |", "wakeup.wake_us has 3 cells"),
    ("## Figures", "## Numbers", "no figures table"),
])
def test_a_garbled_crossings_record_fails(tmp_path, old, new, message):
    path = tmp_path / "crossings.md"
    path.write_text(CROSSINGS.read_text().replace(old, new))
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_crossings(path, "wakeup.wake_us")


def test_a_missing_crossings_record_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.read_crossings(tmp_path / "crossings.md", "wakeup.wake_us")


# VCM DIVIDER

def test_vcm_divider_of_the_netlist():
    upper, lower = datasheet.vcm_divider(datasheet.NETLIST)
    assert upper == pytest.approx(lower, rel=1e-9)
    assert upper * lower / (upper + lower) == pytest.approx(300e3, rel=0.02)


@pytest.mark.parametrize("order", [1, -1])
def test_vcm_divider_keeps_its_halves_apart(tmp_path, order):
    lines = ["xtop vdd vcm vss sky130_fd_pr__res_high_po w=0.35 l=646",
             "xbottom vcm vss vss sky130_fd_pr__res_high_po w=0.35 l=323",
             "xlead op1 lp1 vss sky130_fd_pr__res_high_po w=4 l=1.38"][::order]
    path = tmp_path / "top.spice"
    path.write_text("\n".join(lines) + "\n")
    upper, lower = datasheet.vcm_divider(path)
    assert upper == pytest.approx(datasheet.filters.res_high_po(0.35, 646))
    assert lower == pytest.approx(datasheet.filters.res_high_po(0.35, 323))
    assert 1.9 < upper / lower < 2.0


def test_a_divider_without_its_lower_half_fails(tmp_path):
    path = tmp_path / "top.spice"
    path.write_text("xtop vdd vcm vss sky130_fd_pr__res_high_po w=0.35 l=646\n")
    with pytest.raises(datasheet.DatasheetError, match="no res_high_po from vcm to both vdd and vss"):
        datasheet.vcm_divider(path)
