import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import meason_model as model  # noqa: E402

K = 1.380649e-23


def noise(**changes):
    figures = dict(en_white=10e-9, flicker_corner=0.0, feedback_resistance=10e3,
                   feedback_capacitance=0.0, sense_resistance=0.0, temperature=300.0)
    figures.update(changes)
    return model.NoiseParameters.from_figures(figures)


# NOISE

def test_white_noise_worked_by_hand():
    # Zs = Rf = 10 kOhm: (10 nV)^2 (2e-4 S)^2 = 4e-24, 4kT (1e-4 + 1e-4) = 3.3135576e-24 A^2/Hz,
    # over 99990 Hz gives 0.85515 nA rms.
    density = model.input_noise_density(np.array([1e3]), noise())
    assert density[0] == pytest.approx(7.3135576e-24, rel=1e-7)
    assert model.integrated_noise(noise()) == pytest.approx(0.8551506e-9, rel=1e-6)


def test_flicker_term_integrates_to_a_logarithm():
    # Only the 1/f term changes: en_w^2 f_c G^2 ln(100 kHz / 10 Hz) = 4e-24 * 1e4 * ln(1e4)
    with_flicker = model.integrated_noise(noise(flicker_corner=1e4)) ** 2
    without = model.integrated_noise(noise()) ** 2
    assert with_flicker - without == pytest.approx(3.6841361e-19, rel=1e-6)


def test_feedback_capacitor_adds_in_quadrature():
    # |G + j w Cf|^2 adds en^2 (2 pi Cf)^2 (fh^3 - fl^3) / 3, and Re(1/Zf) stays 1/Rf.
    cold = dict(temperature=1e-9)
    plain = model.integrated_noise(noise(**cold)) ** 2
    loaded = model.integrated_noise(noise(feedback_capacitance=100e-12, **cold)) ** 2
    expected = 1e-16 * (2 * math.pi * 100e-12) ** 2 * (1e5 ** 3 - 10.0 ** 3) / 3
    assert loaded - plain == pytest.approx(expected, rel=1e-4)


def test_source_and_feedback_admittances_add_before_squaring():
    # Zs = 5 kOhm, Rf = 20 kOhm: (2e-4 + 5e-5)^2, not 2e-4^2 + 5e-5^2 or (2e-4 - 5e-5)^2
    p = noise(feedback_resistance=20e3, temperature=1e-9)
    density = model.input_noise_density(np.array([1e3]), p, lambda f: model.load_impedance(f, 5e3))
    assert density[0] == pytest.approx(1e-16 * 2.5e-4 ** 2, rel=1e-6)


def test_resistor_noise_is_4kt_over_r_for_each():
    # Vanishing en leaves 4kT/Zs + 4kT/Rf
    p = noise(en_white=1e-30, feedback_resistance=40e3)
    density = model.input_noise_density(np.array([10.0, 1e4]), p)
    assert density == pytest.approx(4 * K * 300 * (1e-4 + 2.5e-5), rel=1e-9)


def test_sense_switch_adds_its_thermal_noise_to_en():
    p = noise(en_white=1e-30, sense_resistance=1e3)
    assert math.sqrt(model.en_squared(1e3, p)) == pytest.approx(4.0703e-9, rel=1e-4)


def test_measured_en_replaces_the_fitted_term():
    p = noise(flicker_corner=1e3)
    measured = np.array([20e-9, 20e-9])
    density = model.input_noise_density(np.array([10.0, 1e4]), p, en=measured)
    assert density == pytest.approx((20e-9 * 2e-4) ** 2 + 4 * K * 300 * 2e-4, rel=1e-9)


def test_randles_electrode():
    assert abs(model.randles_impedance(1e-6)) == pytest.approx(10.005e6, rel=1e-6)
    assert abs(model.randles_impedance(1e9)) == pytest.approx(5e3, rel=1e-4)
    corner = 1 / (2 * math.pi * 10e6 * 1e-9)
    assert model.randles_impedance(corner).real == pytest.approx(5e3 + 5e6, rel=1e-9)
    assert model.randles_impedance(corner).imag == pytest.approx(-5e6, rel=1e-9)


def test_feedback_impedance_pole():
    corner = 1 / (2 * math.pi * 25e3 * 2e-12)
    z = model.feedback_impedance(corner, 25e3, 2e-12)
    assert z == pytest.approx(12.5e3 - 12.5e3j, rel=1e-9)


@pytest.mark.parametrize("density, expected", [
    (lambda f: np.full_like(f, 3.0), 3.0 * (1e5 - 10)),
    (lambda f: 1 / f, math.log(1e4)),
    (lambda f: f ** 2, (1e15 - 1e3) / 3),
])
def test_power_law_integration_is_exact(density, expected):
    frequency = np.logspace(1, 5, 9)
    assert model.integrate_power_law(frequency, density(frequency)) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("frequency, density", [
    ([10, 10, 100], [1, 1, 1]),
    ([100, 10], [1, 1]),
    ([10, 100], [1, 0]),
    ([10, 100], [1, float("nan")]),
    ([10, 100, 1000], [1, 1]),
])
def test_power_law_integration_rejects_bad_input(frequency, density):
    with pytest.raises(model.ModelError):
        model.integrate_power_law(np.array(frequency, dtype=float), np.array(density, dtype=float))


def test_en_fit_recovers_white_and_corner():
    frequency = np.logspace(1, 6, 101)
    en = 8.5e-9 * np.sqrt(1 + 3e3 / frequency)
    en_white, corner = model.fit_en(frequency, en)
    assert en_white == pytest.approx(8.5e-9, rel=1e-9)
    assert corner == pytest.approx(3e3, rel=1e-9)


def test_en_fit_of_white_noise_has_no_corner():
    frequency = np.logspace(1, 6, 101)
    en_white, corner = model.fit_en(frequency, np.full_like(frequency, 5e-9))
    assert en_white == pytest.approx(5e-9, rel=1e-9)
    assert corner == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("en", [
    np.array([1e-8, -1e-8, 1e-8]),
    np.array([1e-8, float("nan"), 1e-8]),
    np.array([1e-8, 1e-8]),
])
def test_en_fit_rejects_bad_spectra(en):
    with pytest.raises(model.ModelError):
        model.fit_en(np.logspace(1, 3, 3), en)


def test_en_fit_rejects_rising_noise():
    frequency = np.logspace(1, 6, 51)
    with pytest.raises(model.ModelError):
        model.fit_en(frequency, 1e-9 * np.sqrt(frequency))


# FINITE GAIN

def loop(**changes):
    figures = dict(dc_gain=1e3, gbw=10e6, feedback_resistance=25e3, feedback_capacitance=0.0)
    figures.update(changes)
    return model.LoopParameters.from_figures(figures)


def test_transimpedance_worked_by_hand():
    # 25 kOhm / (1 + (1 + 2.5) / 1000)
    assert model.transimpedance(loop(), 10e3) == pytest.approx(24912.8052, rel=1e-8)
    assert model.transimpedance(loop(dc_gain=1e12), 10e3) == pytest.approx(25e3, rel=1e-9)


def test_crossover_is_gbw_times_the_divider():
    # 10 MHz times 10/35 with a large A0
    assert model.crossover(loop(dc_gain=1e6)) == pytest.approx(10e6 * 10 / 35, rel=1e-4)


def test_openloop_fit():
    frequency = np.logspace(0, 9, 181)
    gain = np.abs(1e4 / (1 + 1j * frequency * 1e4 / 10e6))
    dc_gain, gbw = model.fit_openloop(frequency, gain)
    assert dc_gain == pytest.approx(1e4, rel=1e-5)
    assert gbw == pytest.approx(10e6, rel=1e-3)


def test_feedback_fit():
    frequency = np.logspace(1, 7, 121)
    impedance = model.feedback_impedance(frequency, 25.3e3, 2.2e-12)
    resistance, capacitance = model.fit_feedback(frequency, impedance)
    assert resistance == pytest.approx(25.3e3, rel=1e-6)
    assert capacitance == pytest.approx(2.2e-12, rel=1e-6)


def test_feedback_fit_needs_both_frequencies():
    frequency = np.logspace(3, 5, 41)
    with pytest.raises(model.ModelError):
        model.fit_feedback(frequency, model.feedback_impedance(frequency, 25e3, 2e-12))


# OFFSET AND TRIM
# In units of one LSB, with the half unit at -LSB/2 as measured.

def final(offset, comparator=0.0, gain=1.0, bit_errors=None, noise_draws=None):
    code, saturated = model.search(offset, 1.0, -0.5, comparator, gain, bit_errors, noise_draws)
    return int(code), bool(saturated)


def test_residual_of_a_code():
    assert model.residual(32, 0.3, 1.0) == pytest.approx(0.3)
    assert model.residual(40, -2.0, 0.5) == pytest.approx(2.0)
    assert model.residual(np.array([0, 63]), 0.0, 1.0) == pytest.approx([-32.0, 31.0])


def test_residual_with_bit_errors():
    errors = np.array([0, 0, 0, 0, 0, 0.1])
    assert model.residual(0, 0.0, 1.0, errors) == pytest.approx(-35.2)
    assert model.residual(31, 0.0, 1.0, errors) == pytest.approx(-4.2)
    assert model.residual(63, 0.0, 1.0, errors) == pytest.approx(31.0)


@pytest.mark.parametrize("offset, code", [(0.3, 32), (-0.3, 32), (-2.7, 35), (2.2, 30), (-17.4, 49)])
def test_search_ends_on_the_nearest_code(offset, code):
    assert final(offset) == (code, False)


def test_search_leaves_at_most_half_an_lsb_across_the_range():
    offsets = np.linspace(-31.49, 30.49, 6201)
    code, saturated = model.search(offsets, 1.0, -0.5)
    residual = model.residual(code, offsets, 1.0)
    assert np.max(np.abs(residual)) <= 0.5 + 1e-12
    assert np.all(saturated == ((code == 0) | (code == 63)))


@pytest.mark.parametrize("offset", [0.5, -0.5, 3.5])
def test_tie_ends_on_either_neighbour(offset):
    code, _ = final(offset)
    assert abs(model.residual(code, offset, 1.0)) == pytest.approx(0.5)


@pytest.mark.parametrize("offset, code", [(-40.0, 63), (40.0, 0), (-30.9, 63), (31.6, 0)])
def test_search_saturates_at_both_rails(offset, code):
    assert final(offset) == (code, True)


def test_out_above_vcm_clears_the_bit():
    # Out above vcm at every trial clears every bit, out below keeps every bit.
    assert final(1000.0)[0] == 0
    assert final(-1000.0)[0] == 63


def test_comparator_offset_is_divided_by_the_integrator_gain():
    # A gain of 101 turns 50.5 LSB at the comparator into half an LSB at the input.
    assert final(-0.3) == (32, False)
    assert final(-0.3, comparator=50.5, gain=101.0) == (33, False)
    assert final(0.3, comparator=-50.5, gain=101.0) == (31, False)


def test_integrator_gain():
    assert model.integrator_gain(10e6, 3.5e-6) == pytest.approx(1 + 2 * math.pi * 35)


def test_noise_moves_one_decision():
    draws = np.zeros(6)
    assert final(-0.3, noise_draws=draws) == (32, False)
    draws[5] = 1.0  # last bit sees Vr + 1 LSB
    assert final(-0.3, noise_draws=draws) == (32, False)
    draws[5] = -1.0
    assert final(0.3, noise_draws=draws) == (33, False)


def test_search_over_many_power_ups():
    offsets = np.array([0.3, -2.7, 40.0])
    code, saturated = model.search(offsets, 1.0, -0.5)
    assert code.tolist() == [32, 35, 0]
    assert saturated.tolist() == [False, False, True]


def test_evaluate_noise_of_white_noise():
    assert model.evaluate_noise(10e-9, 0.0, 3.5e-6, 48e-6) == pytest.approx(10e-9 / math.sqrt(7e-6),
                                                                             rel=1e-9)
    assert model.evaluate_noise(10e-9, 5e3, 3.5e-6, 48e-6) > 10e-9 / math.sqrt(7e-6)


# PARAMETERS

@pytest.mark.parametrize("name, value, message", [
    ("en_white", None, "missing parameter en_white"),
    ("feedback_resistance", "25k", "not a number"),
    ("sense_resistance", float("nan"), "not finite"),
    ("temperature", -3.0, "must be above"),
    ("flicker_corner", -1.0, "must be at least"),
    ("en_white", True, "not a number"),
])
def test_missing_or_garbled_parameter_fails(name, value, message):
    figures = dict(en_white=8e-9, flicker_corner=3e3, feedback_resistance=25e3,
                   feedback_capacitance=2e-12, sense_resistance=300.0, temperature=300.0)
    if value is None:
        del figures[name]
    else:
        figures[name] = value
    with pytest.raises(model.ModelError, match=message):
        model.NoiseParameters.from_figures(figures)


def test_missing_loop_parameter_fails():
    with pytest.raises(model.ModelError, match="missing parameter gbw"):
        model.LoopParameters.from_figures(dict(dc_gain=1e3, feedback_resistance=25e3,
                                               feedback_capacitance=2e-12))


# CHARGE BALANCE

def test_q_lsb_worked_by_hand():
    # 1.5 pC packets through 250 kOhm against 25 kOhm count 15 pC at the electrode.
    assert model.q_lsb(1.5e-12, 250e3, 25e3) == pytest.approx(15e-12)


def test_offsets_read_as_their_difference_over_zt():
    # 0.1 mV on out and 0.02 mV on xi leave 80 uV across Ri: 3.2 nA, read as charge out of
    # the electrode, 3.2 pC in 1 ms.
    assert model.zero_input_charge(0.1e-3, 0.02e-3, 1e-3, 25e3) == pytest.approx(-3.2e-12)
    assert model.zero_input_charge(0.02e-3, 0.1e-3, 1e-3, 25e3) == pytest.approx(3.2e-12)
    assert model.zero_input_charge(0.1e-3, 0.1e-3, 1e-3, 25e3) == 0.0


def test_frame_count_of_the_seed_pulse():
    # 3.50 nC at 15 pC a count is 233.3 counts, and 1.10 nC of net charge 73.3.
    assert model.frame_count(3.50e-9, 209e-6, 15e-12, 25e3) == pytest.approx(233.33, abs=0.01)
    assert model.frame_count(1.10e-9, 372e-6, 15e-12, 25e3) == pytest.approx(73.33, abs=0.01)


def test_frame_count_adds_the_offset_over_the_frame():
    # -0.2 mV on out is +8 nA, 8 pC over 1 ms, half a count at 16 pC.
    assert model.frame_count(0.0, 1e-3, 16e-12, 25e3, channel_residual=-0.2e-3) == pytest.approx(0.5)
    assert model.frame_count(0.0, 1e-3, 16e-12, 25e3, integrator_residual=-0.2e-3) == pytest.approx(-0.5)


def test_balance_of_the_seed_pulse():
    assert model.balance(73, 233) == pytest.approx(0.3133, abs=1e-4)
    assert model.balance(-73, 233) == pytest.approx(-0.3133, abs=1e-4)
    with pytest.raises(model.ModelError, match="no count"):
        model.balance(5, 0)
