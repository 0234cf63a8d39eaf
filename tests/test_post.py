import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from rimpix import post
from rimpix.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def printed_figures(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())}


def test_gain_run_gives_known_slope(capsys):
    # the zero level of the case drifts by 0.1 mV a frame, which the empty frames around each photon frame take out
    assert post.main(["gain", str(CASES / "gain_run")]) == 0
    figures = printed_figures(capsys)
    assert figures["mv_per_photon"] == pytest.approx(1.6, rel=1e-6)
    assert figures["zero_step_mv"] == pytest.approx(0.3, rel=1e-6)


@pytest.mark.parametrize("zeros", [(0.2, 0.2003, 0.1998), (0.1998, 0.2003, 0.2)])
def test_gain_zero_step_is_the_largest_in_either_order(tmp_path, capsys, zeros):
    levels = [zeros[0], 0.2016 + zeros[0] - 0.2, zeros[1], 0.2160 + zeros[1] - 0.2, zeros[2]]
    photons = [0, 1, 0, 10, 0]
    text = "".join(f"photons{k} = {n}\nout{k} = {level}\n" for k, (n, level) in enumerate(zip(photons, levels)))
    (tmp_path / "run.log").write_text(text)
    assert post.main(["gain", str(tmp_path)]) == 0
    assert printed_figures(capsys)["zero_step_mv"] == pytest.approx(0.5, rel=1e-6)


def test_gain_refuses_an_unread_frame(tmp_path):
    text = (CASES / "gain_run" / "run.log").read_text().replace("out4 = 0.208400", "out4 = 1e+30")
    assert "out4 = 1e+30" in text
    (tmp_path / "run.log").write_text(text)
    assert post.main(["gain", str(tmp_path)]) == 1


def test_garbled_value_fails():
    # out3 carries a unit, so the line is not read and out3 is missing
    assert post.main(["gain", str(CASES / "garbled_run")]) == 1


def test_missing_log_fails(tmp_path):
    assert post.main(["gain", str(tmp_path)]) == 1


def test_missing_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["gain"]) == 2


def test_value_printed_twice_differently_fails_when_used(tmp_path):
    (tmp_path / "run.log").write_text("out0 = 1\nout0 = 2\nphotons0 = 0\nstepped = 3\nstepped = 4\n")
    values = post.read_values(tmp_path / "run.log")
    with pytest.raises(MeasureError):
        values["out0"]
    with pytest.raises(MeasureError):
        post.series(values, "out")
    assert values["photons0"] == 0.0
    assert post.main(["gain", str(tmp_path)]) == 1


def test_series_refuses_gaps():
    with pytest.raises(MeasureError):
        post.series({"out0": 1.0, "out2": 2.0}, "out")
    with pytest.raises(MeasureError):
        post.series({"out0": 1.0, "out1": 2.0}, "out", 3)
    assert list(post.series({"out1": 2.0, "out0": 1.0, "outer": 5.0}, "out")) == [1.0, 2.0]


def test_power_run_known_answer(capsys):
    assert post.main(["power", str(CASES / "power_run")]) == 0
    printed = capsys.readouterr().out.strip()
    assert printed.startswith("uw = ")
    assert float(printed.split("=")[1]) == pytest.approx(1e6 * (1.2 * 400e-6 + 2.5 * 8e-6), rel=0.01)


def test_power_refuses_truncated_table(tmp_path):
    shutil.copy(CASES / "power_run" / "run.log", tmp_path / "run.log")
    lines = (CASES / "power_run" / "supply_current.dat").read_text().splitlines()
    (tmp_path / "supply_current.dat").write_text("\n".join(lines[:100] + ["1e-7 garbage"]) + "\n")
    assert post.main(["power", str(tmp_path)]) == 1


def supply_log(path, moves_fcf, moves_pre):
    text = "stepped0 = 0.5003\nquiet0 = 0.5\nstepped1 = 0.4991\nquiet1 = 0.5\n"
    text += "".join(f"vfcf_move{k} = {value}\n" for k, value in enumerate(moves_fcf))
    text += "".join(f"vpre_move{k} = {value}\n" for k, value in enumerate(moves_pre))
    (path / "run.log").write_text(text)


def test_supply_picks_worst_instant(tmp_path, capsys):
    supply_log(tmp_path, [30e-6, -41e-6], [2e-3, 5e-4])
    assert post.main(["supply", str(tmp_path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(figures["shift_mv"]) == pytest.approx(0.9)
    assert float(figures["vfcf_move_uv"]) == pytest.approx(41.0)
    assert float(figures["vpre_move_uv"]) == pytest.approx(2000.0)


def test_supply_worst_move_in_either_order(tmp_path, capsys):
    supply_log(tmp_path, [-41e-6, 30e-6], [5e-4, 2e-3])
    assert post.main(["supply", str(tmp_path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(figures["vfcf_move_uv"]) == pytest.approx(41.0)
    assert float(figures["vpre_move_uv"]) == pytest.approx(2000.0)


def test_supply_needs_every_reference_move(tmp_path):
    supply_log(tmp_path, [30e-6], [2e-3, 5e-4])
    assert post.main(["supply", str(tmp_path)]) == 1
    supply_log(tmp_path, [30e-6, 41e-6], [])
    assert post.main(["supply", str(tmp_path)]) == 1


def test_transfer_reports_least_slope_and_csa_floor(tmp_path, capsys):
    photons = [0, 500, 990, 1000]
    output = [0.2, 0.6, 0.7, 0.7001]
    csa = [0.62, 0.3, 0.2, 0.19]
    text = "".join(f"photons{k} = {n}\nout{k} = {v}\ncsa{k} = {c}\n"
                   for k, (n, v, c) in enumerate(zip(photons, output, csa)))
    (tmp_path / "run.log").write_text(text)
    assert post.main(["transfer", str(tmp_path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(figures["min_slope_uv_per_photon"]) == pytest.approx(10.0, rel=1e-3)
    assert float(figures["csa_min_v"]) == pytest.approx(0.19)
    assert float(figures["swing_mv"]) == pytest.approx(500.1)


def test_read_columns_checks_width(tmp_path):
    (tmp_path / "table.dat").write_text("a b\n1 2\n3 4\n")
    header, table = post.read_columns(tmp_path / "table.dat", 2)
    assert header == ["a", "b"] and table.shape == (2, 2)
    with pytest.raises(MeasureError):
        post.read_columns(tmp_path / "table.dat", 3)


def write_probe(path, gain, first, second):
    # a two-pole amplifier -G(s) behind 1 kOhm into x, 5 kOhm load at y
    freq = np.logspace(0, 10, 2001)
    amplifier = gain / ((1 + 1j * freq / first) * (1 + 1j * freq / second))
    r1, r2 = 1e3, 5e3
    denominator = r2 * (amplifier + 1) + r1
    vy1 = -r2 / denominator
    v2 = r1 * r2 / denominator
    columns = [vy1 + 1, vy1 / r2, v2, v2 / r2]
    rows = []
    for index, f in enumerate(freq):
        fields = [f"{f:.8e}"] + [f"{part:.10e}" for c in columns for part in (c[index].real, c[index].imag)]
        rows.append(" ".join(fields))
    path.write_text("frequency " + " ".join(f"c{k}" for k in range(8)) + "\n" + "\n".join(rows) + "\n")


def test_stability_needs_every_loop(tmp_path, capsys):
    # loop gain 1.2e4 * 5/6 = 1e4 with poles at 1 kHz and 10 MHz gives about 52 degrees
    write_probe(tmp_path / "loop_csa.dat", 1.2e4, 1e3, 1e7)
    write_probe(tmp_path / "loop_fcf.dat", 1.2e4, 1e3, 1e6)
    (tmp_path / "run.log").write_text("loops = 3\n")
    assert post.main(["stability", str(tmp_path)]) == 1
    (tmp_path / "run.log").write_text("loops = 2\n")
    assert post.main(["stability", str(tmp_path)]) == 0
    figures = printed_figures(capsys)
    assert figures["pm_csa_deg"] == pytest.approx(51.8, abs=1.0)
    assert figures["pm_fcf_deg"] < 25
    assert figures["min_phase_margin_deg"] == figures["pm_fcf_deg"]


def test_dac_run_known_answer(capsys):
    assert post.main(["dac", str(CASES / "dac_run")]) == 0
    figures = printed_figures(capsys)
    lsb = (255.3 / 255)
    assert figures["dnl_lsb"] == pytest.approx(1.3 / lsb - 1, rel=1e-3)
    # code 16 carries the offset charge 0.05 fC over 16 x 0.54 fC, and the trim at 128 sees the 0.3 LSB jump
    q16 = 16 * 0.54e-15 + 0.05e-15
    q128 = 128.3 * 0.54e-15 + 0.05e-15
    assert figures["charge_error_pct"] == pytest.approx(100 * abs((q16 / 16) / (q128 / 128) - 1), rel=0.02)
    assert figures["curve_vs_direct_16_pct"] == pytest.approx(100 * (1 / 1.01 - 1), rel=1e-3)


def dac_run_with_sweep(folder, edit):
    shutil.copy(CASES / "dac_run" / "run.log", folder / "run.log")
    lines = (CASES / "dac_run" / "dac_sweep.dat").read_text().splitlines()
    (folder / "dac_sweep.dat").write_text("\n".join(edit(lines)) + "\n")
    return post.main(["dac", str(folder)])


def sweep_row(lines, position):
    return next(index for index, line in enumerate(lines) if index and float(line.split()[0]) == position)


def test_dac_reads_whole_positions_only(tmp_path, capsys):
    # the rows between whole positions are steps between codes; dropping one changes nothing
    assert post.main(["dac", str(CASES / "dac_run")]) == 0
    expected = capsys.readouterr().out
    drop = sweep_row((CASES / "dac_run" / "dac_sweep.dat").read_text().splitlines(), 50.25)
    assert dac_run_with_sweep(tmp_path, lambda lines: lines[:drop] + lines[drop + 1:]) == 0
    assert capsys.readouterr().out == expected


def test_dac_needs_every_code(tmp_path):
    drop = sweep_row((CASES / "dac_run" / "dac_sweep.dat").read_text().splitlines(), 50.0)
    assert dac_run_with_sweep(tmp_path, lambda lines: lines[:drop] + lines[drop + 1:]) == 1


def test_dac_refuses_a_code_read_twice(tmp_path):
    def repeat(lines):
        row = sweep_row(lines, 51.0)
        fields = lines[row].split()
        fields[1] = lines[sweep_row(lines, 50.0)].split()[1]
        return lines[:row] + [" ".join(fields)] + lines[row + 1:]
    assert dac_run_with_sweep(tmp_path, repeat) == 1


def test_dac_refuses_garbled_sweep(tmp_path):
    def half_code(lines):
        row = sweep_row(lines, 50.0)
        fields = lines[row].split()
        fields[1] = str(float(fields[1]) + 0.5)
        return lines[:row] + [" ".join(fields)] + lines[row + 1:]
    assert dac_run_with_sweep(tmp_path, half_code) == 1
    assert dac_run_with_sweep(tmp_path, lambda lines: lines[:300] + ["5.0e+01 garbage 1.0e-06"] + lines[301:]) == 1
    # two columns, without the code column
    assert dac_run_with_sweep(tmp_path, lambda lines: [" ".join(line.split()[::2]) for line in lines]) == 1


def test_dac_needs_its_sweep(tmp_path):
    shutil.copy(CASES / "dac_run" / "run.log", tmp_path / "run.log")
    assert post.main(["dac", str(tmp_path)]) == 1


def test_injection_run_known_answer(capsys):
    # the case loses 0.3 fC at codes 16 and 128 and nothing at 255, on 0.54 fC a code
    assert post.main(["injection", str(CASES / "injection_run")]) == 0
    figures = printed_figures(capsys)
    reference = (128 * 0.54 - 0.3) / 128
    low = 100 * ((16 * 0.54 - 0.3) / (16 * reference) - 1)
    high = 100 * (255 * 0.54 / (255 * reference) - 1)
    assert figures["error_16_pct"] == pytest.approx(low, rel=1e-4)
    assert figures["error_255_pct"] == pytest.approx(high, rel=1e-4)
    assert figures["charge_error_pct"] == pytest.approx(-low, rel=1e-4)
    assert figures["charge_128_fc"] == pytest.approx(68.82, rel=1e-6)
    assert figures["dump_above_det_mv"] == pytest.approx(3.3)


def injection_log(folder, charges, offsets):
    codes = [16, 128, 255]
    text = "".join(f"code{k} = {code}\ncharge{k} = {charge}\ndump_above_det_mv{k} = {offset}\n"
                   for k, (code, charge, offset) in enumerate(zip(codes, charges, offsets)))
    (folder / "run.log").write_text(text)


@pytest.mark.parametrize("low, high", [(1.03, 0.95), (0.95, 1.03)])
def test_injection_picks_the_worst_code_in_either_order(tmp_path, capsys, low, high):
    injection_log(tmp_path, [16 * low * 1e-15, 128e-15, 255 * high * 1e-15], [1.0, -4.0, 2.0])
    assert post.main(["injection", str(tmp_path)]) == 0
    figures = printed_figures(capsys)
    assert figures["charge_error_pct"] == pytest.approx(5.0, rel=1e-6)
    assert figures["dump_above_det_mv"] == -4.0
    injection_log(tmp_path, [16e-15, 128e-15, 255e-15], [-4.0, 1.0, 4.5])
    assert post.main(["injection", str(tmp_path)]) == 0
    assert printed_figures(capsys)["dump_above_det_mv"] == 4.5


def test_injection_refuses_missing_or_garbled_values(tmp_path):
    text = (CASES / "injection_run" / "run.log").read_text()
    for broken in (text.replace("code1 = 128", "code1 = 100"),
                   text.replace("charge2 = 1.377000E-13\n", ""),
                   text.replace("charge0 = 8.340000E-15", "charge0 = 8.34 fC"),
                   text.replace("charge0 = 8.340000E-15", "charge0 = -8.340000E-15"),
                   text.replace("code2 = 255", "code2 = 128"),
                   text.replace("code0 = 16", "code0 = 8")):
        assert broken != text
        (tmp_path / "run.log").write_text(broken)
        assert post.main(["injection", str(tmp_path)]) == 1


def noise_figures(folder, capsys):
    assert post.main(["noise", str(folder)]) == 0
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())}


def test_noise_run_known_terms(capsys, noise_case):
    figures = noise_figures(noise_case, capsys)
    kt = 1.380649e-23 * 300.15
    electron = 1.602176634e-19
    # R_in of 15 kOhm behind 100 fF of CSA feedback, 50 ns windows: C_f sqrt(4kTR/T) / e
    rin = 100e-15 * math.sqrt(4 * kt * 15e3 / 50e-9) / electron
    assert figures["enc_rin_e"] == pytest.approx(rin, rel=0.02)
    assert figures["enc_csa_e"] == pytest.approx(rin * math.sqrt(2), rel=0.02)
    # 5 nV and 3 nV at the summing node drive their current through R_in only
    assert figures["enc_ota_rin_e"] == pytest.approx(rin * 5e-9 / math.sqrt(4 * kt * 15e3), rel=0.02)
    assert figures["enc_vfcf_rin_e"] == pytest.approx(rin * 3e-9 / math.sqrt(4 * kt * 15e3), rel=0.02)

    def one_pole(density, corner):
        return density * corner * (math.atan(10**9.5 / corner) - math.atan(1e3 / corner))

    # the shared white noise is doubled by the pair, the rest of each sample counts once
    assert figures["pair_uv"] == pytest.approx(1e6 * math.sqrt(2 * one_pole(64e-18, 50e6)), rel=0.01)
    assert figures["precharge_uv"] == pytest.approx(1e6 * math.sqrt(one_pole(36e-18, 40e6)), rel=0.01)
    assert figures["store_uv"] == pytest.approx(1e6 * math.sqrt(one_pole(16e-18, 30e6)), rel=0.01)
    assert figures["vpre_uv"] == pytest.approx(1e6 * math.sqrt(one_pole(2500e-18, 1e5)), rel=0.01)
    # the vpre stand-in of the pre-charge run is left out
    assert figures["precharge_sample_uv"] == pytest.approx(
        1e6 * math.sqrt(one_pole(64e-18, 50e6) + one_pole(36e-18, 40e6)), rel=0.01)
    volts_per_electron = 6.66666667e8 * electron * 50e-9 / 2.8e-12
    assert figures["mv_per_photon_small_signal"] == pytest.approx(1e3 * volts_per_electron * 833, rel=1e-5)
    assert figures["enc_vpre_e"] == pytest.approx(1e-6 * figures["vpre_uv"] / volts_per_electron, rel=1e-5)
    gated = [figures[name] for name in ("enc_csa_e", "enc_rin_e", "enc_ota_rin_e", "enc_vfcf_rin_e")]
    sampled = [figures[name] for name in ("enc_pair_e", "enc_precharge_e", "enc_store_e", "enc_vpre_e")]
    assert figures["enc_e"] == pytest.approx(math.sqrt(sum(p * p for p in gated + sampled)), rel=1e-5)
    assert figures["f_low_pair_hz"] == 1e3


def roll_off_amplifier_run(folder, corner):
    # the unity-gain output falls as one pole above the corner while the input-referred density stays flat
    path = folder / "noise_amplifier.raw"
    lines = path.read_text().splitlines()
    start = lines.index("Values:") + 1
    names = [line.split("\t")[2] for line in lines[lines.index("Variables:") + 1:start - 1]]
    out, position, frequency = [], 0, None
    for line in lines[start:]:
        fields = line.split()
        if len(fields) == 2:
            frequency, position = float(fields[1]), 1
        elif len(fields) == 1:
            value = float(fields[0])
            if names[position].startswith("onoise"):
                value /= 1 + (frequency / corner) ** 2
            line, position = f"\t{value:.15e}", position + 1
        out.append(line)
    path.write_text("\n".join(lines[:start] + out) + "\n")


def test_noise_amplifier_term_follows_the_summing_node(tmp_path, capsys, noise_case):
    shutil.copytree(noise_case, tmp_path / "case")
    flat = noise_figures(tmp_path / "case", capsys)
    roll_off_amplifier_run(tmp_path / "case", 8e6)
    rolled = noise_figures(tmp_path / "case", capsys)
    # |G(f)|^2 of the two 50 ns windows 10 ns apart, on a grid fine enough for its ripple
    freq = np.arange(1e3, 10**9.5, 2e4)
    box = 50e-9 * np.sinc(freq * 50e-9)
    weight = box**2 * 4 * np.sin(np.pi * freq * 60e-9) ** 2
    ratio = math.sqrt(np.sum(weight / (1 + (freq / 8e6) ** 2)) / np.sum(weight))
    assert ratio < 0.9
    assert rolled["enc_ota_rin_e"] == pytest.approx(flat["enc_ota_rin_e"] * ratio, rel=0.01)
    assert rolled["enc_vfcf_rin_e"] == pytest.approx(flat["enc_vfcf_rin_e"] * ratio, rel=0.01)


def write_startup(folder, name, ramp_end, settle, final=0.5):
    # a first-order rise to final that enters its 1 % band settle seconds after ramp_end, and a current at rest
    time = np.linspace(0, ramp_end + 40e-6, 4001)
    tau = settle / math.log(100)
    level = np.where(time < ramp_end, 0.0, final * (1 - np.exp(-(time - ramp_end) / tau)))
    current = np.full(time.size, 1e-5)
    rows = "\n".join(f"{t:.6e} {v:.9e} {c:.6e}" for t, v, c in zip(time, level, current))
    (folder / f"startup_{name}.dat").write_text("time vfcf i(vm_csa)\n" + rows + "\n")


def test_startup_known_settle_and_worst_case(tmp_path, capsys):
    write_startup(tmp_path, "vdda_first", 2.2e-6, 3e-6)
    write_startup(tmp_path, "vddh_first", 2.2e-6, 7e-6)
    (tmp_path / "run.log").write_text("ramp_end_vdda_first = 2.2e-6\nramp_end_vddh_first = 2.2e-6\ncases = 2\n")
    assert post.main(["startup", str(tmp_path)]) == 0
    figures = printed_figures(capsys)
    assert figures["vdda_first_us"] == pytest.approx(3.0, abs=0.05)
    assert figures["vddh_first_us"] == pytest.approx(7.0, abs=0.05)
    assert figures["signal_vfcf_us"] == pytest.approx(7.0, abs=0.05)
    assert figures["signal_i_vm_csa_us"] == 0.0
    assert figures["settle_us"] == figures["vddh_first_us"]


def test_startup_worst_case_in_either_order(tmp_path, capsys):
    write_startup(tmp_path, "vdda_first", 2.2e-6, 7e-6)
    write_startup(tmp_path, "vddh_first", 2.2e-6, 3e-6)
    (tmp_path / "run.log").write_text("ramp_end_vdda_first = 2.2e-6\nramp_end_vddh_first = 2.2e-6\ncases = 2\n")
    assert post.main(["startup", str(tmp_path)]) == 0
    figures = printed_figures(capsys)
    assert figures["settle_us"] == pytest.approx(7.0, abs=0.05)
    assert figures["signal_vfcf_us"] == pytest.approx(7.0, abs=0.05)


def test_startup_needs_every_case_and_its_ramp(tmp_path):
    write_startup(tmp_path, "vdda_first", 2.2e-6, 3e-6)
    (tmp_path / "run.log").write_text("ramp_end_vdda_first = 2.2e-6\ncases = 2\n")
    assert post.main(["startup", str(tmp_path)]) == 1
    write_startup(tmp_path, "vddh_first", 2.2e-6, 3e-6)
    assert post.main(["startup", str(tmp_path)]) == 1


@pytest.mark.parametrize("run", ["front", "amplifier", "precharge", "store", "vpre"])
def test_noise_needs_every_spectrum(tmp_path, run, noise_case):
    shutil.copytree(noise_case, tmp_path / "case")
    (tmp_path / "case" / f"noise_{run}.raw").unlink()
    assert post.main(["noise", str(tmp_path / "case")]) == 1


def test_noise_refuses_a_garbled_spectrum(tmp_path, noise_case):
    shutil.copytree(noise_case, tmp_path / "case")
    path = tmp_path / "case" / "noise_store.raw"
    path.write_text(path.read_text().replace("No. Points: 261", "No. Points: 262"))
    assert post.main(["noise", str(tmp_path / "case")]) == 1


def test_noise_needs_the_lower_limits(tmp_path, noise_case):
    shutil.copytree(noise_case, tmp_path / "case")
    log = tmp_path / "case" / "run.log"
    log.write_text(log.read_text().replace("f_low_pair_hz = 1e3\n", ""))
    assert post.main(["noise", str(tmp_path / "case")]) == 1


def test_noise_refuses_a_held_reference_off_vcsa(tmp_path, noise_case):
    shutil.copytree(noise_case, tmp_path / "case")
    log = tmp_path / "case" / "run.log"
    log.write_text(log.read_text().replace("held_reference_offset_mv = -0.1", "held_reference_offset_mv = -30"))
    assert post.main(["noise", str(tmp_path / "case")]) == 1


def test_settle_picks_the_worse_order(tmp_path, capsys):
    # the falling step of the case is the worse one, 1.04 mV against 0.41 mV
    assert post.main(["settle", str(CASES / "settle_run")]) == 0
    assert float(capsys.readouterr().out.split("=")[1]) == pytest.approx(1.04, abs=1e-6)
    (tmp_path / "run.log").write_text("sampled0 = 0.2\nfinal0 = 0.2012\nsampled1 = 0.9\nfinal1 = 0.9003\n")
    assert post.main(["settle", str(tmp_path)]) == 0
    assert float(capsys.readouterr().out.split("=")[1]) == pytest.approx(1.2, abs=1e-6)


def test_settle_needs_both_orders(tmp_path):
    (tmp_path / "run.log").write_text("sampled0 = 0.2\nfinal0 = 0.2012\nsampled1 = 0.9\n")
    assert post.main(["settle", str(tmp_path)]) == 1
