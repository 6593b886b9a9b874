"""Op-amp share of the filter's output noise, from the contributions the noise deck wrote."""
import math
import os
import re
import sys

# Sub-sources that ngspice lists under each device beside the device's own total.
PARTS = {"1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb",
         "rd", "rg", "rs", "thermal", "shot", "flicker"}
OPAMP = re.compile(r"\.xdut\.xamp\d+\.")


def read_contributions(path):
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) != 2 or len(lines[0]) != len(lines[1]) or len(lines[0]) % 2:
        raise ValueError(f"{path}: expected one header and one row of scale and value pairs")
    names, values = lines[0][1::2], [float(text) for text in lines[1][1::2]]
    return dict(zip(names, values))


def opamp_share(contributions):
    """Percent of the output noise power that comes from devices inside the op-amps."""
    total = contributions.get("onoise_spectrum")
    if total is None or not total > 0:
        raise ValueError("no positive onoise_spectrum")
    devices = {name: value for name, value in contributions.items()
               if name.startswith("onoise") and name != "onoise_spectrum"
               and name.rsplit(".", 1)[-1] not in PARTS
               and name.rsplit("_", 1)[-1] not in PARTS}
    power = sum(value ** 2 for value in devices.values())
    if not math.isclose(power, total ** 2, rel_tol=0.02):
        raise ValueError(f"device powers sum to {power:.4g}, total is {total ** 2:.4g}")
    amp = sum(value ** 2 for name, value in devices.items() if OPAMP.search(name))
    return 100 * amp / total ** 2


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    share = opamp_share(read_contributions(os.path.join(folder, "noise_contrib.txt")))
    print(f"opamp_share_pct = {share:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"noise_share: {error}", file=sys.stderr)
        sys.exit(1)
