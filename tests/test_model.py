import math
import re
import shutil
import subprocess

import numpy as np
import pytest

from conftest import CASES, ROOT
from model import bench, ladder, opamp, response
from model import filter as filters

RC_CORNER = 0.99763   # -3.000 dB of a first-order RC against its 1/sqrt(2) corner


# LADDER TWO-PORT

@pytest.mark.parametrize("code", [0, 1, 63, 64, 128, 255])
def test_ideal_ladder_passes_code_plus_one(code):
    transfer = ladder.transfer_conductance(code, 2500, ron=0, ron_nominal=0)
    assert transfer == pytest.approx((code + 1) / (256 * 2500), rel=1e-6)
    assert 1 / ladder.input_conductance(code, 2500, ron=0, ron_nominal=0) == pytest.approx(2500, rel=1e-6)


def test_switch_at_nominal_resistance_is_ideal():
    nominal = ladder.RON_FRACTION * 2087
    transfer = ladder.transfer_conductance(200, 2087, ron=nominal)
    assert transfer == pytest.approx(201 / (256 * 2087), rel=1e-9)
    slow = ladder.transfer_conductance(200, 2087, ron=2 * nominal)
    assert slow < transfer


def chain_impedance(runit, leg, top):
    """Node 0 to ground through legs to a grounded dump and up the series chain to a grounded in."""
    impedance = None
    for bit in range(top, -1, -1):
        up = runit if impedance is None else runit + impedance
        impedance = 1 / (1 / leg + 1 / up)
    return impedance


@pytest.mark.parametrize("ron", [0.0, 50.0])
def test_summing_conductance_at_msb_matches_hand_reduction(ron):
    runit = 2500
    leg = 2 * runit + ron
    # code 128: the MSB leg and the terminating leg reach out; legs 6 to 0 go to the dump
    lower = chain_impedance(runit, leg, 6)
    expected = 1 / leg + 1 / (leg + lower)
    assert ladder.summing_conductance(128, runit, ron=ron, ron_nominal=0) == pytest.approx(expected, rel=1e-6)


def test_ladder_noise_current_is_the_sum_of_its_resistors():
    # Short-circuit noise at out, from each resistor of the expanded network, against 4kT G
    runit, ron, code = 2500.0, 30.0, 0b01100101
    g = ladder.terminal_conductance(code, runit, ron=ron, ron_nominal=0)
    nodes = 3 + 7 + 8 + 1
    resistors = []
    chain = [0] + list(range(3, 10))
    for k in range(7):
        resistors.append((chain[k], chain[k + 1], runit))
    for bit in range(8):
        node = chain[7 - bit]
        legnode = 10 + (7 - bit)
        resistors.append((node, legnode, 2 * runit))
        resistors.append((legnode, 1 if code >> bit & 1 else 2, ron))
        resistors.append((legnode, 2 if code >> bit & 1 else 1, ladder.ROFF))
    resistors.append((chain[7], 18, 2 * runit))
    resistors.append((18, 1, ron))
    full = np.zeros((nodes, nodes))
    for a, b, value in resistors:
        full[a, a] += 1 / value
        full[b, b] += 1 / value
        full[a, b] -= 1 / value
        full[b, a] -= 1 / value
    inner = list(range(3, nodes))
    power = 0.0
    for a, b, value in resistors:
        inject = np.zeros(nodes)
        inject[a], inject[b] = 1.0, -1.0
        volts = np.linalg.solve(full[np.ix_(inner, inner)], inject[inner])
        # current into the grounded out terminal
        into_out = inject[1] - full[1, inner] @ volts
        power += into_out ** 2 / value
    assert power == pytest.approx(g[1, 1], rel=1e-6)


@pytest.mark.parametrize("code", [-1, 256, 3.5, True, "7"])
def test_code_outside_range_is_refused(code):
    with pytest.raises(ValueError, match="outside 0 to 255"):
        ladder.terminal_conductance(code, 2500)


# PROTOTYPE AND THE PROJECT'S INPUT LADDER

FREQ = np.geomspace(1e3, 30e6, 1201)


def prototype_figures(filt, code=63):
    return response.figures(FREQ, filt.gain_db(code, FREQ), exact=lambda f: filt.gain_db(code, f)[0])


def test_ideal_filter_is_the_chebyshev_prototype():
    figures = prototype_figures(filters.prototype())
    assert figures["gain1m_db"] == pytest.approx(-0.39, abs=0.01)
    assert figures["ripple_db"] == pytest.approx(0.50, abs=0.01)
    assert figures["rej2fc_db"] == pytest.approx(44.9, abs=0.05)
    assert figures["fc_mhz"] == pytest.approx(5.003, abs=0.002)


def test_project_input_ladder_raises_gain_by_its_ratio():
    base = filters.prototype()
    project = filters.Filter(opamps=base.opamps, passives=base.passives, leads=base.leads,
                             source=base.source, load=0, load_cap=0, wire_output=0,
                             wire_summing=0, ron_nominal=False)
    lift = 20 * math.log10(1250 / 1136)
    assert project.gain_db(63, [1e3])[0] == pytest.approx(lift, abs=1e-3)
    ideal, scaled = prototype_figures(base), prototype_figures(project)
    assert scaled["gain1m_db"] == pytest.approx(ideal["gain1m_db"] + lift, abs=1e-3)
    assert scaled["gain1m_db"] == pytest.approx(0.44, abs=0.01)
    assert scaled["fc_mhz"] == pytest.approx(ideal["fc_mhz"], rel=1e-4)


def test_model_tables_match_the_netlist():
    text = (ROOT / "circuits" / "chanfilter.spice").read_text()
    found = []
    for line in text.splitlines():
        match = re.match(r"xlad(\w+) (\w+) \w+ (\w+) \w+ dump\w+ .* r2r runit=(\d+)", line)
        if match:
            name, source, target, runit = match.groups()
            rename = {"outp": "op5", "outn": "on5"}
            found.append((name, rename.get(source, source), target, int(runit)))
    assert found == list(filters.LADDERS)
    for stage, (width, length, count) in enumerate(filters.LEAD_PIECES, start=1):
        pieces = re.findall(rf"^xlead{stage}p\w (\w+) lp{stage} vss sky130_fd_pr__res_high_po w=(\S+) l=(\S+)",
                            text, re.MULTILINE)
        assert len(pieces) == count
        assert all(float(w) == width and float(l) == length for _, w, l in pieces)


def test_lead_resistor_of_known_geometry():
    # 2.5 kOhm series piece of the ladders: w=1.41 at the length circuits/r2r.spice computes
    sheet = 325 * (1 + 0.514e-3 * (27 - 30))
    head = 345.8312 / (1.41 - 0.001 + 0.1558)
    length = (2500 - head) * (1.41 - 0.001) / sheet - 0.247
    assert filters.res_high_po(1.41, length) == pytest.approx(2500, rel=1e-9)


# BAD VALUES

def test_negative_capacitance_is_refused():
    with pytest.raises(ValueError, match="capacitors"):
        filters.Filter(opamps=filters.ideal_opamps(), caps=(5.7e-12, -4.1e-12, 8.6e-12, 4.1e-12, 5.7e-12))
    with pytest.raises(ValueError, match="passive"):
        filters.Passives(cap_scale=-1.0)


def test_opamp_values_are_checked():
    with pytest.raises(ValueError, match="positive"):
        opamp.OpAmp(gm0=-1.0, pole_hz=1e6)
    with pytest.raises(ValueError, match="negative"):
        opamp.OpAmp(gm0=1.0, pole_hz=1e6, co=-1e-12)


# OP-AMP FIT

OPAMP_FREQ = np.geomspace(1e3, 100e6, 101)


def loaded(amp, resistance, extra_pole=None):
    load = opamp.load_admittance(OPAMP_FREQ, resistance, 2e-12)
    gain = amp.gain(OPAMP_FREQ, load)
    if extra_pole:
        gain = gain / (1 + 1j * OPAMP_FREQ / extra_pole)
    return gain, load


@pytest.mark.parametrize("loads", [(800, 1600), (1600, 800)])
def test_fit_recovers_a_known_opamp(loads):
    amp = opamp.OpAmp(gm0=1.0, pole_hz=1e6, go=2e-4, co=5e-13)
    (gain_one, load_one), (gain_two, load_two) = (loaded(amp, r) for r in loads)
    fitted = opamp.fit(OPAMP_FREQ, gain_one, load_one, gain_two, load_two)
    assert fitted.gm0 == pytest.approx(1.0, rel=1e-6)
    assert fitted.pole_hz == pytest.approx(1e6, rel=1e-6)
    assert fitted.go == pytest.approx(2e-4, rel=1e-6)
    assert fitted.co == pytest.approx(5e-13, rel=1e-6)
    assert fitted.a0_db(1 / 800) == pytest.approx(20 * math.log10(1 / (2e-4 + 1 / 800)), abs=1e-5)


def test_fitted_pole_is_the_in_band_one_not_the_ugf():
    # a second pole at 400 MHz pulls the unity-gain frequency down, not the in-band pole
    amp = opamp.OpAmp(gm0=1.0, pole_hz=1e6, go=2e-4)
    gain_one, load_one = loaded(amp, 800, extra_pole=400e6)
    gain_two, load_two = loaded(amp, 1600, extra_pole=400e6)
    fitted = opamp.fit(OPAMP_FREQ, gain_one, load_one, gain_two, load_two)
    assert fitted.pole_hz == pytest.approx(1e6, rel=0.03)
    assert fitted.gbw_hz(1 / 800) == pytest.approx(amp.gbw_hz(1 / 800), rel=0.03)


def test_fit_refuses_bad_runs():
    amp = opamp.OpAmp(gm0=1.0, pole_hz=1e6, go=2e-4)
    gain_one, load_one = loaded(amp, 800)
    with pytest.raises(ValueError, match="same gain"):
        opamp.fit(OPAMP_FREQ, gain_one, load_one, gain_one, load_one)
    with pytest.raises(ValueError, match="not positive"):
        opamp.fit(OPAMP_FREQ, -gain_one, load_one, *loaded(amp, 1600))
    broken = gain_one.copy()
    broken[40] = np.nan
    gain_two, load_two = loaded(amp, 1600)
    with pytest.raises(ValueError, match="finite"):
        opamp.fit(OPAMP_FREQ, broken, load_one, gain_two, load_two)


# CUTOFF EXTRACTION

def rc_db(freq, corner=1e6):
    return 20 * np.log10(np.abs(1 / (1 + 1j * np.asarray(freq) / corner)))


def test_cutoff_of_first_order_rc():
    freq = np.geomspace(1e3, 30e6, 896)
    assert response.cutoff(freq, rc_db(freq)) == pytest.approx(RC_CORNER * 1e6, rel=2e-4)
    exact = response.cutoff(freq, rc_db(freq), exact=lambda f: rc_db(f))
    assert exact == pytest.approx(1e6 * math.sqrt(10 ** 0.3 - 1), rel=1e-6)


def test_cutoff_takes_the_last_falling_crossing():
    freq = np.geomspace(1e3, 30e6, 896)
    notch = -6 * np.exp(-((np.log(freq / 1e5)) ** 2) / 0.01)
    both = rc_db(freq, 5e6) + notch
    assert response.cutoff(freq, both) == pytest.approx(RC_CORNER * 5e6, rel=2e-4)
    # a peak that lifts the response back over -3 dB moves the cutoff past it
    peak = 25 * np.exp(-((np.log(freq / 10e6)) ** 2) / 0.01)
    assert response.cutoff(freq, rc_db(freq, 1e6) + peak) > 10e6


def test_response_that_never_falls_is_refused():
    freq = np.geomspace(1e3, 30e6, 50)
    with pytest.raises(response.BadInput, match="never falls"):
        response.cutoff(freq, np.zeros(50))


@pytest.fixture(scope="module")
def rc_file(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    folder = tmp_path_factory.mktemp("rc")
    shutil.copy(CASES / "model_rc.sp", folder)
    subprocess.run(["ngspice", "-b", "model_rc.sp"], cwd=folder, check=True, capture_output=True)
    return folder / "rc_ac.txt"


def test_cutoff_of_rc_from_ngspice_file(rc_file):
    freq, values = response.read_ac(rc_file, *bench.FILTER_SWEEP)
    assert response.cutoff(freq, 20 * np.log10(np.abs(values))) == pytest.approx(RC_CORNER * 1e6, rel=5e-4)


def test_truncated_ac_file_fails(rc_file, tmp_path):
    lines = rc_file.read_text().splitlines()
    short = tmp_path / "short.txt"
    short.write_text("\n".join(lines[:400]) + "\n")
    with pytest.raises(response.BadInput, match="cut short"):
        response.read_ac(short, *bench.FILTER_SWEEP)
    cut = tmp_path / "cut.txt"
    cut.write_text("\n".join(lines[:-1] + [lines[-1][:20]]) + "\n")
    with pytest.raises(response.BadInput, match=r"cut\.txt:\d+"):
        response.read_ac(cut, *bench.FILTER_SWEEP)


def test_garbled_and_missing_ac_files_fail(rc_file, tmp_path):
    lines = rc_file.read_text().splitlines()
    garbled = tmp_path / "garbled.txt"
    lines[100] = lines[100].replace("e", "x", 1)
    garbled.write_text("\n".join(lines) + "\n")
    with pytest.raises(response.BadInput, match="garbled.txt:101: not a number"):
        response.read_ac(garbled, *bench.FILTER_SWEEP)
    with pytest.raises(response.BadInput, match="no such AC file"):
        response.read_ac(tmp_path / "absent.txt", *bench.FILTER_SWEEP)


# CODE CHOICE

@pytest.mark.parametrize("near, far", [(100, 101), (101, 100)])
def test_nearest_code_in_both_orders(near, far):
    cutoffs = np.linspace(1e6, 20e6, 256)
    cutoffs[near] = 5.01e6
    cutoffs[far] = 4.97e6
    assert bench.nearest_code(cutoffs) == near


def test_code_map_needs_every_code():
    with pytest.raises(bench.BenchError, match="each of codes 0 to 255"):
        bench.nearest_code(np.ones(255))


def test_bench_refuses_to_run_outside_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(bench.BenchError, match="SIGNOFF_HEADER"):
        bench.environment()
