# ======================================================================
# test_post.py  Bench figures from synthetic run folders
# ======================================================================

import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, uneven_time, write_flat, write_points, write_wave
from spequad.post import main

CARRIER = 4e-6
TONE = 1e-5
FIGURE = re.compile(r"^[a-z_0-9]+ = -?[0-9.]+(e[-+][0-9]+)?$")


def run(capsys, bench, folder):
    code = main([bench, "--dir", str(folder)])
    out, err = capsys.readouterr()
    lines = out.splitlines()
    assert all(FIGURE.match(line) for line in lines), lines
    figures = dict(line.split(" = ") for line in lines)
    return code, {name: float(value) for name, value in figures.items()}, err


def fails(capsys, bench, folder, *messages):
    code, figures, err = run(capsys, bench, folder)
    assert code == 1
    assert figures == {}
    for message in messages:
        assert message in err
    return err


# ----------------------------------------------------------------------
# demod
# ----------------------------------------------------------------------

DEMOD_POINTS = {"pp": 0.81, "pn": 0.39, "np": 0.40, "nn": 0.80, "zero": 0.6, "vdd": 1.16}


def demod_wave(path, phase_deg, sign=1.0, offset=0.0, stop=10 * CARRIER):
    time = uneven_time(stop, int(stop / CARRIER * 300))
    omega = 2 * math.pi / CARRIER
    out = (0.6 + offset
           + sign * 0.205 * np.sin(omega * time + math.radians(phase_deg)) * np.sin(omega * time)
           + 0.3 * np.sin(omega * time / 2) ** 2 * (time < CARRIER))
    return write_wave(path, {"time": time, "out": out})


def demod_folder(folder, points=DEMOD_POINTS, sign=1.0):
    write_points(folder / "demod_points.txt", points)
    demod_wave(folder / "demod_0.txt", 0, sign)
    demod_wave(folder / "demod_90.txt", 90, sign, offset=0.002)
    return folder


def test_demod(capsys, tmp_path):
    code, figures, err = run(capsys, "demod", demod_folder(tmp_path))
    assert code == 0 and err == ""
    assert list(figures) == ["fs_mv", "quiescent_mv", "quiescent_offset_mv", "inphase_mv",
                             "inphase_ratio", "quadrature_mv", "quadrature_rejection_db",
                             "quadrature_pass"]
    assert figures["fs_mv"] == pytest.approx(205)
    assert figures["quiescent_mv"] == pytest.approx(600)
    assert figures["quiescent_offset_mv"] == pytest.approx(20)
    assert figures["inphase_mv"] == pytest.approx(102.5, abs=0.01)
    assert figures["inphase_ratio"] == pytest.approx(0.5, abs=1e-4)
    assert figures["quadrature_mv"] == pytest.approx(2.0, abs=0.01)
    assert figures["quadrature_rejection_db"] == pytest.approx(20 * math.log10(102.5 / 2), abs=0.05)
    assert figures["quadrature_pass"] == 1


def test_demod_quadrature_pass_at_30_db(capsys, tmp_path):
    # 30 dB below 102.5 mV is 3.24 mV; either sign of the residual counts
    demod_folder(tmp_path)
    for residual, passed in ((0.0030, 1), (-0.0030, 1), (0.0035, 0), (-0.0035, 0)):
        demod_wave(tmp_path / "demod_90.txt", 90, offset=residual)
        _, figures, _ = run(capsys, "demod", tmp_path)
        expected = 20 * math.log10(102.5 / abs(residual * 1e3))
        assert figures["quadrature_rejection_db"] == pytest.approx(expected, abs=0.05)
        assert figures["quadrature_pass"] == passed


def test_demod_swapped_output(capsys, tmp_path):
    _, figures, _ = run(capsys, "demod", demod_folder(tmp_path, sign=-1.0))
    assert figures["inphase_mv"] == pytest.approx(-102.5, abs=0.01)
    assert figures["inphase_ratio"] == pytest.approx(-0.5, abs=1e-4)
    assert figures["quadrature_rejection_db"] == pytest.approx(20 * math.log10(102.5 / 2), abs=0.05)


def test_demod_negative_full_scale(capsys, tmp_path):
    points = dict(DEMOD_POINTS, pp=0.39, pn=0.81, np=0.80, nn=0.40)
    _, figures, _ = run(capsys, "demod", demod_folder(tmp_path, points))
    assert figures["fs_mv"] == pytest.approx(-205)
    assert figures["inphase_ratio"] == pytest.approx(-0.5, abs=1e-4)


def test_demod_zero_full_scale(capsys, tmp_path):
    points = dict(DEMOD_POINTS, pp=0.6, pn=0.6, np=0.6, nn=0.6)
    fails(capsys, "demod", demod_folder(tmp_path, points), "demod_points.txt", "exactly zero")


def test_demod_zero_quadrature(capsys, tmp_path):
    demod_folder(tmp_path)
    write_flat(tmp_path / "demod_90.txt", 10 * CARRIER, 101, out=0.6)
    fails(capsys, "demod", tmp_path, "demod_90.txt", "quadrature output is exactly zero")


def test_demod_missing_wave(capsys, tmp_path):
    demod_folder(tmp_path)
    (tmp_path / "demod_90.txt").unlink()
    fails(capsys, "demod", tmp_path, "demod_90.txt: file not found")


def test_demod_too_few_cycles(capsys, tmp_path):
    demod_folder(tmp_path)
    demod_wave(tmp_path / "demod_0.txt", 0, stop=1.8 * CARRIER)
    fails(capsys, "demod", tmp_path, "demod_0.txt", "no whole cycle")


def test_demod_missing_point(capsys, tmp_path):
    demod_folder(tmp_path)
    points = dict(DEMOD_POINTS)
    del points["nn"]
    write_points(tmp_path / "demod_points.txt", points)
    fails(capsys, "demod", tmp_path, "demod_points.txt: no entry for nn")


# ----------------------------------------------------------------------
# harmonic
# ----------------------------------------------------------------------

def harmonic_changes(even, odd, quadrature, even_h2, odd_h2):
    """DC changes of the six cases from the even and odd parts, in V."""
    changes = {"h2_0": even_h2, "h2_90": even_h2 + odd_h2}
    for phase in (0, 90, 180, 270):
        angle = math.radians(phase)
        changes[f"h3_{phase}"] = even + odd * math.cos(angle) + quadrature * math.sin(angle)
    return changes


# third harmonic E, A, B and second harmonic E2, A2 (V)
PARTS = (-0.0004, 0.0006, 0.00005, -0.0003, 0.00002)
HARMONIC_DC = harmonic_changes(*PARTS)
CARRIER_DC = 0.0004
WORST_MV = 0.4 + math.hypot(0.6, 0.05)


def harmonic_wave(path, dc, multiple, stop=3 * CARRIER):
    """Output with a known DC change, ripple at harmonics of x and y, and a first-cycle kick."""
    time = uneven_time(stop, int(stop / CARRIER * 300))
    omega = 2 * math.pi / CARRIER
    out = (0.6 + dc
           + 0.04 * np.sin(multiple * omega * time + 0.3)
           + 0.02 * np.cos((multiple + 1) * omega * time)
           + 0.01 * np.sin(2 * omega * time)
           + 0.3 * np.sin(omega * time / 2) ** 2 * (time < CARRIER))
    return write_wave(path, {"time": time, "out": out})


def harmonic_folder(folder, changes=HARMONIC_DC, inphase=0.1025, carrier=CARRIER_DC):
    """Each case's change is taken against the carrier alone, which moves the output too."""
    write_points(folder / "harmonic_points.txt", {"zero": 0.6})
    harmonic_wave(folder / "harmonic_inphase.txt", inphase, 2)
    harmonic_wave(folder / "harmonic_carrier.txt", carrier, 2)
    for case, change in changes.items():
        harmonic_wave(folder / f"harmonic_{case}.txt", carrier + change,
                      2 if case.startswith("h2") else 3)
    return folder


def test_harmonic(capsys, tmp_path):
    code, figures, err = run(capsys, "harmonic", harmonic_folder(tmp_path))
    assert code == 0 and err == ""
    assert list(figures) == ["inphase_mv", "carrier_mv", "h2_0_mv", "h2_90_mv", "h3_0_mv",
                             "h3_90_mv", "h3_180_mv", "h3_270_mv", "h3_even_mv", "h3_odd_mv",
                             "h3_quadrature_mv", "h3_worst_mv", "h3_worst_phase_deg",
                             "h2_even_mv", "h2_odd_mv", "h2_worst_mv", "harmonic_rejection_db"]
    assert figures["inphase_mv"] == pytest.approx(102.5, abs=0.01)
    assert figures["carrier_mv"] == pytest.approx(0.4, abs=0.01)
    for case, change in HARMONIC_DC.items():
        assert figures[f"{case}_mv"] == pytest.approx(change * 1e3, abs=0.01)
    assert figures["h3_even_mv"] == pytest.approx(-0.4, abs=0.01)
    assert figures["h3_odd_mv"] == pytest.approx(0.6, abs=0.01)
    assert figures["h3_quadrature_mv"] == pytest.approx(0.05, abs=0.01)
    assert figures["h3_worst_mv"] == pytest.approx(WORST_MV, abs=0.01)
    assert figures["h2_even_mv"] == pytest.approx(-0.3, abs=0.01)
    assert figures["h2_odd_mv"] == pytest.approx(0.02, abs=0.01)
    assert figures["h2_worst_mv"] == pytest.approx(0.32, abs=0.01)
    assert figures["harmonic_rejection_db"] == pytest.approx(20 * math.log10(102.5 / WORST_MV), abs=0.05)


def test_harmonic_worst_phase(capsys, tmp_path):
    # E and A add at 180 deg, so the worst phase leans from 180 deg toward B
    _, figures, _ = run(capsys, "harmonic", harmonic_folder(tmp_path))
    expected = 180 + math.degrees(math.atan2(0.05, 0.6))
    assert figures["h3_worst_phase_deg"] == pytest.approx(expected, abs=0.5)


def test_harmonic_worst_between_cases(capsys, tmp_path):
    # with A equal to B the worst phase is 45 deg off every measured case
    changes = harmonic_changes(0.0002, 0.0008, 0.0008, 0.0001, 0.0)
    _, figures, _ = run(capsys, "harmonic", harmonic_folder(tmp_path, changes))
    worst = 0.2 + math.hypot(0.8, 0.8)
    assert max(abs(figures[f"h3_{phase}_mv"]) for phase in (0, 90, 180, 270)) < worst - 0.2
    assert figures["h3_worst_mv"] == pytest.approx(worst, abs=0.01)
    assert figures["h3_worst_phase_deg"] == pytest.approx(45, abs=0.5)
    assert figures["harmonic_rejection_db"] == pytest.approx(20 * math.log10(102.5 / worst), abs=0.05)


def test_harmonic_swapped_output(capsys, tmp_path):
    changes = {case: -change for case, change in HARMONIC_DC.items()}
    _, figures, _ = run(capsys, "harmonic", harmonic_folder(tmp_path, changes, inphase=-0.1025))
    assert figures["inphase_mv"] == pytest.approx(-102.5, abs=0.01)
    assert figures["h3_even_mv"] == pytest.approx(0.4, abs=0.01)
    assert figures["harmonic_rejection_db"] == pytest.approx(20 * math.log10(102.5 / WORST_MV), abs=0.05)


@pytest.mark.parametrize("sign", [-1, 1])
def test_harmonic_second_worst(capsys, tmp_path, sign):
    changes = harmonic_changes(0.0001, 0.0002, 0.0, sign * 0.0009, sign * -0.0004)
    _, figures, _ = run(capsys, "harmonic", harmonic_folder(tmp_path, changes))
    assert figures["h2_worst_mv"] == pytest.approx(1.3, abs=0.01)
    assert figures["harmonic_rejection_db"] == pytest.approx(20 * math.log10(102.5 / 1.3), abs=0.05)


@pytest.mark.parametrize("name", ["harmonic_points.txt", "harmonic_inphase.txt", "harmonic_carrier.txt",
                                  "harmonic_h2_90.txt", "harmonic_h3_0.txt"])
def test_harmonic_missing_file(capsys, tmp_path, name):
    (harmonic_folder(tmp_path) / name).unlink()
    fails(capsys, "harmonic", tmp_path, f"{name}: file not found")


@pytest.mark.parametrize("case", ["inphase", "h2_0", "h3_90"])
def test_harmonic_short_record(capsys, tmp_path, case):
    # 2.5 cycles would still leave one whole cycle to average
    harmonic_folder(tmp_path)
    harmonic_wave(tmp_path / f"harmonic_{case}.txt", 0.001, 3, stop=2.5 * CARRIER)
    fails(capsys, "harmonic", tmp_path, f"harmonic_{case}.txt", "short of the 12 us")


def test_harmonic_truncated_row(capsys, tmp_path):
    path = harmonic_folder(tmp_path) / "harmonic_h2_0.txt"
    path.write_text(path.read_text() + " 1.20010000e-05\n")
    fails(capsys, "harmonic", tmp_path, "harmonic_h2_0.txt: line 903: 1 values for 2 columns")


def test_harmonic_garbled_value(capsys, tmp_path):
    path = harmonic_folder(tmp_path) / "harmonic_h3_0.txt"
    lines = path.read_text().splitlines()
    lines[400] = lines[400].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    fails(capsys, "harmonic", tmp_path, "harmonic_h3_0.txt: line 401", "is not a number")


def test_harmonic_garbled_points(capsys, tmp_path):
    harmonic_folder(tmp_path)
    (tmp_path / "harmonic_points.txt").write_text("zero 0.6O\n")
    fails(capsys, "harmonic", tmp_path, "harmonic_points.txt: line 1", "is not a number")


def test_harmonic_zero_inphase(capsys, tmp_path):
    harmonic_folder(tmp_path)
    write_flat(tmp_path / "harmonic_inphase.txt", 3 * CARRIER, 301, out=0.6)
    fails(capsys, "harmonic", tmp_path, "harmonic_inphase.txt", "in-phase output is exactly zero")


def test_harmonic_zero_worst(capsys, tmp_path):
    harmonic_folder(tmp_path)
    for name in ["carrier"] + list(HARMONIC_DC):
        write_flat(tmp_path / f"harmonic_{name}.txt", 3 * CARRIER, 301, out=0.6003)
    fails(capsys, "harmonic", tmp_path, "exactly zero in every case")


def test_harmonic_carrier_taken_off(capsys, tmp_path):
    # the same cases against a carrier DC of either sign give the same figures
    for carrier in (0.0015, -0.0015):
        _, figures, _ = run(capsys, "harmonic", harmonic_folder(tmp_path, carrier=carrier))
        assert figures["carrier_mv"] == pytest.approx(carrier * 1e3, abs=0.01)
        assert figures["h3_odd_mv"] == pytest.approx(0.6, abs=0.01)
        assert figures["harmonic_rejection_db"] == pytest.approx(20 * math.log10(102.5 / WORST_MV), abs=0.05)


def test_harmonic_error(capsys, tmp_path):
    folder = harmonic_folder(tmp_path, {case: HARMONIC_DC[case] for case in ("h2_0", "h3_0", "h3_180")})
    code, figures, err = run(capsys, "harmonic_error", folder)
    assert code == 0 and err == ""
    assert list(figures) == ["inphase_mv", "h2_0_mv", "h3_0_mv", "h3_180_mv", "harmonic_error_pct"]
    assert figures["h3_180_mv"] == pytest.approx(-1.0, abs=0.01)
    assert figures["harmonic_error_pct"] == pytest.approx(100 * 1.0 / 102.5, abs=0.01)


def test_harmonic_error_short_runs(capsys, tmp_path):
    # the mismatch bench settles one cycle and averages one
    folder = harmonic_folder(tmp_path, {case: HARMONIC_DC[case] for case in ("h2_0", "h3_0", "h3_180")})
    for name, dc, multiple in (("inphase", 0.1025, 2), ("carrier", CARRIER_DC, 2),
                               ("h3_180", CARRIER_DC + HARMONIC_DC["h3_180"], 3)):
        harmonic_wave(folder / f"harmonic_{name}.txt", dc, multiple, stop=2 * CARRIER)
    _, figures, _ = run(capsys, "harmonic_error", folder)
    assert figures["harmonic_error_pct"] == pytest.approx(100 * 1.0 / 102.5, abs=0.01)
    harmonic_wave(folder / "harmonic_h2_0.txt", 0.001, 2, stop=1.5 * CARRIER)
    fails(capsys, "harmonic_error", tmp_path, "harmonic_h2_0.txt", "short of the 8 us")


@pytest.mark.parametrize("name", ["harmonic_inphase.txt", "harmonic_carrier.txt", "harmonic_h3_180.txt"])
def test_harmonic_error_missing_file(capsys, tmp_path, name):
    folder = harmonic_folder(tmp_path, {case: HARMONIC_DC[case] for case in ("h2_0", "h3_0", "h3_180")})
    (folder / name).unlink()
    fails(capsys, "harmonic_error", tmp_path, f"{name}: file not found")


# ----------------------------------------------------------------------
# supply
# ----------------------------------------------------------------------

def supply_folder(folder, sign=1.0):
    time = uneven_time(6 * CARRIER, 1800)
    omega = 2 * math.pi / CARRIER
    idd = sign * (150e-6 + 20e-6 * np.sin(2 * omega * time)
                  + 1e-3 * np.sin(omega * time / 2) ** 2 * (time < CARRIER))
    write_wave(folder / "supply.txt", {"time": time, "v(out)": time * 0, "idd": idd})
    return folder


def test_supply(capsys, tmp_path):
    code, figures, _ = run(capsys, "supply", supply_folder(tmp_path))
    assert code == 0
    assert figures == {"idd_ua": pytest.approx(150, abs=0.01)}


def test_supply_negative(capsys, tmp_path):
    fails(capsys, "supply", supply_folder(tmp_path, sign=-1.0), "supply.txt", "negative")


def test_supply_missing_column(capsys, tmp_path):
    time = np.linspace(0, 6 * CARRIER, 100)
    write_wave(tmp_path / "supply.txt", {"time": time, "i(vdd)": time * 0 + 1e-4})
    fails(capsys, "supply", tmp_path, "supply.txt: no column 'idd'")


# ----------------------------------------------------------------------
# thd
# ----------------------------------------------------------------------

def test_thd(capsys, tmp_path):
    time = uneven_time(6 * TONE, 12000)
    omega = 2 * math.pi / TONE
    out = (0.6 + 0.1 * np.sin(omega * time) + 0.0015 * np.sin(2 * omega * time)
           - 0.0008 * np.sin(3 * omega * time)
           + 0.05 * np.sin(2 * omega * time) * (time < TONE))
    write_wave(tmp_path / "thd.txt", {"time": time, "out": out})
    code, figures, _ = run(capsys, "thd", tmp_path)
    assert code == 0
    assert figures["thd_pct"] == pytest.approx(1.7, abs=2e-3)
    assert figures["fund_mv"] == pytest.approx(100, abs=0.02)


def test_thd_truncated_row(capsys, tmp_path):
    time = uneven_time(6 * TONE, 1200)
    path = write_wave(tmp_path / "thd.txt", {"time": time, "out": np.sin(time / TONE)})
    path.write_text(path.read_text() + " 6.00100000e-05\n")
    fails(capsys, "thd", tmp_path, "thd.txt: line 1203: 1 values for 2 columns")


# ----------------------------------------------------------------------
# bandwidth
# ----------------------------------------------------------------------

def sweep(per_decade=20, stop=1e9):
    return np.logspace(3, math.log10(stop), int((math.log10(stop) - 3) * per_decade) + 1)


def test_bandwidth(capsys, tmp_path):
    frequency = sweep()
    response = 2.0 / (1 + 1j * frequency / 30e6)
    write_wave(tmp_path / "bw.txt",
               {"frequency": frequency, "out_re": response.real, "out_im": response.imag})
    code, figures, _ = run(capsys, "bandwidth", tmp_path)
    assert code == 0
    assert figures["bw_mhz"] == pytest.approx(30, rel=5e-3)
    assert figures["gain_db"] == pytest.approx(6.0206, abs=1e-3)


def test_bandwidth_not_reached(capsys, tmp_path):
    frequency = sweep(stop=1e7)
    response = 2.0 / (1 + 1j * frequency / 30e6)
    write_wave(tmp_path / "bw.txt",
               {"frequency": frequency, "out_re": response.real, "out_im": response.imag})
    fails(capsys, "bandwidth", tmp_path, "bw.txt", "never falls 3 dB")


def test_bandwidth_missing_column(capsys, tmp_path):
    frequency = sweep()
    write_wave(tmp_path / "bw.txt", {"frequency": frequency, "out_re": 1 / frequency})
    fails(capsys, "bandwidth", tmp_path, "bw.txt: no column 'out_im'")


# ----------------------------------------------------------------------
# vcg_signal
# ----------------------------------------------------------------------

def vcg_sweep(start=1e4, stop=1e8):
    return np.logspace(math.log10(start), math.log10(stop),
                       int(round((math.log10(stop) - math.log10(start)) * 50)) + 1)


def bump(frequency, peak, centre):
    """Magnitude peak at centre, a tenth of a decade wide, with a turning phase."""
    spread = np.log10(frequency / centre) / 0.1
    return peak * np.exp(-spread ** 2) * np.exp(1j * (spread + 0.7))


def vcg_folder(folder, frequency, response):
    write_wave(folder / "vcg.txt",
               {"frequency": frequency, "vcg_re": response.real, "vcg_im": response.imag})
    return folder


def test_vcg_signal_peak(capsys, tmp_path):
    frequency = vcg_sweep()
    vcg_folder(tmp_path, frequency, bump(frequency, 0.1, 1e6))
    code, figures, err = run(capsys, "vcg_signal", tmp_path)
    assert code == 0 and err == ""
    assert list(figures) == ["vcg_gain", "vcg_peak_mhz"]
    assert figures["vcg_gain"] == pytest.approx(0.1, rel=1e-6)
    assert figures["vcg_peak_mhz"] == pytest.approx(1.0, rel=1e-6)


@pytest.mark.parametrize("low, high", [(0.03, 0.05), (0.05, 0.03)])
def test_vcg_signal_worst_of_two(capsys, tmp_path, low, high):
    frequency = vcg_sweep()
    response = bump(frequency, low, 1e5) + bump(frequency, high, 1e7)
    vcg_folder(tmp_path, frequency, response)
    _, figures, _ = run(capsys, "vcg_signal", tmp_path)
    assert figures["vcg_gain"] == pytest.approx(max(low, high), rel=1e-6)
    assert figures["vcg_peak_mhz"] == pytest.approx(10.0 if high > low else 0.1, rel=1e-6)


def test_vcg_signal_outside_band_ignored(capsys, tmp_path):
    frequency = vcg_sweep(1e3, 1e9)
    response = bump(frequency, 0.02, 1e6) + bump(frequency, 0.5, 3e8) + bump(frequency, 0.5, 3e3)
    vcg_folder(tmp_path, frequency, response)
    _, figures, _ = run(capsys, "vcg_signal", tmp_path)
    assert figures["vcg_gain"] == pytest.approx(0.02, rel=1e-6)
    assert figures["vcg_peak_mhz"] == pytest.approx(1.0, rel=1e-6)


@pytest.mark.parametrize("start, stop", [(1e4, 5e7), (1e5, 1e8)])
def test_vcg_signal_short_sweep(capsys, tmp_path, start, stop):
    frequency = vcg_sweep(start, stop)
    vcg_folder(tmp_path, frequency, bump(frequency, 0.1, 1e6))
    fails(capsys, "vcg_signal", tmp_path, "vcg.txt", "not the whole band")


def test_vcg_signal_truncated_row(capsys, tmp_path):
    frequency = vcg_sweep()
    path = vcg_folder(tmp_path, frequency, bump(frequency, 0.1, 1e6)) / "vcg.txt"
    path.write_text(path.read_text() + " 1.02329299e+08  1.00000000e-03\n")
    fails(capsys, "vcg_signal", tmp_path, "vcg.txt: line 203: 2 values for 3 columns")


def test_vcg_signal_garbled_value(capsys, tmp_path):
    frequency = vcg_sweep()
    path = vcg_folder(tmp_path, frequency, bump(frequency, 0.1, 1e6)) / "vcg.txt"
    lines = path.read_text().splitlines()
    lines[50] = lines[50].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    fails(capsys, "vcg_signal", tmp_path, "vcg.txt: line 51", "is not a number")


def test_vcg_signal_missing_column(capsys, tmp_path):
    frequency = vcg_sweep()
    write_wave(tmp_path / "vcg.txt", {"frequency": frequency, "vcg_re": 1 / frequency})
    fails(capsys, "vcg_signal", tmp_path, "vcg.txt: no column 'vcg_im'")


def test_vcg_signal_zero(capsys, tmp_path):
    frequency = vcg_sweep()
    vcg_folder(tmp_path, frequency, np.zeros(frequency.size, dtype=complex))
    fails(capsys, "vcg_signal", tmp_path, "vcg.txt", "exactly zero")


# ----------------------------------------------------------------------
# stability
# ----------------------------------------------------------------------

def stability_folder(folder, gain):
    frequency = sweep(50, 1e10)
    amplifier = gain / (1 + 1j * frequency / 1e5)
    ratio = 1e3 / 9e3

    # node equations of the loop, as in the loop gain tests
    vx = 1 / (1 + amplifier + ratio)
    vy = vx - 1
    iz = 1 / (1 + ratio / (1 + amplifier))
    columns = {"frequency": frequency}
    for name, value in (("vx", vx), ("vy", vy), ("iz", iz)):
        columns[f"{name}_re"] = value.real
        columns[f"{name}_im"] = value.imag
    write_wave(folder / "stb.txt", columns)
    return folder


def test_stability(capsys, tmp_path):
    code, figures, _ = run(capsys, "stability", stability_folder(tmp_path, 200))
    loop = 200 * 0.9
    unity = 1e5 * math.sqrt(loop ** 2 - 1)
    assert code == 0
    assert figures["ugf_mhz"] == pytest.approx(unity / 1e6, rel=2e-3)
    assert figures["phase_margin_deg"] == pytest.approx(180 - math.degrees(math.atan(unity / 1e5)), abs=0.1)
    assert figures["dc_loop_gain_db"] == pytest.approx(20 * math.log10(loop), abs=1e-3)


def test_stability_positive_feedback(capsys, tmp_path):
    fails(capsys, "stability", stability_folder(tmp_path, -200), "stb.txt", "negative feedback")


# ----------------------------------------------------------------------
# feedthrough
# ----------------------------------------------------------------------

FT_POINTS = dict(DEMOD_POINTS, xp=0.606, xn=0.591, yp=0.612, yn=0.596)


@pytest.mark.parametrize("swap", [False, True])
def test_feedthrough_worst_of_both_signs(capsys, tmp_path, swap):
    points = dict(FT_POINTS)
    if swap:
        points.update(xp=0.609, xn=0.594, yp=0.604, yn=0.588)
    write_points(tmp_path / "ft_points.txt", points)
    code, figures, _ = run(capsys, "feedthrough", tmp_path)
    assert code == 0
    assert figures["fs_mv"] == pytest.approx(205)
    assert figures["x_ft_pct"] == pytest.approx(9 / 205 * 100)
    assert figures["y_ft_pct"] == pytest.approx(12 / 205 * 100)
    assert figures["x_pass"] == 1
    assert figures["y_pass"] == 0


@pytest.mark.parametrize("share, passed", [(4.9, 1), (5.1, 0)])
def test_feedthrough_limit(capsys, tmp_path, share, passed):
    step = share / 100 * 0.205
    points = dict(FT_POINTS, xp=0.6 - step, xn=0.6, yp=0.6, yn=0.6 + step)
    write_points(tmp_path / "ft_points.txt", points)
    _, figures, _ = run(capsys, "feedthrough", tmp_path)
    assert figures["x_pass"] == figures["y_pass"] == passed


def test_feedthrough_negative_full_scale(capsys, tmp_path):
    write_points(tmp_path / "ft_points.txt", dict(FT_POINTS, pp=0.39, pn=0.81, np=0.80, nn=0.40))
    fails(capsys, "feedthrough", tmp_path, "ft_points.txt", "not positive")


# ----------------------------------------------------------------------
# startup
# ----------------------------------------------------------------------

STOP = 40e-6
WORKING = {"iref": 5e-6, "iref_design": 5e-6, "pbias": 0.7, "nbias": 0.45, "ncent": 0.5}


def startup_folder(folder, taus, working=WORKING, tail=None, skip=()):
    """Rising lines of time constant taus[name], except pbias, which falls."""
    time = np.linspace(0, STOP, 4001)
    write_points(folder / "startup_op.txt", working)
    columns = {"time": time}
    for name, final in working.items():
        if name == "iref_design" or name in skip:
            continue
        decay = np.exp(-time / taus[name])
        columns[name] = final * (1 + 0.5 * decay) if name == "pbias" else final * (1 - decay)
    if tail:
        name, factor = tail
        columns[name] = columns[name] * np.where(time > 35e-6, factor, 1.0)
    write_wave(folder / "startup.txt", columns)
    return folder


def expected_settle(name, tau):
    return tau * math.log(50 if name == "pbias" else 100) * 1e6


@pytest.mark.parametrize("slow", ["iref", "pbias", "ncent"])
def test_startup_worst_quantity(capsys, tmp_path, slow):
    taus = {"iref": 1e-6, "pbias": 1.5e-6, "nbias": 0.8e-6, "ncent": 1.2e-6}
    taus[slow] = 3e-6
    code, figures, err = run(capsys, "startup", startup_folder(tmp_path, taus))
    assert code == 0 and err == ""
    assert figures["settle_us"] == pytest.approx(expected_settle(slow, 3e-6), abs=0.011)
    assert figures["settled"] == 1
    assert figures["iref_ua"] == pytest.approx(5)


def test_startup_never_settles(capsys, tmp_path):
    taus = {"iref": 1e-6, "pbias": 1.5e-6, "nbias": 0.8e-6, "ncent": 1.2e-6}
    code, figures, err = run(capsys, "startup", startup_folder(tmp_path, taus, tail=("nbias", 1.03)))
    assert code == 0
    assert figures["settle_us"] == pytest.approx(40)
    assert figures["settled"] == 0
    assert "nbias never settled" in err
    assert "pbias" not in err


@pytest.mark.parametrize("iref", [20e-6, 2e-6])
def test_startup_wrong_state(capsys, tmp_path, iref):
    taus = {"iref": 1e-6, "pbias": 1.5e-6, "nbias": 0.8e-6, "ncent": 1.2e-6}
    startup_folder(tmp_path, taus, working=dict(WORKING, iref=iref))
    fails(capsys, "startup", tmp_path, "startup_op.txt", "reference rests in a wrong state")


def test_startup_missing_line(capsys, tmp_path):
    taus = {"iref": 1e-6, "pbias": 1.5e-6, "nbias": 0.8e-6, "ncent": 1.2e-6}
    startup_folder(tmp_path, taus, skip=("ncent",))
    fails(capsys, "startup", tmp_path, "startup.txt: no column 'ncent'")


def test_startup_line_without_working_value(capsys, tmp_path):
    taus = {"iref": 1e-6, "pbias": 1.5e-6, "nbias": 0.8e-6, "ncent": 1.2e-6}
    startup_folder(tmp_path, taus)
    working = dict(WORKING)
    del working["ncent"]
    write_points(tmp_path / "startup_op.txt", working)
    fails(capsys, "startup", tmp_path, "startup.txt", "no working value", "ncent")


# ----------------------------------------------------------------------
# noise
# ----------------------------------------------------------------------

NOISE_TOTALS = """\
inoise_total = 2.5e-03
onoise_total = 2.4e-03
onoise_total_n.xdut.xvix.xmpa.nsg13_lv_pmos = 9.0e-04
onoise_total_n.xdut.xvix.xmpa.nsg13_lv_pmos_idid = 8.0e-04
onoise_total_n.xdut.xvix.xrd.nr1 = 3.0e-04
onoise_total_n.xdut.xvix.xrd.nr1_end 1 resistance thermal noise = 2.0e-04
"""


def noise_folder(folder, stop=1e7):
    frequency = sweep(stop=stop)
    density = 8e-7 * (1 + 1e4 / frequency)
    write_wave(folder / "noise.txt", {"frequency": frequency, "in_density": density,
                                      "out_density": 0.94 * density})
    (folder / "noise_totals.txt").write_text(NOISE_TOTALS)
    return folder


def test_noise(capsys, tmp_path):
    code, figures, _ = run(capsys, "noise", noise_folder(tmp_path))
    assert code == 0
    assert figures["in_density_nv"] == pytest.approx(800 * (1 + 1e4 / 250e3), rel=2e-3)
    assert figures["in_total_uv"] == pytest.approx(2500)
    assert figures["out_total_uv"] == pytest.approx(2400)
    assert figures["rppd_share_pct"] == pytest.approx(100 * 0.09 / (0.81 + 0.09))
    assert figures["rppd_count"] == 1


def test_noise_sweep_short(capsys, tmp_path):
    fails(capsys, "noise", noise_folder(tmp_path, stop=1e5), "does not reach 2.5e+05 Hz")


def test_noise_totals_missing(capsys, tmp_path):
    folder = noise_folder(tmp_path)
    (folder / "noise_totals.txt").unlink()
    fails(capsys, "noise", folder, "noise_totals.txt: file not found")



# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def test_signoff_dir_comes_first(capsys, tmp_path, monkeypatch):
    supply_folder(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["supply", "--dir", str(tmp_path / "elsewhere")]) == 0
    assert capsys.readouterr().out.startswith("idd_ua = 150")


def test_current_folder_last(capsys, tmp_path, monkeypatch):
    supply_folder(tmp_path)
    monkeypatch.chdir(tmp_path)
    assert main(["supply"]) == 0
    assert capsys.readouterr().out.startswith("idd_ua = 150")


def test_missing_run_folder(capsys, tmp_path):
    fails(capsys, "supply", tmp_path / "nothing", "run folder not found")


def test_unknown_bench(capsys, tmp_path):
    with pytest.raises(SystemExit) as exit_status:
        main(["nosuch", "--dir", str(tmp_path)])
    assert exit_status.value.code == 2


def test_module_entry(tmp_path):
    supply_folder(tmp_path)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, "-m", "spequad.post", "supply"], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert done.stdout.startswith("idd_ua = 150")

    (tmp_path / "supply.txt").write_text("")
    done = subprocess.run([sys.executable, "-m", "spequad.post", "supply"], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)
    assert done.returncode == 1
    assert done.stdout == ""
    assert "supply.txt: empty file" in done.stderr


# ----------------------------------------------------------------------
# wake
# ----------------------------------------------------------------------

WAKE_WORKING = {"iref": 3e-6, "iref_design": 3e-6, "pbias": 0.6, "nbias": 0.33,
                "out": 0.6, "out_pp": 0.8, "out_pn": 0.4, "out_np": 0.4, "out_nn": 0.8}
WAKE_ASLEEP = {"iref": 0.0, "pbias": 1.2, "nbias": 0.0, "out": 0.3}
WAKE_TAUS = {"iref": 1e-6, "pbias": 0.8e-6, "nbias": 1.2e-6, "out": 0.5e-6}
WAKE_EDGES = [(5e-6, False), (35e-6, True), (55e-6, False), (85e-6, True), (85.3e-6, False)]
WAKE_STOP = 115e-6
WAKE_BAND = {"iref": 0.03e-6, "pbias": 0.006, "nbias": 0.0033, "out": 0.002}


def wake_folder(folder, taus=WAKE_TAUS, slow_event=None, leak=(5e-6, 0.4e-6), load=0.0,
                edges=WAKE_EDGES, working=WAKE_WORKING, tail=None, out_time=None):
    """pd from high, lines that settle from their power-down values after each fall.

    slow_event (1 to 3) multiplies the time constants of that wake by 3.
    leak gives idd in the first power-down and in the later ones, after a
    decay of 2 us; idd is 200 uA while awake. load is the current drawn
    from the output load in the later power-downs.
    """
    time = np.unique(np.concatenate((np.linspace(0, WAKE_STOP, 23001),
                                     [edge for edge, _ in edges])))
    pd = np.full(time.size, 1.2)
    idd = np.full(time.size, leak[0])
    iload = np.zeros(time.size)
    lines = {name: np.full(time.size, level) for name, level in WAKE_ASLEEP.items()}
    bounds = [edge for edge, _ in edges] + [WAKE_STOP + 1e-9]
    fall = 0
    for index, (edge, rising) in enumerate(edges):
        span = (time >= edge) & (time < bounds[index + 1])
        since = time[span] - edge
        if rising:
            pd[span] = 1.2
            idd[span] = leak[1] + 20e-6 * np.exp(-since / 0.5e-6)
            iload[span] = load
            for name, level in WAKE_ASLEEP.items():
                lines[name][span] = level
            continue
        fall += 1
        pd[span] = 0.0
        idd[span] = 200e-6
        factor = 3 if fall == slow_event else 1
        for name, level in WAKE_ASLEEP.items():
            final = WAKE_WORKING[name]
            lines[name][span] = final + (level - final) * np.exp(-since / (factor * taus[name]))
    if tail:
        name, factor = tail
        lines[name] = lines[name] * np.where(time > 110e-6, factor, 1.0)

    write_points(folder / "wake_op.txt", working)
    write_wave(folder / "wake.txt", {"time": time, "idd": idd, "iload": iload, "pd": pd,
                                     **{name: lines[name] for name in ("iref", "pbias", "nbias")}})
    write_wave(folder / "wake_out.txt", {"time": time if out_time is None else out_time,
                                         "out": lines["out"]})
    return folder


def expected_wake(name, factor=1):
    start = abs(WAKE_ASLEEP[name] - WAKE_WORKING[name])
    return factor * WAKE_TAUS[name] * math.log(start / WAKE_BAND[name]) * 1e6


def test_wake(capsys, tmp_path):
    code, figures, err = run(capsys, "wake", wake_folder(tmp_path))
    assert code == 0 and err == ""
    slowest = max(expected_wake(name) for name in WAKE_TAUS)
    assert figures["wake_us"] == pytest.approx(slowest, abs=0.01)
    for count in (1, 2, 3):
        assert figures[f"wake_{count}_us"] == pytest.approx(slowest, abs=0.01)
    assert figures["pd_current_ua"] == pytest.approx(0.4, rel=1e-3)
    assert figures["pd_idd_ua"] == pytest.approx(0.4, rel=1e-3)
    assert figures["pd_load_ua"] == 0
    assert figures["fs_out_mv"] == pytest.approx(200)
    assert figures["settled"] == 1
    assert figures["iref_ua"] == pytest.approx(3)


@pytest.mark.parametrize("event", [1, 2, 3])
def test_wake_worst_event(capsys, tmp_path, event):
    code, figures, _ = run(capsys, "wake", wake_folder(tmp_path, slow_event=event))
    assert code == 0
    slowest = max(expected_wake(name, 3) for name in WAKE_TAUS)
    assert figures["wake_us"] == pytest.approx(slowest, abs=0.01)
    assert figures[f"wake_{event}_us"] == pytest.approx(slowest, abs=0.01)
    others = [count for count in (1, 2, 3) if count != event]
    assert all(figures[f"wake_{count}_us"] < slowest / 2 for count in others)


@pytest.mark.parametrize("slow", ["iref", "pbias", "nbias", "out"])
def test_wake_slowest_quantity(capsys, tmp_path, slow):
    taus = dict(WAKE_TAUS, **{slow: 2.5e-6})
    code, figures, _ = run(capsys, "wake", wake_folder(tmp_path, taus=taus))
    assert code == 0
    start = abs(WAKE_ASLEEP[slow] - WAKE_WORKING[slow])
    assert figures["wake_us"] == pytest.approx(2.5 * math.log(start / WAKE_BAND[slow]), abs=0.01)


def test_wake_output_band_follows_full_scale(capsys, tmp_path):
    taus = dict(WAKE_TAUS, out=2.5e-6)
    working = dict(WAKE_WORKING, out_pp=0.7, out_nn=0.7, out_pn=0.5, out_np=0.5)
    code, figures, _ = run(capsys, "wake", wake_folder(tmp_path, taus=taus, working=working))
    assert code == 0
    assert figures["fs_out_mv"] == pytest.approx(100)
    assert figures["wake_us"] == pytest.approx(2.5 * math.log(0.3 / 0.001), abs=0.01)


@pytest.mark.parametrize("leak, worst", [((0.4e-6, 0.9e-6), 0.9), ((3e-6, 0.2e-6), 0.2)])
def test_wake_current_after_operation(capsys, tmp_path, leak, worst):
    code, figures, _ = run(capsys, "wake", wake_folder(tmp_path, leak=leak))
    assert code == 0
    assert figures["pd_current_ua"] == pytest.approx(worst, rel=1e-3)


@pytest.mark.parametrize("order", [(0.3e-6, 0.7e-6), (0.7e-6, 0.3e-6)])
def test_wake_current_worst_of_two(capsys, tmp_path, order):
    edges = [(5e-6, False), (20e-6, True), (40e-6, False), (60e-6, True), (80e-6, False)]
    folder = wake_folder(tmp_path, edges=edges)
    wave = np.loadtxt(folder / "wake.txt", skiprows=1)
    time = wave[:, 0]
    wave[:, 1] = np.where(time < 40e-6, order[0], order[1])
    write_wave(folder / "wake.txt", {"time": time, "idd": wave[:, 1], "iload": wave[:, 2],
                                     "pd": wave[:, 3], "iref": wave[:, 4], "pbias": wave[:, 5],
                                     "nbias": wave[:, 6]})
    code, figures, _ = run(capsys, "wake", folder)
    assert code == 0
    assert figures["pd_current_ua"] == pytest.approx(0.7)


@pytest.mark.parametrize("load, drawn", [(2.5e-6, 2.9), (-0.3e-6, 0.4)])
def test_wake_current_drawn_from_the_load(capsys, tmp_path, load, drawn):
    code, figures, _ = run(capsys, "wake", wake_folder(tmp_path, load=load))
    assert code == 0
    assert figures["pd_idd_ua"] == pytest.approx(0.4, rel=1e-3)
    assert figures["pd_load_ua"] == pytest.approx(load * 1e6, rel=1e-3)
    assert figures["pd_current_ua"] == pytest.approx(drawn, rel=1e-3)


def test_wake_never_settles(capsys, tmp_path):
    code, figures, err = run(capsys, "wake", wake_folder(tmp_path, tail=("nbias", 1.03)))
    assert code == 0
    assert figures["wake_3_us"] == pytest.approx((WAKE_STOP - 85.3e-6) * 1e6, abs=0.01)
    assert figures["settled"] == 0
    assert "nbias never settled after pd fell at 85.3 us" in err


@pytest.mark.parametrize("iref", [20e-6, 0.5e-6])
def test_wake_wrong_state(capsys, tmp_path, iref):
    wake_folder(tmp_path, working=dict(WAKE_WORKING, iref=iref))
    fails(capsys, "wake", tmp_path, "wake_op.txt", "reference rests in a wrong state")


def test_wake_pd_never_falls(capsys, tmp_path):
    wake_folder(tmp_path, edges=[(5e-6, True)])
    fails(capsys, "wake", tmp_path, "pd never falls")


def test_wake_no_power_down_from_operation(capsys, tmp_path):
    wake_folder(tmp_path, edges=[(5e-6, False), (80e-6, True), (85e-6, False)])
    fails(capsys, "wake", tmp_path, "no power-down entered from operation")


@pytest.mark.parametrize("name, file", [("out_np", "wake_out.txt"), ("nbias", "wake.txt")])
def test_wake_missing_working_value(capsys, tmp_path, name, file):
    working = dict(WAKE_WORKING)
    del working[name]
    wake_folder(tmp_path, working=working)
    fails(capsys, "wake", tmp_path, file, "no working value", name)


def test_wake_negative_full_scale(capsys, tmp_path):
    working = dict(WAKE_WORKING, out_pp=0.4, out_nn=0.4, out_pn=0.8, out_np=0.8)
    wake_folder(tmp_path, working=working)
    fails(capsys, "wake", tmp_path, "full-scale output of out", "not positive")


def test_wake_files_on_other_time_points(capsys, tmp_path):
    folder = wake_folder(tmp_path)
    wave = np.loadtxt(folder / "wake_out.txt", skiprows=1)
    write_wave(folder / "wake_out.txt", {"time": wave[::2, 0], "out": wave[::2, 1]})
    fails(capsys, "wake", tmp_path, "time points differ")


@pytest.mark.parametrize("name", ["wake_op.txt", "wake.txt", "wake_out.txt"])
def test_wake_missing_file(capsys, tmp_path, name):
    (wake_folder(tmp_path) / name).unlink()
    fails(capsys, "wake", tmp_path, name, "file not found")


def test_wake_truncated_row(capsys, tmp_path):
    folder = wake_folder(tmp_path)
    lines = (folder / "wake.txt").read_text().splitlines()
    lines[-1] = " ".join(lines[-1].split()[:3])
    (folder / "wake.txt").write_text("\n".join(lines) + "\n")
    fails(capsys, "wake", tmp_path, "wake.txt")
