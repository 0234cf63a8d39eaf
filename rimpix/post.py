"""Post scripts of the rimpix benches: read a run's log and data, print figures as `name = number`."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from rimpix import enc, measure
from rimpix.measure import MeasureError

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINE = re.compile(rf"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*({NUMBER})\s*$")


class Values(dict):
    """Values read from a log. A name printed twice with different values, as a measure inside a loop
    prints it, is kept but cannot be used."""

    def __init__(self):
        super().__init__()
        self.ambiguous = set()

    def __getitem__(self, name):
        if name in self.ambiguous:
            raise MeasureError(f"{name} is printed twice with different values")
        return super().__getitem__(name)

    def items(self):
        return [(name, value) for name, value in super().items() if name not in self.ambiguous]


def read_values(log_path):
    """Every `name = number` line of a log."""
    path = Path(log_path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    values = Values()
    for line in path.read_text(errors="replace").splitlines():
        match = LINE.match(line)
        if not match:
            continue
        name, value = match.group(1), float(match.group(2))
        if name in values and dict.__getitem__(values, name) != value:
            values.ambiguous.add(name)
        values[name] = value
    return values


def series(values, prefix, count=None):
    """Values named prefix0, prefix1, ... in index order; a gap is an error."""
    found = {}
    pattern = re.compile(rf"^{re.escape(prefix)}(\d+)$")
    for name, value in values.items():
        match = pattern.match(name)
        if match:
            found[int(match.group(1))] = value
    if not found:
        raise MeasureError(f"no values named {prefix}N")
    indices = sorted(found)
    if indices != list(range(len(indices))):
        raise MeasureError(f"{prefix}N has a gap: {indices}")
    if count is not None and len(indices) != count:
        raise MeasureError(f"{prefix}N has {len(indices)} values, {count} expected")
    return np.array([found[index] for index in indices])


def need(values, *names):
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"missing from the log: {', '.join(missing)}")
    return [values[name] for name in names]


def read_columns(path, columns):
    """A whitespace table written by ngspice's wrdata (with wr_vecnames and wr_singlescale)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if columns is None:
        columns = len(header)
    if len(header) != columns or columns < 2:
        raise MeasureError(f"{path}: {len(header)} columns, {columns} expected")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            row = [float(field) for field in line.split()]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not numeric") from None
        if len(row) != columns:
            raise MeasureError(f"{path}:{number}: {len(row)} fields, {columns} expected")
        rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    return header, np.array(rows)


# FIGURES

def gain(values, folder):
    """Slope over the photon frames, each referred to the empty frames around it, and the largest step of
    the zero level between neighbouring empty frames."""
    photons = series(values, "photons")
    output = series(values, "out", photons.size)
    if np.any(np.abs(output) > 10.0):
        raise MeasureError("a frame was not read")
    counts, signals = measure.referred_signals(photons, output)
    zeros = output[photons == 0]
    return {
        "mv_per_photon": 1e3 * measure.least_squares_slope(counts, signals),
        "zero_step_mv": 1e3 * float(np.max(np.abs(np.diff(zeros)))),
    }


def transfer(values, folder):
    photons = series(values, "photons")
    output = series(values, "out", photons.size)
    csa = series(values, "csa", photons.size)
    return {
        "min_slope_uv_per_photon": 1e6 * measure.least_slope(photons, output),
        "csa_min_v": float(np.min(csa)),
        "swing_mv": 1e3 * float(output[np.argmax(photons)] - output[np.argmin(photons)]),
    }


def supply(values, folder):
    """Output shift and the largest move of vfcf and vpre within the frame of the step, over every instant."""
    stepped = series(values, "stepped")
    quiet = series(values, "quiet", stepped.size)
    vfcf = series(values, "vfcf_move", stepped.size)
    vpre = series(values, "vpre_move", stepped.size)
    return {
        "shift_mv": 1e3 * measure.worst_shift(stepped, quiet),
        "vfcf_move_uv": 1e6 * float(np.max(np.abs(vfcf))),
        "vpre_move_uv": 1e6 * float(np.max(np.abs(vpre))),
    }


def settle(values, folder):
    sampled = series(values, "sampled")
    final = series(values, "final", sampled.size)
    return {"error_mv": 1e3 * measure.worst_shift(sampled, final)}


def power(values, folder):
    _, table = read_columns(Path(folder) / "supply_current.dat", 3)
    vdd, vddh, start, stop = need(values, "vdd_v", "vddh_v", "window_start", "window_stop")
    # the supplies' own currents flow into their positive node, so a load draws a negative branch current
    watts = measure.average_power(table[:, 0], [-table[:, 1], -table[:, 2]], [vdd, vddh], start, stop)
    return {"uw": 1e6 * watts}


def startup(values, folder):
    """Each supply-ramp case is written as startup_NAME.dat: time, then every signal that must come up, each
    with a nonzero final value. The settle time of a case is that of its slowest signal, after the end of the
    later ramp; each signal's worst case over the cases is printed as well."""
    times = {}
    signals = {}
    for path in sorted(Path(folder).glob("startup_*.dat")):
        header, table = read_columns(path, None)
        name = path.stem[len("startup_"):]
        ramp_end = need(values, f"ramp_end_{name}")[0]
        settles = [measure.settle_time(table[:, 0], table[:, column], ramp_end)
                   for column in range(1, table.shape[1])]
        times[name] = max(settles)
        for label, settle in zip(header[1:], settles):
            key = re.sub(r"[^A-Za-z0-9]+", "_", label).strip("_").lower()
            signals[key] = max(signals.get(key, 0.0), settle)
    expected = int(need(values, "cases")[0])
    if len(times) != expected:
        raise MeasureError(f"{len(times)} start-up records, {expected} expected")
    figures = {f"{name}_us": 1e6 * value for name, value in times.items()}
    figures.update({f"signal_{key}_us": 1e6 * value for key, value in signals.items()})
    figures["settle_us"] = max(1e6 * value for value in times.values())
    return figures


def stability(values, folder):
    """Every loop's probe runs, written as loop_NAME.dat: frequency, then re and im of v(x) and i(probe) under
    voltage injection, then of v(x) and i(probe) under current injection."""
    margins = {}
    for path in sorted(Path(folder).glob("loop_*.dat")):
        _, table = read_columns(path, 9)
        vx1, i1, vx2, i2 = (table[:, 1 + 2 * k] + 1j * table[:, 2 + 2 * k] for k in range(4))
        loop = measure.tian_loop_gain(vx1, i1, vx2, i2)
        margins[path.stem[len("loop_"):]] = measure.phase_margin(table[:, 0], loop)
    expected = int(need(values, "loops")[0])
    if len(margins) != expected:
        raise MeasureError(f"{len(margins)} loop files, {expected} loops expected")
    figures = {f"pm_{name}_deg": margin for name, margin in margins.items()}
    figures["min_phase_margin_deg"] = min(margins.values())
    return figures


def dac(values, folder):
    # sweep position, code and current, the codes in the sweep's own order
    _, sweep = read_columns(Path(folder) / "dac_sweep.dat", 3)
    currents = measure.codes_in_order(sweep[:, 0], sweep[:, 1], sweep[:, 2])
    codes = np.arange(currents.size)
    # the curve maps the DC current of a code to the charge that its strobe delivers
    curve_codes = series(values, "curve_code").astype(int)
    if np.any(curve_codes < 0) or np.any(curve_codes > 255):
        raise MeasureError("a curve code lies outside 0 to 255")
    curve_currents = currents[curve_codes]
    curve_charges = series(values, "curve_charge", curve_codes.size)
    order = np.argsort(curve_currents)
    charges = measure.charge_from_current(currents[16:], curve_currents[order], curve_charges[order])
    figures = {
        "dnl_lsb": measure.dnl(currents),
        "charge_error_pct": measure.charge_error_pct(codes[16:], charges),
    }
    # the curve against direct transients
    for code in (16, 128):
        direct = need(values, f"direct_charge_{code}")[0]
        figures[f"curve_vs_direct_{code}_pct"] = 100.0 * (charges[code - 16] / direct - 1.0)
    return figures


def injection(values, folder):
    """Charge into the CSA input at each code of a test frame, after the trim at code 128."""
    codes = series(values, "code")
    charges = series(values, "charge", codes.size)
    offsets = series(values, "dump_above_det_mv", codes.size)
    if np.any(codes != np.rint(codes)) or np.unique(codes).size != codes.size:
        raise MeasureError("the codes must be whole numbers, each read once")
    codes = codes.astype(int)
    if np.any(codes < 16) or np.any(codes > 255):
        raise MeasureError("a code lies outside 16 to 255")
    errors = measure.charge_errors_pct(codes, charges)
    figures = {f"error_{code}_pct": error for code, error in zip(codes, errors) if code != 128}
    figures["charge_error_pct"] = float(np.max(np.abs(errors)))
    figures["charge_128_fc"] = 1e15 * charges[codes == 128][0]
    # dump line against the CSA input before the strobe, the largest in either direction
    figures["dump_above_det_mv"] = float(offsets[np.argmax(np.abs(offsets))])
    return figures


def noise(values, folder):
    """ENC estimate from the noise bench's spectra, every term printed. Gated terms: the front end's current
    into the summing node, and the amplifier's and the vfcf line's noise on that node, driven through R_in.
    Sampled terms: the capacitor voltage at the end of the pre-charge and the SAR-DAC plate in store, whose
    shared part (amplifier, bias lines) enters as the difference of the two samples, and the vpre line once."""
    folder = Path(folder)
    charge_gain, r_in, c_fcf = need(values, "charge_gain", "r_in", "c_fcf")
    f_gated, f_pair, f_once, dt = need(values, "f_low_gated_hz", "f_low_pair_hz", "f_low_once_hz", "pair_dt_s")
    if not (r_in > 0 and c_fcf > 0 and dt > 0):
        raise MeasureError("R_in, C_FCF and the sample spacing must be positive")
    # the held CSA reference must sit on vcsa, or the front end runs at another operating point
    held = need(values, "held_reference_offset_mv")[0]
    if abs(held) > 1.0:
        raise MeasureError(f"the held reference sits {held} mV off vcsa")
    shared = {"shared": ["xota", "xbias"]}

    freq, front = enc.read_raw(folder / "noise_front.raw")
    runs = {"front": front}
    for name in ("amplifier", "precharge", "store", "vpre"):
        run_freq, runs[name] = enc.read_raw(folder / f"noise_{name}.raw")
        if run_freq.shape != freq.shape or not np.allclose(run_freq, freq, rtol=1e-6):
            raise MeasureError("the noise runs use different frequencies")

    # gated
    front = enc.group_spectra(runs["front"], {"rin": ["xrin"]})
    # The summing node follows the amplifier's input noise only within the loop bandwidth. Above it the
    # input-referred density grows as the closed-loop gain falls, faster than |G(f)|^2 falls, so the node's
    # own noise in unity gain drives R_in instead. It overstates the signal window, whose loop is slower.
    amplifier = enc.group_spectra(runs["amplifier"], {"amplifier": ["xota"], "line": ["xbias"]})
    through_rin = 1.0 / r_in**2
    terms = {
        "enc_csa_e": enc.gated_electrons(freq, front["rest"], charge_gain, f_gated),
        "enc_rin_e": enc.gated_electrons(freq, front["rin"], charge_gain, f_gated),
        "enc_ota_rin_e": enc.gated_electrons(freq, amplifier["amplifier"] * through_rin, charge_gain, f_gated),
        "enc_vfcf_rin_e": enc.gated_electrons(freq, amplifier["line"] * through_rin, charge_gain, f_gated),
    }

    # sampled
    precharge = enc.group_spectra(runs["precharge"], dict(shared, standin=["xrpre", "xcpre"]))
    store = enc.group_spectra(runs["store"], shared)
    volts = {
        "pair": math.sqrt(enc.pair_variance(freq, precharge["shared"], store["shared"], dt, f_pair)),
        "precharge": enc.sampled_rms(freq, precharge["rest"], f_once),
        "store": enc.sampled_rms(freq, store["rest"], f_once),
        "vpre": enc.sampled_rms(freq, runs["vpre"]["onoise_spectrum"], f_once),
    }
    per_electron = enc.volts_per_electron(charge_gain, c_fcf)
    # a failed operating point falls back to a transient one and can leave the CSA railed
    if not 0.5e-3 < per_electron * measure.PHOTON_ELECTRONS < 5e-3:
        raise MeasureError(f"{1e3 * per_electron * measure.PHOTON_ELECTRONS:.3g} mV per photon: the operating point failed")
    for name, value in volts.items():
        terms[f"enc_{name}_e"] = value / per_electron

    gated = [terms[name] for name in ("enc_csa_e", "enc_rin_e", "enc_ota_rin_e", "enc_vfcf_rin_e")]
    sampled = [terms[f"enc_{name}_e"] for name in volts]
    terms["enc_gated_e"] = measure.quadrature(*gated)
    terms["enc_sampled_e"] = measure.quadrature(*sampled)
    terms["enc_e"] = measure.quadrature(*gated, *sampled)
    for name, value in volts.items():
        terms[f"{name}_uv"] = 1e6 * value
    # one whole sample of each instant, for comparison with the 77 uV allowance
    terms["precharge_sample_uv"] = 1e6 * math.sqrt(
        enc.integrate(freq, precharge["shared"] + precharge["rest"], f_once))
    terms["store_sample_uv"] = 1e6 * math.sqrt(enc.integrate(freq, store["shared"] + store["rest"], f_once))
    terms["mv_per_photon_small_signal"] = 1e3 * per_electron * measure.PHOTON_ELECTRONS
    terms["f_low_gated_hz"] = f_gated
    terms["f_low_pair_hz"] = f_pair
    terms["f_low_once_hz"] = f_once
    return terms


FIGURES = {
    "gain": gain,
    "transfer": transfer,
    "supply": supply,
    "settle": settle,
    "power": power,
    "stability": stability,
    "startup": startup,
    "dac": dac,
    "injection": injection,
    "noise": noise,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=sorted(FIGURES))
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not args.folder:
        print("no run folder: give one or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        values = read_values(Path(args.folder) / "run.log")
        figures = FIGURES[args.bench](values, args.folder)
    except MeasureError as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"{args.bench}: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
