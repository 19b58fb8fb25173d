#!/usr/bin/env python3
import os
import sys

import numpy as np

from wrdata import WrdataError, read_wave

WAVE_FILE = "step_wave.txt"
BAND = 0.01            # of the output step for one current level
TAIL = 0.1             # share of each phase averaged for its final value
MIN_PLATEAU = 1e-6     # s
START = 0.05           # of the level, where an edge begins

WaveError = WrdataError


def find_edges(time, current):
    """Starts of the current's changes between plateaus, with the level of one plateau."""
    level = np.max(np.abs(current))
    if level <= 0:
        raise WaveError("the input current is zero throughout")
    steps = np.rint(current / level)

    # A reversal passes through zero for a few samples, so short runs are no plateau.
    starts = np.concatenate(([0], np.nonzero(np.diff(steps))[0] + 1))
    stops = np.concatenate((starts[1:], [len(steps)]))
    plateaus = [(steps[start], start, stop) for start, stop in zip(starts, stops)
                if time[stop - 1] - time[start] >= MIN_PLATEAU]
    # An edge starts where the current leaves its plateau, since the output moves from there.
    edges = []
    for previous, following in zip(plateaus[:-1], plateaus[1:]):
        if previous[0] == following[0]:
            continue
        index = previous[2]
        while index > previous[1] and abs(current[index - 1] / level - previous[0]) > START:
            index -= 1
        edges.append(time[index])
    return edges, level


def settle_times(columns):
    time = columns["time"]
    out = columns["v(out)"]
    edges, level = find_edges(time, columns["input"])
    if len(edges) != 3:
        raise WaveError(f"expected 3 current edges, found {len(edges)}")

    bounds = [time[0]] + edges + [time[-1]]
    error = columns["v(elec)"] - columns["v(vcm)"]
    finals = []
    plateau_errors = []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        window = (time >= stop - TAIL * (stop - start)) & (time < stop)
        if not np.any(window):
            raise WaveError(f"no samples before {stop:g} s")
        finals.append(np.mean(out[window]))
        plateau_errors.append(np.mean(error[window]))

    # One current level moves out by this much, so the band is 1% of the 20 uA step.
    level_step = abs(finals[1] - finals[0])
    band = BAND * level_step

    settles = []
    for index, edge in enumerate(edges):
        stop = bounds[index + 2]
        window = (time >= edge) & (time < stop)
        outside = np.nonzero(np.abs(out[window] - finals[index + 1]) > band)[0]
        if outside.size == 0:
            settles.append(0.0)
            continue
        last = time[window][outside[-1]]
        if last >= stop - TAIL * (stop - edge):
            settles.append(stop - edge)     # never settled inside the phase
        else:
            settles.append(last - edge)

    excursion = np.max(np.abs(error)[time >= edges[0]])
    return settles, level_step / level, excursion, plateau_errors


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        settles, transimpedance, excursion, plateau_errors = settle_times(
            read_wave(os.path.join(folder, WAVE_FILE), "waveform"))
    except WaveError as error:
        print(f"settle_post: {error}", file=sys.stderr)
        return 1
    for index, value in enumerate(settles, start=1):
        print(f"settle_edge{index}_us = {value * 1e6:.4g}")
    print(f"settle_us = {max(settles) * 1e6:.4g}")
    print(f"step_zt_kohm = {transimpedance / 1e3:.5g}")
    print(f"elec_dev_mv = {excursion * 1e3:.4g}")

    # Electrode against vcm at the end of each plateau: before, positive, negative, after
    for index, value in enumerate(plateau_errors, start=1):
        print(f"elec_plateau{index}_mv = {value * 1e3:.4g}")
    print(f"elec_plateau_mv = {max(abs(value) for value in plateau_errors) * 1e3:.4g}")

    # The offset at zero current is what calibration trims, so the loop's own error under
    # current is the shift of each driven plateau from the first one.
    shift = max(abs(plateau_errors[1] - plateau_errors[0]), abs(plateau_errors[2] - plateau_errors[0]))
    print(f"elec_shift_mv = {shift * 1e3:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
