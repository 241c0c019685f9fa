# ======================================================================
# test_fit.py  Model fit and noise readers on known records
# ======================================================================

import math

import numpy as np
import pytest

from conftest import write_points, write_wave
from spequad import model
from spequad.fit import (Grid, Transfer, fit_pole, fit_transfer, full_scale, input_capacitance,
                         neglected_terms, output_resistance, phase_delay, read_grid)
from spequad.measure import MeasurementError, noise_totals, resistor_share
from spequad.records import bench_phases, straightness

TYPICAL = dict(vq=0.609, k=4.87, ox=3e-3, oy=-2e-3, c3=-0.71)


def grid_levels(points=21, span=0.2):
    levels = np.linspace(-span, span, points)
    x, y = np.meshgrid(levels, levels)
    return x.ravel(), y.ravel()


def write_grid(path, out_of, points=21, span=0.2):
    x, y = grid_levels(points, span)
    sweep = 0.2 + x / 2
    return write_wave(path, {"v-sweep": sweep, "x": x, "y": y, "out": out_of(x, y)})


def frequencies(start=1e3, stop=1e9, per_decade=20):
    return np.logspace(math.log10(start), math.log10(stop),
                       int(round(per_decade * math.log10(stop / start))) + 1)


# ----------------------------------------------------------------------
# Transfer
# ----------------------------------------------------------------------

@pytest.mark.parametrize("values", [
    TYPICAL,
    dict(TYPICAL, k=-2.4),
    dict(TYPICAL, ox=-2e-3, oy=3e-3),
    dict(TYPICAL, c3=0.0),
])
def test_transfer_fitted_back(tmp_path, values):
    truth = Transfer(**values)
    grid = read_grid(write_grid(tmp_path / "grid.txt", truth))
    fitted = fit_transfer(grid)
    assert fitted.k == pytest.approx(values["k"], rel=1e-6)
    assert fitted.vq == pytest.approx(values["vq"], abs=1e-8)
    assert fitted.ox == pytest.approx(values["ox"], abs=1e-7)
    assert fitted.oy == pytest.approx(values["oy"], abs=1e-7)
    assert fitted.c3 == pytest.approx(values["c3"], abs=1e-5)


def test_full_scale_of_the_grid(tmp_path):
    truth = Transfer(**TYPICAL)
    grid = read_grid(write_grid(tmp_path / "grid.txt", truth))
    expected = (truth(0.2, 0.2) - truth(0.2, -0.2) - truth(-0.2, 0.2) + truth(-0.2, -0.2)) / 4
    assert full_scale(grid) == pytest.approx(expected, rel=1e-7)
    assert full_scale(grid) == pytest.approx(4.87 * 0.04 * (1 - 0.71 * 0.08), rel=1e-7)


@pytest.mark.parametrize("term, power, name", [
    ((2, 2), 4, "x2y2"),
    ((4, 0), 4, "x4"),
    ((0, 2), 2, "y2"),
    ((2, 0), 2, "x2"),
])
def test_neglected_term_found(tmp_path, term, power, name):
    truth = Transfer(**TYPICAL)
    size = 2e-3
    coefficient = size / 0.2 ** power

    def out_of(x, y):
        return truth(x, y) + coefficient * x ** term[0] * y ** term[1]

    grid = read_grid(write_grid(tmp_path / "grid.txt", out_of))
    shares = neglected_terms(grid, 0.18)
    assert shares[name] == pytest.approx(size / 0.18, rel=1e-3)
    others = [value for key, value in shares.items() if key != name]
    assert max(others) < 1e-4


def test_unequal_cubic_terms(tmp_path):
    truth = Transfer(**dict(TYPICAL, ox=0.0, oy=0.0, c3=0.0))

    def out_of(x, y):
        return truth(x, y) + 0.5 * x ** 3 * y - 0.1 * x * y ** 3

    grid = read_grid(write_grid(tmp_path / "grid.txt", out_of))
    shares = neglected_terms(grid, 0.2)
    assert shares["x3y_less_xy3"] == pytest.approx(0.3 * 0.2 ** 4 / 0.2, rel=1e-6)


@pytest.mark.parametrize("cut, message", [
    (5, "points for a grid of 21 by 21"),
    (21, "y spans -0.2 to 0.18 V, not symmetric about zero"),
])
def test_truncated_grid(tmp_path, cut, message):
    path = write_grid(tmp_path / "grid.txt", Transfer(**TYPICAL))
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-cut]) + "\n")
    with pytest.raises(MeasurementError, match=message):
        read_grid(path)


def test_cut_row_of_grid(tmp_path):
    path = write_grid(tmp_path / "grid.txt", Transfer(**TYPICAL))
    lines = path.read_text().splitlines()
    lines[7] = " ".join(lines[7].split()[:2])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="line 8: 2 values for 4 columns"):
        read_grid(path)


def test_garbled_grid(tmp_path):
    path = write_grid(tmp_path / "grid.txt", Transfer(**TYPICAL))
    text = path.read_text().replace("e-01", "e#01", 1)
    path.write_text(text)
    with pytest.raises(MeasurementError, match="is not a number"):
        read_grid(path)


def test_grid_without_out(tmp_path):
    x, y = grid_levels()
    path = write_wave(tmp_path / "grid.txt", {"v-sweep": x, "x": x, "y": y})
    with pytest.raises(MeasurementError, match="no column out"):
        read_grid(path)


def test_grid_of_one_sign(tmp_path):
    levels = np.linspace(0.0, 0.2, 11)
    x, y = (value.ravel() for value in np.meshgrid(levels, np.linspace(-0.2, 0.2, 11)))
    path = write_wave(tmp_path / "grid.txt", {"v-sweep": x, "x": x, "y": y, "out": x * y})
    with pytest.raises(MeasurementError, match="x spans 0 to 0.2 V, not both signs"):
        read_grid(path)


def test_grid_without_product():
    x, y = grid_levels()
    with pytest.raises(MeasurementError, match="no product term"):
        fit_transfer(Grid(x, y, 0.6 + 0 * x))


# ----------------------------------------------------------------------
# Frequency records
# ----------------------------------------------------------------------

def test_pole_from_magnitude():
    frequency = frequencies()
    pole, gain = fit_pole(frequency, 0.94 / (1 + 1j * frequency / 38e6))
    assert pole == pytest.approx(38e6, rel=5e-3)
    assert gain == pytest.approx(0.94, rel=1e-6)


def test_pole_needs_the_fall():
    frequency = frequencies(stop=1e7)
    with pytest.raises(MeasurementError, match="never falls 3 dB"):
        fit_pole(frequency, 0.94 / (1 + 1j * frequency / 38e6))


@pytest.mark.parametrize("delay", [20e-9, 52e-9])
def test_delay_at_carrier(delay):
    frequency = frequencies()
    response = np.exp(-2j * math.pi * frequency * delay) / (1 + 1j * frequency / 38e6)
    expected = delay + math.atan(250e3 / 38e6) / (2 * math.pi * 250e3)
    assert phase_delay(frequency, response, 250e3) == pytest.approx(expected, rel=1e-3)


def test_delay_outside_sweep():
    frequency = frequencies(start=1e6)
    with pytest.raises(MeasurementError, match="outside the sweep"):
        phase_delay(frequency, 1 / (1 + 1j * frequency / 38e6), 250e3)


def test_input_capacitance():
    frequency = frequencies()
    admittance = 2e-9 + 2j * math.pi * frequency * 3.9e-12
    assert input_capacitance(frequency, admittance) == pytest.approx(3.9e-12, rel=1e-9)


def test_inductive_input_fails():
    frequency = frequencies()
    with pytest.raises(MeasurementError, match="not capacitive"):
        input_capacitance(frequency, -2j * math.pi * frequency * 1e-12)


def test_output_resistance():
    assert output_resistance(np.array([733.6 + 1j, 740 + 5j])) == pytest.approx(733.6)
    with pytest.raises(MeasurementError, match="not positive"):
        output_resistance(np.array([-5 + 0j]))


# ----------------------------------------------------------------------
# Whole fit from a run folder
# ----------------------------------------------------------------------

def characterise_folder(folder, values=TYPICAL, rout=733.0, vdd=1.2):
    truth = Transfer(**values)

    # the load of 100 kohm to mid-supply divides the core's output
    def loaded(x, y):
        core = truth(x, y)
        return vdd / 2 + (core - vdd / 2) * 100e3 / (100e3 + rout)

    write_grid(folder / "grid.txt", loaded)
    frequency = frequencies()
    h = 0.94 / (1 + 1j * frequency / 38e6)
    y = 2j * math.pi * frequency * 3.9e-12
    write_wave(folder / "ac.txt", {"frequency": frequency, "h_re": h.real, "h_im": h.imag,
                                   "ypin_re": y.real, "ypin_im": y.imag})
    low = frequencies(stop=1e6, per_decade=10)
    write_wave(folder / "zout.txt", {"frequency": low, "z_re": rout + 0 * low,
                                     "z_im": 1e-3 * low})
    write_points(folder / "grid_op.txt", {"idd": 2.72e-4, "out": 0.609})
    return folder


def test_characterise(tmp_path):
    parameters, figures, _ = model.characterise(characterise_folder(tmp_path), 1.2)
    assert parameters["k"] == pytest.approx(TYPICAL["k"], rel=1e-6)
    assert parameters["vq"] == pytest.approx(TYPICAL["vq"], abs=1e-7)
    assert parameters["ox"] == pytest.approx(TYPICAL["ox"], abs=1e-7)
    assert parameters["oy"] == pytest.approx(TYPICAL["oy"], abs=1e-7)
    assert parameters["fp"] == pytest.approx(38e6, rel=5e-3)
    assert parameters["cin"] == pytest.approx(3.9e-12, rel=1e-6)
    assert parameters["rout"] == pytest.approx(733.0)
    assert parameters["idd"] == pytest.approx(2.72e-4)
    assert figures["fit_worst_pct"] < 1e-4


def test_characterise_negative_supply_current(tmp_path):
    folder = characterise_folder(tmp_path)
    write_points(folder / "grid_op.txt", {"idd": -2.72e-4, "out": 0.609})
    with pytest.raises(MeasurementError, match="supply current is not positive"):
        model.characterise(folder, 1.2)


def test_characterise_missing_record(tmp_path):
    folder = characterise_folder(tmp_path)
    (folder / "ac.txt").unlink()
    with pytest.raises(MeasurementError, match="ac.txt: file not found"):
        model.characterise(folder, 1.2)


# ----------------------------------------------------------------------
# Demodulated outputs
# ----------------------------------------------------------------------

def phase_records(folder, count, vq=0.609, amplitude=0.0915, skip=None):
    period = 4e-6
    time = np.linspace(0, 3 * period, 1201)
    for index in range(count):
        if index == skip:
            continue
        phase = 2 * math.pi * index / count
        out = vq + amplitude * math.cos(phase) + 0.05 * np.cos(2 * math.pi * 2 * time / period)
        write_wave(folder / f"phase_{index}.txt", {"time": time, "out": out})
    return folder


def test_demodulated_phases(tmp_path):
    values = model.demodulated(phase_records(tmp_path, 8), 8)
    expected = 0.609 + 0.0915 * np.cos(2 * math.pi * np.arange(8) / 8)
    assert values == pytest.approx(expected, abs=1e-6)


def test_demodulated_cut_record(tmp_path):
    folder = phase_records(tmp_path, 8)
    path = folder / "phase_5.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:900]) + "\n")
    with pytest.raises(MeasurementError, match="phase_5.txt: record of 8.98 us, short of 3"):
        model.demodulated(folder, 8)


def test_demodulated_missing_phase(tmp_path):
    with pytest.raises(MeasurementError, match="phase_3.txt: file not found"):
        model.demodulated(phase_records(tmp_path, 8, skip=3), 8)


def test_top_netlist_leaves_out_given_cells(tmp_path):
    given = tmp_path / "cells.spice"
    given.write_text(".subckt spequad_core a b\n.ends\n")
    text = model.top_netlist(given)
    assert "(given by the netlist)" in text
    assert ".subckt spequad " in text

    other = tmp_path / "other.spice"
    other.write_text(".subckt bias_ref a b\n.ends\n")
    kept = model.top_netlist(other)
    assert "(given by the netlist)" not in kept
    assert str(model.ROOT / "spice" / "spequad_core.spice") in kept


def test_read_fit(tmp_path):
    path = tmp_path / "fit.json"
    path.write_text('{"vdd": 1.2, "temp": 27, "parameters": {"vq": 0.6}}')
    with pytest.raises(MeasurementError, match="not a fit record"):
        model.read_fit(path)
    with pytest.raises(MeasurementError, match="file not found"):
        model.read_fit(tmp_path / "none.json")


def test_bench_phases(tmp_path):
    path = tmp_path / "phases.csv"
    path.write_text("phase_deg,transistors_mv,model_mv\n0,700.5,700.1\n45,674.0,674.2\n")
    phases, values = bench_phases(tmp_path)
    assert list(phases) == [0, 45]
    assert values == pytest.approx([0.7005, 0.674])
    path.write_text("phase_deg,transistors_mv,model_mv\n0,70#0.5,700.1\n")
    with pytest.raises(MeasurementError, match="not a phase table"):
        bench_phases(tmp_path)


def test_straightness():
    x, y = grid_levels()
    out = 0.6 + 2.0 * x * y + 0.01 * (x / 0.2) ** 3 * (y > 0.1)
    gain, worst = straightness(Grid(x, y, out), 0.2, 0.1)
    assert gain == pytest.approx(0.4 + 0.01 / 0.2 * 0.6, rel=0.2)
    assert worst > 0
    gain, worst = straightness(Grid(x, y, out), -0.2, 0.1)
    assert gain == pytest.approx(-0.4, rel=1e-9)
    assert worst == pytest.approx(0, abs=1e-9)


# ----------------------------------------------------------------------
# Noise totals
# ----------------------------------------------------------------------

NOISE_TOTALS = """\
inoise_total = 2.0e-03
onoise_total = 1.0e-03
onoise_total_n.xdut.xm1.nsg13_lv_pmos = 6.0e-04
onoise_total_n.xdut.xm1.nsg13_lv_pmos_flicker = 0.0e+00
onoise_total_n.xdut.xm1.nsg13_lv_pmos_flicker = 1.0e-05
onoise_total_n.xdut.xm1.nsg13_lv_pmos_idid = 5.0e-04
onoise_total_n.xdut.xrd.nr1 = 8.0e-04
onoise_total_n.xdut.xrd.nr1_body thermal noise = 7.0e-04
onoise_total_n.xdut.xrd.nr1_end 1 resistance thermal noise = 1.0e-05
"""


def test_resistor_share(tmp_path):
    path = tmp_path / "noise_totals.txt"
    path.write_text(NOISE_TOTALS)
    totals = noise_totals(path)
    assert totals.input_total == pytest.approx(2e-3)
    assert totals.generators["n.xdut.xm1.nsg13_lv_pmos_flicker"] == 0
    share, count = resistor_share(totals)
    assert count == 1
    assert share == pytest.approx(0.64 / (0.36 + 0.64), rel=1e-9)


def test_resistor_share_none(tmp_path):
    path = tmp_path / "noise_totals.txt"
    path.write_text("\n".join(line for line in NOISE_TOTALS.splitlines() if "xrd" not in line))
    share, count = resistor_share(noise_totals(path))
    assert (share, count) == (0, 0)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("onoise_total = 1.0e-03\n", ""), "no entry for onoise_total"),
    (lambda text: text.replace("8.0e-04", "8.0e#04"), "is not a number"),
    (lambda text: text.replace(" = 6.0e-04", " 6.0e-04"), "no 'name = value'"),
    (lambda text: "", "empty file"),
])
def test_bad_noise_totals(tmp_path, change, message):
    path = tmp_path / "noise_totals.txt"
    path.write_text(change(NOISE_TOTALS))
    with pytest.raises(MeasurementError, match=message):
        noise_totals(path)


# ----------------------------------------------------------------------
# Simulation failures
# ----------------------------------------------------------------------

def test_failed_deck_raises(tmp_path, monkeypatch):
    decks = tmp_path / "decks"
    decks.mkdir()
    (decks / "broken.sp").write_text("* broken deck\nr1 a 0 1k\n.control\nop\n"
                                     "print v(nosuch)\n.endc\n.end\n")
    run = tmp_path / "run"
    run.mkdir()
    monkeypatch.setattr(model, "DECKS", decks)
    with pytest.raises(model.SimulationError, match="broken.log"):
        model.run_deck(run, "broken")


def test_bench_without_signoff_fails(capsys, monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model.main(["bench"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
