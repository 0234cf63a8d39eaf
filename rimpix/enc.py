"""ENC estimate from ngspice .noise spectra: gated terms through R_in and sampled terms of the FCF.

The output is vpre + x(t_s) - x(t_r), so noise that the two instants share enters as a difference of two
samples dt apart, and the rest of each sample enters once.
"""

import math
from pathlib import Path

import numpy as np

from rimpix.measure import ELECTRON, MeasureError


# SPECTRA

def read_raw(path):
    """An ASCII rawfile of a noise1 plot (set sqrnoise, filetype=ascii): frequency and every named
    spectrum in V^2/Hz or A^2/Hz."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise MeasureError(f"{path}: not an ngspice ASCII rawfile") from None
    names = []
    for line in lines[start:start + count]:
        fields = line.strip("\n").split("\t")
        if len(fields) < 3:
            raise MeasureError(f"{path}: garbled variable line {line!r}")
        names.append(fields[2])
    numbers = []
    for line in lines[values_at:]:
        fields = line.split()
        if not fields:
            continue
        if len(fields) == 2 and len(numbers) % count == 0:
            fields = fields[1:]  # the point index that opens each record
        try:
            numbers.extend(float(field) for field in fields)
        except ValueError:
            raise MeasureError(f"{path}: not numeric near {line!r}") from None
    if len(numbers) != count * points or points < 3:
        raise MeasureError(f"{path}: {len(numbers)} values, {count} x {points} expected")
    table = np.array(numbers).reshape(points, count)
    if names[0] != "frequency":
        raise MeasureError(f"{path}: the first variable is {names[0]}, not frequency")
    freq = table[:, 0]
    if np.any(np.diff(freq) <= 0) or not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: frequencies do not rise or a value is not finite")
    return freq, {name: table[:, k] for k, name in enumerate(names) if k > 0}


def device_spectra(spectra):
    """The output spectrum of each device: the onoise_ vectors that are not a part of another one."""
    names = [name for name in spectra if name.startswith("onoise_") and name != "onoise_spectrum"]
    totals = [name for name in names if not any(name != other and name.startswith(other + "_") for other in names)]
    if not totals:
        raise MeasureError("the spectra hold no device contributions")
    return {name[len("onoise_"):]: spectra[name] for name in totals}


def group_spectra(spectra, groups, tolerance=0.01):
    """Sum the device spectra into groups. A device belongs to the first group that names one of its
    instance levels; the others form the group 'rest'. The sum must match onoise_spectrum."""
    if "onoise_spectrum" not in spectra:
        raise MeasureError("onoise_spectrum is missing")
    devices = device_spectra(spectra)
    summed = {name: 0.0 for name in list(groups) + ["rest"]}
    for device, density in devices.items():
        levels = device.split(".")
        owner = next((name for name, instances in groups.items() if any(i in levels for i in instances)), "rest")
        summed[owner] = summed[owner] + density
    total = sum(np.asarray(value) for value in summed.values())
    reference = spectra["onoise_spectrum"]
    error = np.max(np.abs(total - reference) / np.maximum(reference, 1e-300))
    if error > tolerance:
        raise MeasureError(f"the device contributions miss the total spectrum by {100 * error:.1f} %")
    return {name: np.broadcast_to(value, reference.shape).astype(float) for name, value in summed.items()}


# INTEGRALS

def integrate(freq, density, f_low):
    """Integral of a density (per Hz) from f_low to the last frequency, by the trapezoid rule in log f."""
    freq, density = _checked(freq, density, f_low)
    keep = freq > f_low
    f = np.concatenate([[f_low], freq[keep]])
    d = np.concatenate([[np.interp(f_low, freq, density)], density[keep]])
    # density * f against ln f keeps the accuracy of a log-spaced sweep
    return float(np.trapezoid(d * f, np.log(f)))


def integrate_weighted(freq, densities, weight, f_low, period):
    """Integral of weight(f, *densities) from f_low to the last frequency. The weights ripple with a period
    in f that a log sweep of 40 points a decade undersamples above a few MHz, so the smooth densities are
    interpolated (log-log) onto a grid of 32 points a period."""
    densities = [_checked(freq, density, f_low)[1] for density in densities]
    freq = np.asarray(freq, dtype=float)
    grid = np.union1d(np.geomspace(f_low, freq[-1], 2000), np.arange(0.0, freq[-1], period / 32))
    grid = grid[grid >= f_low]
    floor = 1e-300
    fine = [np.exp(np.interp(np.log(grid), np.log(freq), np.log(np.maximum(d, floor)))) for d in densities]
    return float(np.trapezoid(weight(grid, *fine), grid))


def _checked(freq, density, f_low):
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.shape != density.shape or freq.size < 3:
        raise MeasureError("frequency and density differ in length or are too short")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise MeasureError("a density is negative or not finite")
    if not freq[0] <= f_low < freq[-1]:
        raise MeasureError(f"the lower limit {f_low} Hz lies outside the spectrum")
    return freq, density


def window_weight(freq, window=50e-9, gap=10e-9):
    """|G(f)|^2 of g(t) = -1 over the baseline window and +1 over the signal window, gap between."""
    freq = np.asarray(freq, dtype=float)
    box = window * np.sinc(freq * window)
    return box**2 * 4.0 * np.sin(np.pi * freq * (window + gap)) ** 2


def pair_density(first, second, freq, dt):
    """Density of x(t + dt) - x(t) for one source seen through two filters: S1 + S2 - 2 sqrt(S1 S2)
    cos(2 pi f dt). With S1 = S2 = S it is S 4 sin^2(pi f dt)."""
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if np.any(first < 0) or np.any(second < 0):
        raise MeasureError("a density is negative")
    return first + second - 2.0 * np.sqrt(first * second) * np.cos(2.0 * np.pi * np.asarray(freq) * dt)


def pair_variance(freq, first, second, dt, f_low):
    """Variance of the difference of two samples dt apart of the noise that they share."""
    if not dt > 0:
        raise MeasureError("the sample spacing must be positive")
    return integrate_weighted(freq, [first, second], lambda f, a, b: pair_density(a, b, f, dt), f_low, 1 / dt)


def gated_electrons(freq, current_density, charge_gain, f_low, window=50e-9, gap=10e-9):
    """ENC of a current density (A^2/Hz) into the summing node, gated by the two windows.

    charge_gain is the summing-node current per unit input charge (1/s), so one electron weighs
    charge_gain * e * window in the signal window."""
    if not charge_gain > 0:
        raise MeasureError("charge gain must be positive")
    variance = integrate_weighted(freq, [current_density], lambda f, d: d * window_weight(f, window, gap), f_low,
                                  1 / (window + gap))
    return math.sqrt(variance) / (charge_gain * ELECTRON * window)


def sampled_rms(freq, density, f_low):
    return math.sqrt(integrate(freq, density, f_low))


def volts_per_electron(charge_gain, c_fcf, window=50e-9):
    if not charge_gain > 0 or not c_fcf > 0:
        raise MeasureError("charge gain and C_FCF must be positive")
    return charge_gain * ELECTRON * window / c_fcf
