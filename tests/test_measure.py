# ======================================================================
# test_measure.py  Readers and measurements on known signals
# ======================================================================

import math

import numpy as np
import pytest

from conftest import uneven_time, write_points, write_wave
from spequad.measure import (MeasurementError, bandwidth, cycle_mean, harmonics,
                             level_edges, loop_margins, middlebrook, read_points,
                             read_waveform, settle_time, span_mean, thd)

PERIOD = 4e-6


# ----------------------------------------------------------------------
# Waveform reader
# ----------------------------------------------------------------------

def test_wrdata_columns_by_name(cases):
    wave = read_waveform(cases / "wrdata_tran.txt")
    assert wave.names == ["time", "v(out)", "i(vdd)"]
    assert wave.scale == pytest.approx([0, 1e-7, 2.5e-7, 4e-7])
    assert wave.column("v(out)") == pytest.approx([0.6, 0.61, 0.62, 0.615])
    assert wave.column("i(vdd)")[1] == pytest.approx(-1.52e-4)


def test_column_order_does_not_matter(tmp_path):
    time = np.linspace(0, 1e-6, 5)
    out = np.linspace(0.5, 0.7, 5)
    first = read_waveform(write_wave(tmp_path / "a.txt", {"time": time, "out": out, "idd": -out}))
    second = read_waveform(write_wave(tmp_path / "b.txt", {"time": time, "idd": -out, "out": out}))
    assert first.column("out") == pytest.approx(second.column("out"))


@pytest.mark.parametrize("name, message", [
    ("wrdata_cut.txt", "line 4: 1 values for 2 columns"),
    ("wrdata_garbled.txt", "line 3: '6.1000000#e-01' is not a number"),
    ("empty.txt", "empty file"),
    ("blank.txt", "empty file"),
    ("missing.txt", "file not found"),
    ("wrdata_complex.txt", "header starts with 'frequency', not 'time'"),
])
def test_bad_waveform_files(cases, name, message):
    with pytest.raises(MeasurementError) as error:
        read_waveform(cases / name)
    assert name in str(error.value)
    assert message in str(error.value)


def test_repeated_column_names(cases):
    with pytest.raises(MeasurementError, match="repeated: v\\(out\\)"):
        read_waveform(cases / "wrdata_complex.txt", scale="frequency")


def test_missing_column(cases):
    wave = read_waveform(cases / "wrdata_tran.txt")
    with pytest.raises(MeasurementError, match="wrdata_tran.txt: no column 'out'"):
        wave.column("out")


def test_header_only(tmp_path):
    path = tmp_path / "header.txt"
    path.write_text(" time            out            \n")
    with pytest.raises(MeasurementError, match="no data rows"):
        read_waveform(path)


def test_not_a_number_value(tmp_path):
    path = tmp_path / "nan.txt"
    path.write_text(" time out\n 0.0 0.6\n 1e-7 nan\n")
    with pytest.raises(MeasurementError, match="line 3: value 'nan' is not finite"):
        read_waveform(path)


def test_time_going_back(tmp_path):
    path = tmp_path / "back.txt"
    path.write_text(" time out\n 0.0 0.6\n 2e-7 0.6\n 1e-7 0.6\n")
    with pytest.raises(MeasurementError, match="line 4: time does not increase"):
        read_waveform(path)


# ----------------------------------------------------------------------
# Point reader
# ----------------------------------------------------------------------

def test_points_with_blank_lines(cases):
    points = read_points(cases / "points_demod.txt", ("pp", "pn", "np", "nn", "zero"))
    assert points == {"pp": 0.81, "pn": 0.39, "np": 0.4, "nn": 0.8, "zero": 0.6}


@pytest.mark.parametrize("name, message", [
    ("points_repeated.txt", "line 3: name 'pp' given twice"),
    ("points_garbled.txt", "line 2: expected a name and one value, found 3 fields"),
    ("empty.txt", "empty file"),
    ("missing.txt", "file not found"),
])
def test_bad_point_files(cases, name, message):
    with pytest.raises(MeasurementError) as error:
        read_points(cases / name)
    assert name in str(error.value)
    assert message in str(error.value)


def test_missing_point(cases):
    with pytest.raises(MeasurementError, match="points_demod.txt: no entry for xp yn"):
        read_points(cases / "points_demod.txt", ("pp", "xp", "yn"))


def test_point_value_garbled(tmp_path):
    path = write_points(tmp_path / "p.txt", {"pp": 0.8})
    path.write_text(path.read_text() + "pn 0.4V\n")
    with pytest.raises(MeasurementError, match="line 2: '0.4V' is not a number"):
        read_points(path)


# ----------------------------------------------------------------------
# Cycle mean
# ----------------------------------------------------------------------

def product(time, phase_deg, settle=0.0):
    """x*y for 0.2 V and 0.15 V sines, with a bump of height settle in cycle one."""
    omega = 2 * math.pi / PERIOD
    value = 0.2 * np.sin(omega * time + math.radians(phase_deg)) * 0.15 * np.sin(omega * time)
    return value + settle * np.sin(omega * time / 2) ** 2 * (time < PERIOD)


@pytest.mark.parametrize("phase_deg", [0, 60, 90, 180])
def test_mean_of_sine_product(phase_deg):
    time = uneven_time(10 * PERIOD, 3000)
    expected = 0.2 * 0.15 / 2 * math.cos(math.radians(phase_deg))
    assert cycle_mean(time, product(time, phase_deg), PERIOD) == pytest.approx(expected, abs=2e-6)


def test_mean_drops_first_cycle():
    time = uneven_time(3 * PERIOD, 900)
    mean = cycle_mean(time, product(time, 0, settle=0.5), PERIOD)
    assert mean == pytest.approx(0.015, abs=2e-6)


def test_mean_uses_every_whole_cycle_after_the_first():
    # 0.1 in cycle two and 0.4 in cycle three, stopping short of a fourth
    time = uneven_time(3.7 * PERIOD, 1000)
    values = np.where(time < 2 * PERIOD, 0.1, 0.4)
    assert cycle_mean(time, values, PERIOD) == pytest.approx(0.25, abs=2e-3)


def test_mean_needs_a_whole_cycle_after_the_first():
    time = uneven_time(1.9 * PERIOD, 500)
    with pytest.raises(MeasurementError, match="no whole cycle is left"):
        cycle_mean(time, product(time, 0), PERIOD)
    time = uneven_time(2 * PERIOD, 500)
    assert cycle_mean(time, product(time, 0), PERIOD) == pytest.approx(0.015, abs=2e-6)


# ----------------------------------------------------------------------
# Harmonic distortion
# ----------------------------------------------------------------------

def distorted(time, period, first_cycle=0.0):
    omega = 2 * math.pi / period
    value = (0.6 + 0.1 * np.sin(omega * time)
             + 0.0015 * np.sin(2 * omega * time + 0.3)
             + 0.0008 * np.cos(3 * omega * time))
    return value + first_cycle * np.sin(2 * omega * time) * (time < period)


def test_thd_of_known_harmonics():
    period = 1e-5
    time = uneven_time(6 * period, 12000)
    amplitudes = harmonics(time, distorted(time, period), period)
    assert amplitudes[0] == pytest.approx(0.1, rel=1e-4)
    assert amplitudes[1] == pytest.approx(0.0015, rel=1e-3)
    assert amplitudes[2] == pytest.approx(0.0008, rel=1e-3)
    assert thd(amplitudes) == pytest.approx(math.hypot(0.015, 0.008), rel=1e-3)


def test_thd_drops_first_cycle():
    period = 1e-5
    time = uneven_time(3 * period, 6000)
    amplitudes = harmonics(time, distorted(time, period, first_cycle=0.05), period)
    assert thd(amplitudes) == pytest.approx(0.017, rel=1e-3)


def test_thd_needs_whole_cycles():
    period = 1e-5
    time = uneven_time(1.5 * period, 3000)
    with pytest.raises(MeasurementError, match="no whole cycle"):
        harmonics(time, distorted(time, period), period)


def test_thd_of_flat_output():
    period = 1e-5
    time = uneven_time(3 * period, 300)
    with pytest.raises(MeasurementError, match="fundamental is zero"):
        thd(harmonics(time, np.full(time.size, 0.6), period))


# ----------------------------------------------------------------------
# Bandwidth
# ----------------------------------------------------------------------

def sweep(start, stop, per_decade):
    decades = math.log10(stop / start)
    return np.logspace(math.log10(start), math.log10(stop), int(decades * per_decade) + 1)


def test_one_pole_bandwidth():
    frequency = sweep(1e3, 1e9, 20)
    response = -2.0 / (1 + 1j * frequency / 30e6)
    corner, gain = bandwidth(frequency, response)
    assert corner == pytest.approx(30e6, rel=5e-3)
    assert gain == pytest.approx(20 * math.log10(2), abs=1e-6)


def test_bandwidth_outside_sweep():
    frequency = sweep(1e3, 1e7, 20)
    with pytest.raises(MeasurementError, match="never falls 3 dB"):
        bandwidth(frequency, 1 / (1 + 1j * frequency / 30e6))


# ----------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------

def probe(frequency, amplifier, x_impedance, y_impedance):
    """Probe readings of a loop with y = -A*v(x) behind y_impedance.

    Voltage run: vz = 1 between x (+) and y (-), x loaded by x_impedance.
    Current run: 1 A into x with vz = 0, iz flowing x to y through vz.
    """
    ratio = y_impedance / x_impedance
    vx = 1 / (1 + amplifier + ratio)
    vy = vx - 1
    iz = 1 / (1 + ratio / (1 + amplifier))
    return vx, vy, iz


def one_pole(gain, pole):
    unity = pole * math.sqrt(gain ** 2 - 1)
    return unity, 180 - math.degrees(math.atan(unity / pole))


def two_pole(gain, first, second):
    # |T| = 1 is a quadratic in f^2
    b = 1 / first ** 2 + 1 / second ** 2
    c = 1 - gain ** 2
    a = 1 / (first * second) ** 2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return unity, 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second))


@pytest.mark.parametrize("x_impedance, divider", [(math.inf, 1.0), (9e3, 0.9)])
def test_one_pole_loop(x_impedance, divider):
    frequency = sweep(1, 1e10, 50)
    amplifier = 1000 / (1 + 1j * frequency / 1e4)
    vx, vy, iz = probe(frequency, amplifier, x_impedance, 1e3)
    loop = middlebrook(vx, vy, iz)
    assert loop == pytest.approx(amplifier * divider, rel=1e-9)

    unity, margin, dc_gain = loop_margins(frequency, loop)
    expected_unity, expected_margin = one_pole(1000 * divider, 1e4)
    assert unity == pytest.approx(expected_unity, rel=2e-3)
    assert margin == pytest.approx(expected_margin, abs=0.1)
    assert dc_gain == pytest.approx(20 * math.log10(1000 * divider), abs=1e-3)


@pytest.mark.parametrize("x_impedance, divider", [(math.inf, 1.0), (3e3, 0.75)])
def test_two_pole_loop(x_impedance, divider):
    frequency = sweep(1, 1e10, 50)
    amplifier = 500 / ((1 + 1j * frequency / 1e5) * (1 + 1j * frequency / 2e7))
    vx, vy, iz = probe(frequency, amplifier, x_impedance, 1e3)
    loop = middlebrook(vx, vy, iz)
    assert loop == pytest.approx(amplifier * divider, rel=1e-9)

    unity, margin, _ = loop_margins(frequency, loop)
    expected_unity, expected_margin = two_pole(500 * divider, 1e5, 2e7)
    assert unity == pytest.approx(expected_unity, rel=2e-3)
    assert margin == pytest.approx(expected_margin, abs=0.2)


def test_loop_with_capacitive_input():
    # a 1 pF gate at x against 10 kohm at y adds the pole of the divider
    frequency = sweep(1, 1e10, 50)
    amplifier = 100 / (1 + 1j * frequency / 1e6)
    x_impedance = 1 / (2j * math.pi * frequency * 1e-12)
    vx, vy, iz = probe(frequency, amplifier, x_impedance, 1e4)
    loop = middlebrook(vx, vy, iz)
    assert loop == pytest.approx(amplifier / (1 + 1e4 / x_impedance), rel=1e-9)
    _, margin, _ = loop_margins(frequency, loop)
    expected = two_pole(100, 1e6, 1 / (2 * math.pi * 1e4 * 1e-12))[1]
    assert margin == pytest.approx(expected, abs=0.2)


def test_positive_feedback_is_refused():
    frequency = sweep(1, 1e10, 20)
    amplifier = -100 / (1 + 1j * frequency / 1e6)
    vx, vy, iz = probe(frequency, amplifier, math.inf, 1e3)
    with pytest.raises(MeasurementError, match="negative feedback"):
        loop_margins(frequency, middlebrook(vx, vy, iz))


def test_loop_gain_below_one():
    frequency = sweep(1, 1e10, 20)
    with pytest.raises(MeasurementError, match="not above 1"):
        loop_margins(frequency, 0.8 / (1 + 1j * frequency / 1e6))


def test_loop_never_crosses():
    frequency = sweep(1, 1e6, 20)
    with pytest.raises(MeasurementError, match="never falls through 1"):
        loop_margins(frequency, 1000 / (1 + 1j * frequency / 1e4))


# ----------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------

TAU = 2e-6


def test_falling_settle():
    time = np.linspace(0, 40e-6, 40001)
    values = 0.5 * (1 + 0.4 * np.exp(-time / TAU))
    settled_at, settled = settle_time(time, values, 0.5)
    assert settled
    assert settled_at == pytest.approx(TAU * math.log(40), abs=2e-9)


def test_rising_settle():
    time = np.linspace(0, 40e-6, 40001)
    values = 0.5 * (1 - np.exp(-time / TAU))
    settled_at, settled = settle_time(time, values, 0.5)
    assert settled
    assert settled_at == pytest.approx(TAU * math.log(100), abs=2e-9)


def test_negative_working_value():
    time = np.linspace(0, 40e-6, 40001)
    values = -0.3 * (1 - np.exp(-time / TAU))
    settled_at, _ = settle_time(time, values, -0.3)
    assert settled_at == pytest.approx(TAU * math.log(100), abs=2e-9)


def test_settle_ending_outside_band():
    time = np.linspace(0, 40e-6, 4001)
    values = 0.5 * (1 - np.exp(-time / TAU)) * (1 + 0.02 * (time > 30e-6))
    settled_at, settled = settle_time(time, values, 0.5)
    assert not settled
    assert settled_at == pytest.approx(40e-6)


def test_settle_of_zero_working_value():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasurementError, match="working value is zero"):
        settle_time(time, time, 0.0)


def test_settle_in_absolute_band():
    time = np.linspace(0, 40e-6, 40001)
    values = 0.5 * (1 - np.exp(-time / TAU))
    settled_at, settled = settle_time(time, values, 0.5, tolerance=0.5e-3)
    assert settled
    assert settled_at == pytest.approx(TAU * math.log(1000), abs=2e-9)


def test_absolute_band_of_zero_working_value():
    time = np.linspace(0, 40e-6, 40001)
    values = 0.2 * np.exp(-time / TAU)
    settled_at, _ = settle_time(time, values, 0.0, tolerance=2e-3)
    assert settled_at == pytest.approx(TAU * math.log(100), abs=2e-9)


def test_settle_band_not_positive():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasurementError, match="not positive"):
        settle_time(time, time, 0.5, tolerance=0.0)


# ----------------------------------------------------------------------
# Edges and span means
# ----------------------------------------------------------------------

def test_edges_of_a_pulse():
    time = np.linspace(0, 10e-6, 1001)
    values = np.interp(time, [0, 2e-6, 2.2e-6, 6e-6, 6.1e-6, 10e-6], [0, 0, 1.2, 1.2, 0, 0])
    edges = level_edges(time, values)
    assert [rising for _, rising in edges] == [True, False]
    assert edges[0][0] == pytest.approx(2.1e-6, abs=1e-12)
    assert edges[1][0] == pytest.approx(6.05e-6, abs=1e-12)


def test_edges_of_a_flat_record():
    time = np.linspace(0, 1e-6, 11)
    assert level_edges(time, np.full(time.size, 1.2)) == []


def test_span_mean_of_a_ramp():
    time = uneven_time(10e-6, 500)
    assert span_mean(time, 3.0 * time, 2e-6, 6e-6) == pytest.approx(12e-6, rel=1e-9)


def test_span_mean_weighs_by_time():
    time = np.array([0, 1e-6, 1.1e-6, 4e-6])
    values = np.array([1.0, 1.0, 5.0, 5.0])
    expected = (1.0 * 1e-6 + 3.0 * 0.1e-6 + 5.0 * 2.9e-6) / 4e-6
    assert span_mean(time, values, 0, 4e-6) == pytest.approx(expected)


def test_span_mean_outside_record():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasurementError, match="outside the record"):
        span_mean(time, time, 0.5e-6, 2e-6)
