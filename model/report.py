import json
import pathlib
import sys

import numpy as np

from model import filter as filters
from model import opamp

FIGURES = (("fc", "cutoff", "MHz"), ("gain1m", "gain at 1 MHz", "dB"),
           ("ripple", "ripple", "dB"), ("rej2fc", "rejection at 2 fc", "dB"))
KEYS = ("corner", "code", "params", "figures", "noise", "codemap", "cutoff_err_pct",
        "code10", "fc10_model_mhz", "fc10_transistor_mhz", "cutoff10_err_pct")


def load(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no model record, run the model bench first")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as problem:
        raise ValueError(f"{path}: not a model record ({problem})") from None
    missing = [key for key in KEYS if key not in record]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)} in the model record")
    return record


# Parameters of the record that rebuild the model: name, scale to SI units
REBUILT = {"gm_ms": 1e-3, "pole_mhz": 1e6, "go_us": 1e-6, "co_ff": 1e-15, "cin_ff": 1e-15,
           "cx_ff": 1e-15, "opamp_vn1m_nv": 1e-9, "res_scale": 1.0, "cap_scale": 1.0,
           "ron_ohm": 1.0, "switch_fixed_ff": 1e-15, "switch_leg_ff": 1e-15}


def rebuilt(record, leads=filters.LEADS):
    """The model filter of a record, from its fitted parameters and the given leads."""
    params = record.get("params")
    if not isinstance(params, dict):
        raise ValueError("the model record has no params")
    values = {}
    for name, scale in REBUILT.items():
        value = params.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value):
            raise ValueError(f"the model record's {name} is {value!r}, not a number")
        values[name] = value * scale
    temp = record.get("temp")
    if isinstance(temp, bool) or not isinstance(temp, (int, float)):
        raise ValueError(f"the model record's temp is {temp!r}, not a number")

    # The record keeps the op-amp's noise at 1 MHz alone, so it is held flat over frequency.
    amp = opamp.OpAmp(gm0=values["gm_ms"], pole_hz=values["pole_mhz"], go=values["go_us"],
                      co=values["co_ff"], cin=values["cin_ff"], cx=values["cx_ff"],
                      noise_freq=[1e6], noise_density=[values["opamp_vn1m_nv"]])
    passives = filters.Passives(res_scale=values["res_scale"], cap_scale=values["cap_scale"],
                                ron=values["ron_ohm"], switch_fixed=values["switch_fixed_ff"],
                                switch_leg=values["switch_leg_ff"], temp=float(temp))
    return filters.Filter(opamps=(amp,) * 5, passives=passives, leads=leads)


def noise_at_code(record, code, leads=filters.LEADS):
    """Input-referred noise of the model at 1 MHz at any code, nV/rtHz."""
    density, _ = rebuilt(record, leads).noise(code, [1e6])
    return float(density[0]) * 1e9


def text(record):
    figures = record["figures"]
    lines = [f"Model at {record['corner']}, code {record['code']} (the model's 5 MHz code)", ""]
    lines.append(f"{'figure':<20}{'model':>10}{'transistors':>13}")
    for key, name, unit in FIGURES:
        model = figures[f"{key}_model_{'mhz' if key == 'fc' else 'db'}"]
        transistor = figures[f"{key}_transistor_{'mhz' if key == 'fc' else 'db'}"]
        lines.append(f"{name + ' (' + unit + ')':<20}{model:>10.4f}{transistor:>13.4f}")
    lines.append(f"cutoff error of the model: {record['cutoff_err_pct']:.3f}%")
    lines.append(f"at the model's 10 MHz code {record['code10']}: model {record['fc10_model_mhz']:.4f} MHz, "
                 f"transistors {record['fc10_transistor_mhz']:.4f} MHz, "
                 f"error {record['cutoff10_err_pct']:.3f}%")

    lines += ["", "Parameters from the block runs"]
    lines += [f"  {name} = {value:.5g}" for name, value in record["params"].items()]

    noise = record["noise"]
    lines += ["", "Input-referred noise of the model (nV/rtHz)"]
    for freq in (1e5, 1e6, 3e6, 5e6):
        value = np.interp(np.log(freq), np.log(noise["freq_hz"]), noise["model_nv"])
        lines.append(f"  {freq / 1e6:5.1f} MHz  {value:7.2f}")

    codes = record["codemap"]["code"]
    cutoffs = record["codemap"]["fc_mhz"]
    lines += ["", "Code map of the model, cutoff in MHz, eight codes a line"]
    for start in range(16, len(codes), 8):
        row = " ".join(f"{value:6.3f}" for value in cutoffs[start:start + 8])
        lines.append(f"  {codes[start]:3d}  {row}")
    return "\n".join(lines)


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 -m model.report MODEL_JSON", file=sys.stderr)
        return 2
    try:
        print(text(load(arguments[0])))
    except (ValueError, KeyError) as problem:
        print(f"model report: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
