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
    figures = simulate(context, "opamp", ["circuits/opamp.spice", "benches/model/opamp.inc"])
    (vos,) = spice.need(figures, ["opamp_vos"], "opamp")
    folder = context["folder"]
    freq, gain_one = response.read_ac(folder / "opamp_one.txt", *OPAMP_SWEEP)
    _, gain_two = response.read_ac(folder / "opamp_two.txt", *OPAMP_SWEEP)
    noise_freq, density = response.read_ac(folder / "opamp_noise.txt", *NOISE_SWEEP, complex_values=False)
    amp = opamp.fit(freq, gain_one, opamp.load_admittance(freq, LOAD_ONE, LOAD_CAP),
                    gain_two, opamp.load_admittance(freq, LOAD_TWO, LOAD_CAP))
    amp.vos = vos
    amp.noise_freq, amp.noise_density = noise_freq, density
    return amp


def passives_run(context):
    """Resistor spread and switch resistance of a runit=2500 ladder at code 128, and a C1 capacitor."""
    figures = simulate(context, "passives", ["benches/model/passives.inc"])
    gtrans, rin, ron, cap = spice.need(figures, ["ladder_gtrans", "ladder_rin", "ladder_ron", "cap_c1"], "passives")
    if not (gtrans > 0 and rin > 0 and ron > 0 and cap > 0):
        raise BenchError(f"passives: a ladder or capacitor figure is not positive ({figures})")

    def error(scale):
        return ladder.transfer_conductance(128, filters.RON_AT, res_scale=scale, ron=ron) - gtrans

    scale = brentq(error, 0.2, 5.0, xtol=1e-9)
    passives = filters.Passives(res_scale=scale, cap_scale=cap / filters.CAPS[0], ron=ron, temp=context["temp"])
    rin_model = 1 / ladder.input_conductance(128, filters.RON_AT, res_scale=scale, ron=ron)
    return passives, 100 * (rin_model / rin - 1)


def transistor_run(context, code):
    simulate(context, "filter", ["circuits/chanfilter.spice", "benches/model/filter.inc"],
             [f".param code={code}"])
    freq, vod = response.read_ac(context["folder"] / "filter_ac.txt", *FILTER_SWEEP)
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
    freq, transistor_db = transistor_run(context, code)
    measured = response.figures(freq, transistor_db)
    model_db = filt.gain_db(code, freq)
    predicted = response.figures(freq, model_db, exact=lambda f: filt.gain_db(code, f)[0])
    error_pct = abs(predicted["fc_mhz"] / measured["fc_mhz"] - 1) * 100

    noise_freq = np.geomspace(10e3, 30e6, 61)
    density, opamp_share = filt.noise(code, noise_freq)
    noise_1m, share_1m = (float(values[0]) for values in filt.noise(code, [1e6]))
    load = 1 / LOAD_ONE

    printed = {
        "cutoff_err_pct": error_pct,
        "code": code,
        "fc_model_mhz": predicted["fc_mhz"],
        "fc_transistor_mhz": measured["fc_mhz"],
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
        "vos_uv": amp.vos * 1e6,
        "opamp_vn1m_nv": float(amp.vn(1e6)) * 1e9,
        "res_scale": passives.res_scale,
        "cap_scale": passives.cap_scale,
        "ron_ohm": passives.ron,
        "ladder_rin_err_pct": rin_err,
    }
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")

    record = {
        "corner": context["corner"], "process": context["process"], "vdd": context["vdd"],
        "temp": context["temp"], "code": code,
        "fc_model_mhz": predicted["fc_mhz"], "fc_transistor_mhz": measured["fc_mhz"],
        "cutoff_err_pct": error_pct,
        "params": {name: printed[name] for name in (
            "a0_db", "gbw_mhz", "pole_mhz", "gm_ms", "go_us", "co_ff", "vos_uv", "opamp_vn1m_nv",
            "res_scale", "cap_scale", "ron_ohm")},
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
