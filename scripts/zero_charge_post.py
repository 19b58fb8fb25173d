#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import meason_model as model  # noqa: E402
import runlogs  # noqa: E402
from runlogs import RunError  # noqa: E402

LOG_FILE = "run.log"
FRAME = 1e-3  # s, the zero-input frame of the count equation
NAMES = ("residual_mv", "residual2_mv", "zt_kohm")


def read_figures(folder, names=NAMES):
    """The chain's residuals and transimpedance from its run.log."""
    return runlogs.read_figures(folder, names, logs=(LOG_FILE,))


def zero_charge(found):
    """Magnitude of the zero-input charge over one frame, pC, from the two trimmed residuals."""
    if found["zt_kohm"] <= 0:
        raise RunError(f"zt_kohm = {found['zt_kohm']:g} is not a transimpedance")
    charge = model.zero_input_charge(found["residual_mv"] * 1e-3, found["residual2_mv"] * 1e-3,
                                     FRAME, found["zt_kohm"] * 1e3)
    return abs(charge) * 1e12


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        charge = zero_charge(read_figures(folder))
    except RunError as error:
        print(f"zero_charge_post: {error}", file=sys.stderr)
        return 1
    print(f"zero_charge_pc = {charge:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
