import math

import numpy as np
import pytest

from rimpix import measure
from rimpix.measure import MeasureError


# GAIN AND TRANSFER

def test_slope_of_known_line():
    photons = [0, 1, 2, 5, 10]
    output = [0.2 + 1.6e-3 * n for n in photons]
    assert measure.least_squares_slope(photons, output) == pytest.approx(1.6e-3, rel=1e-9)


def test_slope_sign_follows_data():
    assert measure.least_squares_slope([0, 1, 2], [3.0, 2.0, 1.0]) == pytest.approx(-1.0)


@pytest.mark.parametrize("x, y", [([1], [2]), ([0, 1], [1.0]), ([0, 1], [1.0, float("nan")]), ([1, 1], [0, 2]),
                                  (["a", 1], [0, 1])])
def test_slope_refuses_bad_input(x, y):
    with pytest.raises(MeasureError):
        measure.least_squares_slope(x, y)


def test_referred_signals_take_out_a_drift():
    photons = [0, 1, 2, 0, 5, 10, 0]
    output = [0.2 - 0.5e-3 * k + 1.6e-3 * n for k, n in enumerate(photons)]
    counts, signals = measure.referred_signals(photons, output)
    assert list(counts) == [1, 2, 5, 10]
    assert signals == pytest.approx([1.6e-3, 3.2e-3, 8e-3, 16e-3], abs=1e-12)


def test_referred_signals_keep_a_falling_output_negative():
    counts, signals = measure.referred_signals([0, 3, 0], [0.5, 0.2, 0.7])
    assert list(counts) == [3]
    assert signals == pytest.approx([-0.4])


@pytest.mark.parametrize("photons", [[1, 0, 2], [0, 1, 2], [0, 0, 0], [0, 1]])
def test_referred_signals_need_empty_frames_around_each_photon_frame(photons):
    with pytest.raises(MeasureError):
        measure.referred_signals(photons, [0.2] * len(photons))


def test_least_slope_finds_flat_top_in_either_order():
    photons = [0, 100, 500, 990, 1000]
    output = [0.0, 0.1, 0.3, 0.5, 0.5001]
    assert measure.least_slope(photons, output) == pytest.approx(1e-5, rel=1e-6)
    assert measure.least_slope(photons[::-1], output[::-1]) == pytest.approx(1e-5, rel=1e-6)


def test_least_slope_sees_a_fall():
    assert measure.least_slope([0, 10, 20], [0.0, 0.2, 0.1]) == pytest.approx(-0.01)


def test_least_slope_refuses_repeated_points():
    with pytest.raises(MeasureError):
        measure.least_slope([0, 10, 10], [0.0, 0.1, 0.2])


def test_pixel_gain_known_answer():
    charge = 0.54e-15
    assert measure.pixel_gain(16, 0.10, 32, 0.20, charge) == pytest.approx(0.1 / (16 * charge))
    assert measure.pixel_gain(32, 0.20, 16, 0.10, charge) == pytest.approx(0.1 / (16 * charge))


@pytest.mark.parametrize("args", [(16, 0.1, 16, 0.2, 1e-15), (16, 0.1, 32, 0.2, 0.0), (16, None, 32, 0.2, 1e-15)])
def test_pixel_gain_refuses_bad_input(args):
    with pytest.raises(MeasureError):
        measure.pixel_gain(*args)


# NOISE

def white_enc(resistance, feedback, window=50e-9, temperature=300.0):
    return feedback * math.sqrt(4 * measure.BOLTZMANN * temperature * resistance / window) / measure.ELECTRON


def test_enc_of_white_noise_matches_closed_form():
    resistance, feedback, kelvin = 15e3, 100e-15, 300.0
    freq = np.logspace(2, 11, 20001)
    density = np.full(freq.size, math.sqrt(4 * measure.BOLTZMANN * kelvin / resistance))
    charge_gain = 1.0 / (feedback * resistance)
    enc = measure.enc_electrons(freq, density, charge_gain)
    assert enc == pytest.approx(white_enc(resistance, feedback), rel=0.01)
    assert 40 < enc < 48


def test_enc_weighting_rejects_low_frequencies():
    freq = np.array([1e2, 1e3, 1e4])
    assert np.all(measure.window_weighting(freq) < 1e-4 * (50e-9) ** 2)


def test_enc_weighting_peaks_near_window_rate():
    freq = np.logspace(5, 9, 4001)
    weight = measure.window_weighting(freq)
    assert 3e6 < freq[np.argmax(weight)] < 3e7


@pytest.mark.parametrize("freq, density", [([1, 2], [1, 1]), ([3, 2, 1], [1, 1, 1]), ([1, 2, 3], [1, -1, 1]),
                                           ([1, 2, 3], [1, 1])])
def test_enc_refuses_bad_spectra(freq, density):
    with pytest.raises(MeasureError):
        measure.enc_electrons(freq, density, 1e9)


def test_ktc_known_answer():
    volts = math.sqrt(measure.BOLTZMANN * 300.0 / 2.8e-12)
    assert measure.ktc_electrons(2.8e-12, 300.0 - 273.15, 1.6e-3 / 833) == pytest.approx(volts / (1.6e-3 / 833))


def test_quadrature():
    assert measure.quadrature(3.0, 4.0) == pytest.approx(5.0)
    with pytest.raises(MeasureError):
        measure.quadrature(3.0, -4.0)


# SUPPLY, SETTLING, POWER

def test_worst_shift_in_either_order():
    assert measure.worst_shift([1.0, 2.0, 3.5], [1.0, 2.2, 3.0]) == pytest.approx(0.5)
    assert measure.worst_shift([3.5, 2.0, 1.0], [3.0, 2.2, 1.0]) == pytest.approx(0.5)
    assert measure.worst_shift([1.0, 1.8], [1.0, 2.5]) == pytest.approx(0.7)


def test_worst_shift_refuses_mismatch():
    with pytest.raises(MeasureError):
        measure.worst_shift([1.0, 2.0], [1.0])


def test_settle_error_reads_the_right_instant():
    time = np.linspace(0, 100e-9, 1001)
    output = 0.9 - 0.7 * np.exp(-time / 5e-9)
    error = measure.settle_error(time, output, 40e-9, 0.9)
    assert error == pytest.approx(0.7 * math.exp(-8), rel=1e-3)
    assert measure.settle_error(time, output, 20e-9, 0.9) > 10 * error


def test_settle_error_refuses_time_outside():
    with pytest.raises(MeasureError):
        measure.settle_error([0, 1e-9], [0, 1], 2e-9, 1.0)


def test_settle_time_of_exponential():
    time = np.linspace(0, 20e-6, 20001)
    signal = 10e-6 * (1 - np.exp(-np.maximum(time - 1e-6, 0) / 1e-6))
    # within 1 % after ln(100) time constants past the ramp end at 1 us
    assert measure.settle_time(time, signal, 1e-6) == pytest.approx(math.log(100) * 1e-6 * 1.0, rel=0.01)
    assert measure.settle_time(time, -signal, 1e-6) == pytest.approx(math.log(100) * 1e-6, rel=0.01)


def test_settle_time_refuses_unsettled_record():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError):
        measure.settle_time(time, time, 0.0)


def test_average_power_two_supplies():
    time = np.linspace(0, 200e-9, 201)
    vdda = np.where(time < 100e-9, 100e-6, 300e-6)
    vddh = np.full(time.size, 10e-6)
    power = measure.average_power(time, [vdda, vddh], [1.2, 2.5], 0, 200e-9)
    assert power == pytest.approx(1.2 * 200e-6 + 2.5 * 10e-6, rel=0.01)


def test_average_power_refuses_window_outside():
    with pytest.raises(MeasureError):
        measure.average_power([0, 1], [[1, 1]], [1.0], 0, 2)


# STABILITY

def two_pole(freq, gain, first, second):
    s = 1j * freq
    return gain / ((1 + s / first) * (1 + s / second))


def test_phase_margin_of_two_pole_loop():
    freq = np.logspace(0, 10, 20001)
    loop = two_pole(freq, 1e4, 1e3, 1e7)
    # unity crossing of the first pole's -20 dB/decade line is at 1e7, where the second pole adds 45 degrees
    assert measure.phase_margin(freq, loop) == pytest.approx(51.8, abs=1.0)


def test_phase_margin_falls_with_a_lower_second_pole():
    freq = np.logspace(0, 10, 20001)
    assert measure.phase_margin(freq, two_pole(freq, 1e4, 1e3, 1e6)) < 25


@pytest.mark.parametrize("loop", [np.full(5, 0.5 + 0j), np.full(5, 10 + 0j), -two_pole(np.logspace(0, 10, 5), 1e4, 1e3, 1e7)])
def test_phase_margin_refuses_undecided_loops(loop):
    with pytest.raises(MeasureError):
        measure.phase_margin(np.logspace(0, 10, 5), loop)


def test_tian_recovers_resistive_loop():
    # amplifier -A from y, output resistance R1 into x; load R2 at y; true loop gain A R2 / (R1 + R2)
    gain, r1, r2 = 100.0, 1e3, 5e3
    denominator = r2 * (gain + 1) + r1
    vy1 = -r2 / denominator
    v2 = r1 * r2 / denominator
    loop = measure.tian_loop_gain([vy1 + 1], [vy1 / r2], [v2], [v2 / r2])
    assert loop[0].real == pytest.approx(gain * r2 / (r1 + r2), rel=1e-9)
    assert abs(loop[0].imag) < 1e-9


def test_tian_refuses_mismatched_vectors():
    with pytest.raises(MeasureError):
        measure.tian_loop_gain([1, 2], [1], [1], [1])


# INJECTION DAC

def test_codes_in_order_skips_steps_and_sorts():
    # Gray order 0 1 3 2 with a step between whole positions whose current must not be read
    positions = [0, 0.5, 1, 1.5, 2, 2.5, 3]
    codes = [0, 1, 1, 3, 3, 2, 2]
    currents = [10.0, 99.0, 11.0, 99.0, 13.0, 99.0, 12.0]
    expected = [10.0, 11.0, 12.0, 13.0]
    assert list(measure.codes_in_order(positions, codes, currents, 4)) == expected
    assert list(measure.codes_in_order(positions[::-1], codes[::-1], currents[::-1], 4)) == expected


def test_codes_in_order_refuses_missing_repeated_or_fractional_codes():
    positions = [0, 1, 2, 3]
    with pytest.raises(MeasureError):
        measure.codes_in_order(positions, [0, 1, 3, 3], [1.0, 2.0, 3.0, 4.0], 4)
    with pytest.raises(MeasureError):
        measure.codes_in_order(positions, [0, 1, 3, 2.5], [1.0, 2.0, 3.0, 4.0], 4)
    with pytest.raises(MeasureError):
        measure.codes_in_order(positions[:3], [0, 1, 3], [1.0, 2.0, 3.0], 4)
    with pytest.raises(MeasureError):
        measure.codes_in_order(positions, [0, 1, 3, 2], [1.0, 2.0, 3.0], 4)


def test_dnl_of_known_steps():
    currents = np.arange(256) * 1.0
    currents[128:] += 0.5
    lsb = currents[-1] / 255
    assert measure.dnl(currents) == pytest.approx(abs(1.5 / lsb - 1), rel=1e-9)
    assert measure.dnl(currents[::-1]) == pytest.approx(measure.dnl(currents), rel=1e-9)


def test_dnl_refuses_flat_output():
    with pytest.raises(MeasureError):
        measure.dnl(np.zeros(256))


def test_charge_error_after_trim():
    codes = np.arange(256)
    charges = 0.54e-15 * codes * 1.1 + 0.2e-15
    error = measure.charge_error_pct(codes, charges)
    expected = 100 * abs((charges[16] / 16) / (charges[128] / 128) - 1)
    assert error == pytest.approx(expected, rel=1e-9)
    assert 1.0 < error < 3.0


def test_charge_error_picks_the_worst_code_in_either_order():
    codes = np.array([16, 128, 255])
    assert measure.charge_error_pct(codes, np.array([16 * 1.03, 128, 255 * 0.95])) == pytest.approx(5.0)
    assert measure.charge_error_pct(codes[::-1], np.array([255 * 0.95, 128, 16 * 1.03])) == pytest.approx(5.0)


def test_charge_error_needs_trim_code():
    with pytest.raises(MeasureError):
        measure.charge_error_pct([16, 255], [1.0, 2.0])


def test_signed_charge_errors_after_trim():
    # a charge lost at every code shows at the low codes with its sign
    codes = np.array([16, 128, 255])
    charges = 0.54e-15 * codes - 0.3e-15
    errors = measure.charge_errors_pct(codes, charges)
    reference = charges[1] / 128
    assert errors == pytest.approx(100 * (charges / (codes * reference) - 1), rel=1e-9)
    assert errors[0] == pytest.approx(-3.05, abs=0.01)
    assert errors[1] == 0.0 and errors[2] > 0


def test_signed_charge_errors_refuse_a_missing_trim_code_or_no_charge():
    with pytest.raises(MeasureError):
        measure.charge_errors_pct([16, 255], [1.0, 2.0])
    with pytest.raises(MeasureError):
        measure.charge_errors_pct([16, 128], [0.0, 2.0])
    with pytest.raises(MeasureError):
        measure.charge_errors_pct([16, 128], [1.0])


def test_charge_from_current_interpolates_and_refuses_outside():
    charges = measure.charge_from_current([1e-6, 2e-6], [0.5e-6, 3e-6], [1e-14, 6e-14])
    assert charges == pytest.approx([2e-14, 4e-14])
    with pytest.raises(MeasureError):
        measure.charge_from_current([4e-6], [0.5e-6, 3e-6], [1e-14, 6e-14])


def test_corner_frequency_of_one_pole():
    freq = np.logspace(3, 10, 7001)
    gain = 1.0 / np.abs(1 + 1j * freq / 5e7)
    assert measure.corner_frequency(freq, gain) == pytest.approx(5e7, rel=0.01)


def test_corner_frequency_refuses_flat_gain():
    with pytest.raises(MeasureError):
        measure.corner_frequency([1.0, 2.0, 3.0], [1.0, 1.0, 1.0])
