#!/usr/bin/env python3
import os
import re
import sys

import numpy as np

from wrdata import WrdataError, read_columns

NOISE_FILE = "opshares_noise.txt"
FREQUENCIES = {"10k": 1e4, "100": 100.0}
SUM_TOLERANCE = 0.01   # of the total noise power

# Parts of one device's noise that ngspice lists beside the device's own total
PART = re.compile(r"(\.(1overf|id|igs|igd|igb|igidl|igisl|rd|rs|rg|rbps|rbpd|rbpb|rbdb|rbsb)"
                  r"|_(1overf|thermal))$")

# First match wins, so the DAC switches come before the DAC units.
GROUPS = [
    ("pair", r"xcore\.xop\.xm[12]\."),
    ("tail", r"xcore\.xop\.xm5\."),
    ("load", r"xcore\.xop\.xm[34]_\d+\."),
    ("second", r"xcore\.xop\.xm[67](_\d+)?\."),
    ("rz", r"xcore\.xop\.xrz\."),
    ("dac_switch", r"xcore\.xdac\.xm[ab][0-9h]\."),
    ("dac_unit", r"xcore\.xdac\."),
    ("bias", r"xbias\."),
]


NoiseError = WrdataError


def read_noise(path):
    return read_columns(path, ("frequency", "inoise_spectrum", "onoise_spectrum"), "noise")


def group_of(name):
    for group, pattern in GROUPS:
        if re.search(pattern, name):
            return group
    return "other"


def shares(columns):
    """Input-referred noise of each group at each frequency of FREQUENCIES, in V/rtHz."""
    sources = [name for name in columns
               if name.startswith("onoise") and name != "onoise_spectrum" and not PART.search(name)]
    if not sources:
        raise NoiseError("no device noise columns; run .noise with one point a summary")
    frequency = columns["frequency"]
    result = {}
    for label, target in FREQUENCIES.items():
        index = int(np.argmin(np.abs(frequency - target)))
        if abs(frequency[index] / target - 1) > 1e-3:
            raise NoiseError(f"no point at {target:g} Hz")
        total = columns["onoise_spectrum"][index]
        gain = total / columns["inoise_spectrum"][index]
        if not np.isfinite(gain) or gain <= 0:
            raise NoiseError(f"gain at {target:g} Hz is {gain}")
        power = {}
        for name in sources:
            group = group_of(name)
            power[group] = power.get(group, 0.0) + columns[name][index] ** 2
        if abs(sum(power.values()) / total ** 2 - 1) > SUM_TOLERANCE:
            raise NoiseError(f"the sources at {target:g} Hz do not add up to the total")
        result[label] = {group: np.sqrt(value) / gain for group, value in power.items()}
        result[label]["total"] = total / gain
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        table = shares(read_noise(os.path.join(folder, NOISE_FILE)))
    except NoiseError as error:
        print(f"opshares_post: {error}", file=sys.stderr)
        return 1
    for label, groups in table.items():
        for group in [name for name, _ in GROUPS] + ["other", "total"]:
            print(f"en_{group}_{label}_nv = {groups.get(group, 0.0) * 1e9:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
