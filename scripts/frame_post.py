#!/usr/bin/env python3
import os
import sys

import numpy as np

from wrdata import WrdataError, read_columns

WAVE_FILE = "frame_wave.txt"
BITS = 12
QUIET = 0.01       # share of the peak current below which the input counts as off
READ_DELAY = 1e-6  # s after valid rises, where a frame's count is read
SHORT = 3e-6       # s after frame rises, for the synchroniser and the Ci short, before yo is judged
MIN_PHASE = 1e-6   # s, shorter driven runs are edges


def count_at(columns, time_point):
    """Two's complement count of the logic's outputs at one time."""
    time = columns["time"]
    index = int(np.searchsorted(time, time_point))
    if index >= len(time):
        raise WrdataError(f"no sample at {time_point * 1e6:.2f} us")
    half = columns["v(vdd)"][index] / 2
    value = 0
    for bit in range(BITS):
        value |= int(columns[f"v(c{bit})"][index] > half) << bit
    return value - (1 << BITS) if value >= 1 << (BITS - 1) else value


def intervals(time, high, open_end=False):
    """(start, stop) times of the runs where high is true. A run still on at the end of the
    record fails unless open_end allows it, and then stops at the last sample."""
    edges = np.diff(high.astype(int))
    starts = list(time[1:][edges == 1])
    stops = list(time[1:][edges == -1])
    if high[0]:
        starts.insert(0, time[0])
    if high[-1]:
        if not open_end:
            raise WrdataError("a run is still on at the end of the record")
        stops.append(time[-1])
    return list(zip(starts, stops))


def phases(time, current, start, stop):
    """Driven runs of the input inside one frame, with their charge."""
    inside = (time >= start) & (time <= stop)
    peak = np.max(np.abs(current[inside])) if np.any(inside) else 0.0
    if peak <= 0:
        raise WrdataError(f"no input in the frame at {start * 1e6:.1f} us")
    driven = inside & (np.abs(current) > QUIET * peak)
    sign = np.sign(current) * driven
    runs = []
    for level in (1, -1):
        for run_start, run_stop in intervals(time, sign == level):
            if run_stop - run_start >= MIN_PHASE:
                window = (time >= run_start) & (time <= run_stop)
                runs.append((run_start, run_stop, float(np.trapezoid(current[window], time[window]))))
    return sorted(runs)


def frame_figures(columns):
    time = columns["time"]
    half = columns["v(vdd)"] / 2
    frames = intervals(time, columns["v(frame)"] > half)
    if len(frames) != 2:
        raise WrdataError(f"expected 2 frames, found {len(frames)}")
    valid_rises = [start for start, _ in intervals(time, columns["v(valid)"] > half, open_end=True)]

    def final_count(frame):
        after = [rise for rise in valid_rises if rise > frame[1]]
        if not after:
            raise WrdataError(f"valid never rises after the frame ending at {frame[1] * 1e6:.1f} us")
        return count_at(columns, after[0] + READ_DELAY)

    # Seed pulse: the count in the gap is the first phase's
    seed = phases(time, columns["input"], *frames[0])
    if len(seed) != 2:
        raise WrdataError(f"expected 2 phases in the first frame, found {len(seed)}")
    (first_start, first_stop, first_charge), (second_start, _, second_charge) = seed
    if second_start <= first_stop:
        raise WrdataError("the seed pulse has no gap")
    first_count = count_at(columns, (first_stop + second_start) / 2)
    net_count = final_count(frames[0])
    if first_count == 0:
        raise WrdataError("the first phase has no count")
    balance = net_count / first_count
    true_balance = (first_charge + second_charge) / first_charge

    # Balanced full-scale pulse
    full_scale = phases(time, columns["input"], *frames[1])
    if len(full_scale) != 2:
        raise WrdataError(f"expected 2 phases in the second frame, found {len(full_scale)}")
    running = (time >= frames[1][0] + SHORT) & (time <= frames[1][1])
    deviation = np.max(np.abs(columns["v(yo)"][running] - columns["v(vcm)"][running]))

    return {
        "first_count": first_count,
        "net_count": net_count,
        "balance": balance,
        "true_balance": true_balance,
        "balance_error_pp": abs(balance - true_balance) * 100,
        "q_lsb_pc": first_charge / first_count * 1e12,
        "full_scale_count": final_count(frames[1]),
        "full_scale_error": abs(final_count(frames[1])),
        "yo_dev_mv": deviation * 1e3,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    required = ["time", "v(vdd)", "v(frame)", "v(valid)", "v(yo)", "v(vcm)"]
    required += [f"v(c{bit})" for bit in range(BITS)]
    try:
        columns = read_columns(os.path.join(folder, WAVE_FILE), required, "waveform", min_rows=10)
        current = [name for name in columns if name.endswith("[current]")]
        if len(current) != 1:
            raise WrdataError(f"expected one input current column, found {current}")
        columns["input"] = columns[current[0]]
        if np.any(np.diff(columns["time"]) < 0):
            raise WrdataError("time runs backwards")
        figures = frame_figures(columns)
    except WrdataError as error:
        print(f"frame_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
