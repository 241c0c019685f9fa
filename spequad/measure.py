# ======================================================================
# measure.py  Readers and signal measurements of bench outputs
# ======================================================================

import bisect
import math
from pathlib import Path

import numpy as np
from scipy import fft


class MeasurementError(Exception):
    """A bench output from which a figure cannot be formed."""


# ----------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------

class Waveform:
    """Columns of a wrdata file, looked up by vector name."""

    def __init__(self, path, names, data):
        self.path = path
        self.names = names
        self.data = data

    @property
    def scale(self):
        return self.data[:, 0]

    def column(self, name):
        if name not in self.names[1:]:
            raise MeasurementError(
                f"{self.path}: no column '{name}' (columns: {' '.join(self.names)})")
        return self.data[:, self.names.index(name)]


def _fields(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasurementError(f"{path}: file not found") from None
    except UnicodeDecodeError:
        raise MeasurementError(f"{path}: not a text file") from None
    except OSError as error:
        raise MeasurementError(f"{path}: cannot be read ({error.strerror})") from None

    lines = [(number, line.split())
             for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: empty file")
    return lines


def _number(path, number, field):
    try:
        value = float(field)
    except ValueError:
        raise MeasurementError(f"{path}: line {number}: '{field}' is not a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{path}: line {number}: value '{field}' is not finite")
    return value


def read_table(path, scale=None):
    """Names and rows of a wrdata file, its first column named scale if given."""
    lines = _fields(path)

    # header
    number, names = lines[0]
    if scale is not None and names[0] != scale:
        raise MeasurementError(
            f"{path}: line {number}: header starts with '{names[0]}', not '{scale}'")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise MeasurementError(f"{path}: column names repeated: {' '.join(repeated)}")

    # rows
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise MeasurementError(
                f"{path}: line {number}: {len(fields)} values for {len(names)} columns")
        rows.append([_number(path, number, field) for field in fields])
    if not rows:
        raise MeasurementError(f"{path}: no data rows below the header")
    return names, np.array(rows), lines


def read_waveform(path, scale="time"):
    """Read a file written by wrdata with wr_singlescale and wr_vecnames."""
    names, data, lines = read_table(path, scale)

    # scale order
    steps = np.diff(data[:, 0])
    backward = np.nonzero(steps < 0 if scale == "time" else steps <= 0)[0]
    if backward.size:
        row = lines[backward[0] + 2][0]
        raise MeasurementError(f"{path}: line {row}: {scale} does not increase")
    if scale == "frequency" and data[0, 0] <= 0:
        raise MeasurementError(f"{path}: frequency must be positive")
    return Waveform(Path(path), names, data)


def read_points(path, required=()):
    """Read 'name value' lines, as written by echo in a deck."""
    points = {}
    for number, fields in _fields(path):
        if len(fields) != 2:
            raise MeasurementError(
                f"{path}: line {number}: expected a name and one value, found {len(fields)} fields")
        name, field = fields
        if name in points:
            raise MeasurementError(f"{path}: line {number}: name '{name}' given twice")
        points[name] = _number(path, number, field)

    missing = [name for name in required if name not in points]
    if missing:
        raise MeasurementError(f"{path}: no entry for {' '.join(missing)}")
    return points


# ----------------------------------------------------------------------
# Whole cycles
# ----------------------------------------------------------------------

def whole_cycles(time, period, skip=1):
    """Start and count of the whole cycles left after the first skip cycles."""
    span = time[-1] - time[0]

    # wrdata keeps eight digits, so allow a hair of rounding at the end
    count = math.floor(span / period + 1e-6) - skip
    if count < 1:
        raise MeasurementError(
            f"{span / period:.3g} cycles of {period * 1e6:.4g} us in the record, "
            f"so no whole cycle is left after dropping {skip}")
    return time[0] + skip * period, count


def resample(time, values, start, period, cycles):
    """Uniform samples of the linear interpolant over whole cycles."""
    stop = start + cycles * period
    inside = np.count_nonzero((time >= start) & (time <= stop))
    points = 1024
    while points < 2 * inside / cycles and points < 65536:
        points *= 2
    grid = start + np.arange(cycles * points) * (period / points)
    return np.interp(grid, time, values), points


def cycle_mean(time, values, period, skip=1):
    start, cycles = whole_cycles(time, period, skip)
    samples, _ = resample(time, values, start, period, cycles)
    return float(samples.mean())


def harmonics(time, values, period, count=10, skip=1):
    """Peak amplitudes of harmonics 1 to count, over whole cycles."""
    start, cycles = whole_cycles(time, period, skip)
    samples, _ = resample(time, values, start, period, cycles)
    spectrum = fft.rfft(samples) / samples.size
    return 2 * np.abs(spectrum[cycles * np.arange(1, count + 1)])


def thd(amplitudes):
    """Distortion of harmonics 2 and up over the fundamental, as a ratio."""
    if amplitudes[0] == 0:
        raise MeasurementError("fundamental is zero")
    return float(math.sqrt(np.sum(amplitudes[1:] ** 2)) / amplitudes[0])


# ----------------------------------------------------------------------
# Frequency responses
# ----------------------------------------------------------------------

def _crossing(frequency, level, index, target):
    """Log frequency and fraction where level passes target before index."""
    fraction = (level[index - 1] - target) / (level[index - 1] - level[index])
    log_frequency = np.log10(frequency[index - 1:index + 1])
    return 10 ** (log_frequency[0] + fraction * (log_frequency[1] - log_frequency[0])), fraction


def _decibels(magnitude):
    return 20 * np.log10(np.maximum(magnitude, 1e-300))


def bandwidth(frequency, response):
    """-3 dB frequency and low-frequency gain (dB) of a response."""
    magnitude = np.abs(response)
    if magnitude[0] == 0:
        raise MeasurementError("response is zero at the lowest frequency")

    below = np.nonzero(magnitude < magnitude[0] / math.sqrt(2))[0]
    if not below.size:
        raise MeasurementError(
            f"response never falls 3 dB below its low-frequency value "
            f"within the sweep (up to {frequency[-1]:.4g} Hz)")

    level = _decibels(magnitude)
    corner, _ = _crossing(frequency, level, below[0], level[0] - 10 * math.log10(2))
    return float(corner), float(level[0])


def peak(frequency, response, low, high):
    """Frequency and magnitude of the largest sample of a response in a band."""
    # wrdata keeps eight digits, so the band edges get a hair of slack
    slack = 1e-6
    if frequency[0] > low * (1 + slack) or frequency[-1] < high * (1 - slack):
        raise MeasurementError(
            f"sweep covers {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, "
            f"not the whole band of {low:.4g} to {high:.4g} Hz")

    inside = (frequency >= low * (1 - slack)) & (frequency <= high * (1 + slack))
    magnitude = np.abs(response[inside])
    index = int(np.argmax(magnitude))
    if magnitude[index] == 0:
        raise MeasurementError("response is exactly zero over the whole band")
    return float(frequency[inside][index]), float(magnitude[index])


def middlebrook(vx, vy, iz):
    """Loop gain from a voltage and a current injection at one probe.

    vx and vy are the node voltages beside the probe source in the voltage
    run, and iz is the probe current, x to y, in the current run.
    """
    if np.any(vx == 0) or np.any(iz == 0):
        raise MeasurementError("probe gives vx or iz of exactly zero")
    voltage_gain = -vy / vx

    # Ti = iz/(1 - iz) is infinite when no current enters x, so the
    # combination is written in 1/Ti, which stays finite there.
    inverse_current_gain = (1 - iz) / iz
    denominator = 1 + (voltage_gain + 2) * inverse_current_gain
    if np.any(denominator == 0):
        raise MeasurementError("probe gives a singular loop gain")
    return (voltage_gain - inverse_current_gain) / denominator


def loop_margins(frequency, gain):
    """Unity-gain frequency, phase margin (deg) and DC loop gain (dB)."""
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasurementError(
            f"|T| is {magnitude[0]:.4g} at the lowest frequency, not above 1")

    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 90:
        raise MeasurementError(
            f"phase of T is {phase[0]:.1f} deg at the lowest frequency, "
            f"so the loop does not have negative feedback")

    below = np.nonzero(magnitude < 1)[0]
    if not below.size:
        raise MeasurementError(
            f"|T| never falls through 1 within the sweep (up to {frequency[-1]:.4g} Hz)")

    level = _decibels(magnitude)
    index = below[0]
    unity, fraction = _crossing(frequency, level, index, 0.0)
    crossing_phase = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
    return float(unity), float(180 + crossing_phase), float(level[0])


# ----------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------

def settle_time(time, values, final, band=0.01, tolerance=None):
    """Time of the last sample outside final +- band, and whether it settled.

    band is relative to final; tolerance, where given, is an absolute band
    in its place. A quantity that is outside its band at the last sample
    has not settled.
    """
    if tolerance is None:
        if final == 0:
            raise MeasurementError("working value is zero, so it has no relative band")
        tolerance = band * abs(final)
    if tolerance <= 0:
        raise MeasurementError(f"settling band {tolerance:.4g} is not positive")
    outside = np.nonzero(np.abs(values - final) > tolerance)[0]
    if not outside.size:
        return float(time[0]), True
    return float(time[outside[-1]]), bool(outside[-1] != values.size - 1)


def level_edges(time, values):
    """Crossings of values through the middle of their swing.

    Each edge is (time, rising), with its time interpolated between the
    samples on both sides.
    """
    middle = (np.max(values) + np.min(values)) / 2
    high = values > middle
    edges = []
    for index in np.nonzero(high[1:] != high[:-1])[0]:
        t0, t1 = time[index], time[index + 1]
        v0, v1 = values[index], values[index + 1]
        edges.append((float(t0 + (middle - v0) / (v1 - v0) * (t1 - t0)), bool(high[index + 1])))
    return edges


def span_mean(time, values, start, stop):
    """Time-weighted mean of values from start to stop."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(
            f"span {start * 1e6:.4g} to {stop * 1e6:.4g} us lies outside the record")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    level = np.interp(grid, time, values)
    return float(np.sum((level[1:] + level[:-1]) / 2 * np.diff(grid)) / (stop - start))


# ----------------------------------------------------------------------
# Noise totals
# ----------------------------------------------------------------------

class NoiseTotals:
    """Integrated noise of a .noise run: whole circuit and each generator."""

    def __init__(self, input_total, output_total, generators):
        self.input_total = input_total
        self.output_total = output_total
        self.generators = generators


def noise_totals(path):
    """Read 'name = value' lines printed from the noise2 plot.

    Generator names hold spaces (r3_cmc resistors) and the kit repeats
    some of them, so a repeated name keeps its first value.
    """
    values = {}
    for number, fields in _fields(path):
        line = " ".join(fields)
        if " = " not in line:
            raise MeasurementError(f"{path}: line {number}: no 'name = value'")
        name, field = line.rsplit(" = ", 1)
        values.setdefault(name, _number(path, number, field))

    missing = [name for name in ("inoise_total", "onoise_total") if name not in values]
    if missing:
        raise MeasurementError(f"{path}: no entry for {' '.join(missing)}")
    prefix = "onoise_total_"
    generators = {name[len(prefix):]: value for name, value in values.items()
                  if name.startswith(prefix)}
    if not generators:
        raise MeasurementError(f"{path}: no generator totals")
    return NoiseTotals(values["inoise_total"], values["onoise_total"], generators)


def resistor_share(totals):
    """Share of the output noise power from r3_cmc resistors, and their count.

    A device is a name that other generators extend with '_' or ' '. A
    resistor is a device with a 'resistance thermal noise' generator.
    """
    names = sorted(totals.generators)
    devices = {}
    for name in names:
        start = bisect.bisect_right(names, name)
        for other in names[start:]:
            if not other.startswith(name):
                break
            if other[len(name)] in ("_", " "):
                devices.setdefault(name, []).append(other)
    # a device's own generators are not devices of their own
    parts = {part for members in devices.values() for part in members}
    devices = {name: members for name, members in devices.items() if name not in parts}
    if not devices:
        raise MeasurementError("no device totals among the generators")

    power = sum(totals.generators[name] ** 2 for name in devices)
    if power <= 0:
        raise MeasurementError("device noise totals are all zero")
    resistors = [name for name, members in devices.items()
                 if any("resistance thermal noise" in member for member in members)]
    share = sum(totals.generators[name] ** 2 for name in resistors) / power
    return float(share), len(resistors)
