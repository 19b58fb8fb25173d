#!/usr/bin/env python3
"""Datasheet curves from bench outputs: plot_curves.py KIND OUT.PNG LABEL=FILE [LABEL=FILE ...]"""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from wrdata import WrdataError, read_columns  # noqa: E402


def read_codes(path):
    """Offset against trim code, one 'code offset_mv' pair a line, all 64 codes."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise WrdataError(f"{path}: {error}")
    if data.shape != (64, 2) or not np.array_equal(data[:, 0], np.arange(64)):
        raise WrdataError(f"{path}: expected codes 0 to 63 with one offset each")
    return {"code": data[:, 0], "offset_mv": data[:, 1]}


def current_column(columns, path):
    names = [name for name in columns if name.endswith("[current]")]
    if len(names) != 1:
        raise WrdataError(f"{path}: expected one input current column")
    return columns[names[0]]


def plot_loop(curves, axes):
    gain, phase = axes
    for label, path in curves:
        columns = read_columns(path, ("frequency", "loop_db", "loop_deg", "follower_db", "follower_deg"),
                               "loop gain", min_rows=10)
        frequency = columns["frequency"]
        gain.semilogx(frequency, columns["loop_db"], label=f"run mode, {label}")
        phase.semilogx(frequency, columns["loop_deg"], label=f"run mode, {label}")
        gain.semilogx(frequency, columns["follower_db"], "--", label=f"calibration follower, {label}")
        phase.semilogx(frequency, columns["follower_deg"], "--", label=f"calibration follower, {label}")
    gain.axhline(0, color="gray", lw=0.8)
    gain.set_ylabel("loop gain (dB)")
    gain.set_ylim(-40, 100)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")


def plot_step(curves, axes):
    out, elec = axes
    for label, path in curves:
        columns = read_columns(path, ("time", "v(out)", "v(elec)", "v(vcm)"), "waveform", min_rows=10)
        current_column(columns, path)
        time = columns["time"] * 1e6
        out.plot(time, columns["v(out)"] - columns["v(vcm)"], label=label)
        elec.plot(time, (columns["v(elec)"] - columns["v(vcm)"]) * 1e3, label=label)
    out.set_ylabel("out - vcm (V)")
    elec.set_ylabel("elec - vcm (mV)")
    elec.set_xlabel("time (us)")


# Current reversal of the step bench and the next edge, in seconds
MIDDLE_EDGE = 25e-6
NEXT_EDGE = 45e-6


def middle_tail(columns, path):
    """Time after the middle edge (us) and out's distance from its level before the next edge (mV)."""
    time = columns["time"]
    if time[0] > MIDDLE_EDGE or time[-1] < NEXT_EDGE:
        raise WrdataError(f"{path}: the waveform does not cover {MIDDLE_EDGE * 1e6:g} to {NEXT_EDGE * 1e6:g} us")
    out = columns["v(out)"] - columns["v(vcm)"]
    level = np.interp(NEXT_EDGE - 0.1e-6, time, out)
    keep = (time >= MIDDLE_EDGE) & (time <= NEXT_EDGE - 0.1e-6)
    return (time[keep] - MIDDLE_EDGE) * 1e6, (out[keep] - level) * 1e3


def plot_step_tail(curves, axes):
    (tail,) = axes
    for label, path in curves:
        columns = read_columns(path, ("time", "v(out)", "v(elec)", "v(vcm)"), "waveform", min_rows=10)
        time, distance = middle_tail(columns, path)
        tail.plot(time, distance, label=label)
    tail.set_ylim(-5, 15)
    tail.set_xlabel("time after the middle edge (us)")
    tail.set_ylabel("out from its level (mV)")


def plot_codes(curves, axes):
    (offset,) = axes
    for label, path in curves:
        columns = read_codes(path)
        offset.plot(columns["code"], columns["offset_mv"], ".-", label=label)
    offset.axhline(0, color="gray", lw=0.8)
    offset.set_xlabel("trim code")
    offset.set_ylabel("follower offset (mV)")


def plot_noise(curves, axes):
    (density,) = axes
    for label, path in curves:
        columns = read_columns(path, ("frequency", "in_transistor", "in_model"), "noise density", min_rows=10)
        frequency = columns["frequency"]
        if np.any(columns["in_transistor"] <= 0) or np.any(columns["in_model"] <= 0):
            raise WrdataError(f"{path}: a density is not positive")
        line = density.loglog(frequency, columns["in_transistor"] * 1e12, label=f"transistors, {label}")
        density.loglog(frequency, columns["in_model"] * 1e12, "--", color=line[0].get_color(),
                       label=f"model, {label}")
    density.set_xlabel("frequency (Hz)")
    density.set_ylabel("input current noise (pA/rtHz)")


KINDS = {
    "loop": (plot_loop, 2),
    "step": (plot_step, 2),
    "overrange": (plot_step, 2),
    "step_tail": (plot_step_tail, 1),
    "codes": (plot_codes, 1),
    "noise": (plot_noise, 1),
}


def main(argv):
    if len(argv) < 3 or argv[0] not in KINDS or any("=" not in item for item in argv[2:]):
        print("usage: plot_curves.py {" + ",".join(KINDS) + "} OUT.PNG LABEL=FILE [LABEL=FILE ...]",
              file=sys.stderr)
        return 2
    function, panels = KINDS[argv[0]]
    curves = [tuple(item.split("=", 1)) for item in argv[2:]]
    figure, axes = plt.subplots(panels, 1, figsize=(7, 2.6 * panels + 0.6), sharex=True, squeeze=False)
    axes = list(axes[:, 0])
    try:
        function(curves, axes)
    except WrdataError as error:
        print(f"plot_curves: {error}", file=sys.stderr)
        return 1
    for axis in axes:
        axis.grid(True, which="both", alpha=0.3)
        axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(argv[1], dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
