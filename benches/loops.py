import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import loopgain  # noqa: E402
from model import spice  # noqa: E402

FILTER = ROOT / "circuits" / "chanfilter.spice"
FIXTURE = ROOT / "benches" / "fixture.inc"
INTEGRATORS = (1, 2, 3, 4, 5)
SWEEP = (100e3, 10e9, 20)
TOP_CODE = 199
MOST_LEGS_CODE = 191   # the most legs on near the top code
MODES = {"dm": -0.5, "cm": 0.5}   # AC magnitude of the n side against 0.5 on the p side

AMP_LINE = re.compile(r"xamp(\d+)$", re.IGNORECASE)


class BenchError(RuntimeError):
    pass


# PROBED NETLISTS
def _unused(text, node):
    if re.search(rf"(^|\s){re.escape(node)}(\s|$)", text, re.IGNORECASE | re.MULTILINE):
        raise BenchError(f"node {node} is already in the netlist")


def _sources(stem, node, broken, ground="vss"):
    return [f"v{stem} {broken} {node} dc 0 ac 0", f"i{stem} {ground} {broken} dc 0 ac 0"]


def integrators(text):
    """The five op-amps of the filter, each broken at its outputs by the probe."""
    found = []
    for number, line in enumerate(text.splitlines()):
        fields = line.partition("$")[0].split()
        if not fields or fields[-1].lower() != "opamp":
            continue
        match = AMP_LINE.match(fields[0])
        if not match or int(match.group(1)) not in INTEGRATORS or int(match.group(1)) in found:
            raise BenchError(f"line {number + 1}: {line.strip()!r} is not a new op-amp of the five")
        found.append(int(match.group(1)))
    if sorted(found) != list(INTEGRATORS):
        names = ", ".join(f"xamp{index}" for index in sorted(found)) or "none"
        raise BenchError(f"the filter needs exactly the op-amps xamp1 to xamp5, found {names}")
    return sorted(found)


def probe_opamp(text, cell="opamp"):
    """The cells' netlist with the op-amp's MOSFETs moved off its outputs onto NODE_core.

    Probe sources join NODE_core to the output pins. The output common-mode sense and the
    output wiring stay on the pins, so the break opens the common-mode loop too. This works
    on the drawn leaf's extracted netlist and on its schematic alike. Returns the probed text
    and the output pair.
    """
    lines = re.sub(r"\n\+", " ", text).splitlines()
    starts = [number for number, line in enumerate(lines)
              if line.lower().split()[:2] == [".subckt", cell]]
    if len(starts) != 1:
        raise BenchError(f"the cells' netlist needs exactly one subcircuit {cell}")
    ends = [number for number in range(starts[0], len(lines)) if lines[number].lower().startswith(".ends")]
    if not ends:
        raise BenchError(f"subcircuit {cell} has no .ends")
    first, last = starts[0], ends[0]
    ports = lines[first].split()[2:]
    if len(ports) < 4:
        raise BenchError(f"subcircuit {cell} has too few ports")
    positive, negative = ports[2:4]
    for node in (positive, negative):
        _unused("\n".join(lines[first:last]), f"{node}_core")
    moved = {positive: f"{positive}_core", negative: f"{negative}_core"}
    count = 0
    for number in range(first + 1, last):
        fields = lines[number].split()
        if len(fields) < 6 or not fields[0].lower().startswith("x") or "fet" not in fields[5]:
            continue
        terminals = [moved.get(node, node) for node in fields[1:5]]
        count += terminals != fields[1:5]
        lines[number] = " ".join(fields[:1] + terminals + fields[5:])
    if count == 0:
        raise BenchError(f"no MOSFET of {cell} is on {positive} or {negative}")
    sources = _sources("prbp", positive, moved[positive]) + _sources("prbn", negative, moved[negative])
    lines[last:last] = sources
    return "\n".join(lines) + "\n", (positive, negative)


# PROBE SITES
# Every run breaks the loop between an op-amp's MOSFETs and its output pins. The output
# common-mode sense hangs on the pins, so only there does the common-mode loop open, and
# a second probe in series at the pins kept Newton from converging at ss_cold without
# gmin stepping. A site names the sources with {} for the side.
def output_site(index, pair):
    return {"v": f"v.xdut.xamp{index}.vprb{{}}", "i": f"i.xdut.xamp{index}.iprb{{}}",
            "nodes": tuple(f"xdut.xamp{index}.{node}_core" for node in pair)}


def sites(indices, outputs):
    return {(index, mode): output_site(index, outputs) for index in indices for mode in MODES}


# CONTROL TEXT
def run_name(label, index, mode, injection):
    return f"loop_{label}_{index}_{mode}_{injection}.txt"


def saves(probes):
    """A save line of the probe currents and driver-side voltages, which the runs read."""
    names = []
    for site in probes.values():
        names += [site["v"].format(side) + "#branch" for side in "pn"] + list(site["nodes"])
    return [f"save {' '.join(dict.fromkeys(names))}"]


def probe_runs(label, probes, sweep=SWEEP):
    """Control lines of the voltage and current injections at each site."""
    start, stop, points = sweep
    lines = []
    for (index, mode), site in probes.items():
        sign = MODES[mode]
        combine = "-" if sign < 0 else "+"
        current = [f"i({site['v'].format(side)})" for side in "pn"]
        positive, negative = site["nodes"]
        for injection in ("v", "i"):
            source = site[injection]
            lines += [
                f"alter @{source.format('p')}[acmag] = 0.5",
                f"alter @{source.format('n')}[acmag] = {sign}",
                f"ac dec {points} {start:g} {stop:g}",
                f"let probe_i = {current[0]} {combine} {current[1]}",
                f"let probe_v = v({positive}) {combine} v({negative})",
                f"wrdata {run_name(label, index, mode, injection)} probe_i probe_v",
                f"alter @{source.format('p')}[acmag] = 0",
                f"alter @{source.format('n')}[acmag] = 0",
                "set probeplot = $curplot",
                "setplot const",
                "destroy $probeplot",
            ]
    return lines


def code_lines(code):
    """Control lines that put a fixed code on the code pins."""
    if not 0 <= code <= 255:
        raise BenchError(f"code {code} is outside 0 to 255")
    lines = ["let vsup = @vsupply[dc]"]
    for bit in range(8):
        level = "$&vsup" if code >> bit & 1 else "0"
        lines.append(f"alter @vcode{bit}[dc] = {level}")
    return lines


def control(lines):
    return [".control", *lines, ".endc"]


def body(probes):
    """Deck lines after the corner's header and netlist."""
    search = f".include {ROOT / 'benches' / 'search.inc'}"
    seed = f".include {ROOT / 'benches' / 'seed10.inc'}"

    # The input drive is off during the probe runs, so the probes are the only excitation.
    # Left on, it hides the loop below a few MHz. The searches need it back on.
    quiet = ["alter @vdiff[acmag] = 0"]
    drive = ["alter @vdiff[acmag] = 1"]

    lines = [f".include {FILTER}", f".include {FIXTURE}", ".options klu", "vdiff vdiff 0 dc 0 ac 1"]
    lines += control(["set num_threads=1", "set wr_singlescale", "set wr_vecnames", *saves(probes),
                      "let target = 5e6"])
    lines += [search]
    lines += control(["let code5 = best", 'echo "code5 = $&code5"', *quiet, *probe_runs("code5", probes)])
    lines += control(drive)
    lines += [seed, search]
    lines += control(["let code10 = best", 'echo "code10 = $&code10"', *quiet, *probe_runs("code10", probes),
                      *code_lines(TOP_CODE), *probe_runs("top", probes),
                      *code_lines(MOST_LEGS_CODE), *probe_runs("legs", probes)])
    return lines


# MARGINS
def code_sets(code5, code10):
    return {"code5": code5, "code10": code10, "top": TOP_CODE, "legs": MOST_LEGS_CODE}


def log_crossings(loop, crossings, margin_at):
    if not crossings:
        print(f"crossing: {loop}: |T| never crosses 1")
    for unity, phase, falling in crossings:
        way = "falls" if falling else "rises"
        note = "" if unity == margin_at else ", a dip under the margin crossing"
        print(f"crossing: {loop}: |T| {way} through 1 at {unity / 1e6:.4g} MHz, phase {phase:.1f} deg{note}")


def margins(folder, codes):
    """Phase and gain margins of every loop, with every unity crossing logged."""
    rows = []
    for label, code in codes.items():
        for index in INTEGRATORS:
            row = {"label": label, "code": code, "integrator": index}
            for mode in MODES:
                freq, gain = loopgain.read_loop(folder / run_name(label, index, mode, "v"),
                                                folder / run_name(label, index, mode, "i"), SWEEP)
                margin_at = None
                try:
                    row[f"{mode}_pm"], margin_at = loopgain.phase_margin(freq, gain)
                finally:
                    log_crossings(f"integrator {index} {mode} at {label} (code {code})",
                                  loopgain.unity_crossings(freq, gain), margin_at)
                if mode == "dm":
                    row["dm_gm"], crossing = loopgain.gain_margin(freq, gain)
                    if crossing == freq[-1]:
                        print(f"gain margin: integrator {index} at {label} (code {code}): the phase stays "
                              f"short of -180 deg up to {crossing / 1e9:g} GHz, so "
                              f"{row['dm_gm']:.1f} dB there is a bound below the margin")
            rows.append(row)
    return rows


def report(rows):
    print("loop margins: integrator, code set, code, differential phase margin (deg), "
          "differential gain margin (dB), common-mode phase margin (deg)")
    for row in rows:
        print(f"  {row['integrator']}  {row['label']:<6} {row['code']:>3}  {row['dm_pm']:7.2f}  "
              f"{row['dm_gm']:7.2f}  {row['cm_pm']:7.2f}")
    figures = {}
    for figure, key in (("loop_pm_deg", "dm_pm"), ("loop_gm_db", "dm_gm"), ("loop_cm_pm_deg", "cm_pm")):
        where, value = loopgain.least((row, row[key]) for row in rows)
        figures[figure] = value
        print(f"least {figure}: integrator {where['integrator']} at {where['label']} (code {where['code']})")
    return figures


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], pathlib.Path(os.environ["SIGNOFF_DIR"])


def main():
    header, netlist, folder = environment()
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("loop_*.txt"):
        stale.unlink()

    indices = integrators(FILTER.read_text())
    probed, outputs = probe_opamp(pathlib.Path(netlist).read_text())
    cells_path = folder / "cells_probed.spice"
    cells_path.write_text(probed)

    probes = sites(indices, outputs)
    text = spice.deck("loop gains of the five integrators in place", ROOT, header, cells_path, [],
                      body(probes))
    figures = spice.run(text, folder, "loops", ROOT)
    code5, code10 = (int(value) for value in spice.need(figures, ["code5", "code10"], "loops"))

    rows = margins(folder, code_sets(code5, code10))
    printed = report(rows)
    printed["code5"] = code5
    printed["code10"] = code10
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spice.SimulationFailed, loopgain.BadLoop) as problem:
        print(f"loops bench: {problem}", file=sys.stderr)
        sys.exit(1)
