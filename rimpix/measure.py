"""Figures of the rimpix benches, computed from simulated data."""

import math

import numpy as np

ELECTRON = 1.602176634e-19  # C
BOLTZMANN = 1.380649e-23  # J/K
PHOTON_ELECTRONS = 833  # one 3 keV photon in silicon


class MeasureError(ValueError):
    """Raised when the data cannot give a figure."""


def _vector(values, name, minimum=1):
    try:
        array = np.asarray(values, dtype=float).ravel()
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name}: not numeric ({error})") from None
    if array.size < minimum:
        raise MeasureError(f"{name}: {array.size} values, at least {minimum} needed")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: holds a value that is not finite")
    return array


def _pair(x, y, xname, yname, minimum):
    x = _vector(x, xname, minimum)
    y = _vector(y, yname, minimum)
    if x.size != y.size:
        raise MeasureError(f"{xname} has {x.size} values but {yname} has {y.size}")
    return x, y


# GAIN AND TRANSFER

def least_squares_slope(x, y):
    """Slope of the straight line that fits y(x) best."""
    x, y = _pair(x, y, "x", "y", 2)
    if np.ptp(x) == 0:
        raise MeasureError("x does not vary")
    return float(np.polyfit(x, y, 1)[0])


def referred_signals(photons, output):
    """Each photon frame's output less the empty-frame level at its place, interpolated linearly between
    the nearest empty frames before and after it, so that a slow drift of the zero level cancels."""
    photons, output = _pair(photons, output, "photons", "output", 3)
    empty = np.flatnonzero(photons == 0)
    signals = []
    for index in np.flatnonzero(photons != 0):
        before = empty[empty < index]
        after = empty[empty > index]
        if before.size == 0 or after.size == 0:
            raise MeasureError(f"frame {index} has no empty frame on each side")
        first, last = before[-1], after[0]
        zero = output[first] + (output[last] - output[first]) * (index - first) / (last - first)
        signals.append(output[index] - zero)
    if not signals:
        raise MeasureError("no frame carries photons")
    return photons[photons != 0], np.array(signals)


def least_slope(photons, output):
    """Least finite-difference slope between neighbouring points, sorted by photon count."""
    photons, output = _pair(photons, output, "photons", "output", 2)
    order = np.argsort(photons, kind="stable")
    photons, output = photons[order], output[order]
    steps = np.diff(photons)
    if np.any(steps == 0):
        raise MeasureError("two points share a photon count")
    return float(np.min(np.diff(output) / steps))


def pixel_gain(code_low, output_low, code_high, output_high, charge_per_code):
    """Gain of one pixel from two injection codes: output difference over charge difference."""
    if code_high == code_low:
        raise MeasureError("the two codes are equal")
    values = _vector([code_low, output_low, code_high, output_high, charge_per_code], "gain inputs", 5)
    if values[4] <= 0:
        raise MeasureError("charge per code must be positive")
    return float((values[3] - values[1]) / ((values[2] - values[0]) * values[4]))


# NOISE

def window_weighting(freq, window=50e-9, baseline_centre=45e-9, signal_centre=105e-9):
    """|G(f)|^2 of g(t) = -1 over the baseline window and +1 over the signal window."""
    freq = _vector(freq, "frequency", 1)
    box = window * np.sinc(freq * window)
    return box**2 * 4.0 * np.sin(np.pi * freq * (signal_centre - baseline_centre)) ** 2


def weighted_charge_rms(freq, current_density, window=50e-9):
    """rms of the weighted charge: sqrt of the one-sided current density squared times |G(f)|^2, integrated."""
    freq, density = _pair(freq, current_density, "frequency", "current density", 3)
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies must rise")
    if np.any(density < 0):
        raise MeasureError("a noise density is negative")
    integrand = density**2 * window_weighting(freq, window)
    return float(math.sqrt(np.trapezoid(integrand, freq)))


def enc_electrons(freq, current_density, charge_gain, window=50e-9):
    """ENC of the summing-node current noise.

    charge_gain is the summing-node current per unit input charge (1/s) once a photon has arrived, so one
    electron weighs charge_gain * e * window in the signal window.
    """
    if not charge_gain > 0:
        raise MeasureError("charge gain must be positive")
    return weighted_charge_rms(freq, current_density, window) / (charge_gain * ELECTRON * window)


def corner_frequency(freq, gain):
    """First frequency where |gain| has fallen 3 dB below its low-frequency value."""
    freq, gain = _pair(freq, np.abs(gain), "frequency", "gain", 3)
    below = np.nonzero(gain < gain[0] / math.sqrt(2.0))[0]
    if below.size == 0:
        raise MeasureError("the gain never falls 3 dB")
    index = below[0]
    if index == 0:
        raise MeasureError("the gain is already 3 dB down at the first frequency")
    level = gain[0] / math.sqrt(2.0)
    fraction = (gain[index - 1] - level) / (gain[index - 1] - gain[index])
    return float(freq[index - 1] + fraction * (freq[index] - freq[index - 1]))


def ktc_electrons(capacitance, temperature_c, volts_per_electron):
    """A sampled kT/C voltage at the output, as electrons at the input."""
    if not capacitance > 0 or not volts_per_electron > 0:
        raise MeasureError("capacitance and gain must be positive")
    kelvin = temperature_c + 273.15
    return math.sqrt(BOLTZMANN * kelvin / capacitance) / volts_per_electron


def quadrature(*terms):
    values = _vector(terms, "noise terms", 1)
    if np.any(values < 0):
        raise MeasureError("a noise term is negative")
    return float(math.sqrt(np.sum(values**2)))


# SUPPLY, SETTLING, POWER

def worst_shift(with_step, without_step):
    """Largest absolute output shift over the step instants."""
    with_step, without_step = _pair(with_step, without_step, "with step", "without step", 1)
    return float(np.max(np.abs(with_step - without_step)))


def settle_error(time, output, sample_time, final_value):
    """Distance from the final value at the sampling instant."""
    time, output = _pair(time, output, "time", "output", 2)
    if not time[0] <= sample_time <= time[-1]:
        raise MeasureError(f"sample time {sample_time} is outside the record")
    return float(abs(np.interp(sample_time, time, output) - final_value))


def settle_time(time, signal, reference_time, tolerance=0.01):
    """Time after reference_time at which the signal last left the band of +-tolerance around its final value."""
    time, signal = _pair(time, signal, "time", "signal", 2)
    final = signal[-1]
    if final == 0:
        raise MeasureError("the final value is zero, so a relative band is undefined")
    outside = np.nonzero(np.abs(signal - final) > tolerance * abs(final))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if time[last + 1] > time[0] + 0.95 * (time[-1] - time[0]):
        raise MeasureError("the signal settles only in the last 5 % of the record, so its final value is uncertain")
    return float(max(0.0, time[last + 1] - reference_time))


def average_power(time, currents, voltages, start, stop):
    """Mean power drawn from the supplies between start and stop; currents flow out of each supply."""
    time = _vector(time, "time", 2)
    if not start < stop or start < time[0] or stop > time[-1]:
        raise MeasureError("the averaging window is not inside the record")
    total = 0.0
    for current, voltage in zip(currents, voltages, strict=True):
        current = _vector(current, "supply current", time.size)
        if current.size != time.size:
            raise MeasureError("a supply current does not match the time axis")
        inside = (time >= start) & (time <= stop)
        mean = np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0])
        total += voltage * mean
    return float(total)


# STABILITY

def tian_loop_gain(vx_voltage_run, i_voltage_run, vx_current_run, i_current_run):
    """Loop gain from Tian's two injections at one break point.

    The voltage run drives the series probe source (from node x to node y) with 1 V ac, the current run drives
    1 A ac into node x. vx is the voltage at x and i the probe source's branch current, from x to y.
    """
    arrays = [np.asarray(value, dtype=complex).ravel() for value in
              (vx_voltage_run, i_voltage_run, vx_current_run, i_current_run)]
    if len({array.size for array in arrays}) != 1 or not all(np.all(np.isfinite(a)) for a in arrays):
        raise MeasureError("the four probe vectors differ in length or hold a value that is not finite")
    vx1, i1, vx2, i2 = arrays
    return -1.0 / (1.0 - 1.0 / (2.0 * (i1 * vx2 - vx1 * i2) + vx1 + i2))


def phase_margin(freq, loop_gain):
    """Phase margin in degrees of a loop gain T(f), where the loop is stable for T(0) large and positive."""
    freq = _vector(freq, "frequency", 2)
    loop_gain = np.asarray(loop_gain, dtype=complex).ravel()
    if loop_gain.size != freq.size or not np.all(np.isfinite(loop_gain)):
        raise MeasureError("loop gain does not match the frequencies or is not finite")
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasureError("loop gain is below one at the lowest frequency")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise MeasureError("loop gain never falls below one")
    index = below[0]
    phase = np.unwrap(np.angle(loop_gain))
    if abs(phase[0]) > np.pi / 2:
        raise MeasureError("loop gain is not positive at the lowest frequency (probe sign?)")
    fraction = (0 - math.log(magnitude[index - 1])) / (math.log(magnitude[index]) - math.log(magnitude[index - 1]))
    crossing = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
    return float(180.0 + math.degrees(crossing))


# INJECTION DAC

def codes_in_order(positions, codes, currents, count=256):
    """Currents at codes 0 to count-1 from a sweep that visits the codes in any order. Only rows at whole
    sweep positions are read, because the rows between them are steps from one code to the next."""
    positions, codes = _pair(positions, codes, "sweep positions", "codes", 2)
    positions, currents = _pair(positions, currents, "sweep positions", "currents", 2)
    read = np.abs(positions - np.rint(positions)) < 1e-6
    if np.count_nonzero(read) != count:
        raise MeasureError(f"the sweep reads {np.count_nonzero(read)} codes, {count} expected")
    whole = np.rint(codes[read])
    if np.max(np.abs(codes[read] - whole)) > 1e-6:
        raise MeasureError("a code read at a whole position is not a whole number")
    order = np.argsort(whole, kind="stable")
    if not np.array_equal(whole[order], np.arange(count)):
        raise MeasureError(f"the sweep must read each code 0 to {count - 1} once")
    return currents[read][order]


def dnl(currents):
    """Largest |DNL| in LSB over every code, from the output at codes 0 to N-1."""
    currents = _vector(currents, "DAC currents", 3)
    lsb = (currents[-1] - currents[0]) / (currents.size - 1)
    if lsb == 0:
        raise MeasureError("the DAC output does not change")
    return float(np.max(np.abs(np.diff(currents) / lsb - 1.0)))


def charge_from_current(currents, curve_currents, curve_charges):
    """Charge at each code from its current, through the path's charge-versus-current curve."""
    curve_currents, curve_charges = _pair(curve_currents, curve_charges, "curve currents", "curve charges", 2)
    if np.any(np.diff(curve_currents) <= 0):
        raise MeasureError("curve currents must rise")
    currents = _vector(currents, "currents", 1)
    if currents.min() < curve_currents[0] * 0.999 or currents.max() > curve_currents[-1] * 1.001:
        raise MeasureError("a current lies outside the curve")
    return np.interp(currents, curve_currents, curve_charges)


def charge_error_pct(codes, charges, trim_code=128, first_code=16):
    """Worst charge error in percent over codes from first_code up, after a one-point gain trim at trim_code."""
    codes, charges = _pair(codes, charges, "codes", "charges", 2)
    if trim_code not in codes:
        raise MeasureError(f"code {trim_code} is missing")
    reference = charges[np.nonzero(codes == trim_code)[0][0]] / trim_code
    if reference <= 0:
        raise MeasureError("the trim code gives no charge")
    chosen = codes >= first_code
    if not np.any(chosen):
        raise MeasureError(f"no code from {first_code} up")
    errors = charges[chosen] / (codes[chosen] * reference) - 1.0
    return float(100.0 * np.max(np.abs(errors)))


def charge_errors_pct(codes, charges, trim_code=128):
    """Signed charge error in percent at each code, after a one-point gain trim at trim_code."""
    codes, charges = _pair(codes, charges, "codes", "charges", 2)
    if np.any(charges <= 0):
        raise MeasureError("a code gives no charge")
    if trim_code not in codes:
        raise MeasureError(f"code {trim_code} is missing")
    reference = charges[np.nonzero(codes == trim_code)[0][0]] / trim_code
    return 100.0 * (charges / (codes * reference) - 1.0)

