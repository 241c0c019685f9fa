# ======================================================================
# test_post_iq.py  Figures of the demodulator pair's testbenches
# ======================================================================

import math

import numpy as np
import pytest

from conftest import uneven_time, write_flat, write_points, write_wave
from test_post import CARRIER, fails, run

ZERO_I = 0.61
ZERO_Q = 0.59
AMPLITUDE = 0.2


def pair_wave(path, means, stop=3 * CARRIER, ripple=0.05):
    """outi and outq whose whole-cycle means after the first cycle are given."""
    time = uneven_time(stop, int(stop / CARRIER * 400))
    omega = 2 * math.pi / CARRIER
    settling = 0.3 * np.sin(omega * time / 2) ** 2 * (time < CARRIER)
    outi = ZERO_I + means[0] + ripple * np.sin(2 * omega * time) + settling
    outq = ZERO_Q + means[1] - ripple * np.cos(2 * omega * time) - settling
    return write_wave(path, {"time": time, "outi": outi, "outq": outq})


def demod_folder(folder, angle_error=(0.0, 0.0), gains=(1.0, 1.0), residual=(0.0, 0.0)):
    """I and Q of x at each phase, with chosen errors of the 45 and 135 degree angles."""
    write_points(folder / "iq_points.txt", {"zero_i": ZERO_I, "zero_q": ZERO_Q, "vdd": 1.2})
    errors = {0: 0.0, 45: angle_error[0], 90: 0.0, 135: angle_error[1]}
    for phase, error in errors.items():
        angle = math.radians(phase + error)
        means = (gains[0] * AMPLITUDE / 2 * math.cos(angle), gains[1] * AMPLITUDE / 2 * math.sin(angle))
        if phase == 0:
            means = (means[0], residual[1])
        if phase == 90:
            means = (residual[0], means[1])
        pair_wave(folder / f"iq_{phase}.txt", means)
    return folder


# ----------------------------------------------------------------------
# iq_demod
# ----------------------------------------------------------------------

def test_iq_demod(capsys, tmp_path):
    folder = demod_folder(tmp_path, angle_error=(0.3, -0.8), gains=(1.0, 0.9),
                          residual=(0.002, -0.0005))
    code, figures, err = run(capsys, "iq_demod", folder)
    assert code == 0 and err == ""
    assert figures["inphase_i_mv"] == pytest.approx(100, abs=0.01)
    assert figures["inphase_q_mv"] == pytest.approx(90, abs=0.01)
    assert figures["inphase_mv"] == pytest.approx(90, abs=0.01)
    assert figures["rejection_i_db"] == pytest.approx(20 * math.log10(100 / 2), abs=0.02)
    assert figures["rejection_q_db"] == pytest.approx(20 * math.log10(90 / 0.5), abs=0.02)
    assert figures["quadrature_rejection_db"] == pytest.approx(figures["rejection_i_db"])
    assert figures["quiescent_i_mv"] == pytest.approx(610)
    assert figures["quiescent_q_mv"] == pytest.approx(590)


def test_iq_demod_phase_error_signed_and_worst(capsys, tmp_path):
    # 10 % less gain in Q turns the angle of 45 degrees by atan(0.9) - 45
    for errors, worst in (((0.3, -0.8), -0.8), ((-0.8, 0.3), -0.8), ((0.9, -0.2), 0.9)):
        demod_folder(tmp_path, angle_error=errors)
        _, figures, _ = run(capsys, "iq_demod", tmp_path)
        assert figures["phase_error_45_deg"] == pytest.approx(errors[0], abs=1e-3)
        assert figures["phase_error_135_deg"] == pytest.approx(errors[1], abs=1e-3)
        assert figures["phase_error_deg"] == pytest.approx(worst, abs=1e-3)
    demod_folder(tmp_path, gains=(1.0, 0.9))
    _, figures, _ = run(capsys, "iq_demod", tmp_path)
    assert figures["phase_error_45_deg"] == pytest.approx(math.degrees(math.atan(0.9)) - 45, abs=1e-3)


def test_iq_demod_worse_channel_either_way(capsys, tmp_path):
    for gains, residual, weaker, rejection in (((1.0, 0.8), (0.001, 0.004), 80, 80 / 4),
                                                ((0.8, 1.0), (0.004, 0.001), 80, 80 / 4)):
        demod_folder(tmp_path, gains=gains, residual=residual)
        _, figures, _ = run(capsys, "iq_demod", tmp_path)
        assert figures["inphase_mv"] == pytest.approx(weaker, abs=0.01)
        assert figures["quadrature_rejection_db"] == pytest.approx(20 * math.log10(rejection), abs=0.02)


def test_iq_demod_swapped_channel(capsys, tmp_path):
    # Q inverted: its in-phase output is negative and the angle is off by 90 or more
    _, figures, _ = run(capsys, "iq_demod", demod_folder(tmp_path, gains=(1.0, -1.0)))
    assert figures["inphase_q_mv"] == pytest.approx(-100, abs=0.01)
    assert figures["inphase_mv"] == pytest.approx(-100, abs=0.01)
    assert abs(figures["phase_error_deg"]) == pytest.approx(90, abs=1e-3)


def terms_folder(folder, lag, even, twice=0.0):
    """I and Q of an x that lags by lag degrees, with constants even (I, Q) and a cos(2 phase) term."""
    write_points(folder / "iq_points.txt", {"zero_i": ZERO_I, "zero_q": ZERO_Q, "vdd": 1.2})
    for phase in (0, 45, 90, 135):
        angle = math.radians(phase - lag)
        double = twice * math.cos(math.radians(2 * phase))
        means = (AMPLITUDE / 2 * math.cos(angle) + even[0] + double,
                 AMPLITUDE / 2 * math.sin(angle) + even[1] - double)
        pair_wave(folder / f"iq_{phase}.txt", means)
    return folder


def test_iq_demod_phase_split(capsys, tmp_path):
    terms_folder(tmp_path, lag=0.4, even=(0.0008, 0.0006), twice=0.0001)
    _, figures, _ = run(capsys, "iq_demod", tmp_path)
    assert figures["even_i_mv"] == pytest.approx(0.8, abs=1e-3)
    assert figures["even_q_mv"] == pytest.approx(0.6, abs=1e-3)
    assert figures["phase_lag_135_deg"] == pytest.approx(-0.4, abs=1e-3)

    # about -sqrt(2) times the mean constant over the in-phase output, in radians
    angle = math.radians(135 - 0.4)
    outi, outq = 0.1 * math.cos(angle) + 0.0008, 0.1 * math.sin(angle) + 0.0006
    even = math.degrees(math.atan2(outq, outi)) - 135 + 0.4
    assert figures["phase_even_135_deg"] == pytest.approx(even, abs=1e-3)
    assert even == pytest.approx(-math.degrees(math.sqrt(2) * 0.0007 / 0.1), rel=0.02)
    assert figures["phase_error_135_deg"] == pytest.approx(even - 0.4, abs=1e-3)


def test_iq_demod_phase_split_signs(capsys, tmp_path):
    # x ahead of the carriers and negative constants, either channel larger
    for even in ((-0.0008, -0.0004), (-0.0004, -0.0008)):
        terms_folder(tmp_path, lag=-0.3, even=even, twice=-0.0002)
        _, figures, _ = run(capsys, "iq_demod", tmp_path)
        assert figures["even_i_mv"] == pytest.approx(even[0] * 1e3, abs=1e-3)
        assert figures["even_q_mv"] == pytest.approx(even[1] * 1e3, abs=1e-3)
        assert figures["phase_lag_135_deg"] == pytest.approx(0.3, abs=1e-3)
        assert figures["phase_even_135_deg"] == pytest.approx(
            math.degrees(math.sqrt(2) * 0.0006 / 0.1), rel=0.03)


def test_iq_demod_zero_residual(capsys, tmp_path):
    demod_folder(tmp_path)
    write_flat(tmp_path / "iq_90.txt", 3 * CARRIER, 301, outi=ZERO_I, outq=ZERO_Q + 0.1)
    fails(capsys, "iq_demod", tmp_path, "iq_90.txt", "exactly zero")


def test_iq_demod_missing_phase(capsys, tmp_path):
    demod_folder(tmp_path, residual=(0.001, 0.001))
    (tmp_path / "iq_135.txt").unlink()
    fails(capsys, "iq_demod", tmp_path, "iq_135.txt: file not found")


def test_iq_demod_cut_record(capsys, tmp_path):
    demod_folder(tmp_path, residual=(0.001, 0.001))
    pair_wave(tmp_path / "iq_45.txt", (0.07, 0.07), stop=1.8 * CARRIER)
    fails(capsys, "iq_demod", tmp_path, "iq_45.txt", "no whole cycle")


def test_iq_demod_missing_column(capsys, tmp_path):
    demod_folder(tmp_path, residual=(0.001, 0.001))
    time = np.linspace(0, 3 * CARRIER, 300)
    write_wave(tmp_path / "iq_0.txt", {"time": time, "outi": time * 0 + 0.7})
    fails(capsys, "iq_demod", tmp_path, "iq_0.txt: no column 'outq'")


def test_iq_demod_garbled_points(capsys, tmp_path, cases):
    demod_folder(tmp_path, residual=(0.001, 0.001))
    (tmp_path / "iq_points.txt").write_text((cases / "points_garbled.txt").read_text())
    code, figures, _ = run(capsys, "iq_demod", tmp_path)
    assert code == 1 and figures == {}


# ----------------------------------------------------------------------
# iq_balance
# ----------------------------------------------------------------------

def balance_points(fs_i, fs_q, zero_i=0.61, zero_q=0.59, vdd=1.2):
    points = {"zero_i": zero_i, "zero_q": zero_q, "vdd": vdd}
    for channel, fs, zero in (("i", fs_i, zero_i), ("q", fs_q, zero_q)):
        # an even term of 3 mV in x and in y, which the full scale cancels
        points.update({f"{channel}_pp": zero + 0.003 + fs, f"{channel}_nn": zero + 0.003 + fs,
                       f"{channel}_pn": zero + 0.003 - fs, f"{channel}_np": zero + 0.003 - fs})
    return points


def test_iq_balance(capsys, tmp_path):
    write_points(tmp_path / "balance_points.txt", balance_points(0.2, 0.201))
    code, figures, _ = run(capsys, "iq_balance", tmp_path)
    assert code == 0
    assert figures["fs_i_mv"] == pytest.approx(200)
    assert figures["fs_q_mv"] == pytest.approx(201)
    assert figures["gain_balance_pct"] == pytest.approx(0.5)
    assert figures["quiescent_offset_i_mv"] == pytest.approx(10)
    assert figures["quiescent_offset_q_mv"] == pytest.approx(-10)


def test_iq_balance_sign_follows_q_over_i(capsys, tmp_path):
    write_points(tmp_path / "balance_points.txt", balance_points(0.201, 0.2))
    _, figures, _ = run(capsys, "iq_balance", tmp_path)
    assert figures["gain_balance_pct"] == pytest.approx((0.2 / 0.201 - 1) * 100)


def test_iq_balance_inverted_or_dead_channel(capsys, tmp_path):
    for fs_q, balance in ((-0.2, -200), (0.0, -100)):
        write_points(tmp_path / "balance_points.txt", balance_points(0.2, fs_q))
        code, figures, _ = run(capsys, "iq_balance", tmp_path)
        assert code == 0
        assert figures["gain_balance_pct"] == pytest.approx(balance)


def test_iq_balance_dead_i_channel(capsys, tmp_path):
    write_points(tmp_path / "balance_points.txt", balance_points(0.0, 0.2))
    fails(capsys, "iq_balance", tmp_path, "channel I is exactly zero")


def test_iq_balance_missing_point(capsys, tmp_path):
    points = balance_points(0.2, 0.2)
    del points["q_np"]
    write_points(tmp_path / "balance_points.txt", points)
    fails(capsys, "iq_balance", tmp_path, "balance_points.txt: no entry for q_np")


# ----------------------------------------------------------------------
# crosstalk
# ----------------------------------------------------------------------

def crosstalk_folder(folder, quiet_q, driven_q, inphase=0.1):
    write_points(folder / "crosstalk_points.txt", {"zero_i": ZERO_I, "zero_q": ZERO_Q})
    pair_wave(folder / "crosstalk_off.txt", (0.0005, quiet_q))
    pair_wave(folder / "crosstalk_on.txt", (inphase, driven_q))
    return folder


def test_crosstalk_is_the_change(capsys, tmp_path):
    # the Q channel's own 2 mV even term is in both runs and drops out
    for quiet, driven, change in ((0.002, 0.0025, 0.5), (0.002, 0.0015, -0.5)):
        crosstalk_folder(tmp_path, quiet, driven)
        code, figures, _ = run(capsys, "crosstalk", tmp_path)
        assert code == 0
        assert figures["inphase_i_mv"] == pytest.approx(100, abs=0.01)
        assert figures["outq_change_mv"] == pytest.approx(change, abs=1e-3)
        assert figures["crosstalk_pct"] == pytest.approx(0.5, abs=1e-3)


def test_crosstalk_inverted_i(capsys, tmp_path):
    fails(capsys, "crosstalk", crosstalk_folder(tmp_path, 0.002, 0.002, inphase=-0.1),
          "crosstalk_on.txt", "not positive")


def test_crosstalk_missing_run(capsys, tmp_path):
    crosstalk_folder(tmp_path, 0.002, 0.002)
    (tmp_path / "crosstalk_off.txt").unlink()
    fails(capsys, "crosstalk", tmp_path, "crosstalk_off.txt: file not found")
