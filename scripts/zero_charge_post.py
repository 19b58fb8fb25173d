#!/usr/bin/env python3
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import meason_model as model  # noqa: E402

LOG_FILE = "run.log"
FRAME = 1e-3  # s, the zero-input frame of the count equation
NAMES = ("residual_mv", "residual2_mv", "zt_kohm")


class LogError(Exception):
    pass


def read_figures(path, names=NAMES):
    """The last value printed under each name; a missing file, a garbled value or an absent name fails."""
    if not os.path.isfile(path):
        raise LogError(f"no run log {path}")
    found = {}
    pattern = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
    with open(path) as handle:
        for line in handle:
            match = pattern.match(line)
            if match and match.group(1) in names:
                try:
                    value = float(match.group(2))
                except ValueError:
                    value = math.nan
                if not math.isfinite(value):
                    raise LogError(f"{match.group(1)} is not a number: {match.group(2)}")
                found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise LogError(f"{path}: no {', '.join(missing)}")
    return found


def zero_charge(found):
    """Magnitude of the zero-input charge over one frame, pC, from the two trimmed residuals."""
    if found["zt_kohm"] <= 0:
        raise LogError(f"zt_kohm = {found['zt_kohm']:g} is not a transimpedance")
    charge = model.zero_input_charge(found["residual_mv"] * 1e-3, found["residual2_mv"] * 1e-3,
                                     FRAME, found["zt_kohm"] * 1e3)
    return abs(charge) * 1e12


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        charge = zero_charge(read_figures(os.path.join(folder, LOG_FILE)))
    except LogError as error:
        print(f"zero_charge_post: {error}", file=sys.stderr)
        return 1
    print(f"zero_charge_pc = {charge:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
