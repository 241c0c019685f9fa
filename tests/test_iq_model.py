# ======================================================================
# test_iq_model.py  I/Q model fit, comparison and sweep on known records
# ======================================================================

import json
import math

import numpy as np
import pytest

from conftest import write_wave
from spequad import model, records
from spequad.measure import MeasurementError
from test_fit import TYPICAL, characterise_folder

PHASES = 360 * np.arange(8) / 8


def pair_records(folder, count=8, cut=None, columns=("outi", "outq")):
    """Phase records of both outputs: I = 0.61 + 0.09 cos, Q = 0.60 + 0.08 sin."""
    period = 4e-6
    time = np.linspace(0, 3 * period, 1201)
    for index in range(count):
        phase = 2 * math.pi * index / count
        ripple = 0.05 * np.cos(2 * math.pi * 2 * time / period)
        waves = {"outi": 0.61 + 0.09 * math.cos(phase) + ripple,
                 "outq": 0.60 + 0.08 * math.sin(phase) - ripple}
        write_wave(folder / f"phase_{index}.txt",
                   {"time": time, **{name: waves[name] for name in columns}})
    if cut is not None:
        path = folder / f"phase_{cut}.txt"
        path.write_text("\n".join(path.read_text().splitlines()[:900]) + "\n")
    return folder


def pair_fit(path, channels=("i", "q")):
    parameters = dict(TYPICAL, fp=38e6, cin=3.9e-12, rout=733.0, idd=1.4e-4)
    fit = {"corner": "typical", "vdd": 1.2, "temp": 27,
           "channels": {channel: {"parameters": parameters, "figures": {"fs_mv": 182.0}}
                        for channel in channels}}
    path.write_text(json.dumps(fit))
    return path


# ----------------------------------------------------------------------
# Worst error over both channels
# ----------------------------------------------------------------------

def outputs_with_error(errors):
    """Transistor and model outputs with the given error (V) at each channel's phase."""
    measured, modelled = {}, {}
    for channel, (phase, error) in errors.items():
        measured[channel] = 0.6 + 0.09 * np.cos(np.radians(PHASES))
        modelled[channel] = measured[channel].copy()
        modelled[channel][phase] -= error
    return measured, modelled


@pytest.mark.parametrize("order", [("i", "q"), ("q", "i")])
def test_worst_error_of_i(order):
    # 2 mV of 100 mV beats 3 mV of 200 mV
    errors = {"i": (3, 2e-3), "q": (5, 3e-3)}
    measured, modelled = outputs_with_error({name: errors[name] for name in order})
    error, channel, phase = model.worst_error(measured, modelled, {"i": 0.1, "q": 0.2})
    assert (channel, phase) == ("i", 3)
    assert error == pytest.approx(2.0, rel=1e-9)


@pytest.mark.parametrize("order", [("i", "q"), ("q", "i")])
def test_worst_error_of_q(order):
    errors = {"i": (3, 3e-3), "q": (5, 2e-3)}
    measured, modelled = outputs_with_error({name: errors[name] for name in order})
    error, channel, phase = model.worst_error(measured, modelled, {"i": 0.2, "q": -0.1})
    assert (channel, phase) == ("q", 5)
    assert error == pytest.approx(2.0, rel=1e-9)


def test_worst_error_needs_equal_phases():
    measured, modelled = outputs_with_error({"i": (1, 1e-3), "q": (2, 1e-3)})
    modelled["q"] = modelled["q"][:7]
    with pytest.raises(MeasurementError, match="7 model phases for 8 transistor phases"):
        model.worst_error(measured, modelled, {"i": 0.18, "q": 0.18})


def test_worst_error_of_zero_full_scale():
    measured, modelled = outputs_with_error({"i": (1, 1e-3), "q": (2, 1e-3)})
    with pytest.raises(MeasurementError, match="full scale of channel 'q'"):
        model.worst_error(measured, modelled, {"i": 0.18, "q": 0.0})


# ----------------------------------------------------------------------
# Channel fits
# ----------------------------------------------------------------------

def test_channel_figure_names():
    parameters = dict(TYPICAL, fp=38e6, cin=3.9e-12, rout=733.0, idd=1.4e-4)
    figures = {"fs_mv": 182.5, "delay_ns": 52.5}
    named = model.channel_figures("q", parameters, figures)
    assert named["fs_mv_q"] == 182.5
    assert named["k_per_v_q"] == pytest.approx(4.87)
    assert named["ox_mv_q"] == pytest.approx(3.0)
    assert named["cin_ff_q"] == pytest.approx(3900.0)
    assert named["idd_ua_q"] == pytest.approx(140.0)
    assert all(name.endswith("_q") for name in named)
    assert set(model.channel_figures("i", parameters, figures)) == {
        name[:-2] + "_i" for name in named}


def test_channel_takes_half_of_shared_pins(tmp_path):
    parameters, figures = model.characterise_channel(characterise_folder(tmp_path), 1.2)
    assert parameters["cin"] == pytest.approx(3.9e-12 / 2, rel=1e-6)
    assert parameters["idd"] == pytest.approx(2.72e-4 / 2)
    assert parameters["k"] == pytest.approx(TYPICAL["k"], rel=1e-6)
    assert figures["fs_mv"] == pytest.approx(4.87 * 0.04 * (1 - 0.71 * 0.08) * 1e3, rel=0.01)


def test_channel_missing_record(tmp_path):
    folder = characterise_folder(tmp_path)
    (folder / "zout.txt").unlink()
    with pytest.raises(MeasurementError, match="zout.txt: file not found"):
        model.characterise_channel(folder, 1.2)


# ----------------------------------------------------------------------
# Netlists of the pair
# ----------------------------------------------------------------------

def test_pair_records_on_single_channel_pins(tmp_path):
    given = tmp_path / "cells.spice"
    given.write_text(".subckt spequad_core a\n.ends\n.subckt bias_ref a\n.ends\n"
                     ".subckt vi_conv a\n.ends\n")
    model.pair_dut(tmp_path / "q", tmp_path / "header.spice", given, "q")
    text = (tmp_path / "q" / "dut.inc").read_text()
    assert "xdut vdd 0 xp xn idle_p idle_n yp yn idle_out out pd spequad_iq" in text
    assert "rloadidle idle_out idle_mid 100k" in text

    top = (tmp_path / "q" / "spequad_iq_top.spice").read_text()
    assert "* .include spice/spequad_core.spice (given by the netlist)" in top
    assert ".subckt spequad_nets " in top and ".subckt spequad_iq " in top
    assert not [line for line in top.splitlines() if line.startswith(".include")]


def test_pair_model_shares_x(tmp_path):
    fit = json.loads(pair_fit(tmp_path / "fit.json").read_text())
    fit["channels"]["q"]["parameters"] = dict(fit["channels"]["q"]["parameters"], k=5.5)
    model.pair_model_dut(tmp_path, fit["channels"], 1.2, 27)
    lines = (tmp_path / "dut.inc").read_text().splitlines()
    assert "ni vdd 0 xp xn yip yin outi spequad_i" in lines
    assert "nq vdd 0 xp xn yqp yqn outq spequad_q" in lines
    assert [line for line in lines if line.startswith(".model spequad_q ")][0].count("k=5.5 ") == 1
    assert [line for line in lines if line.startswith(".model spequad_i ")][0].count("k=4.87 ") == 1


# ----------------------------------------------------------------------
# Demodulated outputs of the pair
# ----------------------------------------------------------------------

def test_pair_outputs(tmp_path):
    folder = pair_records(tmp_path)
    inphase = model.demodulated(folder, 8, "outi")
    quadrature = model.demodulated(folder, 8, "outq")
    assert inphase == pytest.approx(0.61 + 0.09 * np.cos(np.radians(PHASES)), abs=1e-6)
    assert quadrature == pytest.approx(0.60 + 0.08 * np.sin(np.radians(PHASES)), abs=1e-6)


def test_pair_cut_record(tmp_path):
    folder = pair_records(tmp_path, cut=6)
    with pytest.raises(MeasurementError, match="phase_6.txt: record of 8.98 us"):
        model.demodulated(folder, 8, "outq")


def test_pair_record_without_q(tmp_path):
    folder = pair_records(tmp_path, columns=("outi",))
    with pytest.raises(MeasurementError, match="no column 'outq'"):
        model.demodulated(folder, 8, "outq")


def test_pair_missing_phase(tmp_path):
    folder = pair_records(tmp_path, count=7)
    with pytest.raises(MeasurementError, match="phase_7.txt: file not found"):
        model.demodulated(folder, 8, "outi")


# ----------------------------------------------------------------------
# Fit record and sweep
# ----------------------------------------------------------------------

def test_pair_fit_record(tmp_path):
    fit = model.read_fit(pair_fit(tmp_path / "fit.json"), pair=True)
    assert fit["channels"]["q"]["figures"]["fs_mv"] == 182.0
    with pytest.raises(MeasurementError, match="not a fit record"):
        model.read_fit(pair_fit(tmp_path / "fit.json", channels=("i",)), pair=True)
    with pytest.raises(MeasurementError, match="not a fit record"):
        model.read_fit(pair_fit(tmp_path / "fit.json"))


def test_loaded_quiescent():
    parameters = dict(TYPICAL, vq=0.7, rout=1000.0)
    assert model.loaded_quiescent(parameters, 1.2) == pytest.approx(0.6 + 0.1 * 100 / 101)
    parameters = dict(TYPICAL, vq=0.5, rout=1000.0)
    assert model.loaded_quiescent(parameters, 1.2) == pytest.approx(0.6 - 0.1 * 100 / 101)


@pytest.mark.parametrize("lag", [2.0, -3.0, 179.0])
def test_polar(lag):
    shifted = np.radians(PHASES + lag)
    outputs = {"i": 0.61 + 0.09 * np.cos(shifted), "q": 0.60 + 0.09 * np.sin(shifted)}
    magnitude, error = records.polar(PHASES, outputs, {"i": 0.61, "q": 0.60})
    assert magnitude == pytest.approx(0.09 + 0 * PHASES, rel=1e-9)
    assert error == pytest.approx(lag + 0 * PHASES, abs=1e-9)


def test_pair_phase_table(tmp_path):
    path = tmp_path / "phases.csv"
    path.write_text("phase_deg,transistors_i_mv,model_i_mv,transistors_q_mv,model_q_mv\n"
                    "0,700.5,700.1,600.2,600.0\n45,674.0,674.2,664.1,664.3\n")
    phases, (inphase, quadrature) = records.phase_table(
        tmp_path, ("transistors_i_mv", "transistors_q_mv"))
    assert list(phases) == [0, 45]
    assert quadrature == pytest.approx([0.6002, 0.6641])
    path.write_text("phase_deg,transistors_i_mv,model_i_mv\n0,700.5,700.1\n")
    with pytest.raises(MeasurementError, match="not a phase table"):
        records.phase_table(tmp_path, ("transistors_i_mv", "transistors_q_mv"))


# ----------------------------------------------------------------------
# Command lines
# ----------------------------------------------------------------------

def test_iq_bench_without_signoff_fails(capsys, monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model.main(["iq-bench"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_sweep_without_fit_fails(tmp_path, capsys):
    assert records.main(["iq-sweep", str(tmp_path), str(tmp_path / "work"),
                         "--docs", str(tmp_path / "doc")]) == 1
    assert "fit.json: file not found" in capsys.readouterr().err
    assert not (tmp_path / "doc").exists()
