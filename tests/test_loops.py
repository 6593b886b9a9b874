import math
import sys

import numpy as np
import pytest
from scipy.optimize import brentq

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import loopgain  # noqa: E402
import loops  # noqa: E402

FREQ = np.geomspace(100e3, 10e9, 101)


# ANALYTIC LOOPS
# Two poles and a delay, scaled so that |T| = 1 at 100 MHz with 60 deg of phase margin.
POLE_ONE = 1e6
POLE_TWO = 200e6
UNITY = 100e6
DELAY = (120 - math.degrees(math.atan(UNITY / POLE_ONE) + math.atan(UNITY / POLE_TWO))) / (360 * UNITY)


def shape(freq):
    freq = np.asarray(freq, dtype=float)
    return np.exp(-2j * np.pi * freq * DELAY) / ((1 + 1j * freq / POLE_ONE) * (1 + 1j * freq / POLE_TWO))


GAIN = 1 / abs(shape(UNITY))


def reference_gain_margin():
    """Gain margin of the analytic loop, from its exact -180 deg crossing above the unity crossing."""
    def phase(freq):
        return math.degrees(math.atan(freq / POLE_ONE) + math.atan(freq / POLE_TWO)
                            + 2 * math.pi * freq * DELAY) - 180
    crossing = brentq(phase, UNITY, 10e9)
    return -20 * math.log10(GAIN * abs(shape(crossing)))


def test_margins_of_a_known_loop():
    gain = GAIN * shape(FREQ)
    margin, unity = loopgain.phase_margin(FREQ, gain)
    assert margin == pytest.approx(60.0, abs=0.3)
    assert unity == pytest.approx(UNITY, rel=0.01)
    expected = reference_gain_margin()
    assert 5 < expected < 30
    assert loopgain.gain_margin(FREQ, gain)[0] == pytest.approx(expected, abs=0.2)


def test_gain_margin_takes_the_first_phase_crossing():
    # A lead bump of 60 deg at 1.5 GHz lifts the phase back over -180 deg for a while.
    bump = np.exp(1j * np.radians(60) * np.exp(-(np.log10(FREQ / 1.5e9) / 0.15) ** 2))
    gain = GAIN * shape(FREQ) * bump
    assert len(loopgain.phase_crossings(FREQ, gain)) == 3
    assert loopgain.gain_margin(FREQ, gain)[0] == pytest.approx(reference_gain_margin(), abs=0.2)


def test_margins_of_an_unstable_loop_are_negative():
    excess_db = reference_gain_margin() + 6
    gain = GAIN * 10 ** (excess_db / 20) * shape(FREQ)
    margin, _ = loopgain.phase_margin(FREQ, gain)
    assert margin < -5
    assert loopgain.gain_margin(FREQ, gain)[0] == pytest.approx(-6.0, abs=0.2)


def test_phase_starts_in_its_window():
    for start in (-269.0, -181.0, -179.0, 0.0, 89.0):
        gain = np.exp(1j * np.radians(start - 10 * np.arange(5)))
        assert loopgain.phase_deg(gain)[0] == pytest.approx(start)


def test_no_unity_crossing_raises():
    with pytest.raises(loopgain.BadLoop, match="never falls"):
        loopgain.phase_margin(FREQ, 0.5 * shape(FREQ))
    with pytest.raises(loopgain.BadLoop, match="top of the sweep"):
        loopgain.phase_margin(FREQ, 2 + 0 * shape(FREQ))


def test_gain_margin_without_phase_crossing_is_bounded_at_the_top():
    two_pole = 47.6 / ((1 + 1j * FREQ / 1e6) * (1 + 1j * FREQ / 20e6))
    assert loopgain.phase_margin(FREQ, two_pole)[0] > 30
    bound, where = loopgain.gain_margin(FREQ, two_pole)
    assert where == FREQ[-1]
    assert bound == pytest.approx(-20 * math.log10(abs(two_pole[-1])), abs=1e-9)


# LEAST OVER LOOPS
def rows(first, second):
    return [{"label": label, "code": code, "integrator": index, "dm_pm": pm, "dm_gm": gm, "cm_pm": cm}
            for label, code, index, pm, gm, cm in (first, second)]


@pytest.mark.parametrize("order", [1, -1])
def test_least_margin_whichever_comes_first(capsys, order):
    weak = ("code10", 131, 4, 48.5, 21.0, 70.0)
    strong = ("top", 200, 2, 62.0, 12.5, 55.0)
    figures = loops.report(rows(*(weak, strong)[::order]))
    assert figures == {"loop_pm_deg": 48.5, "loop_gm_db": 12.5, "loop_cm_pm_deg": 55.0}
    printed = capsys.readouterr().out
    assert "least loop_pm_deg: integrator 4 at code10 (code 131)" in printed
    assert "least loop_gm_db: integrator 2 at top (code 200)" in printed
    assert loopgain.least([("a", 3.0), ("b", -1.0)][::order]) == ("b", -1.0)


# PROBED FILTER
def test_filter_has_five_opamps():
    assert loops.integrators((ROOT / "circuits" / "chanfilter.spice").read_text()) == [1, 2, 3, 4, 5]


def test_a_filter_without_five_opamps_is_refused():
    text = (ROOT / "circuits" / "chanfilter.spice").read_text()
    missing = "\n".join(line for line in text.splitlines() if not line.startswith("xamp3 "))
    with pytest.raises(loops.BenchError, match="xamp1, xamp2, xamp4, xamp5"):
        loops.integrators(missing)
    doubled = text.replace("xamp2 sp2", "xamp1 sp2")
    with pytest.raises(loops.BenchError, match="not a new op-amp"):
        loops.integrators(doubled)


# A drawn leaf as Magic writes it: a continued line, a sense resistor and a wiring capacitor
# on the output, and a gate on the output, which must move with the MOSFETs.
EXTRACTED = """* opamp, extracted by Magic
.subckt opamp inp inn outp outn vcm ibias en enb vdd vss
X0 outp d1p vdd vdd sky130_fd_pr__pfet_01v8 ad=1.5 pd=9.8 as=1.5 ps=9.8
+ w=9.5 l=0.35
X1 vdd d1n outn vdd sky130_fd_pr__pfet_01v8 ad=1.5 pd=9.8 as=1.5 ps=9.8 w=9.5 l=0.35
X2 vsense outp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
X3 outp vsense vss sky130_fd_pr__res_high_po w=0.35 l=70
X4 outn vsense vss sky130_fd_pr__res_high_po w=0.35 l=70
C0 outp vss 12.5f
.ends
.subckt other outp outn
X0 outp outn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
"""


def test_probe_moves_the_mosfets_off_the_outputs():
    probed, outputs = loops.probe_opamp(EXTRACTED)
    assert outputs == ("outp", "outn")
    lines = probed.splitlines()
    assert lines[2].split()[1:5] == ["outp_core", "d1p", "vdd", "vdd"]
    assert lines[2].endswith("w=9.5 l=0.35")
    assert lines[3].split()[1:5] == ["vdd", "d1n", "outn_core", "vdd"]
    assert lines[4].split()[1:5] == ["vsense", "outp_core", "vss", "vss"]
    assert lines[5].split()[1:3] == ["outp", "vsense"]
    assert lines[6].split()[1:3] == ["outn", "vsense"]
    assert lines[7] == "C0 outp vss 12.5f"
    assert lines[8:12] == ["vprbp outp_core outp dc 0 ac 0", "iprbp vss outp_core dc 0 ac 0",
                           "vprbn outn_core outn dc 0 ac 0", "iprbn vss outn_core dc 0 ac 0"]
    assert lines[12] == ".ends"
    assert lines[14].split()[1:3] == ["outp", "outn"]


def test_probe_breaks_the_schematic_too():
    probed, outputs = loops.probe_opamp((ROOT / "circuits" / "opamp.spice").read_text())
    assert outputs == ("outp", "outn")
    lines = probed.splitlines()
    sense = [line for line in lines if line.startswith("xrsense")]
    assert sense and all("_core" not in line for line in sense)
    assert any(line.split()[1] == "outp_core" for line in lines if " sky130_fd_pr__pfet" in line)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(".subckt opamp ", ".subckt opamp2 "), "exactly one subcircuit opamp"),
    (lambda text: text + text, "exactly one subcircuit opamp"),
    (lambda text: text.replace("outp", "oute").replace("outn", "outf").replace("oute d1p", "x d1p")
     .replace("outf vdd", "y vdd").replace(" oute vss vss", " z vss vss"), "no MOSFET of opamp"),
    (lambda text: text.replace("C0 outp vss", "C0 outp_core vss"), "already in the netlist"),
])
def test_probe_refuses_a_netlist_it_cannot_break(change, message):
    with pytest.raises(loops.BenchError, match=message):
        loops.probe_opamp(change(EXTRACTED))


# PROBE FILES
def write_run(path, freq, current, voltage):
    rows = [f"{f:.8e} {i.real:.8e} {i.imag:.8e} {v.real:.8e} {v.imag:.8e}"
            for f, i, v in zip(freq, current, voltage)]
    path.write_text(" frequency probe_i probe_i probe_v probe_v\n" + "\n".join(rows) + "\n")


def write_loop(folder, gain):
    """Files whose runs give `gain`: with A, B and C zero, D = T / (1 + T)."""
    zero = np.zeros_like(gain)
    write_run(folder / "v.txt", FREQ, zero, gain / (1 + gain))
    write_run(folder / "i.txt", FREQ, zero, zero)
    return folder / "v.txt", folder / "i.txt"


def test_files_give_the_loop_back(tmp_path):
    gain = GAIN * shape(FREQ)
    freq, read = loopgain.read_loop(*write_loop(tmp_path, gain), loops.SWEEP)
    assert np.allclose(freq, FREQ)
    assert np.allclose(read, gain, rtol=1e-6)


def test_missing_file_raises(tmp_path):
    voltage, current = write_loop(tmp_path, GAIN * shape(FREQ))
    current.unlink()
    with pytest.raises(loopgain.BadLoop, match="no such probe file"):
        loopgain.read_loop(voltage, current, loops.SWEEP)


@pytest.mark.parametrize("garble, message", [
    (lambda line: line.rsplit(" ", 1)[0], "4 columns"),
    (lambda line: line.replace("e", "x", 1), "not a number"),
])
def test_garbled_file_raises(tmp_path, garble, message):
    voltage, current = write_loop(tmp_path, GAIN * shape(FREQ))
    lines = voltage.read_text().splitlines()
    lines[40] = garble(lines[40])
    voltage.write_text("\n".join(lines) + "\n")
    with pytest.raises(loopgain.BadLoop, match=message):
        loopgain.read_loop(voltage, current, loops.SWEEP)


def test_short_file_raises(tmp_path):
    voltage, current = write_loop(tmp_path, GAIN * shape(FREQ))
    voltage.write_text("\n".join(voltage.read_text().splitlines()[:60]) + "\n")
    with pytest.raises(loopgain.BadLoop, match="59 points"):
        loopgain.read_loop(voltage, current, loops.SWEEP)


# PROBE IN NGSPICE
def pole(resistance, capacitance):
    return 1 / (2 * math.pi * resistance * capacitance)


def exact_phase_margin(loop):
    unity = brentq(lambda freq: abs(loop(freq)) - 1, 100e3, 10e9)
    return 180 + math.degrees(np.angle(loop(unity)))


def test_probe_reads_a_known_loop(deck, tmp_path):
    probes = loops.sites([1], ("outp", "outn"))
    assert probes[1, "cm"]["nodes"] == probes[1, "dm"]["nodes"] == ("xdut.xamp1.outp_core", "xdut.xamp1.outn_core")
    runs = "\n".join(loops.saves(probes) + loops.probe_runs("case", probes))
    deck("loop_probe_twopole.sp", [("* PROBE RUNS", runs)])
    feedback = 0.5 * 2000 / 2100
    loops_of_case = {
        "dm": lambda freq: 100 * feedback / ((1 + 1j * freq / pole(1e3, 159.155e-12))
                                             * (1 + 1j * freq / pole(1e3, 7.9577e-12))),
        "cm": lambda freq: 20 * feedback / ((1 + 1j * freq / pole(1e3, 79.577e-12))
                                            * (1 + 1j * freq / pole(1e3, 3.1831e-12))),
    }
    for mode, loop in loops_of_case.items():
        freq, gain = loopgain.read_loop(tmp_path / loops.run_name("case", 1, mode, "v"),
                                        tmp_path / loops.run_name("case", 1, mode, "i"), loops.SWEEP)
        assert np.max(np.abs(gain / loop(freq) - 1)) < 1e-3
        assert loopgain.phase_margin(freq, gain)[0] == pytest.approx(exact_phase_margin(loop), abs=0.5)
