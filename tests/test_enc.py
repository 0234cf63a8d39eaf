import math
from pathlib import Path

import numpy as np
import pytest

from rimpix import enc
from rimpix.measure import ELECTRON, MeasureError

CASES = Path(__file__).parent / "cases"
FREQ = np.logspace(3, 9.5, 261)
DT = 150e-9


def one_pole(density, corner):
    return density / (1 + (FREQ / corner) ** 2)


def test_white_noise_through_one_pole_matches_closed_form():
    density, corner, f_low = 1e-16, 30e6, 1e3
    expected = density * corner * (math.atan(FREQ[-1] / corner) - math.atan(f_low / corner))
    assert enc.integrate(FREQ, one_pole(density, corner), f_low) == pytest.approx(expected, rel=1e-3)
    # a lower limit between two points is interpolated, not rounded to a point
    f_low = 2.5e6
    expected = density * corner * (math.atan(FREQ[-1] / corner) - math.atan(f_low / corner))
    assert enc.integrate(FREQ, one_pole(density, corner), f_low) == pytest.approx(expected, rel=1e-3)


def test_pair_cancels_a_constant_offset():
    # an offset that drifts far slower than the frame: the pair leaves 2 pi^2 A fc^2 dt of it
    offset = one_pole(1e-9, 1e3)
    single = enc.integrate(FREQ, offset, 1e3)
    pair = enc.pair_variance(FREQ, offset, offset, DT, 1e3)
    assert pair == pytest.approx(2 * math.pi**2 * 1e-9 * 1e6 * DT, rel=0.05)
    assert pair < 0.005 * single


def test_pair_doubles_white_noise():
    white = one_pole(1e-16, 50e6)
    single = enc.integrate(FREQ, white, 1e3)
    pair = enc.pair_variance(FREQ, white, white, DT, 1e3)
    assert pair / single == pytest.approx(2.0, rel=0.01)
    # two different filters of one source add as the difference of their samples
    slow = one_pole(1e-16, 20e6)
    mixed = enc.pair_variance(FREQ, white, slow, DT, 1e3)
    assert mixed == pytest.approx(single + enc.integrate(FREQ, slow, 1e3), rel=0.02)


def test_window_weight_of_white_current():
    # Parseval: the one-sided white density S gives a charge variance S T over the two windows of T each
    density, charge_gain = 4 * 1.380649e-23 * 300.15 / 15e3, 6.67e8
    electrons = enc.gated_electrons(FREQ, np.full(FREQ.size, density), charge_gain, 1e3)
    assert electrons == pytest.approx(math.sqrt(density * 50e-9) / (charge_gain * ELECTRON * 50e-9), rel=0.01)
    # the pair of windows has no DC response, and the flip's 10 ns sits between them
    weight = enc.window_weight(np.array([0.0, 1 / 120e-9]))
    assert weight[0] == 0.0
    assert weight[1] == pytest.approx((50e-9 * np.sinc(50 / 120)) ** 2 * 4, rel=1e-9)
    same_sign = (50e-9 * np.sinc(FREQ * 50e-9)) ** 2 * 4 * np.cos(np.pi * FREQ * 60e-9) ** 2
    assert not np.allclose(enc.window_weight(FREQ), same_sign, rtol=0.1, atol=0)


def test_capacitor_current_in_the_gated_term_gives_another_answer():
    # amplifier noise of 5 nV/rtHz at the summing node: only the current through R_in is gated
    density, r_in, capacitance, charge_gain = (5e-9) ** 2, 15e3, 2.9e-12, 6.67e8
    right = enc.gated_electrons(FREQ, np.full(FREQ.size, density / r_in**2), charge_gain, 1e3)
    with_capacitor = density * np.abs(1 / r_in + 2j * np.pi * FREQ * capacitance) ** 2
    wrong = enc.gated_electrons(FREQ, with_capacitor, charge_gain, 1e3)
    assert wrong > 1.5 * right


def test_one_unweighted_sample_gives_another_answer():
    # amplifier noise with a 1/f corner at 1 MHz, held on the output
    amplifier = one_pole((8e-9) ** 2, 50e6) * (1 + 1e6 / FREQ)
    right = enc.pair_variance(FREQ, amplifier, amplifier, DT, 1e3)
    wrong = enc.integrate(FREQ, amplifier, 1e3)
    assert abs(math.sqrt(wrong / right) - 1) > 0.2


def test_groups_need_the_whole_total():
    parts = {"onoise_n.xa.m1": np.full(3, 1.0), "onoise_n.xa.m1_thermal": np.full(3, 1.0),
             "onoise_n.xb.m2": np.full(3, 2.0), "onoise_spectrum": np.full(3, 3.0)}
    groups = enc.group_spectra(parts, {"first": ["xa"]})
    assert list(groups["first"]) == [1.0] * 3 and list(groups["rest"]) == [2.0] * 3
    parts["onoise_spectrum"] = np.full(3, 4.0)
    with pytest.raises(MeasureError):
        enc.group_spectra(parts, {"first": ["xa"]})


def test_reads_the_case_spectra(noise_case):
    freq, spectra = enc.read_raw(noise_case / "noise_vpre.raw")
    assert freq.size == 261 and freq[0] == pytest.approx(1e3)
    assert spectra["onoise_spectrum"][0] == pytest.approx((50e-9) ** 2 / (1 + 1e-4), rel=1e-9)


def test_missing_spectrum_raises(tmp_path):
    with pytest.raises(MeasureError):
        enc.read_raw(tmp_path / "noise_store.raw")


@pytest.mark.parametrize("damage", ["truncate", "text", "header"])
def test_garbled_spectrum_raises(tmp_path, damage, noise_case):
    lines = (noise_case / "noise_vpre.raw").read_text().splitlines()
    if damage == "truncate":
        lines = lines[:-40]
    elif damage == "text":
        lines[200] = "\tnan-ish"
    else:
        lines = [line for line in lines if not line.startswith("No. Points")]
    (tmp_path / "noise_vpre.raw").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        enc.read_raw(tmp_path / "noise_vpre.raw")


def test_device_parts_are_not_counted_twice(noise_case):
    _, spectra = enc.read_raw(noise_case / "noise_front.raw")
    devices = enc.device_spectra(spectra)
    assert sorted(devices) == ["n.xcore.xamp.xm1.nsg13_lv_nmos", "n.xrin.xr1.nr1"]

