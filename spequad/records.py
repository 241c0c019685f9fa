# ======================================================================
# records.py  Long records on the model, tables and plots
# ======================================================================

import argparse
import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from spequad import model
from spequad.fit import (FULL_SCALE_V, fit_transfer, full_scale, neglected_terms, polynomial,
                         read_grid)
from spequad.measure import (MeasurementError, read_points, read_waveform, resample,
                             whole_cycles)

TONE_AMPLITUDES = (0.05, 0.1, 0.15, 0.2, 0.25, 0.3)
CURVE_Y         = (-0.2, -0.1, 0.0, 0.1, 0.2)


def source_line(fit, target, model="Verilog-A model"):
    return (f"# written by python3 -m spequad.records ({target}), {model} fitted at "
            f"{fit['corner'] or 'an unnamed corner'} ({fit['vdd']:g} V, {fit['temp']:g} C)")


def write_table(path, comment, header, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(comment + "\n")
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def finish(figure, axis, title, path):
    axis.set_title(title, fontsize=9)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=8)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    plt.close(figure)


def phase_table(folder, columns):
    """Phases and the named outputs (V) of phases.csv in a model testbench run."""
    path = folder / "phases.csv"
    try:
        with open(path) as handle:
            rows = list(csv.DictReader(handle))
        data = np.array([[float(row["phase_deg"])]
                         + [float(row[column]) / 1e3 for column in columns] for row in rows])
    except FileNotFoundError:
        raise MeasurementError(f"{path}: file not found") from None
    except (KeyError, ValueError, TypeError) as error:
        raise MeasurementError(f"{path}: not a phase table ({error})") from None
    if not data.size:
        raise MeasurementError(f"{path}: no rows")
    return data[:, 0], [data[:, index + 1] for index in range(len(columns))]


def bench_phases(folder):
    """Phases and outputs (V) of the transistors from a model testbench run."""
    phases, (values,) = phase_table(folder, ("transistors_mv",))
    return phases, values


# ----------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------

def sweep(fit, run, work, docs, count):
    phases, values = model.phase_sweep(fit, work, count)
    fs = fit["figures"]["fs_mv"] / 1e3
    vq = fit["parameters"]["vq"]
    write_table(docs / "records" / "phase_sweep.csv", source_line(fit, "make phase-sweep"),
                ["phase_deg", "out_mv", "demodulated_over_fs"],
                [[f"{phase:g}", f"{value * 1e3:.3f}", f"{(value - vq) / fs:.4f}"]
                 for phase, value in zip(phases, values)])

    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.plot(phases, values * 1e3, label=f"model, {count} phases")
    measured_phases, measured = bench_phases(run)
    axis.plot(measured_phases, measured * 1e3, "o", label="transistors, extracted core")
    axis.set_xlabel("phase of x to y (deg)")
    axis.set_ylabel("demodulated out (mV)")
    axis.set_xticks(range(0, 361, 45))
    finish(figure, axis, "Demodulated output against phase, both inputs full scale, typical",
           docs / "figures" / "phase_sweep.png")
    half = int(np.argmin(np.abs(phases - 90)))
    return {"inphase_over_fs": (values[0] - vq) / fs,
            "quadrature_over_fs": (values[half] - vq) / fs}


def straightness(grid, level, fs):
    """Slope of out against x at y = level, and worst departure from that line (% of FS)."""
    row = np.abs(grid.y - level) < 1e-4
    if np.count_nonzero(row) < 3:
        raise MeasurementError(f"fewer than three grid points at y = {level:g} V")
    slope, offset = np.polyfit(grid.x[row], grid.out[row], 1)
    departure = grid.out[row] - (slope * grid.x[row] + offset)
    return float(slope), float(np.max(np.abs(departure)) / abs(fs) * 100)


def linearity(fit, run, work, docs, points):
    grid = model.linearity(fit, work, points)
    measured = read_grid(run / "transistors" / "grid.txt")

    # model record: the fit again, and its terms
    fs = full_scale(grid)
    refit = fit_transfer(grid)
    residual = refit(grid.x, grid.y) - grid.out
    terms = polynomial(grid)
    shares = neglected_terms(measured, full_scale(measured))
    rows = []
    for level in np.unique(np.round(measured.y, 4)):
        row = [f"{level * 1e3:.0f}"]
        for record in (grid, measured):
            gain, worst = straightness(record, level, fs)
            row += [f"{gain:.4f}", f"{worst:.3f}"]
        rows.append(row)
    write_table(docs / "records" / "linearity.csv", source_line(fit, "make linearity"),
                ["y_mv", "model_gain", "model_worst_pct", "transistor_gain",
                 "transistor_worst_pct"], rows)

    figure, axis = plt.subplots(figsize=(6, 3.2))
    for level in CURVE_Y:
        line = np.abs(grid.y - level) < 1e-4
        dots = np.abs(measured.y - level) < 1e-4
        if not np.any(line) or not np.any(dots):
            raise MeasurementError(f"no grid row at y = {level:g} V")
        order = np.argsort(grid.x[line])
        drawn = axis.plot(grid.x[line][order] * 1e3, grid.out[line][order] * 1e3,
                          label=f"y = {level * 1e3:+.0f} mV")
        axis.plot(measured.x[dots] * 1e3, measured.out[dots] * 1e3, "o", markersize=3,
                  color=drawn[0].get_color())
    axis.set_xlabel("x (mV, differential)")
    axis.set_ylabel("out (mV)")
    finish(figure, axis, "DC transfer, model (lines) and transistors (dots), typical",
           docs / "figures" / "dc_transfer.png")
    return {"model_fs_mv": fs * 1e3,
            "model_refit_worst_pct": float(np.max(np.abs(residual)) / abs(fs) * 100),
            "model_x2y2_per_v4": terms[(2, 2)],
            "transistor_quartic_pct": 100 * max(shares["x4"], shares["x2y2"], shares["y4"],
                                                shares["x3y_less_xy3"]),
            "transistor_even_pct": 100 * max(shares["x2"], shares["y2"])}


def spectrum(fit, run, work, docs, cycles):
    rows, results = [], {}
    for amplitude in TONE_AMPLITUDES:
        folder = work / f"amplitude_{amplitude * 1e3:.0f}mv"
        amplitudes, ratio = model.spectrum(fit, folder, cycles, amplitude)
        rows.append([f"{amplitude * 1e3:.0f}", f"{ratio * 100:.4f}"]
                    + [f"{value * 1e3:.5g}" for value in amplitudes])
        results[f"thd_{amplitude * 1e3:.0f}mv_pct"] = ratio * 100
        if abs(amplitude - FULL_SCALE_V) < 1e-9:
            full = amplitudes
    write_table(docs / "records" / "spectrum.csv", source_line(fit, "make spectrum"),
                ["x_peak_mv", "thd_pct"] + [f"h{index}_mv" for index in range(1, 11)], rows)

    # whole spectrum of the full-scale record
    wave = read_waveform(work / f"amplitude_{FULL_SCALE_V * 1e3:.0f}mv" / "tone.txt")
    period = 1 / model.TONE_HZ
    start, count = whole_cycles(wave.scale, period)
    samples, points = resample(wave.scale, wave.column("out"), start, period, count)
    lines = np.abs(np.fft.rfft(samples - samples.mean())) * 2 / samples.size
    frequency = np.arange(lines.size) / (count * period)
    shown = frequency <= 1.05e6
    level = 20 * np.log10(np.maximum(lines[shown] / full[0], 1e-9))

    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.plot(frequency[shown] / 1e6, level, linewidth=0.8,
              label=f"x 100 kHz, {FULL_SCALE_V * 1e3:.0f} mV peak, {count} cycles")
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("dBc")
    axis.set_ylim(-160, 5)
    finish(figure, axis, "x-path spectrum on the model, y at full scale, typical",
           docs / "figures" / "spectrum.png")
    return results


def polar(phases, outputs, quiescent):
    """Magnitude of (I, Q) and the phase of atan2(Q, I) less the applied phase (deg).

    I and Q are each channel's output less its own quiescent output. The
    phase error is wrapped into -180 to 180 degrees.
    """
    inphase = np.asarray(outputs["i"]) - quiescent["i"]
    quadrature = np.asarray(outputs["q"]) - quiescent["q"]
    magnitude = np.hypot(inphase, quadrature)
    error = np.degrees(np.arctan2(quadrature, inphase)) - np.asarray(phases)
    return magnitude, (error + 180) % 360 - 180


def iq_sweep(fit, run, work, docs, count):
    phases, outputs = model.iq_phase_sweep(fit, work, count)

    # I and Q are taken from the quiescent output at zero input, so that a
    # DC shift with the signals applied shows as magnitude and phase error.
    # The transistors' own quiescent outputs come from the testbench run.
    quiescent = {channel: model.loaded_quiescent(fit["channels"][channel]["parameters"],
                                                 fit["vdd"])
                 for channel in model.CHANNELS}
    magnitude, error = polar(phases, outputs, quiescent)
    write_table(docs / "records" / "iq_sweep.csv",
                source_line(fit, "make iq-sweep", "I/Q Verilog-A model"),
                ["phase_deg", "outi_mv", "outq_mv", "magnitude_mv", "phase_error_deg"],
                [[f"{phase:g}", f"{inphase * 1e3:.3f}", f"{quadrature * 1e3:.3f}",
                  f"{size * 1e3:.3f}", f"{offset:.4f}"]
                 for phase, inphase, quadrature, size, offset
                 in zip(phases, outputs["i"], outputs["q"], magnitude, error)])

    # transistors at the eight phases of the testbench run
    measured_phases, (measured_i, measured_q) = phase_table(
        run, ("transistors_i_mv", "transistors_q_mv"))
    measured_quiescent = {
        channel: read_points(run / f"channel_{channel}" / "grid_op.txt", ("out",))["out"]
        for channel in model.CHANNELS}
    measured_magnitude, measured_error = polar(
        measured_phases, {"i": measured_i, "q": measured_q}, measured_quiescent)

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.4), sharex=True)
    upper.plot(phases, magnitude * 1e3, label=f"model, {count} phases")
    upper.plot(measured_phases, measured_magnitude * 1e3, "o",
               label="transistors, extracted cores, 8 phases")
    upper.set_ylabel("sqrt(I^2 + Q^2) (mV)")
    lower.plot(phases, error)
    lower.plot(measured_phases, measured_error, "o")
    lower.grid(alpha=0.3)
    lower.set_xlabel("phase of x to yi (deg)")
    lower.set_ylabel("atan2(Q, I) less phase (deg)")
    lower.set_xticks(range(0, 361, 45))
    finish(figure, upper, f"I/Q model fitted at {fit['corner'] or 'an unnamed corner'}, "
           "x, yi and yq at full scale",
           docs / "figures" / "iq_sweep.png")
    return {"magnitude_mean_mv": float(np.mean(magnitude)) * 1e3,
            "magnitude_ripple_pct": float(np.ptp(magnitude) / np.mean(magnitude)) * 100,
            "phase_error_worst_deg": float(error[np.argmax(np.abs(error))]),
            "transistor_phase_error_worst_deg":
                float(measured_error[np.argmax(np.abs(measured_error))])}


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

RECORDS = {
    "sweep":     (sweep, "phase sweep; COUNT phases", 64),
    "linearity": (linearity, "DC grid; COUNT points a side", 41),
    "spectrum":  (spectrum, "x-path spectrum; COUNT tone cycles", 200),
    "iq-sweep":  (iq_sweep, "phase sweep of the I/Q model; COUNT phases", 64),
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m spequad.records")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, (_, what, count) in RECORDS.items():
        command = commands.add_parser(name, help=f"{what} on the model")
        command.add_argument("run", type=Path,
                             help="run folder of the model testbench, holding fit.json")
        command.add_argument("work", type=Path, help="folder for the model runs")
        command.add_argument("--docs", type=Path, default=model.ROOT / "doc",
                             help="folder for records/ and figures/")
        command.add_argument("--count", type=int, default=count)
    arguments = parser.parse_args(argv)

    record = RECORDS[arguments.command][0]
    try:
        fit = model.read_fit(arguments.run / "fit.json", pair=record is iq_sweep)
        results = record(fit, arguments.run, arguments.work, arguments.docs, arguments.count)
        for key, value in results.items():
            if not math.isfinite(value):
                raise MeasurementError(f"figure {key} is {value}")
    except (MeasurementError, model.SimulationError) as error:
        print(f"{parser.prog} {arguments.command}: {error}", file=sys.stderr)
        return 1
    for key, value in results.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
