#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import meason_model as model  # noqa: E402
from wrdata import WrdataError, read_columns  # noqa: E402

DECKS = ("core", "passives", "channel")
SPICEINIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             "set ngbehavior=hsa")
OUTPUTS = {
    "core": ("model_code32.txt", "model_code33.txt", "model_code31.txt", "model_code0.txt",
             "model_code63.txt",
             "model_half.txt", "model_openloop.txt", "model_follower_noise.txt"),
    "passives": ("model_switches.txt", "model_feedback.txt"),
    "channel": ("model_channel_noise.txt", "model_channel_total.txt"),
}
DENSITY_FILE = "model_noise_density.txt"
SPOTS = (100.0, 10e3)   # Hz
FIT_BAND = (10.0, 1e6)  # Hz
TIMEOUT = 600           # s, a deck
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                        r"singular matrix|no such vector|doanalyses", re.IGNORECASE)
INCLUDE_LINE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
SUBCKT_LINE = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)


class BenchError(Exception):
    pass


# DECKS

def subcircuits(path):
    with open(path) as handle:
        return {match.group(1).lower() for match in map(SUBCKT_LINE.match, handle) if match}


def expand(path, supplied, root=ROOT, depth=0):
    """Lines of a deck with its includes inlined. A file that defines a cell already supplied by
    the netlist is left out, as signoff leaves out a deck's own copies of the cells."""
    if depth > 8:
        raise BenchError(f"includes nested too deep at {path}")
    if not os.path.isfile(path):
        raise BenchError(f"no deck file {path}")
    lines = []
    with open(path) as handle:
        for line in handle:
            match = INCLUDE_LINE.match(line)
            if not match:
                lines.append(line.rstrip("\n"))
                continue
            target = match.group(1).strip("'\"")
            if not os.path.isabs(target):
                target = os.path.join(root, target)
            if not os.path.isfile(target):
                raise BenchError(f"{path}: no included file {match.group(1)}")
            if subcircuits(target) & supplied:
                lines.append(f"* {match.group(1)} left out, its cells come from the netlist")
                continue
            lines += expand(target, supplied, root, depth + 1)
    return lines


def compose(deck, header, netlist, root=ROOT):
    """A runnable deck: the bench's title line, the corner's header, the cells, the body."""
    body = expand(deck, subcircuits(netlist), root)
    while body and body[0].strip() == "":
        body.pop(0)
    if not body or body[0].lstrip().startswith("."):
        raise BenchError(f"{deck} has no title line")
    return "\n".join([body[0], f".include {header}", f".include {netlist}"] + body[1:]) + "\n"


def check_log(path, error_line=ERROR_LINE):
    if not os.path.isfile(path):
        raise BenchError(f"no log {path}")
    with open(path, errors="replace") as handle:
        for number, line in enumerate(handle, start=1):
            if error_line.search(line):
                raise BenchError(f"{path}:{number}: {line.strip()}")


def run_ngspice(deck_text, name, folder, error_line=ERROR_LINE):
    """Write the deck as NAME.sp in folder, run it there, and check its log NAME.log."""
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(deck_text)
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as handle:
        try:
            result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=TIMEOUT)
        except subprocess.TimeoutExpired:
            raise BenchError(f"ngspice on {name} ran past {TIMEOUT} s") from None
    if result.returncode != 0:
        raise BenchError(f"ngspice on {name} exited with {result.returncode}, see {log}")
    check_log(log, error_line)
    return log


def write_spiceinit(folder):
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(SPICEINIT) + "\n")


def run_deck(name, folder, header, netlist):
    for output in OUTPUTS[name]:
        if os.path.exists(os.path.join(folder, output)):
            os.remove(os.path.join(folder, output))
    deck = compose(os.path.join(ROOT, "bench", "model", f"{name}.sp"), header, netlist)
    log = run_ngspice(deck, f"model_{name}", folder)
    missing = [output for output in OUTPUTS[name] if not os.path.isfile(os.path.join(folder, output))]
    if missing:
        raise BenchError(f"ngspice on {name} wrote no {', '.join(missing)}, see {log}")


# READING THE RUNS

def single(folder, name, column):
    columns = read_columns(os.path.join(folder, name), (column,), name)
    if len(columns[column]) != 1:
        raise BenchError(f"{name}: expected one operating point")
    return float(columns[column][0])


def follower_offset(folder, name):
    return single(folder, name, "v(out)") - single(folder, name, "v(vcm)")


def spectrum(folder, name, column, min_rows):
    columns = read_columns(os.path.join(folder, name), ("frequency", column), name, min_rows)
    return columns["frequency"], columns[column]


def at_frequency(frequency, values, target):
    index = int(np.argmin(np.abs(np.log(frequency / target))))
    if abs(math.log(frequency[index] / target)) > 1e-6:
        raise BenchError(f"the sweep has no point at {target:g} Hz")
    return values[index]


def fit_parameters(folder, temperature):
    """Every model parameter from the block runs of this corner."""
    code32 = follower_offset(folder, "model_code32.txt")
    code33 = follower_offset(folder, "model_code33.txt")
    code31 = follower_offset(folder, "model_code31.txt")
    code0 = follower_offset(folder, "model_code0.txt")
    code63 = follower_offset(folder, "model_code63.txt")
    half = follower_offset(folder, "model_half.txt") - code32

    frequency, en = spectrum(folder, "model_follower_noise.txt", "inoise_spectrum", 100)
    band = (frequency >= FIT_BAND[0] * 0.999) & (frequency <= FIT_BAND[1] * 1.001)
    en_white, flicker_corner = model.fit_en(frequency[band], en[band])

    columns = read_columns(os.path.join(folder, "model_openloop.txt"),
                           ("frequency", "vm(outol)"), "model_openloop.txt", 100)
    dc_gain, gbw = model.fit_openloop(columns["frequency"], columns["vm(outol)"])

    columns = read_columns(os.path.join(folder, "model_feedback.txt"),
                           ("frequency", "vr(elec)", "vi(elec)"), "model_feedback.txt", 50)
    feedback_resistance, feedback_capacitance = model.fit_feedback(
        columns["frequency"], columns["vr(elec)"] + 1j * columns["vi(elec)"])

    switches = read_columns(os.path.join(folder, "model_switches.txt"),
                            ("v(inn_s)", "v(inn_c)", "v(ref)"), "model_switches.txt")
    sense_resistance = float(switches["v(inn_s)"][0] - switches["v(ref)"][0]) / 1e-6
    cal_resistance = float(switches["v(inn_c)"][0] - switches["v(ref)"][0]) / 1e-6

    figures = {
        "en_white": en_white,
        "flicker_corner": flicker_corner,
        "feedback_resistance": feedback_resistance,
        "feedback_capacitance": feedback_capacitance,
        "sense_resistance": sense_resistance,
        "temperature": temperature + model.ZERO_CELSIUS,
        "dc_gain": dc_gain,
        "gbw": gbw,
        "vsys": code32,
        "lsb": (code63 - code0) / 63,
        "step_32_33": code33 - code32,
        "step_31_32": code32 - code31,
        "half": half,
        "cal_resistance": cal_resistance,
    }
    return figures


# FIGURES

def compare(folder, figures):
    noise = model.NoiseParameters.from_figures(figures)
    frequency, transistors = spectrum(folder, "model_channel_noise.txt", "inoise_spectrum", 50)
    total = read_columns(os.path.join(folder, "model_channel_total.txt"), ("inoise_total",),
                         "model_channel_total.txt")["inoise_total"]
    if len(total) != 1:
        raise BenchError("model_channel_total.txt: expected one integrated figure")
    in_transistor = float(total[0])
    if abs(frequency[0] / model.BAND[0] - 1) > 1e-6 or abs(frequency[-1] / model.BAND[1] - 1) > 1e-6:
        raise BenchError("the channel's .noise does not span the integration band")

    # Both integrals by one rule, so a misread spectrum shows as a mismatch here.
    own = math.sqrt(model.integrate_power_law(frequency, transistors ** 2))
    if abs(own / in_transistor - 1) > 0.01:
        raise BenchError(f"the channel's spectrum integrates to {own:.4e} A, ngspice gives "
                         f"{in_transistor:.4e} A")

    # The equation alone, fed with the follower's own spectrum in place of the fitted en.
    follower_frequency, follower_en = spectrum(folder, "model_follower_noise.txt",
                                               "inoise_spectrum", 100)
    measured_en = np.interp(np.log(frequency), np.log(follower_frequency), follower_en)
    equation = np.sqrt(model.input_noise_density(frequency, noise, en=measured_en))

    in_model = model.integrated_noise(noise)
    density = np.sqrt(model.input_noise_density(frequency, noise))
    results = {
        "in_model_na": in_model * 1e9,
        "in_transistor_na": in_transistor * 1e9,
        "noise_error_db": abs(20 * math.log10(in_model / in_transistor)),
        "equation_error_db": float(np.max(np.abs(20 * np.log10(equation / transistors)))),
    }
    for spot in SPOTS:
        label = f"{spot / 1e3:g}k" if spot >= 1e3 else f"{spot:g}"
        error = 20 * math.log10(at_frequency(frequency, density, spot)
                                / at_frequency(frequency, transistors, spot))
        results[f"spot_error_{label}_db"] = abs(error)
        results[f"spot_signed_{label}_db"] = error
    return results, frequency, transistors, density


def write_density(path, frequency, transistors, density):
    with open(path, "w") as handle:
        handle.write("frequency in_transistor in_model\n")
        for row in zip(frequency, transistors, density):
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")


def printed(figures, results):
    lines = [
        f"en_white_nv = {figures['en_white'] * 1e9:.5g}",
        f"flicker_corner_hz = {figures['flicker_corner']:.5g}",
        f"rf_kohm = {figures['feedback_resistance'] / 1e3:.6g}",
        f"cf_pf = {figures['feedback_capacitance'] * 1e12:.5g}",
        f"ron_sense_ohm = {figures['sense_resistance']:.5g}",
        f"ron_cal_ohm = {figures['cal_resistance']:.5g}",
        f"a0_db = {20 * math.log10(figures['dc_gain']):.5g}",
        f"gbw_mhz = {figures['gbw'] / 1e6:.5g}",
        f"vsys_mv = {figures['vsys'] * 1e3:.5g}",
        f"lsb_mv = {figures['lsb'] * 1e3:.5g}",
        f"step_31_32_mv = {figures['step_31_32'] * 1e3:.5g}",
        f"step_32_33_mv = {figures['step_32_33'] * 1e3:.5g}",
        f"half_mv = {figures['half'] * 1e3:.5g}",
        f"crossover_load_mhz = {figures['crossover'] / 1e6:.5g}",
        f"crossover_randles_mhz = {figures['crossover_randles'] / 1e6:.5g}",
        f"zt_model_kohm = {figures['zt'] / 1e3:.6g}",
    ]
    lines += [f"{name} = {value:.5g}" for name, value in results.items()]
    return lines


def main():
    started = time.process_time()
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        print(f"model bench: no signoff environment ({error})", file=sys.stderr)
        return 1

    try:
        write_spiceinit(folder)
        for name in DECKS:
            run_deck(name, folder, header, netlist)

        figures = fit_parameters(folder, temperature)
        loop = model.LoopParameters.from_figures(figures)
        figures["crossover"] = model.crossover(loop)
        figures["crossover_randles"] = model.crossover(loop, model.randles_impedance)
        figures["zt"] = model.transimpedance(loop, model.LOAD_RESISTANCE)
        results, frequency, transistors, density = compare(folder, figures)
        write_density(os.path.join(folder, DENSITY_FILE), frequency, transistors, density)
    except (BenchError, WrdataError, model.ModelError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    for line in printed(figures, results):
        print(line)
    children = os.times()
    cpu = time.process_time() - started + children.children_user + children.children_system
    print(f"cpu_s = {cpu:.3g}")
    print(f"Densities written to {os.path.join(folder, DENSITY_FILE)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
