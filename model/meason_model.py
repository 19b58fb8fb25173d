import math
from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

# Randles electrode of the specification
RANDLES_SERIES = 5e3
RANDLES_TRANSFER = 10e6
RANDLES_DOUBLE_LAYER = 1e-9
LOAD_RESISTANCE = 10e3

BAND = (10.0, 100e3)  # Hz, integrated noise
BITS = 6
MID_SCALE = 32


class ModelError(ValueError):
    pass


def parameter(figures, name, minimum=0.0, inclusive=False):
    """One parameter by name, a finite number above minimum (or equal, when inclusive)."""
    if name not in figures:
        raise ModelError(f"missing parameter {name}")
    raw = figures[name]
    if isinstance(raw, bool):
        raise ModelError(f"parameter {name} is not a number: {raw!r}")
    try:
        value = float(raw)
    except (TypeError, ValueError):
        raise ModelError(f"parameter {name} is not a number: {raw!r}") from None
    if not math.isfinite(value):
        raise ModelError(f"parameter {name} is not finite: {raw!r}")
    if value < minimum or (value == minimum and not inclusive):
        bound = "at least" if inclusive else "above"
        raise ModelError(f"parameter {name} = {value:g} must be {bound} {minimum:g}")
    return value


def thermal(temperature):
    """4kT in V^2/(Hz Ohm), temperature in K."""
    return 4 * BOLTZMANN * temperature


# NOISE

@dataclass(frozen=True)
class NoiseParameters:
    en_white: float              # V/rtHz, op-amp as a follower with its bias and DAC
    flicker_corner: float        # Hz
    feedback_resistance: float   # Ohm, Rf + Ron of sw_in
    feedback_capacitance: float  # F
    sense_resistance: float      # Ohm, Ron of sw_sense
    temperature: float           # K

    @classmethod
    def from_figures(cls, figures):
        return cls(
            en_white=parameter(figures, "en_white"),
            flicker_corner=parameter(figures, "flicker_corner", inclusive=True),
            feedback_resistance=parameter(figures, "feedback_resistance"),
            feedback_capacitance=parameter(figures, "feedback_capacitance", inclusive=True),
            sense_resistance=parameter(figures, "sense_resistance", inclusive=True),
            temperature=parameter(figures, "temperature"),
        )


def en_squared(frequency, p, en=None):
    """Op-amp input voltage noise with sw_sense in series, V^2/Hz. en, when given, replaces
    the fitted op-amp term by a measured density."""
    frequency = np.asarray(frequency, dtype=float)
    if en is None:
        opamp = p.en_white ** 2 * (1 + p.flicker_corner / frequency)
    else:
        opamp = np.asarray(en, dtype=float) ** 2
    return opamp + thermal(p.temperature) * p.sense_resistance


def feedback_impedance(frequency, resistance, capacitance):
    """Zf = (Rf + Ron) || 1/(s Cf)."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return resistance / (1 + s * resistance * capacitance)


def load_impedance(frequency, resistance=LOAD_RESISTANCE):
    return np.full(np.shape(frequency), complex(resistance))


def randles_impedance(frequency, series=RANDLES_SERIES, transfer=RANDLES_TRANSFER,
                      double_layer=RANDLES_DOUBLE_LAYER):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return series + transfer / (1 + s * transfer * double_layer)


def input_noise_density(frequency, p, source=load_impedance, en=None):
    """Input-referred current noise in^2(f) in A^2/Hz with source impedance source(f)."""
    source_admittance = 1 / source(frequency)
    feedback_admittance = 1 / feedback_impedance(frequency, p.feedback_resistance,
                                                 p.feedback_capacitance)
    four_kt = thermal(p.temperature)
    return (en_squared(frequency, p, en) * np.abs(source_admittance + feedback_admittance) ** 2
            + four_kt * feedback_admittance.real + four_kt * source_admittance.real)


def positive_spectrum(frequency, values, what, points=2):
    """A frequency vector and positive, finite values on it, as float arrays."""
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=float)
    if frequency.ndim != 1 or frequency.shape != values.shape or len(frequency) < points:
        raise ModelError(f"{what} needs equal vectors of {points} points or more")
    if not np.all(np.isfinite(values)) or np.any(values <= 0) or np.any(frequency <= 0):
        raise ModelError(f"{what} needs positive, finite values and frequencies")
    return frequency, values


def integrate_power_law(frequency, density):
    """Integral of a positive density taken as a power law between neighbouring points."""
    frequency, density = positive_spectrum(frequency, density, "the integral")
    if np.any(np.diff(frequency) <= 0):
        raise ModelError("the integral needs rising frequencies")

    ratio = frequency[1:] / frequency[:-1]
    exponent = np.log(density[1:] / density[:-1]) / np.log(ratio)
    start = density[:-1] * frequency[:-1]
    near_minus_one = np.abs(exponent + 1) < 1e-9
    safe = np.where(near_minus_one, 0.0, exponent + 1)
    with np.errstate(divide="ignore", invalid="ignore"):
        general = start * (ratio ** safe - 1) / np.where(near_minus_one, 1.0, safe)
    segments = np.where(near_minus_one, start * np.log(ratio), general)
    return float(np.sum(segments))


def frequency_grid(low=BAND[0], high=BAND[1], per_decade=200):
    decades = math.log10(high / low)
    return np.logspace(math.log10(low), math.log10(high), int(round(decades * per_decade)) + 1)


def integrated_noise(p, source=load_impedance, low=BAND[0], high=BAND[1]):
    """rms input current noise over the band, A."""
    frequency = frequency_grid(low, high)
    return math.sqrt(integrate_power_law(frequency, input_noise_density(frequency, p, source)))


def fit_en(frequency, en):
    """en_w and f_c of en^2 = en_w^2 (1 + f_c/f), least squares on the relative error."""
    frequency, en = positive_spectrum(frequency, en, "the noise fit", points=3)

    power = en ** 2
    basis = np.column_stack([np.ones_like(frequency), 1 / frequency]) / power[:, None]
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(frequency), rcond=None)
    if white <= 0 or flicker < 0:
        raise ModelError(f"the noise fit gives no white floor or a negative flicker term "
                         f"({white:.3e} V^2/Hz, {flicker:.3e} V^2)")
    return math.sqrt(white), flicker / white


# FINITE GAIN

@dataclass(frozen=True)
class LoopParameters:
    dc_gain: float      # A0, V/V
    gbw: float          # Hz
    feedback_resistance: float
    feedback_capacitance: float

    @classmethod
    def from_figures(cls, figures):
        return cls(
            dc_gain=parameter(figures, "dc_gain"),
            gbw=parameter(figures, "gbw"),
            feedback_resistance=parameter(figures, "feedback_resistance"),
            feedback_capacitance=parameter(figures, "feedback_capacitance", inclusive=True),
        )


def transimpedance(p, source_impedance):
    """Zt at low frequency with the op-amp's DC gain, Ohm."""
    r = p.feedback_resistance
    return r / (1 + (1 + r / source_impedance) / p.dc_gain)


def opamp_gain(frequency, p):
    s = 1j * np.asarray(frequency, dtype=float)
    return p.dc_gain / (1 + s * p.dc_gain / p.gbw)


def loop_gain(frequency, p, source=load_impedance):
    """Op-amp gain times the feedback divider from out to the electrode."""
    zs = source(frequency)
    zf = feedback_impedance(frequency, p.feedback_resistance, p.feedback_capacitance)
    return opamp_gain(frequency, p) * zs / (zs + zf)


def crossover(p, source=load_impedance, low=1.0, high=1e10):
    """Highest frequency where the loop gain falls through 1. Above the Cf corner the divider
    rises as the gain falls, so the loop gain can touch 1 more than once."""
    frequency = np.logspace(math.log10(low), math.log10(high), 1001)
    above = np.abs(loop_gain(frequency, p, source)) >= 1
    if not above[0] or above[-1]:
        raise ModelError("the loop gain does not cross 1 inside the search range")
    index = int(np.nonzero(above)[0][-1])
    low, high = frequency[index], frequency[index + 1]
    for _ in range(100):
        middle = math.sqrt(low * high)
        if abs(complex(loop_gain(np.array([middle]), p, source)[0])) >= 1:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def fit_openloop(frequency, magnitude, gbw_frequency=100e3):
    """A0 from the lowest frequency and GBW as |A|·f where the gain falls at 20 dB a decade."""
    frequency, magnitude = positive_spectrum(frequency, magnitude, "the open-loop fit")
    if not frequency[0] <= gbw_frequency <= frequency[-1]:
        raise ModelError(f"the open-loop sweep does not hold {gbw_frequency:g} Hz")
    gain = float(np.exp(np.interp(np.log(gbw_frequency), np.log(frequency), np.log(magnitude))))
    return float(magnitude[0]), gain * gbw_frequency


def fit_feedback(frequency, impedance, low=100.0, high=1e6):
    """Rf + Ron and Cf from the admittance 1/R + j w Cf at a low and a high frequency."""
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if not (frequency[0] <= low and high <= frequency[-1]):
        raise ModelError(f"the feedback sweep does not hold {low:g} and {high:g} Hz")
    admittance = 1 / impedance
    conductance = np.interp(low, frequency, admittance.real)
    susceptance = np.interp(high, frequency, admittance.imag)
    if conductance <= 0 or susceptance <= 0:
        raise ModelError("the feedback network is not a resistor in parallel with a capacitor")
    return 1 / conductance, susceptance / (2 * math.pi * high)


# OFFSET AND TRIM

def code_bits(code):
    code = np.asarray(code)
    return (code[..., None] >> np.arange(BITS)) & 1


def residual(code, offset, lsb, bit_errors=None):
    """Vr = Vos + (code - 32)·LSB·(1 + eps(code)), out - vcm of the follower at a code.

    A set bit steers its units into the diode side of the mirror, which raises out, so LSB is
    positive. bit_errors holds the relative error of each bit's current, bit 0 first."""
    steps = code_bits(code) - code_bits(MID_SCALE)
    weights = 2.0 ** np.arange(BITS)
    if bit_errors is not None:
        weights = weights * (1 + np.asarray(bit_errors, dtype=float))
    return offset + lsb * np.sum(steps * weights, axis=-1)


def integrator_gain(gbw, evaluate_time):
    return 1 + 2 * math.pi * gbw * evaluate_time


def search(offset, lsb, half, comparator=0.0, gain=1.0, bit_errors=None, noise=None):
    """Final code and sat of the power-up search, bit 5 first, as the search logic runs it.

    In evaluate the half unit adds half (about -LSB/2) and the op-amp integrates, so out - vcm
    at the strobe is (Vr + half + vn)·gain. cmp is high when that exceeds the comparator's
    offset, and a high cmp clears the trial bit. noise holds one draw a bit, bit 5 first."""
    offset = np.asarray(offset, dtype=float)
    shape = np.broadcast_shapes(offset.shape, np.shape(lsb), np.shape(half), np.shape(comparator))
    code = np.zeros(shape, dtype=int)
    for step, bit in enumerate(range(BITS - 1, -1, -1)):
        trial = code | (1 << bit)
        settled = residual(trial, offset, lsb, bit_errors) + half
        if noise is not None:
            settled = settled + np.asarray(noise)[..., step]
        cmp = settled * gain > comparator
        code = np.where(cmp, code, trial)
    saturated = (code == 0) | (code == 2 ** BITS - 1)
    return code, saturated


def evaluate_noise(en_white, flicker_corner, evaluate_time, search_time):
    """rms op-amp noise averaged over one evaluate window, V.

    The integrator weighs the noise with sinc^2(pi f T). Flicker noise below 1/search_time is
    the same for every bit, so it is left to the offset."""
    white = en_white ** 2 / (2 * evaluate_time)
    frequency = np.logspace(math.log10(1 / search_time), math.log10(1e3 / evaluate_time), 4001)
    weight = np.sinc(frequency * evaluate_time) ** 2
    flicker = en_white ** 2 * flicker_corner * np.trapezoid(weight / frequency, frequency)
    return math.sqrt(white + flicker)


# CHARGE BALANCE

def q_lsb(q_ref, input_resistance, zt):
    """Electrode charge of one count, C: a packet q_ref balances q_ref·Rin/Zt at the electrode.

    input_resistance is Ri with what else carries the integrator's input current in series
    (sw_ri, and Rv of the local reference)."""
    return q_ref * input_resistance / zt


def input_offset_current(channel_residual, integrator_residual, zt):
    """Current that a zero-input frame reads, A.

    out sits channel_residual above vcm and xi sits integrator_residual above vr, so Ri carries
    (Vr1 - Vr2)/Ri into xi. A current into the electrode lowers out, so the count reads that
    as -(Vr1 - Vr2)/Zt at the electrode."""
    return -(channel_residual - integrator_residual) / zt


def frame_count(charge, frame_time, q_lsb_value, zt, channel_residual=0.0, integrator_residual=0.0):
    """Count of a frame before its last step, real valued.

    The count is the frame's electrode charge plus the offset current over the frame, in units
    of q_lsb. The frame's count differs from it by what is left on Ci at the end, under one
    count when the loop keeps yo in range."""
    offset = input_offset_current(channel_residual, integrator_residual, zt)
    return (charge + offset * frame_time) / q_lsb_value


def zero_input_charge(channel_residual, integrator_residual, frame_time, zt):
    """Electrode charge that a frame with no input reads through the count equation, C."""
    return input_offset_current(channel_residual, integrator_residual, zt) * frame_time


def balance(net_count, first_count):
    """Net count of a biphasic pulse over the count of its first phase."""
    if first_count == 0:
        raise ModelError("the first phase has no count")
    return net_count / first_count
