# ======================================================================
# post.py  Figures of each testbench from its run folder
# ======================================================================

import argparse
import math
import os
import sys
from contextlib import contextmanager
from pathlib import Path

import numpy as np

from spequad.measure import (MeasurementError, bandwidth, cycle_mean, harmonics,
                             level_edges, loop_margins, middlebrook, noise_totals, peak,
                             read_points, read_waveform, resistor_share, settle_time,
                             span_mean, thd)

CARRIER_HZ      = 250e3
THD_TONE_HZ     = 100e3
HARMONICS       = 10
FEEDTHROUGH_PCT = 5
QUADRATURE_DB   = 30
SETTLE_BAND     = 0.01
IREF_LOW        = 0.5
IREF_HIGH       = 2.0
NOISE_HZ        = CARRIER_HZ
VCG_LOW_HZ      = 10e3
VCG_HIGH_HZ     = 100e6
SETTLE_CYCLES   = 1
AVERAGE_CYCLES  = 2
PD_SETTLED_S    = 10e-6
PD_AVERAGE_S    = 5e-6
PD_GUARD_S      = 50e-9

CORNERS         = ("pp", "pn", "np", "nn")
HARMONIC_CASES  = ("h2_0", "h2_90", "h3_0", "h3_90", "h3_180", "h3_270")
ERROR_CASES     = ("h2_0", "h3_0", "h3_180")
ERROR_CYCLES    = 1
IQ_PHASES       = (0, 45, 90, 135)


@contextmanager
def blame(path):
    """Name the file in an error raised by a measurement on its data."""
    try:
        yield
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from None


def full_scale(points):
    return (points["pp"] - points["pn"] - points["np"] + points["nn"]) / 4


def phasor(wave, name):
    """Complex AC column from its name_re and name_im columns."""
    return wave.column(f"{name}_re") + 1j * wave.column(f"{name}_im")


def wave_mean(path, column, period):
    wave = read_waveform(path)
    values = wave.column(column)
    with blame(path):
        return cycle_mean(wave.scale, values, period)


class Result:
    def __init__(self):
        self.figures = []
        self.warnings = []

    def add(self, name, value):
        self.figures.append((name, value))


# ----------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------

def demod(folder):
    result = Result()
    points_path = folder / "demod_points.txt"
    points = read_points(points_path, CORNERS + ("zero", "vdd"))
    fs = full_scale(points)
    zero = points["zero"]

    inphase = wave_mean(folder / "demod_0.txt", "out", 1 / CARRIER_HZ) - zero
    quadrature = wave_mean(folder / "demod_90.txt", "out", 1 / CARRIER_HZ) - zero

    if fs == 0:
        raise MeasurementError(f"{points_path}: full-scale output is exactly zero")
    if quadrature == 0:
        raise MeasurementError(
            f"{folder / 'demod_90.txt'}: quadrature output is exactly zero, so rejection has no value")

    result.add("fs_mv", fs * 1e3)
    result.add("quiescent_mv", zero * 1e3)
    result.add("quiescent_offset_mv", (zero - points["vdd"] / 2) * 1e3)
    result.add("inphase_mv", inphase * 1e3)
    result.add("inphase_ratio", inphase / fs)
    result.add("quadrature_mv", quadrature * 1e3)
    rejection = 20 * math.log10(abs(inphase) / abs(quadrature))
    result.add("quadrature_rejection_db", rejection)
    result.add("quadrature_pass", 1 if rejection >= QUADRATURE_DB else 0)
    return result


def carrier_change(path, zero, average_cycles=AVERAGE_CYCLES):
    """Mean output less zero over the averaged carrier cycles."""
    wave = read_waveform(path)

    # Taking zero off before the mean keeps an output that never moved
    # at exactly zero, which a mean taken first would round away from.
    values = wave.column("out") - zero
    span = wave.scale[-1] - wave.scale[0]
    needed = (SETTLE_CYCLES + average_cycles) / CARRIER_HZ

    # wrdata rounds the last time point, so allow a hair at the end
    if span < needed * (1 - 1e-6):
        raise MeasurementError(
            f"{path}: record spans {span * 1e6:.4g} us, "
            f"short of the {needed * 1e6:.4g} us of settling and averaging")
    with blame(path):
        return cycle_mean(wave.scale, values, 1 / CARRIER_HZ, SETTLE_CYCLES)


def harmonic_changes(folder, cases, average_cycles=AVERAGE_CYCLES):
    """In-phase output and each case's DC change against the carrier alone, in V."""
    points = read_points(folder / "harmonic_points.txt", ("zero",))
    zero = points["zero"]

    inphase_path = folder / "harmonic_inphase.txt"
    inphase = carrier_change(inphase_path, zero, average_cycles)
    if inphase == 0:
        raise MeasurementError(f"{inphase_path}: in-phase output is exactly zero")

    carrier = carrier_change(folder / "harmonic_carrier.txt", zero, average_cycles)
    changes = {case: carrier_change(folder / f"harmonic_{case}.txt", zero, average_cycles) - carrier
               for case in cases}
    return inphase, carrier, changes


def harmonic(folder):
    """Even and odd parts of x at two and three times the carrier, and the worst phase.

    At three times the carrier the change is E + A cos(phase) + B sin(phase),
    at twice it is E2 + A2 sin(phase).
    """
    result = Result()
    inphase, carrier, changes = harmonic_changes(folder, HARMONIC_CASES)
    result.add("inphase_mv", inphase * 1e3)
    result.add("carrier_mv", carrier * 1e3)
    for case, change in changes.items():
        result.add(f"{case}_mv", change * 1e3)

    # third harmonic
    even = (changes["h3_0"] + changes["h3_90"] + changes["h3_180"] + changes["h3_270"]) / 4
    odd = (changes["h3_0"] - changes["h3_180"]) / 2
    odd_quadrature = (changes["h3_90"] - changes["h3_270"]) / 2
    worst_h3 = abs(even) + math.hypot(odd, odd_quadrature)
    phase = math.degrees(math.atan2(odd_quadrature, odd)) + (180 if even < 0 else 0)
    result.add("h3_even_mv", even * 1e3)
    result.add("h3_odd_mv", odd * 1e3)
    result.add("h3_quadrature_mv", odd_quadrature * 1e3)
    result.add("h3_worst_mv", worst_h3 * 1e3)
    result.add("h3_worst_phase_deg", phase % 360)

    # second harmonic
    even_h2 = changes["h2_0"]
    odd_h2 = changes["h2_90"] - changes["h2_0"]
    worst_h2 = abs(even_h2) + abs(odd_h2)
    result.add("h2_even_mv", even_h2 * 1e3)
    result.add("h2_odd_mv", odd_h2 * 1e3)
    result.add("h2_worst_mv", worst_h2 * 1e3)

    # The fitted worst phase bounds each measured case, except for the
    # small spread of E between its two estimates, so both are counted.
    worst = max([worst_h3, worst_h2] + [abs(change) for change in changes.values()])
    if worst == 0:
        raise MeasurementError(
            f"{folder}: DC output change is exactly zero in every case, so rejection has no value")
    result.add("harmonic_rejection_db", 20 * math.log10(abs(inphase) / worst))
    return result


def harmonic_error(folder):
    """Largest harmonic DC over the in-phase output, in %, from the short mismatch runs."""
    result = Result()
    inphase, _, changes = harmonic_changes(folder, ERROR_CASES, ERROR_CYCLES)
    result.add("inphase_mv", inphase * 1e3)
    for case, change in changes.items():
        result.add(f"{case}_mv", change * 1e3)
    worst = max(abs(change) for change in changes.values())
    result.add("harmonic_error_pct", 100 * worst / abs(inphase))
    return result


def supply(folder):
    result = Result()
    path = folder / "supply.txt"
    current = wave_mean(path, "idd", 1 / CARRIER_HZ)
    if current < 0:
        raise MeasurementError(
            f"{path}: mean supply current is {current:.4g} A, negative, "
            f"so idd is likely taken with the wrong sign")
    result.add("idd_ua", current * 1e6)
    return result


def thd_bench(folder):
    result = Result()
    path = folder / "thd.txt"
    wave = read_waveform(path)
    values = wave.column("out")
    with blame(path):
        amplitudes = harmonics(wave.scale, values, 1 / THD_TONE_HZ, HARMONICS)
        ratio = thd(amplitudes)
    result.add("thd_pct", ratio * 100)
    result.add("fund_mv", amplitudes[0] * 1e3)
    return result


def bandwidth_bench(folder):
    result = Result()
    path = folder / "bw.txt"
    wave = read_waveform(path, scale="frequency")
    response = phasor(wave, "out")
    with blame(path):
        corner, gain = bandwidth(wave.scale, response)
    result.add("bw_mhz", corner / 1e6)
    result.add("gain_db", gain)
    return result


def vcg_signal(folder):
    result = Result()
    path = folder / "vcg.txt"
    wave = read_waveform(path, scale="frequency")
    response = phasor(wave, "vcg")
    with blame(path):
        frequency, gain = peak(wave.scale, response, VCG_LOW_HZ, VCG_HIGH_HZ)
    result.add("vcg_gain", gain)
    result.add("vcg_peak_mhz", frequency / 1e6)
    return result


def stability(folder):
    result = Result()
    path = folder / "stb.txt"
    wave = read_waveform(path, scale="frequency")
    vx, vy, iz = (phasor(wave, name) for name in ("vx", "vy", "iz"))
    with blame(path):
        unity, margin, dc_gain = loop_margins(wave.scale, middlebrook(vx, vy, iz))
    result.add("phase_margin_deg", margin)
    result.add("ugf_mhz", unity / 1e6)
    result.add("dc_loop_gain_db", dc_gain)
    return result


def feedthrough(folder):
    result = Result()
    path = folder / "ft_points.txt"
    points = read_points(path, CORNERS + ("zero", "xp", "xn", "yp", "yn"))
    fs = full_scale(points)
    if fs <= 0:
        raise MeasurementError(f"{path}: full-scale output is {fs:.4g} V, not positive")

    zero = points["zero"]
    result.add("fs_mv", fs * 1e3)
    shares = {}
    for line in ("x", "y"):
        worst = max(abs(points[f"{line}p"] - zero), abs(points[f"{line}n"] - zero))
        shares[line] = worst / fs * 100
        result.add(f"{line}_ft_pct", shares[line])
    for line in ("x", "y"):
        result.add(f"{line}_pass", 1 if shares[line] < FEEDTHROUGH_PCT else 0)
    return result


def reference_working(path, required=()):
    """Working values of a run, with its reference current in the design state."""
    working = read_points(path, ("iref", "iref_design") + tuple(required))
    design = working.pop("iref_design")
    if design <= 0:
        raise MeasurementError(f"{path}: iref_design is {design:.4g} A, not positive")
    iref = working["iref"]
    if not IREF_LOW * design <= iref <= IREF_HIGH * design:
        raise MeasurementError(
            f"{path}: reference rests in a wrong state "
            f"(iref {iref:.4g} A against iref_design {design:.4g} A)")
    return working


def startup(folder):
    result = Result()
    op_path = folder / "startup_op.txt"
    wave_path = folder / "startup.txt"
    working = reference_working(op_path)

    # watched quantities
    wave = read_waveform(wave_path)
    unknown = [name for name in wave.names[1:] if name not in working]
    if unknown:
        raise MeasurementError(
            f"{wave_path}: no working value in {op_path.name} for {' '.join(unknown)}")
    time = wave.scale
    worst = time[0]
    for name, final in working.items():
        values = wave.column(name)
        with blame(f"{wave_path}: {name}"):
            settled_at, settled = settle_time(time, values, final, SETTLE_BAND)
        worst = max(worst, settled_at)
        if not settled:
            result.warnings.append(
                f"{wave_path}: {name} never settled (last sample {values[-1]:.4g}, "
                f"working value {final:.4g})")

    # An unsettled quantity needs no override, because its last sample
    # outside the band is the last sample of the record.
    result.add("settle_us", worst * 1e6)
    result.add("settled", 0 if result.warnings else 1)
    result.add("iref_ua", working["iref"] * 1e6)
    return result


def wake(folder):
    """Supply current in power-down and the time to wake from each pd fall."""
    result = Result()
    op_path = folder / "wake_op.txt"
    wave_path = folder / "wake.txt"
    out_path = folder / "wake_out.txt"
    working = reference_working(op_path)
    wave = read_waveform(wave_path)
    outputs = read_waveform(out_path)
    time = wave.scale
    if outputs.scale.size != time.size or not np.allclose(outputs.scale, time, rtol=0, atol=1e-12):
        raise MeasurementError(f"{out_path}: time points differ from those of {wave_path.name}")

    # bias lines in a band of their own working value, outputs in 1 % of FS
    watched = []
    for name in wave.names[1:]:
        if name in ("idd", "iload", "pd"):
            continue
        if name not in working:
            raise MeasurementError(f"{wave_path}: no working value in {op_path.name} for {name}")
        watched.append((name, wave.column(name), working[name], None))
    for name in outputs.names[1:]:
        points = {corner: working.get(f"{name}_{corner}") for corner in CORNERS}
        missing = [f"{name}_{corner}" for corner, value in points.items() if value is None]
        if name not in working or missing:
            raise MeasurementError(
                f"{out_path}: no working value or full-scale point in {op_path.name} "
                f"for {' '.join([name] * (name not in working) + missing)}")
        fs = full_scale(points)
        if fs <= 0:
            raise MeasurementError(f"{op_path}: full-scale output of {name} is {fs:.4g} V, not positive")
        result.add(f"fs_{name}_mv", fs * 1e3)
        watched.append((name, outputs.column(name), working[name], SETTLE_BAND * fs))
    if not watched:
        raise MeasurementError(f"{wave_path}: no bias line or output to watch")

    # pd intervals between its edges
    edges = level_edges(time, wave.column("pd"))
    falls = [index for index, (_, rising) in enumerate(edges) if not rising]
    if not falls:
        raise MeasurementError(f"{wave_path}: pd never falls")
    bounds = [edge for edge, _ in edges] + [float(time[-1])]

    # Power-down current at the end of each interval entered from
    # operation, not of the first, which starts from an operating point.
    # Windows end shortly before the next edge, because the circuit reacts
    # before pd reaches the middle of its swing. Current that the outputs
    # draw from their load adds to the supply's, while current that they
    # give to the load has come from vdd already.
    supply, load = [], []
    idd = wave.column("idd")
    iload = wave.column("iload")
    for index, (start, rising) in enumerate(edges):
        stop = bounds[index + 1] - PD_GUARD_S
        if rising and stop - start >= PD_SETTLED_S + PD_AVERAGE_S:
            with blame(wave_path):
                supply.append(span_mean(time, idd, stop - PD_AVERAGE_S, stop))
                load.append(span_mean(time, iload, stop - PD_AVERAGE_S, stop))
    if not supply:
        raise MeasurementError(
            f"{wave_path}: no power-down entered from operation lasts "
            f"{(PD_SETTLED_S + PD_AVERAGE_S) * 1e6:.4g} us")
    drawn = [vdd + max(output, 0.0) for vdd, output in zip(supply, load)]
    result.add("pd_idd_ua", max(supply) * 1e6)
    result.add("pd_load_ua", max(load, key=abs) * 1e6)
    result.add("pd_current_ua", max(drawn) * 1e6)

    # wake from each fall
    worst = 0.0
    for count, index in enumerate(falls, 1):
        start, stop = bounds[index], bounds[index + 1]
        if index + 1 < len(edges):
            stop -= PD_GUARD_S
        window = (time >= start) & (time <= stop)
        slowest = 0.0
        for name, values, final, tolerance in watched:
            with blame(f"{wave_path}: {name}"):
                settled_at, settled = settle_time(
                    time[window], values[window], final, SETTLE_BAND, tolerance)
            slowest = max(slowest, settled_at - start)
            if not settled:
                result.warnings.append(
                    f"{wave_path}: {name} never settled after pd fell at {start * 1e6:.4g} us "
                    f"(last sample {values[window][-1]:.4g}, working value {final:.4g})")
        result.add(f"wake_{count}_us", slowest * 1e6)
        worst = max(worst, slowest)

    result.add("wake_us", worst * 1e6)
    result.add("settled", 0 if result.warnings else 1)
    result.add("iref_ua", working["iref"] * 1e6)
    return result


def noise(folder):
    result = Result()
    path = folder / "noise.txt"
    wave = read_waveform(path, scale="frequency")
    frequency = wave.scale
    if not frequency[0] <= NOISE_HZ <= frequency[-1]:
        raise MeasurementError(f"{path}: sweep does not reach {NOISE_HZ:.4g} Hz")
    density = float(np.interp(NOISE_HZ, frequency, wave.column("in_density")))

    totals_path = folder / "noise_totals.txt"
    totals = noise_totals(totals_path)
    with blame(totals_path):
        share, count = resistor_share(totals)
    result.add("in_density_nv", density * 1e9)
    result.add("in_total_uv", totals.input_total * 1e6)
    result.add("out_total_uv", totals.output_total * 1e6)
    result.add("rppd_share_pct", share * 100)
    result.add("rppd_count", count)
    return result


# ----------------------------------------------------------------------
# Benches of the demodulator pair
# ----------------------------------------------------------------------

def pair_means(path, zero_i, zero_q):
    """Cycle means of outi and outq less their quiescent values."""
    wave = read_waveform(path)
    with blame(path):
        outi = cycle_mean(wave.scale, wave.column("outi"), 1 / CARRIER_HZ)
        outq = cycle_mean(wave.scale, wave.column("outq"), 1 / CARRIER_HZ)
    return outi - zero_i, outq - zero_q


def rejection_db(wanted, unwanted, path):
    if wanted == 0 or unwanted == 0:
        raise MeasurementError(f"{path}: an output is exactly zero, so rejection has no value")
    return 20 * math.log10(abs(wanted) / abs(unwanted))


def wrapped_degrees(angle):
    return (angle + 180) % 360 - 180


def channel_terms(outputs):
    """Cosine, sine and constant terms of one output over IQ_PHASES.

    A cos(2 phase) term from x^2 y^2 is solved for as well and dropped,
    because it vanishes at 45 and 135 degrees, where only the constant
    turns the angle.
    """
    angles = np.radians(IQ_PHASES)
    basis = np.column_stack((np.cos(angles), np.sin(angles), np.ones(len(angles)),
                             np.cos(2 * angles)))
    cos_term, sin_term, constant, _ = np.linalg.solve(basis, np.asarray(outputs))
    return cos_term, sin_term, constant


def iq_demod(folder):
    result = Result()
    points = read_points(folder / "iq_points.txt", ("zero_i", "zero_q", "vdd"))
    outputs = {phase: pair_means(folder / f"iq_{phase}.txt", points["zero_i"], points["zero_q"])
               for phase in IQ_PHASES}

    # each channel against its own carrier
    inphase_i = outputs[0][0]
    inphase_q = outputs[90][1]
    result.add("inphase_i_mv", inphase_i * 1e3)
    result.add("inphase_q_mv", inphase_q * 1e3)
    result.add("inphase_mv", min(inphase_i, inphase_q) * 1e3)
    rejection_i = rejection_db(inphase_i, outputs[90][0], folder / "iq_90.txt")
    rejection_q = rejection_db(inphase_q, outputs[0][1], folder / "iq_0.txt")
    result.add("rejection_i_db", rejection_i)
    result.add("rejection_q_db", rejection_q)
    result.add("quadrature_rejection_db", min(rejection_i, rejection_q))

    # angle of the pair's output against the applied phase
    errors = {}
    for phase in (45, 135):
        outi, outq = outputs[phase]
        if outi == 0 and outq == 0:
            raise MeasurementError(f"{folder / f'iq_{phase}.txt'}: both outputs are exactly zero")
        error = wrapped_degrees(math.degrees(math.atan2(outq, outi)) - phase)
        result.add(f"phase_error_{phase}_deg", error)
        errors[phase] = error
    result.add("phase_error_deg", max(errors.values(), key=abs))

    # 135-degree error split into the lag of x and the even-term constants
    _, _, even_i = channel_terms([outputs[phase][0] for phase in IQ_PHASES])
    _, _, even_q = channel_terms([outputs[phase][1] for phase in IQ_PHASES])
    outi, outq = outputs[135]
    lag = wrapped_degrees(math.degrees(math.atan2(outq - even_q, outi - even_i)) - 135)
    result.add("even_i_mv", even_i * 1e3)
    result.add("even_q_mv", even_q * 1e3)
    result.add("phase_lag_135_deg", lag)
    result.add("phase_even_135_deg", errors[135] - lag)
    result.add("quiescent_i_mv", points["zero_i"] * 1e3)
    result.add("quiescent_q_mv", points["zero_q"] * 1e3)
    return result


def iq_balance(folder):
    result = Result()
    path = folder / "balance_points.txt"
    names = ("zero_i", "zero_q", "vdd") + tuple(f"{channel}_{corner}" for channel in "iq"
                                                 for corner in CORNERS)
    points = read_points(path, names)
    scales = {}
    for channel in "iq":
        scales[channel] = full_scale({corner: points[f"{channel}_{corner}"] for corner in CORNERS})
        result.add(f"fs_{channel}_mv", scales[channel] * 1e3)

    # An inverted or dead Q channel must give a balance that fails its
    # row, so only a zero I scale, which leaves no ratio, is an error.
    if scales["i"] == 0:
        raise MeasurementError(f"{path}: full-scale output of channel I is exactly zero")
    result.add("gain_balance_pct", (scales["q"] / scales["i"] - 1) * 100)
    for channel in "iq":
        result.add(f"quiescent_offset_{channel}_mv",
                   (points[f"zero_{channel}"] - points["vdd"] / 2) * 1e3)
    return result


def crosstalk(folder):
    result = Result()
    points = read_points(folder / "crosstalk_points.txt", ("zero_i", "zero_q"))
    _, quiet = pair_means(folder / "crosstalk_off.txt", points["zero_i"], points["zero_q"])
    inphase, driven = pair_means(folder / "crosstalk_on.txt", points["zero_i"], points["zero_q"])
    if inphase <= 0:
        raise MeasurementError(
            f"{folder / 'crosstalk_on.txt'}: in-phase output of channel I is "
            f"{inphase * 1e3:.4g} mV, not positive")
    result.add("inphase_i_mv", inphase * 1e3)
    result.add("outq_change_mv", (driven - quiet) * 1e3)
    result.add("crosstalk_pct", abs(driven - quiet) / inphase * 100)
    return result


BENCHES = {
    "demod":          demod,
    "harmonic":       harmonic,
    "harmonic_error": harmonic_error,
    "supply":         supply,
    "thd":            thd_bench,
    "bandwidth":      bandwidth_bench,
    "vcg_signal":     vcg_signal,
    "stability":      stability,
    "feedthrough":    feedthrough,
    "startup":        startup,
    "wake":           wake,
    "noise":          noise,
    "iq_demod":       iq_demod,
    "iq_balance":     iq_balance,
    "crosstalk":      crosstalk,
}


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def format_value(value):
    if isinstance(value, int):
        return str(value)
    return f"{value:.7g}"


def run_folder(option):
    """SIGNOFF_DIR when set, else --dir, else the current folder."""
    return Path(os.environ.get("SIGNOFF_DIR") or option or ".")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m spequad.post",
        description="Print the figures of one testbench run as 'name = number' lines.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", help="run folder when SIGNOFF_DIR is not set")
    arguments = parser.parse_args(argv)

    folder = run_folder(arguments.dir)
    try:
        if not folder.is_dir():
            raise MeasurementError(f"{folder}: run folder not found")
        result = BENCHES[arguments.bench](folder)
        for name, value in result.figures:
            if not np.isfinite(value):
                raise MeasurementError(f"{folder}: figure {name} is {value}")
    except MeasurementError as error:
        print(f"{parser.prog} {arguments.bench}: {error}", file=sys.stderr)
        return 1

    for warning in result.warnings:
        print(f"{parser.prog} {arguments.bench}: {warning}", file=sys.stderr)
    for name, value in result.figures:
        print(f"{name} = {format_value(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
