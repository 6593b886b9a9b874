import argparse
import csv
import fnmatch
import io
import json
import math
import os
import pathlib
import re
import sys
import tomllib

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import filter as filters
from model import report as model_report

CONFIG = ROOT / "signoff" / "chanfilter.toml"
PENDING = ROOT / "signoff" / "pending"
CROSSINGS = ROOT / "doc" / "crossings.md"
NETLIST = ROOT / "circuits" / "chanfilter.spice"
LAYOUT_PNG = ROOT / "doc" / "opamp_layout.png"
LADDER_PNG = ROOT / "doc" / "r2r_layout.png"
BIAS_PNG = ROOT / "doc" / "bias_layout.png"
MODEL_BENCH = "model"
OPAMP_CELL = "opamp"
BIAS_CELL = "bias"
LADDER_CELLS = ("r2r_1136", "r2r_2087", "r2r_2500", "r2r_2995")
TYPICAL = "tt"
FIELDS = ["row", "where", "value", "unit", "netlist"]
SIZE = (6.4, 4.0)
DPI = 100
BAND = (1e5, 30e6)
ENABLE_EDGE = 100e-9
AT_REST = ("power",)                          # benches that read the supply with the input at rest

DESIGN = (
    "The macro is the I-channel channel-select filter of a 5.9 GHz V2X receive baseband on SKY130. "
    "It is a fifth-order, 0.5 dB Chebyshev, fully differential active-RC leapfrog ladder with 0 dB "
    "passband gain, tuned to a -3 dB cutoff of 5.0 MHz (or 10 MHz) by one static 8-bit code that "
    "sets every integrator resistor through a differential R-2R ladder. Five two-stage op-amps with "
    "current-reusing feedforward compensation and no Miller capacitor do the integration, and a "
    "constant-gm reference on res_high_po biases them. Between frames the whole filter is "
    "power-gated with every integrator clamped to common mode, and `ready` rises 0.2 to 0.8 us "
    "after `en` once the op-amps are biased. The macro runs from 1.62 to 1.98 V over -40 to 125 C."
)

# Pin, direction, function
CODE_RANGE = (
    "The valid codes are 0 to 199. Code 199 lies 12% above the highest 10 MHz code found at any "
    "corner or crossing (177), and the rows range_wake, range_wake_legs, range_ring and "
    "range_ring_legs judge the wake-up and a 10 mV step at code 199 and at code 191, which has the "
    "most legs on near it, beside the loop margins at both codes. Codes from 200 up are not judged, "
    "and code 255 oscillated rail to rail at ss_cold_low in the design review. The code may change "
    "only while en is low: a change while the filter is on was not simulated, the legs that switch "
    "kick the summing nodes, and a code word whose bits do not change at one instant passes through "
    "other codes, which may lie above 199."
)

FIRST_ENABLE = (
    "The wake-up times hold once `vcm` has settled after the supply rises (its divider's time "
    "constant is 3.0 us). If `en` rises with the supply, the wake-up takes longer than 2.5 us."
)

CODE_TEMPERATURE = (
    "A code holds the cutoff within 3% only near the temperature at which it was picked. A code "
    "picked at 27 C and held misses 3% at 125 C and can miss it at -40 C, so the code is picked "
    "again as the temperature moves."
)

SWING_POWER = (
    "The supply current rises with the output swing. At tt, a 1 V peak differential tone at 1 MHz "
    "takes the power above 24 mW."
)

PINS = [
    ("inp, inn", "in", "differential input at a common mode of VDD/2"),
    ("outp, outn", "out", "differential output, drives 10 kOhm differential and 1 pF a side"),
    ("en", "in", "high: filter on; low: power-down"),
    ("code0 to code7", "in", "static cutoff code, code7 the MSB; valid codes 0 to 199, changed only while en is low"),
    ("vcm", "out", "VDD/2 reference of the macro, gates only"),
    ("vdd, vss", "supply", "1.62 to 1.98 V"),
]

PRINTED = re.compile(r"^(\w+) = (\S+)$")
DIVIDER = re.compile(r"^(x\w+)\s+(\w+)\s+(\w+)\s+\w+\s+sky130_fd_pr__res_high_po\s+w=(\S+)\s+l=(\S+)", re.M | re.I)
WHERE = re.compile(r"^(?P<corner>\w+)(?:(?: sample |#)(?P<sample>\d+)"
                   r"|, (?P<statistic>\S+) of (?P<count>\d+) samples)?$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
FILTER_DECK = re.compile(r"^\.include\s+\S*circuits/chanfilter\.spice\s*$", re.M | re.I)
OPAMP_CALL = re.compile(r"^x.*\sopamp\s*$", re.M | re.I)
BIAS_CALL = re.compile(r"^x.*\sbias\s*$", re.M | re.I)
LADDER_CALL = re.compile(r"\s(r2r_\d+)\s*$", re.M)


class DatasheetError(Exception):
    pass


def number(text, where):
    if not NUMBER.match(text.strip()):
        raise DatasheetError(f"{where}: {text!r} is not a number")
    return float(text)


def short(value):
    return f"{value:.4g}"


def with_unit(text, unit):
    if unit == "%":
        return text + "%"
    return f"{text} {unit}" if unit else text


def listed(words):
    words = list(words)
    return ", ".join(words[:-1]) + " and " + words[-1] if len(words) > 1 else "".join(words)


def shown(path):
    path = pathlib.Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


# CONFIGURATION

def read_toml(path):
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def read_config(path):
    """Corners, rows, benches and cells of a configuration and the files it includes."""
    config = {"path": path, "name": path.stem, "corners": {}, "specs": {}, "benches": {}, "cells": {}}
    merge_config(config, path)
    return config


def merge_config(config, path):
    data = read_toml(path)
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        merge_config(config, ROOT / include)
    if path == config["path"] and "name" in data:
        config["name"] = data["name"]
    for group, key in (("corners", "corner"), ("specs", "spec"), ("benches", "bench"), ("cells", "cell")):
        for entry in data.get(key, []):
            if "name" not in entry:
                raise DatasheetError(f"{path}: a [[{key}]] has no name")
            config[group][entry["name"]] = entry
    for name, corner in config["corners"].items():
        if not {"process", "vdd", "temp"} <= set(corner):
            raise DatasheetError(f"{path}: corner {name} needs process, vdd and temp")
    for name, spec in config["specs"].items():
        if "." not in spec.get("figure", ""):
            raise DatasheetError(f"{path}: row {name} has no figure BENCH.NAME")


def read_pending(path, config_name):
    """Row names, as patterns, that the pending list holds open for this configuration."""
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    patterns = []
    for line in path.read_text().splitlines():
        parts = line.split()[0].split(":") if line.strip() else []
        if len(parts) == 3 and parts[1] == "spec" and fnmatch.fnmatchcase(config_name, parts[0]):
            patterns.append(parts[2])
    return patterns


def is_pending(name, patterns):
    return any(fnmatch.fnmatchcase(name, pattern) for pattern in patterns)


def drawn(config):
    return {name for name, cell in config["cells"].items() if cell.get("layout")}


def extracted_parts(text, config):
    """The drawn blocks that a deck simulates from their layout, as words."""
    cells = drawn(config)
    parts = []
    whole = FILTER_DECK.search(text)
    if (whole or OPAMP_CALL.search(text)) and OPAMP_CELL in cells:
        parts.append("op-amp")
    if (whole or BIAS_CALL.search(text)) and BIAS_CELL in cells:
        parts.append("bias")
    ladders = set(LADDER_CELLS) if FILTER_DECK.search(text) else set(LADDER_CALL.findall(text))
    if ladders and ladders <= cells:
        parts.append("ladders" if len(ladders) > 1 else "ladder")
    return parts


def named_parts(cells, config):
    """The drawn blocks among the cells that a command bench simulates, as words."""
    cells = set([cells] if isinstance(cells, str) else cells) & drawn(config)
    parts = []
    if OPAMP_CELL in cells:
        parts.append("op-amp")
    if BIAS_CELL in cells:
        parts.append("bias")
    if set(LADDER_CELLS) <= cells:
        parts.append("ladders")
    return "extracted " + listed(parts) if parts else "schematic"


def source(name, spec, config):
    """What a row's figure was simulated on: the model, extracted blocks or schematics."""
    bench = spec["figure"].split(".")[0]
    if bench == MODEL_BENCH:
        return "model"
    entry = config["benches"].get(bench)
    if entry is not None and "command" in entry and entry.get("cell"):
        return named_parts(entry["cell"], config)
    if entry is None or "deck" not in entry:
        raise DatasheetError(f"{config['path']}: row {name} needs bench {bench}, which has no deck")
    deck = ROOT / entry["deck"]
    if not deck.is_file():
        raise DatasheetError(f"{deck}: missing")
    parts = extracted_parts(deck.read_text(), config)
    return "extracted " + listed(parts) if parts else "schematic"


# VALUES OF THE RUN

def read_values(path, config):
    """Every line of values.csv as a figure of its row, checked against the configuration."""
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    figures = {}
    seen = set()
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != FIELDS:
            raise DatasheetError(f"{path}:1: header {header}, expected {','.join(FIELDS)}")
        for fields in reader:
            where = f"{path}:{reader.line_num}"
            if len(fields) != len(FIELDS):
                raise DatasheetError(f"{where}: {len(fields)} fields, expected {len(FIELDS)}")
            row, place, text, unit, _ = fields
            spec = config["specs"].get(row)
            if spec is None:
                raise DatasheetError(f"{where}: unknown row {row!r}")
            match = WHERE.match(place)
            if not match:
                raise DatasheetError(f"{where}: unparsed place {place!r}")
            corner = match.group("corner")
            if corner not in config["corners"]:
                raise DatasheetError(f"{where}: unknown corner {corner!r}")
            if corner not in expected_corners(spec, config):
                raise DatasheetError(f"{where}: row {row} is not held at {corner}")
            value = number(text, where)
            if not math.isfinite(value):
                raise DatasheetError(f"{where}: {text!r} is not finite")
            if unit != spec.get("unit", unit):
                raise DatasheetError(f"{where}: unit {unit!r}, the row has {spec['unit']!r}")

            figure = {"row": row, "corner": corner, "value": value, "where": where,
                      "sample": None, "statistic": None, "count": None}
            if match.group("sample"):
                figure["sample"] = int(match.group("sample"))
            if match.group("statistic"):
                figure["statistic"] = match.group("statistic")
                figure["count"] = int(match.group("count"))
            check_place(figure, spec)
            key = (row, corner, figure["sample"], figure["statistic"])
            if key in seen:
                raise DatasheetError(f"{where}: row {row} at {place!r} is listed twice")
            seen.add(key)
            figures.setdefault(row, []).append(figure)
    return figures


def check_place(figure, spec):
    where, samples = figure["where"], spec.get("samples")
    listed_sample = figure["sample"] is not None or figure["statistic"] is not None
    if not samples and listed_sample:
        raise DatasheetError(f"{where}: row {figure['row']} has no mismatch samples")
    if samples and not listed_sample:
        raise DatasheetError(f"{where}: row {figure['row']} needs a sample or a statistic")
    if figure["sample"] is not None and not 1 <= figure["sample"] <= samples:
        raise DatasheetError(f"{where}: sample {figure['sample']} of a row with {samples}")
    if figure["statistic"] is not None:
        if figure["statistic"] != spec.get("statistic"):
            raise DatasheetError(f"{where}: statistic {figure['statistic']}, the row has "
                                 f"{spec.get('statistic', 'none')}")
        if figure["count"] != samples:
            raise DatasheetError(f"{where}: {figure['count']} samples, the row has {samples}")


def expected_corners(spec, config):
    if "corners" in spec:
        return list(spec["corners"])
    return [TYPICAL] if spec.get("samples") else list(config["corners"])


def sample_sigma(values):
    """Sample standard deviation, n - 1 in the denominator, as signoff reports it."""
    return float(np.std(values, ddof=1))


def row_figures(name, spec, figures, config, path, complete=True):
    """One figure for each corner, or for each sample, of a row; a statistic row's samples
    are reduced to their sigma. A pending row need not hold every corner."""
    figures = figures.get(name, [])
    statistic = spec.get("statistic")
    result = []
    for corner in expected_corners(spec, config):
        here = [figure for figure in figures if figure["corner"] == corner]
        reduced = [figure for figure in here if figure["statistic"]]
        samples = [figure for figure in here if figure["sample"] is not None]
        if reduced and samples:
            raise DatasheetError(f"{path}: row {name} at {corner} has samples and a {statistic}")
        if spec.get("samples") and samples and len(samples) != spec["samples"]:
            raise DatasheetError(f"{path}: row {name} at {corner} has {len(samples)} of "
                                 f"{spec['samples']} samples")
        if not here and complete:
            raise DatasheetError(f"{path}: row {name} has no value at {corner}")
        if statistic and samples:
            if statistic != "sigma":
                raise DatasheetError(f"{path}: row {name}: statistic {statistic} is not handled")
            reduced = [dict(samples[0], sample=None, statistic="sigma", count=len(samples),
                            value=sample_sigma([figure["value"] for figure in samples]))]
        result += reduced or here
    return result


# Worst figure: the least value for a row with a lower limit alone, the greatest for an upper
# limit alone or no limit, and with both limits the least margin to either bound (negative past it).
def worst(spec, figures):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return min(figures, key=lambda figure: min(figure["value"] - low, high - figure["value"]))
    if low is not None:
        return min(figures, key=lambda figure: figure["value"])
    return max(figures, key=lambda figure: figure["value"])


def verdict(spec, value):
    low, high = spec.get("min"), spec.get("max")
    if low is None and high is None:
        return "measured"
    held = (low is None or value >= low) and (high is None or value <= high)
    return "met" if held else "missed"


def limit_text(spec):
    low, high, unit = spec.get("min"), spec.get("max"), spec.get("unit", "")
    if low is not None and high is not None:
        return with_unit(f"{low:g} to {high:g}", unit)
    if low is not None:
        return "at least " + with_unit(f"{low:g}", unit)
    if high is not None:
        return "at most " + with_unit(f"{high:g}", unit)
    return "none"


def place_text(figure, spec):
    if figure["statistic"]:
        return f"{figure['corner']}, {figure['statistic']} of {figure['count']} samples"
    if figure["sample"] is not None:
        return f"{figure['corner']} sample {figure['sample']} of {spec['samples']}"
    return figure["corner"]


def about_text(spec):
    """The row's own words, with the signal condition of a bench that reads the supply at rest."""
    about = spec.get("about", "")
    if spec["figure"].split(".")[0] not in AT_REST:
        return about
    head, mark, tail = about.partition(";")
    return f"{head}, with the input at rest{mark}{tail}"


def table_rows(config, figures, pending, values_path):
    rows = []
    for name, spec in config["specs"].items():
        held_open = is_pending(name, pending)
        notes = [note for note, flag in (("stretch", spec.get("stretch")), ("pending", held_open)) if flag]
        kind = source(name, spec, config)
        found = row_figures(name, spec, figures, config, values_path, complete=not held_open)
        if not found:
            value, place, status = "", "", "not measured"
        else:
            found = worst(spec, found)
            value = with_unit(short(found["value"]), spec.get("unit", ""))
            place = place_text(found, spec)
            status = verdict(spec, found["value"])
        if notes:
            status += f" ({', '.join(notes)})"
        rows.append({"name": name, "about": about_text(spec), "limit": limit_text(spec),
                     "worst": value, "place": place, "source": kind, "status": status,
                     "figure": found or None})
    return rows


# MODEL AND WAVE FILES

def read_json(path):
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}:{error.lineno}: {error.msg}") from None


def json_number(value, key, path):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DatasheetError(f"{path}: {key} is {value!r}, not a number")
    return float(value)


def model_number(data, key, path):
    if key not in data:
        raise DatasheetError(f"{path}: no {key}")
    return json_number(data[key], key, path)


def model_series(data, keys, path):
    """Arrays of one group of model.json, of equal length and all finite numbers."""
    arrays = {}
    for key in keys:
        group, name = key.split(".")
        value = data.get(group, {}).get(name) if isinstance(data.get(group), dict) else None
        if not isinstance(value, list) or len(value) < 2:
            raise DatasheetError(f"{path}: {key} is not a list of at least two numbers")
        arrays[name] = np.array([json_number(item, f"{key}[{index}]", path)
                                 for index, item in enumerate(value)])
    if len({len(array) for array in arrays.values()}) != 1:
        raise DatasheetError(f"{path}: {', '.join(keys)} differ in length")
    return arrays


def read_model(path, corner, config):
    data = read_json(path)
    if not isinstance(data, dict):
        raise DatasheetError(f"{path}: not an object")
    if data.get("corner") != corner:
        raise DatasheetError(f"{path}: corner {data.get('corner')!r}, expected {corner}")
    entry = config["corners"][corner]
    if data.get("process") != entry["process"]:
        raise DatasheetError(f"{path}: process {data.get('process')!r}, the corner has {entry['process']}")
    model = {name: model_number(data, name, path)
             for name in ("vdd", "temp", "code", "fc_model_mhz", "fc_transistor_mhz",
                          "cutoff_err_pct", "code10", "fc10_model_mhz", "fc10_transistor_mhz",
                          "cutoff10_err_pct", "noise_1mhz_nv")}
    if abs(model["vdd"] - entry["vdd"]) > 1e-6 or abs(model["temp"] - entry["temp"]) > 1e-6:
        raise DatasheetError(f"{path}: {model['vdd']} V, {model['temp']} C differ from corner {corner}")
    params = data.get("params")
    if not isinstance(params, dict):
        raise DatasheetError(f"{path}: no params")
    model["params"] = {name: json_number(value, f"params.{name}", path) for name, value in params.items()}
    model["response"] = model_series(data, ["response.freq_hz", "response.model_db",
                                            "response.transistor_db"], path)
    model["noise"] = model_series(data, ["noise.freq_hz", "noise.model_nv"], path)
    model["codemap"] = model_series(data, ["codemap.code", "codemap.fc_mhz"], path)
    freq = model["response"]["freq_hz"]
    if not np.any((freq >= BAND[0]) & (freq <= BAND[1])):
        raise DatasheetError(f"{path}: response has no point from 100 kHz to 30 MHz")
    return model


def read_wave(path):
    """Time and differential output of a wrdata file with a time vod header."""
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["time", "vod"]:
        raise DatasheetError(f"{path}:1: header {lines[0].strip() if lines else ''!r}, expected 'time vod'")
    points = []
    for index, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise DatasheetError(f"{path}:{index}: {len(words)} columns, expected 2")
        pair = [number(word, f"{path}:{index}") for word in words]
        if points and pair[0] < points[-1][0]:
            raise DatasheetError(f"{path}:{index}: time runs backwards")
        points.append(pair)
    if len(points) < 2 or not points[0][0] <= ENABLE_EDGE < points[-1][0]:
        raise DatasheetError(f"{path}: the wave does not span the enable edge at 100 ns")
    return np.array(points)


# BENCH FIGURES

def read_printed(path):
    """Every NAME = VALUE line that a bench printed to its log."""
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    figures = {}
    for index, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        match = PRINTED.match(line.strip())
        if not match:
            continue
        name, text = match.groups()
        value = number(text, f"{path}:{index}")
        if name in figures and figures[name] != value:
            raise DatasheetError(f"{path}:{index}: {name} printed twice with different values")
        figures[name] = value
    return figures


def bench_corners(config, bench):
    """Corners at which the run holds a bench: those of its rows, or every corner if it has none."""
    held = set()
    for spec in config["specs"].values():
        if spec["figure"].split(".")[0] == bench and not spec.get("samples"):
            held.update(expected_corners(spec, config))
    return [corner for corner in config["corners"] if corner in held] or list(config["corners"])


def bench_figures(build, config, bench, names):
    """The named figures of a bench's log at each of its corners."""
    result = {}
    for corner in bench_corners(config, bench):
        path = build / "spec" / bench / corner / "run.log"
        figures = read_printed(path)
        missing = [name for name in names if name not in figures]
        if missing:
            raise DatasheetError(f"{path}: no {', '.join(missing)}")
        result[corner] = {name: figures[name] for name in names}
    return result


# AREAS OF DRAWN CELLS

def read_areas(reports):
    """CELL.area_um2 of every report, each cell's area found once or found equal."""
    areas = {}
    for path in reports:
        data = read_json(path)
        figures = data.get("figures") if isinstance(data, dict) else None
        if not isinstance(figures, dict):
            raise DatasheetError(f"{path}: no figures")
        for key, value in figures.items():
            if not key.endswith(".area_um2"):
                continue
            cell = key[:-len(".area_um2")]
            value = json_number(value, key, path)
            if not value > 0:
                raise DatasheetError(f"{path}: {key} is {value:g}, not a positive area")
            if cell in areas and abs(areas[cell][0] - value) > 1e-6 * value:
                raise DatasheetError(f"{path}: {key} is {value:g}, {areas[cell][1]} gives {areas[cell][0]:g}")
            areas.setdefault(cell, (value, path))
    return areas


def sibling_reports(build):
    """report.json of the run and of the other configurations' runs beside it."""
    reports = [build / "report.json"]
    if build.parent.is_dir():
        reports += sorted(path for path in build.parent.glob("*/report.json") if path.parent != build)
    return reports


def cell_areas(config, reports):
    """Area of each cell of the configuration and of its top level, or None where not drawn."""
    areas = read_areas(reports)
    rows = []
    for cell in [*config["cells"], config["name"]]:
        if cell in drawn(config) and cell not in areas:
            raise DatasheetError(f"{config['path']}: {cell} is drawn, but no report gives {cell}.area_um2")
        value, path = areas.get(cell, (None, None))
        rows.append((cell, value, path))
    return rows


# CROSSINGS RECORD

def read_crossings(path, figure):
    """One figure at each crossing from the figures table of the crossings record, or {} if absent."""
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    lines = path.read_text().splitlines()
    try:
        start = lines.index("## Figures")
    except ValueError:
        raise DatasheetError(f"{path}: no figures table") from None
    rows = [line for line in lines[start + 1:] if line.startswith("|")]
    if len(rows) < 2:
        raise DatasheetError(f"{path}: no figures table")
    header = [cell.strip() for cell in rows[0].strip("|").split("|")]
    if header[:2] != ["Figure", "Unit"] or len(header) < 3:
        raise DatasheetError(f"{path}: figures table header {header}")
    for row in rows[2:]:
        cells = [cell.strip() for cell in row.strip("|").split("|")]
        if f"(`{figure}`)" in cells[0]:
            if len(cells) != len(header):
                raise DatasheetError(f"{path}: {figure} has {len(cells)} cells, the header {len(header)}")
            return {name: number(text, f"{path}: {figure} at {name}")
                    for name, text in zip(header[2:], cells[2:])}
    return {}


# VCM DIVIDER

def vcm_divider(path):
    """Resistance of the vcm divider's two halves at tt and 27 C, from the netlist's res_high_po."""
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    halves = {"vdd": [], "vss": []}
    for name, plus, minus, width, length in DIVIDER.findall(path.read_text()):
        ends = {plus.lower(), minus.lower()}
        if "vcm" not in ends or len(ends & set(halves)) != 1:
            continue
        size = [number(word, f"{path}: {name}") for word in (width, length)]
        halves[(ends & set(halves)).pop()].append(filters.res_high_po(*size))
    if not halves["vdd"] or not halves["vss"]:
        raise DatasheetError(f"{path}: no res_high_po from vcm to both vdd and vss")
    upper, lower = (1 / sum(1 / value for value in halves[rail]) for rail in ("vdd", "vss"))
    return upper, lower


# PLOTS

def png(figure):
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI, metadata={"Software": None})
    return buffer.getvalue()


def new_axes():
    figure = Figure(figsize=SIZE, dpi=DPI, layout="constrained")
    FigureCanvasAgg(figure)
    axes = figure.add_subplot()
    axes.grid(True, which="both", alpha=0.3)
    return figure, axes


def plot_response(models):
    figure, axes = new_axes()
    for index, (corner, model) in enumerate(models.items()):
        response = model["response"]
        keep = (response["freq_hz"] >= BAND[0]) & (response["freq_hz"] <= BAND[1])
        freq = response["freq_hz"][keep]
        axes.semilogx(freq, response["transistor_db"][keep], color=f"C{index}",
                      label=f"{corner}, transistors")
        axes.semilogx(freq, response["model_db"][keep], "--", color=f"C{index}", label=f"{corner}, model")
    axes.set_xlim(*BAND)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain (dB)")
    axes.legend(fontsize="small", ncol=2)
    return png(figure)


def transistor_points(model):
    """Codes and transistor cutoffs of the bench's 5 and 10 MHz runs."""
    return [(model["code"], model["fc_transistor_mhz"]), (model["code10"], model["fc10_transistor_mhz"])]


def plot_codemap(models):
    figure, axes = new_axes()
    for index, (corner, model) in enumerate(models.items()):
        axes.plot(model["codemap"]["code"], model["codemap"]["fc_mhz"], color=f"C{index}",
                  label=f"{corner}, model")
        codes, cutoffs = zip(*transistor_points(model))
        axes.plot(codes, cutoffs, "o", color=f"C{index}",
                  label=f"{corner}, transistors at codes {codes[0]:.0f} and {codes[1]:.0f}")
    axes.set_xlim(0, 255)
    axes.set_xlabel("code")
    axes.set_ylabel("cutoff (MHz)")
    axes.legend(fontsize="small", ncol=2)
    return png(figure)


def plot_noise(models):
    figure, axes = new_axes()
    for index, (corner, model) in enumerate(models.items()):
        axes.semilogx(model["noise"]["freq_hz"], model["noise"]["model_nv"], color=f"C{index}", label=corner)
        axes.semilogx([1e6], [model["noise_1mhz_nv"]], "o", color=f"C{index}")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred noise (nV/rtHz)")
    axes.legend(fontsize="small")
    return png(figure)


def plot_wakeup(waves):
    figure, axes = new_axes()
    for index, (corner, wave) in enumerate(waves.items()):
        axes.plot(wave[:, 0] * 1e6, wave[:, 1] * 1e3, color=f"C{index}", label=corner)
    axes.axvline(ENABLE_EDGE * 1e6, color="gray", linestyle=":", label="enable edge")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("differential output (mV)")
    axes.legend(fontsize="small")
    return png(figure)


# DATASHEET

def code_of(value, where):
    if value != int(value) or not 0 <= value <= 255:
        raise DatasheetError(f"{where}: code {value:g} is not one of 0 to 255")
    return int(value)


def model_noise(model, code, where):
    record = {"params": model["params"], "temp": model["temp"]}
    try:
        return model_report.noise_at_code(record, code)
    except ValueError as error:
        raise DatasheetError(f"{where}: {error}") from None


def by_corner(values, unit, digits=short):
    return ", ".join(f"{with_unit(digits(value), unit)} ({corner})" for corner, value in values.items())


def interface_rows(config, interface, transistors):
    wakeup, power, pd = interface["wakeup"], interface["power"], interface["pd"]
    crossings = interface["crossings"]
    upper, lower = interface["divider"]
    rows = [
        ("Enable edge to output within 1% of final, 5 MHz code",
         by_corner({corner: figures["wake_us"] for corner, figures in wakeup.items()}, "us"),
         f"wakeup bench (`wakeup.wake_us`), {transistors}"),
        ("Enable edge to output within 1% of final, 10 MHz code",
         by_corner({corner: figures["wake10_us"] for corner, figures in wakeup.items()}, "us"),
         f"wakeup bench (`wakeup.wake10_us`), {transistors}"),
        ("Enable edge to output within 1% of final, 5 MHz code, at the crossings",
         by_corner(crossings, "us") if crossings else "not recorded",
         f"`{shown(interface['crossings_path'])}` (`wakeup.wake_us`), written by `make crossings` "
         "from its own runs, apart from the sign-off run"),
        ("First enable after the supply rises", FIRST_ENABLE,
         "the wake-up benches start in power-down with `vcm` settled, and no filter bench ramps "
         "the supply"),
        ("Shortest off time between frames", "not measured",
         "no bench turns the filter off and on again"),
        ("Code change", "only while en is low", "a change while en is high was not simulated"),
        ("Input common mode", "VDD/2", "the benches' source, no other common mode was simulated"),
        ("Source impedance", f"{filters.SOURCE:g} Ohm a side", "the benches' source and the model"),
        ("Output load", f"{filters.LOAD / 1e3:g} kOhm differential and {filters.LOAD_CAP * 1e12:g} pF a side",
         "the benches' load and the model"),
        ("Supply current, active, with the input at rest",
         by_corner({corner: figures["pdd_mw"] / config["corners"][corner]["vdd"]
                    for corner, figures in power.items()}, "mA"),
         f"power bench (`power.pdd_mw` over the corner's supply), {transistors}"),
        ("Supply current, power-down", by_corner({corner: figures["idd_ua"] for corner, figures in pd.items()}, "uA"),
         f"pd bench (`pd.idd_ua`) at the corners of its row, {transistors}"),
        ("vcm source resistance",
         f"{upper * lower / (upper + lower) / 1e3:.3g} kOhm ({upper / 1e3:.3g} and {lower / 1e3:.3g} kOhm "
         "to vdd and vss, on in power-down)",
         f"res_high_po of `{shown(interface['netlist'])}` at tt and 27 C, by the model's resistor formula"),
    ]
    for cell, area, path in interface["areas"]:
        label = f"Area, {cell}" + (" (top level)" if cell == config["name"] else "")
        rows.append((label, f"{area:.0f} um2" if area is not None else "not drawn",
                     f"`{shown(path)}` (`{cell}.area_um2`)" if path else ""))
    rows.append(("Pin sides", "not drawn",
                 "the top level is not drawn, and no pin side is planned for it yet"))
    return rows


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def render(config, build, out_dir, rows, models, waves, interface):
    run = f"signoff run {shown(config['path'])}"
    corners = list(config["corners"])
    cells = drawn(config)
    extracted = OPAMP_CELL in cells
    ladders = set(LADDER_CELLS) <= cells
    filter_parts = listed((["op-amp"] if extracted else []) + (["bias"] if BIAS_CELL in cells else [])
                          + (["ladders"] if ladders else []))
    transistors = (f"the transistor filter with the extracted {filter_parts}" if filter_parts
                   else "the transistor filter as a schematic")
    codes = listed(f"{model['code']:.0f} at {corner}" for corner, model in models.items())
    codes10 = ", ".join(f"{model['code']:.0f} and {model['code10']:.0f} at {corner}"
                        for corner, model in models.items())
    layout = os.path.relpath(LAYOUT_PNG, out_dir.resolve())
    ladder_layout = os.path.relpath(LADDER_PNG, out_dir.resolve())
    bias_layout = os.path.relpath(BIAS_PNG, out_dir.resolve())

    lines = [
        "# gusty-chanfilter datasheet",
        "",
        f"This file is generated by `doc/datasheet.py` from the run folder `{shown(build)}`. "
        "Edit the generator, not this file.",
        "",
        DESIGN,
        "",
    ]
    lines += table(["Corner", "Process", "Supply (V)", "Temperature (C)", "Passives"],
                   [(name, entry["process"], entry["vdd"], entry["temp"], entry.get("res", "typical"))
                    for name, entry in config["corners"].items()])

    lines += ["", "## Pins", ""]
    lines += table(["Pin", "Direction", "Function"], PINS)
    lines += ["", "### Code range", "", CODE_RANGE]

    lines += [
        "", "## Interface", "",
        f"The timing and supply figures are from `{run}` on {transistors}. The areas are those that "
        "the sign-off reports of the drawn cells give, and a cell with no layout is marked not drawn.",
        "",
    ]
    lines += table(["Item", "Value", "From"], interface_rows(config, interface, transistors))
    lines += ["", SWING_POWER]

    tune = interface["tune"]
    lines += [
        "", "## Cutoff codes", "",
        f"The 5 and 10 MHz codes are those that the tune bench's search picked on {transistors}, "
        f"from `{run}`. The model's picks from its own code map are given beside them. A code "
        "for the macro is taken from the tune bench's columns. " + CODE_TEMPERATURE,
        "",
    ]
    lines += table(["Corner", "5 MHz code", "Model's 5 MHz code", "10 MHz code", "Model's 10 MHz code"],
                   [(corner, f"{tune[corner]['code5']:.0f}", f"{models[corner]['code']:.0f}",
                     f"{tune[corner]['code10']:.0f}", f"{models[corner]['code10']:.0f}")
                    for corner in corners if corner in tune])

    lines += [
        "", "## Specification", "",
        f"Every row was judged by `{run}` at the corners above, or at those that the row names. "
        "A row with mismatch samples is run at the typical corner. The worst figure is the least "
        "value for a row with a lower limit alone, the greatest for an upper limit or none, and for "
        "a row with both limits the value with the least margin to either bound. A row judged by its "
        "sigma gives the sample standard deviation (n - 1 in the denominator) of its mismatch samples, "
        "and every other sampled row gives its worst sample.",
        "",
        "The source says what the row's bench simulated. "
        + (f"The filter benches simulate the {filter_parts} extracted from their layouts "
           "(capacitance only) with the rest of the circuit as a schematic. " if filter_parts else
           "The filter benches simulate schematics, as no block has a layout in the configuration. ")
        + ("The op-amp benches simulate the extracted op-amp core. " if extracted else "")
        + ("The ladder bench simulates one extracted ladder. " if ladders else "")
        + "The bias bench simulates its schematic, and the model row compares the "
        "Python model with the transistor filter. Rows on the pending list are marked pending.",
        "",
    ]
    lines += table(["Row", "About", "Limit", "Worst", "Corner", "Source", "Status"],
                   [(f"`{row['name']}`", row["about"], row["limit"], row["worst"], row["place"],
                     row["source"], row["status"]) for row in rows])

    lines += ["", "## Model", "",
              "The model bench runs the Python model and the transistor filter at each corner at "
              "the codes that the model picks for 5 and 10 MHz. The parameters are listed by the "
              "names that the bench wrote.", ""]
    summary = [
        ("model's 5 MHz code", "", "code"),
        ("model cutoff", "MHz", "fc_model_mhz"),
        ("transistor cutoff", "MHz", "fc_transistor_mhz"),
        ("cutoff error", "%", "cutoff_err_pct"),
        ("model's 10 MHz code", "", "code10"),
        ("model cutoff at the model's 10 MHz code", "MHz", "fc10_model_mhz"),
        ("transistor cutoff at the model's 10 MHz code", "MHz", "fc10_transistor_mhz"),
        ("cutoff error at the model's 10 MHz code", "%", "cutoff10_err_pct"),
        ("model noise at 1 MHz at the model's 5 MHz code", "nV/rtHz", "noise_1mhz_nv"),
    ]
    cells = [(label, unit, *(short(models[corner][key]) for corner in corners)) for label, unit, key in summary]
    names = list(dict.fromkeys(name for model in models.values() for name in model["params"]))
    cells += [(f"`{name}`", "", *(short(models[corner]["params"][name]) if name in models[corner]["params"]
                                  else "" for corner in corners)) for name in names]
    lines += table(["Figure", "Unit", *corners], cells)

    noise = interface["noise"]
    lines += [
        "", "### Noise at the transistors' code", "",
        f"The noise bench of `{run}` searched its own 5 MHz code and ran `.noise` on {transistors}. "
        "The model's noise at 1 MHz is evaluated at that same code from the parameters that the model "
        "bench fitted at the corner, with the op-amp's input noise held at its 1 MHz value.",
        "",
    ]
    lines += table(["Corner", "Code", "Transistors (nV/rtHz)", "Model (nV/rtHz)", "Model against transistors (%)"],
                   [(corner, f"{figures['code']:.0f}", short(figures["vn1m_nv"]), short(figures["model_nv"]),
                     f"{(figures['model_nv'] / figures['vn1m_nv'] - 1) * 100:+.2f}")
                    for corner, figures in noise.items()])

    lines += [
        "", "## Plots", "",
        "### Response", "",
        "![response at each corner](datasheet_response.png)", "",
        f"Gain against frequency from `{run}`, model bench at {listed(corners)}. Solid lines are "
        f"{transistors} and dashed lines the model, both at the model's 5 MHz code ({codes}).",
        "",
        "### Code map", "",
        "![cutoff against code](datasheet_codemap.png)", "",
        f"Model cutoff against code from `{run}`, model bench at {listed(corners)}. The dots are "
        f"{transistors} at the model's 5 and 10 MHz codes ({codes10}).",
        "",
        "### Noise", "",
        "![input-referred noise](datasheet_noise.png)", "",
        f"Input-referred noise spectrum of the model from `{run}`, model bench at {listed(corners)}, "
        "with the 1 MHz figure marked.",
        "",
        "### Wake-up", "",
        "![wake-up transient](datasheet_wakeup.png)", "",
        f"Differential output after the enable edge at 100 ns with 100 mV DC held at the input, from "
        f"`{run}`, wakeup bench at {listed(waves)}, on {transistors}.",
        "",
        "### Layout", "",
        f"![op-amp layout]({layout})", "",
        "The drawn op-amp, rendered from the GDS of `make layout` by `make layout_png`. Its MIM "
        "capacitors (cap_mim_m3_2) lie over the transistor rows, and its res_high_po serpentines "
        "below them.",
        "",
        f"![bias layout]({bias_layout})", "",
        "The drawn bias block, rendered the same way.",
        "",
        f"![ladder layout]({ladder_layout})", "",
        "The drawn ladder of 2500 Ohm units, rendered the same way. The other three ladders differ "
        "in their resistor lengths and switch widths. The integrators' capacitors and leads and the "
        "rest of the top level are still schematics.",
    ]
    return "\n".join(lines) + "\n"


def read_interface(build, config, models, crossings_path, netlist):
    """Bench figures, crossings, areas and divider of the interface and code tables."""
    interface = {
        "tune": bench_figures(build, config, "tune", ["code5", "code10"]),
        "wakeup": bench_figures(build, config, "wakeup", ["wake_us", "wake10_us"]),
        "power": bench_figures(build, config, "power", ["pdd_mw"]),
        "pd": bench_figures(build, config, "pd", ["idd_ua"]),
        "noise": bench_figures(build, config, "noise", ["code", "vn1m_nv"]),
        "crossings": read_crossings(crossings_path, "wakeup.wake_us"),
        "crossings_path": crossings_path,
        "areas": cell_areas(config, sibling_reports(build)),
        "divider": vcm_divider(netlist),
        "netlist": netlist,
    }
    for corner, figures in interface["tune"].items():
        where = build / "spec" / "tune" / corner / "run.log"
        for name in ("code5", "code10"):
            code_of(figures[name], where)
    for corner, figures in interface["noise"].items():
        where = build / "spec" / "noise" / corner / "run.log"
        if corner not in models:
            raise DatasheetError(f"{where}: no model record at {corner}")
        figures["model_nv"] = model_noise(models[corner], code_of(figures["code"], where), where)
    return interface


def build_datasheet(build, out_dir, config_path=CONFIG, pending_path=PENDING,
                    crossings_path=CROSSINGS, netlist=NETLIST):
    """Text and plots of the datasheet, all read and checked before anything is written."""
    config = read_config(config_path)
    pending = read_pending(pending_path, config["name"])
    values_path = build / "spec" / "values.csv"
    figures = read_values(values_path, config)
    rows = table_rows(config, figures, pending, values_path)
    corners = list(config["corners"])
    models = {corner: read_model(build / "spec" / "model" / corner / "model.json", corner, config)
              for corner in corners}
    waves = {corner: read_wave(build / "spec" / "wakeup" / corner / "wakeup_wave.txt") for corner in corners}
    interface = read_interface(build, config, models, crossings_path, netlist)
    for picture in (LAYOUT_PNG, BIAS_PNG, LADDER_PNG):
        if not picture.is_file():
            raise DatasheetError(f"{picture}: missing")
    files = {
        "datasheet.md": render(config, build, out_dir, rows, models, waves, interface).encode(),
        "datasheet_response.png": plot_response(models),
        "datasheet_codemap.png": plot_codemap(models),
        "datasheet_noise.png": plot_noise(models),
        "datasheet_wakeup.png": plot_wakeup(waves),
    }
    return files, rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet from a signoff run folder.")
    parser.add_argument("build", type=pathlib.Path, help="run folder, build/signoff/chanfilter")
    parser.add_argument("out", type=pathlib.Path, help="folder for datasheet.md and its plots")
    parser.add_argument("--config", type=pathlib.Path, default=CONFIG, help="configuration of the run")
    parser.add_argument("--pending", type=pathlib.Path, default=PENDING, help="pending list of the project")
    parser.add_argument("--crossings", type=pathlib.Path, default=CROSSINGS, help="crossings record")
    args = parser.parse_args(argv)
    try:
        files, _ = build_datasheet(args.build, args.out, args.config, args.pending, args.crossings)
    except (DatasheetError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    args.out.mkdir(parents=True, exist_ok=True)
    for name, content in files.items():
        (args.out / name).write_bytes(content)
    return 0


if __name__ == "__main__":
    sys.exit(main())
