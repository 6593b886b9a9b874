import argparse
import csv
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "benches" / "crossings.toml"
CROSSINGS = ["ss_hot_high", "ff_hot_low_vdd", "ss_cold_low", "ff_cold_high"]
BENCHES = ["opamp_ac", "opamp_tran", "bias", "r2r", "tune", "ac", "noise", "wakeup", "code0"]

# Figures of the record, in the order of its table: bench, figure, label, unit
FIGURES = [
    ("tune", "code5", "5 MHz code", ""),
    ("tune", "err5_pct", "cutoff error of the 5 MHz code", "%"),
    ("tune", "code10", "10 MHz code", ""),
    ("tune", "err10_pct", "cutoff error of the 10 MHz code", "%"),
    ("tune", "ripple10_db", "passband ripple at the 10 MHz code", "dB"),
    ("ac", "gain1m_db", "gain at 1 MHz", "dB"),
    ("ac", "ripple_db", "passband ripple", "dB"),
    ("ac", "rej2fc_db", "rejection at 2 fc", "dB"),
    ("noise", "vn1m_nv", "input noise at 1 MHz", "nV/rtHz"),
    ("noise", "opamp_share_pct", "op-amp share of the noise", "%"),
    ("wakeup", "wake_us", "wake-up to 1%", "us"),
    ("wakeup", "ocm_err_mv", "output common mode off vcm after wake-up", "mV"),
    ("wakeup", "vcm_dev_mv", "largest move of vcm at wake-up", "mV"),
    ("wakeup", "ocm_peak_mv", "largest integrator common-mode deviation at wake-up", "mV"),
    ("code0", "ocm_err_mv", "output common mode off vcm at code 0", "mV"),
    ("opamp_ac", "ugf_mhz", "op-amp UGF into 2 pF differential", "MHz"),
    ("opamp_ac", "pm_deg", "op-amp phase margin", "deg"),
    ("opamp_ac", "a0_db", "op-amp DC gain", "dB"),
    ("bias", "start_us", "bias start", "us"),
    ("r2r", "ron_pct", "MSB switch resistance, share of 2R", "%"),
]

SUMMARY = re.compile(r"^(\w+) (\w+): (.+)$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class RecordError(Exception):
    pass


def read_config(path):
    """Corners and rows of a configuration and of the files that it includes."""
    data = tomllib.loads(path.read_text())
    corners, specs = {}, {}
    include = data.get("include")
    if include:
        corners, specs = read_config(ROOT / include)
    for corner in data.get("corner", []):
        corners[corner["name"]] = corner
    for spec in data.get("spec", []):
        specs[spec["name"]] = spec
    return corners, specs


def expected_rows(specs, bench):
    """Rows that a run of the bench with --samples 0 must leave."""
    return sorted(name for name, spec in specs.items()
                  if spec["figure"].split(".")[0] == bench and not spec.get("samples"))


def read_summary(log, bench, corner):
    """Figures from the line that signoff sim prints for one bench at one corner."""
    if not log.is_file():
        raise RecordError(f"{log}: missing")
    for line in log.read_text().splitlines():
        match = SUMMARY.match(line.strip())
        if match and match.group(1) == bench and match.group(2) == corner:
            figures = {}
            for item in match.group(3).split(", "):
                name, _, value = item.partition("=")
                if not name or not value:
                    raise RecordError(f"{log}: unparsed figure {item!r}")
                figures[name] = value
            return figures
    raise RecordError(f"{log}: no figures of {bench} at {corner}")


def read_rows(folder, expected):
    """Rows of one run, from spec/values.csv, with their status from spec/table.md."""
    values = folder / "spec" / "values.csv"
    table = folder / "spec" / "table.md"
    for path in (values, table):
        if not path.is_file():
            raise RecordError(f"{path}: missing")
    with values.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    if rows and set(rows[0]) != {"row", "where", "value", "unit", "netlist"}:
        raise RecordError(f"{values}: unparsed")
    if sorted(row["row"] for row in rows) != expected:
        raise RecordError(f"{values}: rows {[row['row'] for row in rows]}, expected {expected}")
    lines = [line for line in table.read_text().splitlines() if line.startswith("|")]
    header = [cell.strip() for cell in lines[0].strip("|").split("|")] if lines else []
    if "Worst" not in header or "Status" not in header:
        raise RecordError(f"{table}: unparsed")
    statuses = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines[2:]]
    if len(statuses) != len(rows):
        raise RecordError(f"{table}: {len(statuses)} rows against {len(rows)} in {values}")

    # The two files list the rows in the same order; each pair must carry the same value.
    for row, cells in zip(rows, statuses):
        if not NUMBER.match(row["value"]) or not NUMBER.match(cells[header.index("Worst")]):
            raise RecordError(f"{folder}: row {row['row']} has no number")
        worst = float(cells[header.index("Worst")])
        value = float(row["value"])
        if abs(worst - value) > 1e-3 * max(abs(value), 1e-9):
            raise RecordError(f"{folder}: row {row['row']} differs between values.csv and table.md")
        row["status"] = cells[header.index("Status")]
    return rows


def number(text, where):
    if not NUMBER.match(text):
        raise RecordError(f"{where}: {text!r} is not one number")
    return float(text)


def collect(runs, specs):
    figures = {}
    rows = []
    for corner in CROSSINGS:
        for bench in BENCHES:
            summary = read_summary(runs / corner / f"{bench}.log", bench, corner)
            figures[corner, bench] = summary
            for row in read_rows(runs / corner / bench, expected_rows(specs, bench)):
                if row["where"] != corner:
                    raise RecordError(f"{runs / corner / bench}: row {row['row']} at {row['where']}")
                rows.append((corner, bench, row))
    return figures, rows


def held_at(spec):
    return ", ".join(spec["corners"]) if "corners" in spec else "every corner"


def render(corners, specs, figures, rows):
    lines = [
        "# Crossings",
        "",
        "This file is generated by `doc/crossings.py` from the runs of `make crossings`. "
        "Edit the generator, not this file.",
        "",
        "Each block's shortest bench and the filter benches of this record ran once with "
        "`signoff sim benches/crossings.toml BENCH --corner CROSSING`, with the op-amp core "
        "and the four ladder leaves extracted from their layouts and every other block as a "
        "schematic. signoff words each "
        "row status as on the schematic all the same. The figures are as signoff printed them. "
        "A run at one crossing judges every row of its bench there, including rows that "
        "the project configuration holds at fewer corners.",
        "",
        "| Crossing | Process | Supply (V) | Temperature (C) | Passives |",
        "|---|---|---|---|---|",
    ]
    for corner in CROSSINGS:
        if corner not in corners:
            raise RecordError(f"{CONFIG}: no corner {corner}")
        entry = corners[corner]
        lines.append(f"| {corner} | {entry['process']} | {entry['vdd']} | {entry['temp']} "
                     f"| {entry.get('res', 'typical')} |")

    lines += ["", "## Figures", "",
              "| Figure | Unit | " + " | ".join(CROSSINGS) + " |",
              "|---|---|" + "---|" * len(CROSSINGS)]
    for bench, name, label, unit in FIGURES:
        cells = []
        for corner in CROSSINGS:
            summary = figures[corner, bench]
            if name not in summary:
                raise RecordError(f"{bench} at {corner}: no figure {name}")
            cells.append(f"{number(summary[name], f'{bench}.{name} at {corner}'):.4g}")
        lines.append(f"| {label} (`{bench}.{name}`) | {unit} | " + " | ".join(cells) + " |")

    lines += ["", "## Rows", "",
              "| Row | Held at | Crossing | Value | Unit | Status |",
              "|---|---|---|---|---|---|"]
    for corner, bench, row in sorted(rows, key=lambda item: (item[2]["row"], CROSSINGS.index(item[0]))):
        value = number(row["value"], f"row {row['row']} at {corner}")
        lines.append(f"| {row['row']} | {held_at(specs[row['row']])} | {corner} | {value:.4g} "
                     f"| {row['unit']} | {row['status']} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the crossing record from make crossings.")
    parser.add_argument("--list", action="store_true", help="print the runs that the record needs")
    parser.add_argument("runs", type=pathlib.Path, nargs="?", help="folder with CROSSING/BENCH runs and logs")
    parser.add_argument("record", type=pathlib.Path, nargs="?", help="the Markdown file to write")
    args = parser.parse_args(argv)
    if args.list:
        for corner in CROSSINGS:
            for bench in BENCHES:
                print(corner, bench)
        return 0
    if args.runs is None or args.record is None:
        parser.error("the runs folder and the record are needed")
    try:
        corners, specs = read_config(CONFIG)
        figures, rows = collect(args.runs, specs)
        text = render(corners, specs, figures, rows)
    except (RecordError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    args.record.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
