import math
import re
import shutil
import subprocess

import numpy as np
import pytest

from conftest import CASES, ROOT
from model import bench, ladder, opamp, report, response, spice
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
                             ron_nominal=False)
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
        match = re.match(r"xlad(\w+) (\w+) \w+ (\w+) \w+ dump\w+ .* r2r_(\d+)$", line)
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


# SWITCH CAPACITANCE

OMEGA_SWITCH = 2 * math.pi * bench.SWITCH_FREQ


def switch_susceptance(code, fixed, per_leg):
    return OMEGA_SWITCH * (fixed + ladder.legs_on(code) * per_leg)


@pytest.mark.parametrize("code, legs", [(0, 1), (1, 2), (96, 3), (127, 8), (128, 2), (255, 9)])
def test_legs_on_counts_the_terminating_leg(code, legs):
    assert ladder.legs_on(code) == legs


@pytest.mark.parametrize("codes", [(128, 127), (127, 128), (0, 255)])
def test_switch_capacitance_is_recovered_from_its_susceptance(codes):
    first, second = ((code, switch_susceptance(code, 745e-15, 314e-15)) for code in codes)
    fixed, per_leg = ladder.split_switch_capacitance(first, second, bench.SWITCH_FREQ)
    assert fixed == pytest.approx(745e-15, rel=1e-9)
    assert per_leg == pytest.approx(314e-15, rel=1e-9)


def test_switch_capacitance_needs_two_leg_counts():
    with pytest.raises(ValueError, match="same 2 legs on"):
        ladder.split_switch_capacitance((1, 1e-4), (128, 2e-4), bench.SWITCH_FREQ)


def test_switch_capacitance_falling_with_legs_is_refused():
    # the two codes' figures swapped: fewer legs on would give more capacitance
    with pytest.raises(ValueError, match="a leg"):
        ladder.split_switch_capacitance((127, switch_susceptance(128, 745e-15, 314e-15)),
                                        (128, switch_susceptance(127, 745e-15, 314e-15)),
                                        bench.SWITCH_FREQ)


def bare_filter(**values):
    return filters.Filter(opamps=filters.ideal_opamps(), wire_output=0, load_cap=0,
                          passives=filters.Passives(**values))


@pytest.mark.parametrize("code", [127, 128])
def test_switch_capacitance_sits_on_each_summing_node(code):
    filt = bare_filter(switch_fixed=700e-15, switch_leg=300e-15)
    c = filt.capacitance(code)
    node = filt.index
    # sn1 takes the input ladder (1136), d1 (2500) and 21 (2087), each at 2500 / runit
    per_ladder = 700e-15 + ladder.legs_on(code) * 300e-15
    expected = filters.CAPS[0] + per_ladder * (2500 / 1136 + 1 + 2500 / 2087)
    assert c[node["sn1"], node["sn1"]] == pytest.approx(expected, rel=1e-12)
    assert c[node["sp1"], node["sp1"]] == pytest.approx(expected, rel=1e-12)
    assert c[node["sn1"], node["lp1"]] == pytest.approx(-filters.CAPS[0], rel=1e-12)
    assert c[node["op1"], node["op1"]] == 0


def realistic_opamps(**values):
    amp = opamp.OpAmp(gm0=1.0, pole_hz=0.92e6, go=2.7e-4, co=6.4e-13, **values)
    return (amp,) * 5


def cutoff_of(filt, code):
    return bench.model_cutoff(filt, code)


def test_switch_capacitance_raises_the_cutoff_with_the_legs_on():
    plain = filters.Filter(opamps=realistic_opamps())
    loaded = filters.Filter(opamps=realistic_opamps(),
                            passives=filters.Passives(switch_fixed=745e-15, switch_leg=314e-15))
    shift = {code: cutoff_of(loaded, code) / cutoff_of(plain, code) - 1 for code in (127, 128)}
    assert shift[128] > 0.001
    assert shift[127] > shift[128] + 0.005


def test_opamp_coupling_to_the_opposite_output_adds_to_the_integrating_capacitor():
    # With ideal op-amps an input that couples to the opposite output through cx is the same
    # as cx more on each integrating capacitor, which runs from that output to that input.
    cx = 60e-15
    base = filters.prototype()
    coupled = filters.Filter(opamps=tuple(opamp.OpAmp(gm0=1e6, pole_hz=1e12, cx=cx) for _ in range(5)),
                             passives=base.passives, leads=base.leads, ladders=base.ladders,
                             source=base.source, load=0, load_cap=0, wire_output=0,
                             ron_nominal=False)
    larger = filters.Filter(opamps=base.opamps, passives=base.passives, leads=base.leads,
                            ladders=base.ladders, caps=tuple(cap + cx for cap in filters.CAPS),
                            source=base.source, load=0, load_cap=0, wire_output=0,
                            ron_nominal=False)
    freq = np.geomspace(1e5, 20e6, 60)
    assert coupled.gain_db(63, freq) == pytest.approx(larger.gain_db(63, freq), abs=1e-4)
    assert cutoff_of(coupled, 63) < cutoff_of(base, 63) * (1 - 0.004)


def test_opamp_input_is_a_capacitor_to_ground_and_one_that_the_fit_holds_at_the_output():
    # The fitted Norton stage already holds the capacitor's share at the output, so taking that
    # share out and stamping a whole capacitor from each input to the opposite output must
    # give the same network.
    cx, cin = 55e-15, 1.7e-12
    freq = np.array([1e6, 10e6])
    omega = 2j * np.pi * freq
    _, coupled = filters.Filter(opamps=realistic_opamps(cin=cin, cx=cx)).system(127, freq)
    plain = filters.Filter(opamps=realistic_opamps())
    _, network = plain.system(127, freq)
    node = plain.index
    for stage in range(1, 6):
        for into, across in ((f"sp{stage}", f"on{stage}"), (f"sn{stage}", f"op{stage}")):
            a, b = node[into], node[across]
            network[:, a, a] += omega * cin
            network[:, b, b] -= omega * cx
            network[:, b, a] += omega * cx
            for first, second in ((a, a), (b, b)):
                network[:, first, second] += omega * cx
            for first, second in ((a, b), (b, a)):
                network[:, first, second] -= omega * cx
    assert np.allclose(coupled, network, rtol=0, atol=1e-15)


def test_opamp_input_capacitance_raises_the_cutoff():
    plain = filters.Filter(opamps=realistic_opamps())
    loaded = filters.Filter(opamps=realistic_opamps(cin=1.8e-12))
    assert cutoff_of(loaded, 127) > cutoff_of(plain, 127) * 1.003


# OP-AMP INPUT ADMITTANCE

def input_admittance(gain, cin, cx):
    omega = 2j * np.pi * OPAMP_FREQ
    return (omega * cin + omega * cx * (1 + gain)) / 2


@pytest.mark.parametrize("cx", [55e-15, -55e-15])
@pytest.mark.parametrize("loads", [(800, 1600), (1600, 800)])
def test_input_fit_recovers_known_capacitances(cx, loads):
    amp = opamp.OpAmp(gm0=1.0, pole_hz=1e6, go=2e-4, co=5e-13)
    (gain_one, _), (gain_two, _) = (loaded(amp, r) for r in loads)
    cin, coupling = opamp.fit_input(OPAMP_FREQ, gain_one, input_admittance(gain_one, 1.7e-12, cx),
                                    gain_two, input_admittance(gain_two, 1.7e-12, cx))
    assert cin == pytest.approx(1.7e-12, rel=1e-9)
    assert coupling == pytest.approx(cx, rel=1e-9)


def test_input_fit_refuses_bad_runs():
    amp = opamp.OpAmp(gm0=1.0, pole_hz=1e6, go=2e-4)
    (gain_one, _), (gain_two, _) = loaded(amp, 800), loaded(amp, 1600)
    input_one = input_admittance(gain_one, 1.7e-12, 55e-15)
    input_two = input_admittance(gain_two, 1.7e-12, 55e-15)
    broken = input_two.copy()
    broken[50] = np.nan
    with pytest.raises(ValueError, match="finite"):
        opamp.fit_input(OPAMP_FREQ, gain_one, input_one, gain_two, broken)
    with pytest.raises(ValueError, match="finite points"):
        opamp.fit_input(OPAMP_FREQ, gain_one, input_one, gain_two, input_two[:-1])
    with pytest.raises(ValueError, match="same gain"):
        opamp.fit_input(OPAMP_FREQ, gain_one, input_one, gain_one, input_one)
    with pytest.raises(ValueError, match="not positive"):
        opamp.fit_input(OPAMP_FREQ, gain_one, -input_one, gain_two, -input_two)


# BLOCK RUNS OF THE BENCH

def passives_figures(res_scale=1.05, ron=20.0, fixed=745e-15, per_leg=314e-15):
    figures = {
        "ladder_gtrans": ladder.transfer_conductance(128, 2500, res_scale=res_scale, ron=ron),
        "ladder_rin": 1 / ladder.input_conductance(128, 2500, res_scale=res_scale, ron=ron),
        "ladder_ron": ron,
        "cap_c1": filters.CAPS[0] * 1.1,
    }
    for code in bench.SWITCH_CODES:
        figures[f"ladder_bsum{code}"] = switch_susceptance(code, fixed, per_leg)
    return figures


def test_passives_run_recovers_its_ladder():
    passives, rin_err = bench.passives_from(passives_figures(), 27.0)
    assert passives.res_scale == pytest.approx(1.05, rel=1e-6)
    assert passives.cap_scale == pytest.approx(1.1, rel=1e-9)
    assert passives.switch_fixed == pytest.approx(745e-15, rel=1e-9)
    assert passives.switch_leg == pytest.approx(314e-15, rel=1e-9)
    assert rin_err == pytest.approx(0, abs=1e-4)


@pytest.mark.parametrize("name", ["ladder_bsum127", "ladder_bsum128"])
def test_passives_run_without_a_switch_figure_fails(name):
    figures = passives_figures()
    del figures[name]
    with pytest.raises(spice.SimulationFailed, match=f"no figure {name}"):
        bench.passives_from(figures, 27.0)


def write_ac(path, freq, values):
    rows = [" frequency         value             value"]
    rows += [f" {f:.10e}  {v.real:.10e}  {v.imag:.10e}" for f, v in zip(freq, values)]
    path.write_text("\n".join(rows) + "\n")


@pytest.fixture
def opamp_folder(tmp_path, monkeypatch):
    freq = OPAMP_FREQ
    amp = opamp.OpAmp(gm0=1.0, pole_hz=1e6, go=2e-4, co=5e-13)
    (gain_one, _), (gain_two, _) = loaded(amp, bench.LOAD_ONE), loaded(amp, bench.LOAD_TWO)
    write_ac(tmp_path / "opamp_one.txt", freq, gain_one)
    write_ac(tmp_path / "opamp_two.txt", freq, gain_two)
    write_ac(tmp_path / "opamp_yin_one.txt", freq, input_admittance(gain_one, 1.7e-12, 55e-15))
    write_ac(tmp_path / "opamp_yin_two.txt", freq, input_admittance(gain_two, 1.7e-12, 55e-15))
    noise_freq = np.geomspace(10e3, 100e6, 41)
    rows = [" frequency         density"] + [f" {f:.10e}  4e-09" for f in noise_freq]
    (tmp_path / "opamp_noise.txt").write_text("\n".join(rows) + "\n")
    monkeypatch.setattr(bench, "simulate", lambda context, name, parts, extra=(): {"opamp_vos": 1e-4})
    return tmp_path


def test_opamp_run_reads_its_input_admittance(opamp_folder):
    amp = bench.opamp_run({"folder": opamp_folder})
    assert amp.gm0 == pytest.approx(1.0, rel=1e-6)
    assert amp.cin == pytest.approx(1.7e-12, rel=1e-6)
    assert amp.cx == pytest.approx(55e-15, rel=1e-6)


def test_opamp_run_without_its_input_admittance_fails(opamp_folder):
    (opamp_folder / "opamp_yin_two.txt").unlink()
    with pytest.raises(response.BadInput, match="opamp_yin_two.txt: no such AC file"):
        bench.opamp_run({"folder": opamp_folder})


def test_transistor_run_never_reads_a_stale_response(tmp_path, monkeypatch, rc_file):
    # A run that writes nothing must fail even with an older response of the same name there.
    shutil.copy(rc_file, tmp_path / "filter10_ac.txt")
    shutil.copy(rc_file, tmp_path / "transistor_ac.txt")
    monkeypatch.setattr(bench, "simulate", lambda context, name, parts, extra=(): {})
    with pytest.raises(response.BadInput, match="filter10_ac.txt: no such AC file"):
        bench.transistor_run({"folder": tmp_path}, 127, "filter10")


def test_transistor_run_keeps_each_response(tmp_path, monkeypatch, rc_file):
    def simulate(context, name, parts, extra=()):
        shutil.copy(rc_file, tmp_path / "transistor_ac.txt")
        return {}
    monkeypatch.setattr(bench, "simulate", simulate)
    bench.transistor_run({"folder": tmp_path}, 65, "filter")
    freq, gain_db = bench.transistor_run({"folder": tmp_path}, 127, "filter10")
    assert (tmp_path / "filter_ac.txt").is_file() and (tmp_path / "filter10_ac.txt").is_file()
    assert not (tmp_path / "transistor_ac.txt").exists()
    assert response.cutoff(freq, gain_db) == pytest.approx(RC_CORNER * 1e6, rel=5e-4)


@pytest.mark.parametrize("near, far", [(127, 128), (128, 127)])
def test_nearest_code_for_10_mhz_in_both_orders(near, far):
    cutoffs = np.linspace(1e6, 8e6, 256)
    cutoffs[near] = 10.02e6
    cutoffs[far] = 9.97e6
    assert bench.nearest_code(cutoffs, bench.TARGET_HIGH) == near


# NOISE AT A GIVEN CODE

# Parameters and noise of the model bench at ss_cold_low, code 47, in the CI run of df7a003 with the
# op-amp core and the ladders extracted.
RECORD = {
    "temp": -40.0,
    "params": {"gm_ms": 1120.2746199293229, "pole_mhz": 1.4152758269976873, "go_us": 279.93096588498264,
               "co_ff": 925.0134612982516, "cin_ff": 1756.1561168205023, "cx_ff": 53.787875324048976,
               "opamp_vn1m_nv": 3.2143122822, "res_scale": 0.8237521069681671,
               "cap_scale": 0.8868580375782882, "ron_ohm": 80.0489,
               "switch_fixed_ff": 1068.9323442880966, "switch_leg_ff": 368.73017215530314},
}


# The record comes from a run with integrator 3's lead at 72 Ohm, three pieces in parallel.
RECORD_LEADS = tuple(filters.res_high_po(width, length) / count
                     for width, length, count in ((4, 1.38, 3), (4, 2.14, 2), (4, 1.38, 3), (4, 2.14, 2), (4, 1.38, 3)))


def test_noise_at_the_model_code_matches_the_bench():
    assert report.noise_at_code(RECORD, 47, RECORD_LEADS) == pytest.approx(55.85473207905322, rel=1e-9)


def test_noise_follows_the_bit_pattern():
    # 47 has six legs on and 48 three, so the summing-node noise gain differs.
    assert report.noise_at_code(RECORD, 48, RECORD_LEADS) == pytest.approx(73.22, rel=1e-3)


def test_noise_scales_with_the_opamp_noise():
    quiet = dict(RECORD, params=dict(RECORD["params"], opamp_vn1m_nv=0.0))
    loud = dict(RECORD, params=dict(RECORD["params"], opamp_vn1m_nv=2 * 3.2143122822))
    assert report.noise_at_code(quiet, 47) < report.noise_at_code(RECORD, 47) < report.noise_at_code(loud, 47)


@pytest.mark.parametrize("change, message", [
    ({"params": {key: value for key, value in RECORD["params"].items() if key != "cin_ff"}}, "cin_ff is None"),
    ({"params": dict(RECORD["params"], gm_ms="1120")}, "gm_ms is '1120'"),
    ({"params": dict(RECORD["params"], go_us=float("nan"))}, "go_us is nan"),
    ({"temp": None}, "temp is None"),
    ({"params": None}, "no params"),
])
def test_a_lost_or_garbled_parameter_fails(change, message):
    with pytest.raises(ValueError, match=message):
        report.noise_at_code(dict(RECORD, **change), 47)


def test_a_code_out_of_range_fails():
    with pytest.raises(ValueError):
        report.noise_at_code(RECORD, 256)
