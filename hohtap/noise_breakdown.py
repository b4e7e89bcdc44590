import re
import sys
from collections import defaultdict

from .linear import SECTIONS
from .spice import MeasureError, post_input, print_figures

# ngspice prints each device's integrated output noise, and each of its sources, in volts rms
LINE = re.compile(r"^onoise_total(?:\.(\S+))? = (\S+)$")
SOURCE = re.compile(r"\.(1overf|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs)$")
AMPLIFIERS = ("xa1", "xa2", "xa3")


def shares(text):
    """Share of the noise power at tap 8 by section, by amplifier, and in the bias block, in percent.

    The amplifier split needs the schematic's device names; an extraction
    puts every section's devices under the section alone.
    """
    total = None
    power = defaultdict(float)
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        name, value = match.group(1), float(match.group(2))
        if name is None:
            total = value
            continue
        if SOURCE.search(name):
            continue
        path = name.split(".")[1:-1]
        if not path or path[0] != "xdut":
            power["fixture"] += value ** 2
            continue
        block = path[1] if len(path) > 1 else "xdut"
        power[block] += value ** 2
        if re.fullmatch(r"xs\d+", block) and len(path) > 2 and path[2] in AMPLIFIERS:
            power[path[2]] += value ** 2
    if total is None:
        raise MeasureError("no onoise_total in the breakdown")
    device_sum = sum(value for key, value in power.items() if not key.startswith("xa"))
    if device_sum <= 0 or abs(device_sum ** 0.5 / total - 1) > 0.01:
        raise MeasureError(f"the devices sum to {device_sum ** 0.5:.4g} V against a total of {total:.4g} V")

    figures = [("vn_uv", total * 1e6)]
    figures += [(f"share_s{k}_pct", 100 * power[f"xs{k}"] / device_sum) for k in range(1, SECTIONS + 1)]
    figures += [("share_bias_pct", 100 * (power["xbias"] + power["xqmode"]) / device_sum)]
    if any(power[amplifier] for amplifier in AMPLIFIERS):
        figures += [(f"share_{amplifier[1:]}_pct", 100 * power[amplifier] / device_sum) for amplifier in AMPLIFIERS]
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = post_input("noise_breakdown", argv, "breakdown.txt")
    if path is None:
        return 2

    def compute():
        try:
            with open(path) as file:
                return shares(file.read())
        except OSError as error:
            raise MeasureError(f"{path}: cannot read ({error.strerror})") from None

    return print_figures("noise_breakdown", compute)


if __name__ == "__main__":
    sys.exit(main())
