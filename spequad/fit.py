# ======================================================================
# fit.py  Model parameters from block testbench records
# ======================================================================

import math
from dataclasses import asdict, dataclass

import numpy as np
from scipy import optimize

from spequad.measure import MeasurementError, bandwidth, read_table

FULL_SCALE_V = 0.2
LEAST_STEPS  = 5
ADMITTANCE_HZ = 1e6


# ----------------------------------------------------------------------
# DC grid
# ----------------------------------------------------------------------

@dataclass
class Grid:
    x: np.ndarray
    y: np.ndarray
    out: np.ndarray


def read_grid(path):
    """x, y and out of a nested DC sweep written by wrdata."""
    names, data, _ = read_table(path)
    missing = [name for name in ("x", "y", "out") if name not in names[1:]]
    if missing:
        raise MeasurementError(f"{path}: no column {' '.join(missing)}")
    column = {name: data[:, names.index(name)] for name in ("x", "y", "out")}
    grid = Grid(column["x"], column["y"], column["out"])
    with_path(path, check_grid, grid)
    return grid


def with_path(path, function, *args):
    try:
        return function(*args)
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from None


def levels(values):
    """Distinct levels of a swept input, merged within 0.1 mV."""
    ordered = np.sort(values)
    keep = np.concatenate(([True], np.diff(ordered) > 1e-4))
    return ordered[keep]


def check_grid(grid):
    """A full rectangular grid over both signs of x and y."""
    x_levels, y_levels = levels(grid.x), levels(grid.y)
    for name, found in (("x", x_levels), ("y", y_levels)):
        if found.size < LEAST_STEPS:
            raise MeasurementError(
                f"{found.size} levels of {name}, at least {LEAST_STEPS} needed")
        if not (found[0] < 0 < found[-1]):
            raise MeasurementError(
                f"{name} spans {found[0]:.4g} to {found[-1]:.4g} V, not both signs")
        if abs(found[0] + found[-1]) > 1e-4:
            raise MeasurementError(
                f"{name} spans {found[0]:.4g} to {found[-1]:.4g} V, not symmetric about zero")
    if grid.out.size != x_levels.size * y_levels.size:
        raise MeasurementError(
            f"{grid.out.size} points for a grid of {x_levels.size} by {y_levels.size}")


def grid_point(grid, x, y):
    """Output at the grid point nearest to (x, y), within 1 mV."""
    distance = np.hypot(grid.x - x, grid.y - y)
    index = int(np.argmin(distance))
    if distance[index] > 1e-3:
        raise MeasurementError(f"no grid point at x = {x:.4g} V, y = {y:.4g} V")
    return float(grid.out[index])


def full_scale(grid, level=FULL_SCALE_V):
    """Output swing with both inputs at full-scale DC, as the demod bench forms it."""
    value = (grid_point(grid, level, level) - grid_point(grid, level, -level)
             - grid_point(grid, -level, level) + grid_point(grid, -level, -level)) / 4
    if value == 0:
        raise MeasurementError("full-scale output is exactly zero")
    return value


# ----------------------------------------------------------------------
# Transfer
# ----------------------------------------------------------------------

@dataclass
class Transfer:
    vq: float
    k: float
    ox: float
    oy: float
    c3: float

    def __call__(self, x, y):
        x, y = np.asarray(x), np.asarray(y)
        return (self.vq + self.k * (x - self.ox) * (y - self.oy)
                * (1 + self.c3 * (x * x + y * y)))

    def as_dict(self):
        return asdict(self)


def fit_transfer(grid):
    """Vq, K, ox, oy and c3 by least squares over the grid."""
    x, y, out = grid.x, grid.y, grid.out

    # start from the linear terms: a0 + a1 x + a2 y + a3 xy + a4 xy(x^2 + y^2)
    basis = np.column_stack([np.ones_like(x), x, y, x * y, x * y * (x * x + y * y)])
    a0, a1, a2, a3, a4 = np.linalg.lstsq(basis, out, rcond=None)[0]
    if abs(a3) * FULL_SCALE_V ** 2 < 1e-6:
        raise MeasurementError("no product term in the grid, so K has no value")
    start = [a0 - a1 * a2 / a3, a3, -a2 / a3, -a1 / a3, a4 / a3]

    def residual(values):
        return Transfer(*values)(x, y) - out

    solution = optimize.least_squares(residual, start, method="lm", xtol=1e-12, ftol=1e-12)
    if not solution.success:
        raise MeasurementError(f"transfer fit did not converge: {solution.message}")
    return Transfer(*(float(value) for value in solution.x))


# Terms of a full fourth-order polynomial in x and y: (power of x, power of y)
POWERS = [(i, total - i) for total in range(5) for i in range(total, -1, -1)]


def polynomial(grid):
    """Coefficients of every term up to fourth order, by least squares."""
    basis = np.column_stack([grid.x ** i * grid.y ** j for i, j in POWERS])
    coefficients = np.linalg.lstsq(basis, grid.out, rcond=None)[0]
    return dict(zip(POWERS, (float(value) for value in coefficients)))


def neglected_terms(grid, output_scale, level=FULL_SCALE_V):
    """Size at full scale, as a share of output_scale, of the terms that the model leaves out.

    The model holds 1, x, y, xy and x^3 y + x y^3 with one coefficient.
    It leaves out the even terms x^2 and y^2, the remaining fourth-order
    terms x^4, x^2 y^2 and y^4, and any difference between the x^3 y and
    x y^3 coefficients.
    """
    terms = polynomial(grid)
    share = {}
    for name, value in (
            ("x2", terms[(2, 0)] * level ** 2),
            ("y2", terms[(0, 2)] * level ** 2),
            ("x4", terms[(4, 0)] * level ** 4),
            ("x2y2", terms[(2, 2)] * level ** 4),
            ("y4", terms[(0, 4)] * level ** 4),
            ("x3y_less_xy3", (terms[(3, 1)] - terms[(1, 3)]) / 2 * level ** 4)):
        share[name] = abs(value / output_scale)
    return share


# ----------------------------------------------------------------------
# Frequency records
# ----------------------------------------------------------------------

def fit_pole(frequency, response):
    """One pole (Hz) and DC gain that hold the -3 dB frequency of a response.

    The x path lags far more at low frequency than its -3 dB frequency
    implies, so a pole fitted to the phase would lie near 2 MHz. The pole
    is set from the magnitude, and the lag is reported apart as a delay.
    """
    corner, gain_db = bandwidth(frequency, response)
    return float(corner), float(10 ** (gain_db / 20))


def phase_delay(frequency, response, at_hz):
    """Lag of a response at at_hz as a delay (s), from its unwrapped phase."""
    if not frequency[0] <= at_hz <= frequency[-1]:
        raise MeasurementError(
            f"{at_hz:.4g} Hz is outside the sweep ({frequency[0]:.4g} to {frequency[-1]:.4g} Hz)")
    phase = np.unwrap(np.angle(response))
    lag = -float(np.interp(at_hz, frequency, phase))
    return lag / (2 * math.pi * at_hz)


def input_capacitance(frequency, admittance, limit=ADMITTANCE_HZ):
    """Capacitance (F) of a pin from its admittance below limit."""
    inside = frequency <= limit
    if not np.count_nonzero(inside):
        raise MeasurementError(f"no admittance point at or below {limit:.4g} Hz")
    values = admittance[inside].imag / (2 * math.pi * frequency[inside])
    if np.any(values <= 0):
        raise MeasurementError("input admittance is not capacitive")
    return float(np.median(values))


def output_resistance(impedance):
    """Resistance (ohm) of the output at the lowest frequency."""
    value = float(impedance[0].real)
    if value <= 0:
        raise MeasurementError(f"output resistance is {value:.4g} ohm, not positive")
    return value
