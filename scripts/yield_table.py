#!/usr/bin/env python3
"""Calibration yield on the model (make yield): power-ups drawn from the mismatch runs."""
import argparse
import math
import os
import sys
import zlib

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import meason_model as model  # noqa: E402
from runlogs import RunError, list_table, read_figures, sample_folders  # noqa: E402

MODEL_FIGURES = ("vsys_mv", "lsb_mv", "half_mv", "gbw_mhz", "en_white_nv", "flicker_corner_hz")
OFFSET_FIGURES = ("untrimmed_mv", "lsb_mv", "half_mv")
EVALUATE_TIME = 3.5e-6   # s, 3.5 clocks of 1 MHz
SEARCH_TIME = 48e-6      # s, six bits of eight clocks
LIMIT = 0.6              # mV
UNITS = 63
QUANTILES = (0.5, 0.99, 0.9999)
SWINGS = (35.0, 70.0)    # K


def command_figures(folder, required):
    """Figures that a command bench printed into its command.log."""
    return read_figures(folder, required, logs=("command.log",))


def seeds(bench_folder, corner, names, reader=read_figures):
    """Each figure of names over the mismatch samples of one corner, by sample number."""
    runs = {}
    for folder in sample_folders(bench_folder, corner):
        number = int(folder.rsplit("_", 1)[1])
        runs[number] = reader(folder, names)
    return runs


def sigma(values):
    if len(values) < 2:
        raise RunError("a sigma needs two samples or more")
    return float(np.std(values, ddof=1))


def corner_inputs(folder, corner, temperatures):
    """Every input of one corner's draws, in mV, from the runs of make yield."""
    model_folder = os.path.join(folder, "model", "spec", "model")
    plain = command_figures(os.path.join(model_folder, corner), MODEL_FIGURES)

    # The major carry moves 32 units against 31, so its step error holds 63 unit sigmas.
    carry = np.array([run["step_31_32_mv"] / run["lsb_mv"] - 1 for run in seeds(
        model_folder, corner, ("step_31_32_mv", "lsb_mv"), command_figures).values()])

    offset = seeds(os.path.join(folder, "offset", "spec", "offset"), corner, OFFSET_FIGURES)
    untrimmed = np.array([run["untrimmed_mv"] for run in offset.values()])
    lsb = np.array([run["lsb_mv"] for run in offset.values()])
    half = np.array([run["half_mv"] for run in offset.values()])

    comparator = np.array([run["offset_mv"] for run in seeds(
        os.path.join(folder, "comp", "spec", "comp"), corner, ("offset_mv",)).values()])

    # Drift at a fixed code from the same seeds at two temperatures
    cold, hot = temperatures
    drift_folder = os.path.join(folder, "drift", "spec", "offset")
    at_cold = seeds(drift_folder, f"{corner}_temp_{cold}", ("untrimmed_mv", "lsb_mv"))
    at_hot = seeds(drift_folder, f"{corner}_temp_{hot}", ("untrimmed_mv", "lsb_mv"))
    if sorted(at_cold) != sorted(at_hot):
        raise RunError(f"{corner}: the drift runs at {cold} and {hot} C hold different seeds")
    span = hot - cold
    slopes = np.array([(at_hot[n]["untrimmed_mv"] - at_cold[n]["untrimmed_mv"]) / span
                       for n in sorted(at_cold)])
    lsb_slopes = np.array([(at_hot[n]["lsb_mv"] - at_cold[n]["lsb_mv"])
                           / (0.5 * (at_hot[n]["lsb_mv"] + at_cold[n]["lsb_mv"])) / span
                           for n in sorted(at_cold)])

    return {
        "corner": corner,
        "seeds": len(untrimmed),
        "vsys": plain["vsys_mv"],
        "lsb": plain["lsb_mv"],
        "half": plain["half_mv"],
        "gain": model.integrator_gain(plain["gbw_mhz"] * 1e6, EVALUATE_TIME),
        "noise": 1e3 * model.evaluate_noise(plain["en_white_nv"] * 1e-9,
                                            plain["flicker_corner_hz"], EVALUATE_TIME, SEARCH_TIME),
        "sigma_offset": sigma(untrimmed),
        "sigma_lsb": sigma(lsb) / float(np.mean(lsb)),
        "sigma_unit": sigma(carry) / math.sqrt(UNITS),
        "sigma_half": sigma(half) / abs(float(np.mean(half))),
        "comparator_mean": float(np.mean(comparator)),
        "sigma_comparator": sigma(comparator),
        "drift": float(np.mean(slopes)),
        "sigma_drift": sigma(slopes),
        "lsb_drift": float(np.mean(lsb_slopes)),
    }


def power_ups(inputs, draws, rng):
    """Residual offset in run mode (mV), final code and sat of draws power-ups."""
    offset = inputs["vsys"] + rng.normal(0.0, inputs["sigma_offset"], draws)
    lsb = inputs["lsb"] * (1 + rng.normal(0.0, inputs["sigma_lsb"], draws))
    unit_sigma = inputs["sigma_unit"] / np.sqrt(2.0 ** np.arange(model.BITS))
    bit_errors = rng.normal(0.0, 1.0, (draws, model.BITS)) * unit_sigma
    half = inputs["half"] * (1 + rng.normal(0.0, inputs["sigma_half"], draws))
    comparator = rng.normal(inputs["comparator_mean"], inputs["sigma_comparator"], draws)
    noise = rng.normal(0.0, inputs["noise"], (draws, model.BITS))
    code, saturated = model.search(offset, lsb, half, comparator, inputs["gain"], bit_errors, noise)
    residual = model.residual(code, offset, lsb, bit_errors)
    return residual, residual - offset, code, saturated


def statistics(inputs, draws, seed):
    rng = np.random.default_rng(seed)
    residual, trim, code, saturated = power_ups(inputs, draws, rng)
    size = np.abs(residual)
    result = {
        "residual": residual,
        "yield": float(np.mean(size <= LIMIT)),
        "quantiles": [float(np.quantile(size, q)) for q in QUANTILES],
        "rails": float(np.mean(saturated)),
    }

    # The code stays, while the offset moves with its own slope and the trim with the LSB.
    slope = rng.normal(inputs["drift"], inputs["sigma_drift"], draws)
    for swing in SWINGS:
        worst = None
        for change in (swing, -swing):
            moved = np.abs(residual + change * (slope + trim * inputs["lsb_drift"]))
            entry = (float(np.quantile(moved, QUANTILES[-1])), float(np.mean(moved <= LIMIT)))
            if worst is None or entry[0] > worst[0]:
                worst = entry
        result[f"after_{swing:g}"] = worst
    return result


def render(entries, draws, seed, command):
    out = [f".. Generated by scripts/yield_table.py ({command}).", ""]
    out += list_table(
        ("Corner", "Seeds", "Vsys (mV)", "LSB (mV)", "Half unit (mV)", "Offset sigma (mV)",
         "Unit sigma (%)", "LSB sigma (%)", "Comparator (mV)", "Integrator gain", "Noise in evaluate (uV)",
         "Drift (uV/K)"),
        [(inputs["corner"], inputs["seeds"], f"{inputs['vsys']:.3f}", f"{inputs['lsb']:.4f}",
          f"{inputs['half']:.4f}", f"{inputs['sigma_offset']:.3f}",
          f"{100 * inputs['sigma_unit']:.2f}", f"{100 * inputs['sigma_lsb']:.2f}",
          f"{inputs['comparator_mean']:.2f} +- {inputs['sigma_comparator']:.2f}",
          f"{inputs['gain']:.0f}", f"{1e3 * inputs['noise']:.1f}",
          f"{1e3 * inputs['drift']:.2f} +- {1e3 * inputs['sigma_drift']:.2f}")
         for inputs, _ in entries])
    out += list_table(
        ("Corner", "Power-ups", f"Yield at {LIMIT} mV (%)", "Median (mV)", "99% (mV)",
         "99.99% (mV)", "Ended at 0 or 63 (%)", "99.99% after 35 K (mV)",
         "Yield after 35 K (%)", "99.99% after 70 K (mV)", "Yield after 70 K (%)"),
        [(inputs["corner"], draws, f"{100 * result['yield']:.3f}",
          *(f"{value:.4f}" for value in result["quantiles"]), f"{100 * result['rails']:.3f}",
          f"{result['after_35'][0]:.3f}", f"{100 * result['after_35'][1]:.2f}",
          f"{result['after_70'][0]:.3f}", f"{100 * result['after_70'][1]:.2f}")
         for inputs, result in entries])
    out.append(f"Seed {seed}.")
    return "\n".join(out) + "\n"


def histogram(entries, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=110)
    bins = np.linspace(-0.65, 0.65, 131)
    for inputs, result in entries:
        counts, edges = np.histogram(result["residual"], bins=bins)
        axes.step(edges[:-1], counts / len(result["residual"]) * 100, where="post",
                  label=inputs["corner"], linewidth=1)
    for limit in (-LIMIT, LIMIT):
        axes.axvline(limit, color="black", linestyle="--", linewidth=0.8)
    axes.set_yscale("log")
    axes.set_ylim(1e-3, 20)
    axes.set_xlabel("Residual offset after calibration (mV)")
    axes.set_ylabel("Power-ups (% per 10 uV)")
    axes.legend(fontsize=7, ncol=1, loc="upper right")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def temperature_pair(text):
    values = [float(value) for value in text.split(",")]
    if len(values) != 2 or values[1] <= values[0]:
        raise argparse.ArgumentTypeError("two rising temperatures, with a comma between them")
    return values


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="folder of the runs of make yield")
    parser.add_argument("--corners", required=True, help="corners, with commas between them")
    parser.add_argument("--temps", type=temperature_pair, required=True,
                        help="the two temperatures of the drift runs")
    parser.add_argument("--draws", type=int, default=100000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--histogram", help="PNG of the residual")
    arguments = parser.parse_args()
    if arguments.draws < 1000:
        parser.error("--draws must be at least 1000")

    try:
        entries = []
        for corner in arguments.corners.split(","):
            inputs = corner_inputs(arguments.folder, corner, arguments.temps)
            # Each corner draws from its own stream, named by the corner, not by its place.
            stream = [arguments.seed, zlib.crc32(corner.encode())]
            entries.append((inputs, statistics(inputs, arguments.draws, stream)))
    except (RunError, OSError, model.ModelError) as error:
        print(f"yield_table: {error}", file=sys.stderr)
        return 1

    command = "make yield"
    sys.stdout.write(render(entries, arguments.draws, arguments.seed, command))
    if arguments.histogram:
        histogram(entries, arguments.histogram)
    return 0


if __name__ == "__main__":
    sys.exit(main())
