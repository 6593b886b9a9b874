import json
import os
import pathlib
import sys

import numpy as np
from scipy.optimize import brentq

from model import filter as filters
from model import ladder, opamp, response, spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
TARGET = 5e6
TARGET_HIGH = 10e6
SWITCH_FREQ = 10e6     # summing-node susceptance of the passives run
SWITCH_CODES = (128, 127)

# SWEEPS OF THE DECKS
OPAMP_SWEEP = (1e3, 100e6, 20)
NOISE_SWEEP = (10e3, 100e6, 10)
FILTER_SWEEP = (1e3, 30e6, 200)

# LOADS OF THE OP-AMP RUN
LOAD_ONE = 800.0
LOAD_TWO = 1600.0
LOAD_CAP = 2e-12       # differential


class BenchError(RuntimeError):
    pass


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    return {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "folder": pathlib.Path(os.environ["SIGNOFF_DIR"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "corner": os.environ["SIGNOFF_CORNER"],
        "process": os.environ.get("SIGNOFF_PROCESS", ""),
    }


# BLOCK RUNS
def simulate(context, name, parts, extra=()):
    text = spice.deck(f"model bench: {name}", ROOT, context["header"], context["netlist"], parts, extra)
    return spice.run(text, context["folder"], name, ROOT)


def opamp_run(context):
    """Op-amp Norton stage, offset and noise from runs into two loads."""
    figures = simulate(context, "opamp", ["benches/model/opamp.inc"])
    (vos,) = spice.need(figures, ["opamp_vos"], "opamp")
    folder = context["folder"]
    freq, gain_one = response.read_ac(folder / "opamp_one.txt", *OPAMP_SWEEP)
    _, gain_two = response.read_ac(folder / "opamp_two.txt", *OPAMP_SWEEP)
    noise_freq, density = response.read_ac(folder / "opamp_noise.txt", *NOISE_SWEEP, complex_values=False)
    amp = opamp.fit(freq, gain_one, opamp.load_admittance(freq, LOAD_ONE, LOAD_CAP),
                    gain_two, opamp.load_admittance(freq, LOAD_TWO, LOAD_CAP))
    _, input_one = response.read_ac(folder / "opamp_yin_one.txt", *OPAMP_SWEEP)
    _, input_two = response.read_ac(folder / "opamp_yin_two.txt", *OPAMP_SWEEP)
    amp.cin, amp.cx = opamp.fit_input(freq, gain_one, input_one, gain_two, input_two)
    amp.vos = vos
    amp.noise_freq, amp.noise_density = noise_freq, density
    return amp


def passives_run(context):
    """Resistor spread, switch resistance and switch capacitance of a runit=2500 ladder, and a C1 capacitor."""
    figures = simulate(context, "passives", ["benches/model/passives.inc"])
    return passives_from(figures, context["temp"])


def passives_from(figures, temp):
    names = ["ladder_gtrans", "ladder_rin", "ladder_ron", "cap_c1"]
    names += [f"ladder_bsum{code}" for code in SWITCH_CODES]
    gtrans, rin, ron, cap, *susceptances = spice.need(figures, names, "passives")
    if not (gtrans > 0 and rin > 0 and ron > 0 and cap > 0):
        raise BenchError(f"passives: a ladder or capacitor figure is not positive ({figures})")
    switch_fixed, switch_leg = ladder.split_switch_capacitance(
        *zip(SWITCH_CODES, susceptances), SWITCH_FREQ)

    def error(scale):
        return ladder.transfer_conductance(128, filters.RON_AT, res_scale=scale, ron=ron) - gtrans

    scale = brentq(error, 0.2, 5.0, xtol=1e-9)
    passives = filters.Passives(res_scale=scale, cap_scale=cap / filters.CAPS[0], ron=ron,
                                switch_fixed=switch_fixed, switch_leg=switch_leg, temp=temp)
    rin_model = 1 / ladder.input_conductance(128, filters.RON_AT, res_scale=scale, ron=ron)
    return passives, 100 * (rin_model / rin - 1)


def transistor_run(context, code, name):
    """Response of the whole filter at a code, kept as NAME_ac.txt."""
    written = context["folder"] / "transistor_ac.txt"
    kept = context["folder"] / f"{name}_ac.txt"
    for stale in (written, kept):
        stale.unlink(missing_ok=True)
    simulate(context, name, ["circuits/chanfilter.spice", "benches/model/filter.inc"],
             [f".param code={code}"])
    if written.is_file():
        written.replace(kept)
    freq, vod = response.read_ac(kept, *FILTER_SWEEP)
    return freq, 20 * np.log10(np.abs(vod))


# MODEL FIGURES
def model_cutoff(filt, code, grid=None):
    if grid is None:
        grid = np.geomspace(1e3, 60e6, 160)
    return response.cutoff(grid, filt.gain_db(code, grid), exact=lambda f: filt.gain_db(code, f)[0])


def code_map(filt, codes=range(256)):
    return np.array([model_cutoff(filt, code) for code in codes])


def nearest_code(cutoffs, target=TARGET):
    cutoffs = np.asarray(cutoffs, dtype=float)
    if cutoffs.shape != (256,) or not np.all(cutoffs > 0):
        raise BenchError("the code map needs a positive cutoff for each of codes 0 to 255")
    return int(np.argmin(np.abs(cutoffs / target - 1)))


def main():
    context = environment()
    context["folder"].mkdir(parents=True, exist_ok=True)

    amp = opamp_run(context)
    passives, rin_err = passives_run(context)
    filt = filters.Filter(opamps=(amp,) * 5, passives=passives)

    cutoffs = code_map(filt)
    code = nearest_code(cutoffs)
    freq, transistor_db = transistor_run(context, code, "filter")
    measured = response.figures(freq, transistor_db)
    model_db = filt.gain_db(code, freq)
    predicted = response.figures(freq, model_db, exact=lambda f: filt.gain_db(code, f)[0])
    error_pct = abs(predicted["fc_mhz"] / measured["fc_mhz"] - 1) * 100

    # 10 MHz CODE
    code10 = nearest_code(cutoffs, TARGET_HIGH)
    freq10, transistor10_db = transistor_run(context, code10, "filter10")
    fc10_transistor = response.cutoff(freq10, transistor10_db) / 1e6
    fc10_model = response.cutoff(freq10, filt.gain_db(code10, freq10),
                                 exact=lambda f: filt.gain_db(code10, f)[0]) / 1e6
    error10_pct = abs(fc10_model / fc10_transistor - 1) * 100

    noise_freq = np.geomspace(10e3, 30e6, 61)
    density, opamp_share = filt.noise(code, noise_freq)
    noise_1m, share_1m = (float(values[0]) for values in filt.noise(code, [1e6]))
    load = 1 / LOAD_ONE

    printed = {
        "cutoff_err_pct": error_pct,
        "code": code,
        "fc_model_mhz": predicted["fc_mhz"],
        "fc_transistor_mhz": measured["fc_mhz"],
        "cutoff10_err_pct": error10_pct,
        "code10": code10,
        "fc10_model_mhz": fc10_model,
        "fc10_transistor_mhz": fc10_transistor,
        "gain1m_model_db": predicted["gain1m_db"],
        "gain1m_transistor_db": measured["gain1m_db"],
        "ripple_model_db": predicted["ripple_db"],
        "ripple_transistor_db": measured["ripple_db"],
        "rej2fc_model_db": predicted["rej2fc_db"],
        "rej2fc_transistor_db": measured["rej2fc_db"],
        "noise1m_model_nv": noise_1m * 1e9,
        "noise_opamp_share_pct": share_1m * 100,
        "a0_db": amp.a0_db(load),
        "gbw_mhz": amp.gbw_hz(load) / 1e6,
        "pole_mhz": amp.pole_hz / 1e6,
        "gm_ms": amp.gm0 * 1e3,
        "go_us": amp.go * 1e6,
        "co_ff": amp.co * 1e15,
        "cin_ff": amp.cin * 1e15,
        "cx_ff": amp.cx * 1e15,
        "vos_uv": amp.vos * 1e6,
        "opamp_vn1m_nv": float(amp.vn(1e6)) * 1e9,
        "res_scale": passives.res_scale,
        "cap_scale": passives.cap_scale,
        "ron_ohm": passives.ron,
        "switch_fixed_ff": passives.switch_fixed * 1e15,
        "switch_leg_ff": passives.switch_leg * 1e15,
        "ladder_rin_err_pct": rin_err,
    }
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")

    record = {
        "corner": context["corner"], "process": context["process"], "vdd": context["vdd"],
        "temp": context["temp"], "code": code,
        "fc_model_mhz": predicted["fc_mhz"], "fc_transistor_mhz": measured["fc_mhz"],
        "cutoff_err_pct": error_pct,
        "code10": code10, "fc10_model_mhz": fc10_model, "fc10_transistor_mhz": fc10_transistor,
        "cutoff10_err_pct": error10_pct,
        "params": {name: printed[name] for name in (
            "a0_db", "gbw_mhz", "pole_mhz", "gm_ms", "go_us", "co_ff", "cin_ff", "cx_ff", "vos_uv",
            "opamp_vn1m_nv", "res_scale", "cap_scale", "ron_ohm", "switch_fixed_ff", "switch_leg_ff")},
        "figures": printed,
        "response": {"freq_hz": freq.tolist(), "model_db": model_db.tolist(),
                     "transistor_db": transistor_db.tolist()},
        "noise": {"freq_hz": noise_freq.tolist(), "model_nv": (density * 1e9).tolist(),
                  "opamp_share": opamp_share.tolist()},
        "noise_1mhz_nv": noise_1m * 1e9,
        "codemap": {"code": list(range(256)), "fc_mhz": (cutoffs / 1e6).tolist()},
    }
    (context["folder"] / "model.json").write_text(json.dumps(record, indent=1))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spice.SimulationFailed, response.BadInput, ValueError) as problem:
        print(f"model bench: {problem}", file=sys.stderr)
        sys.exit(1)
