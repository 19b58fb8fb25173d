#!/usr/bin/env python3
import os
import sys

import numpy as np

from wrdata import WrdataError, read_wave

WAVE_FILE = "overrange_wave.txt"
OUT_BAND = 5e-3        # V, 1% of the 0.5 V that 20 uA gives across 25 kOhm
ELEC_BAND = 0.6e-3     # V, the specification's offset limit
TAIL = 5e-6            # s averaged at the end of the record for the settled values
QUIET = 0.01           # share of the peak current below which the input counts as off


def last_outside(time, signal, final, band, start):
    """Time from start until signal last leaves final +- band (0 when it never does)."""
    window = time >= start
    outside = np.nonzero(np.abs(signal[window] - final) > band)[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] == np.count_nonzero(window) - 1:
        raise WrdataError("never settles inside the record")
    return time[window][outside[-1]] - start


def recovery(columns):
    time = columns["time"]
    current = columns["input"]
    peak = np.max(np.abs(current))
    if peak <= 0:
        raise WrdataError("the input current is zero throughout")
    driven = np.nonzero(np.abs(current) > QUIET * peak)[0]
    if driven[-1] == len(time) - 1:
        raise WrdataError("the input is still on at the end of the record")
    # The input is off from the last driven sample on
    stop = time[driven[-1]]
    tail = time >= time[-1] - TAIL
    if time[-1] - stop <= TAIL:
        raise WrdataError("no quiet record after the input")

    error = columns["v(elec)"] - columns["v(vcm)"]
    out = columns["v(out)"]
    driving = (time >= time[driven[0]]) & (time <= stop)
    return {
        "out_max_v": float(np.max(out[driving])),
        "out_min_v": float(np.min(out[driving])),
        "elec_peak_mv": float(np.max(np.abs(error[driving])) * 1e3),
        "recover_us": last_outside(time, out, np.mean(out[tail]), OUT_BAND, stop) * 1e6,
        "elec_recover_us": last_outside(time, error, np.mean(error[tail]), ELEC_BAND, stop) * 1e6,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = recovery(read_wave(os.path.join(folder, WAVE_FILE), "waveform"))
    except WrdataError as error:
        print(f"overrange_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
