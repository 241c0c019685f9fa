# ======================================================================
# plots.py  Datasheet plots from a signoff run folder
# ======================================================================

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from spequad.measure import MeasurementError, read_waveform

CORNERS = ("typical", "slow", "fast")


def finish(figure, axis, title, path):
    axis.set_title(title, fontsize=9)
    axis.legend()
    axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def demod(spec, out, source):
    figure, axis = plt.subplots(figsize=(6, 3.2))
    for name, label in (("demod_0.txt", "0 deg"), ("demod_90.txt", "90 deg")):
        wave = read_waveform(spec / "demod" / "typical" / name)
        axis.plot(wave.scale * 1e6, wave.column("out") * 1e3, label=label)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("out (mV)")
    finish(figure, axis, f"Demodulated output, full scale at 250 kHz, typical ({source})",
           out / "demod.png")


def response(wave):
    magnitude = np.hypot(wave.column("out_re"), wave.column("out_im"))
    return 20 * np.log10(magnitude / magnitude[0])


def bandwidth(spec, out, source, schematic=None):
    figure, axis = plt.subplots(figsize=(6, 3.2))
    for corner in CORNERS:
        wave = read_waveform(spec / "bandwidth" / corner / "bw.txt", scale="frequency")
        drawn = axis.semilogx(wave.scale, response(wave), label=f"{corner}, {source}")
        if schematic is not None:
            wave = read_waveform(schematic / "bandwidth" / corner / "bw.txt", scale="frequency")
            axis.semilogx(wave.scale, response(wave), linestyle="--",
                          color=drawn[0].get_color(), label=f"{corner}, schematic")
    axis.axhline(-3, color="grey", linewidth=0.8, linestyle="--")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain (dB, to 10 kHz)")
    axis.set_ylim(-20, 3)
    finish(figure, axis, "x-path response, y at full scale", out / "bandwidth.png")


def thd_amplitude(values, spectrum, out, amplitudes):
    """THD against x amplitude: transistors from a signoff values.csv, model from spectrum.csv."""
    measured = {}
    try:
        for row in csv.DictReader(open(values)):
            if row["row"] != "thd":
                continue
            corner, setting = row["where"].split()
            amplitude = float(setting.removeprefix("xamp="))
            measured.setdefault(corner, []).append((amplitude, float(row["value"])))
        model = [(float(row["x_peak_mv"]) / 1e3, float(row["thd_pct"]))
                 for row in csv.DictReader(line for line in open(spectrum)
                                           if not line.startswith("#"))]
    except FileNotFoundError as error:
        raise MeasurementError(f"{error.filename}: file not found") from None
    except (KeyError, ValueError) as error:
        raise MeasurementError(f"{values} or {spectrum}: unexpected row ({error})") from None
    if not measured or not model:
        raise MeasurementError(f"{values} or {spectrum}: no THD rows")

    figure, axis = plt.subplots(figsize=(6, 3.2))
    for corner in CORNERS:
        points = sorted(measured.get(corner, []))
        found = [amplitude for amplitude, _ in points]
        if found != sorted(amplitudes):
            raise MeasurementError(
                f"{values}: THD at {corner} for x of {found} V, not {sorted(amplitudes)} V")
        axis.plot([a * 1e3 for a, _ in points], [v for _, v in points], "o-",
                  label=f"{corner}, extracted core")
    axis.plot([a * 1e3 for a, _ in model], [v for _, v in model], "k--", label="model, typical")
    axis.axhline(2, color="grey", linewidth=0.8, linestyle=":")
    axis.set_xlabel("x amplitude (mV peak, differential)")
    axis.set_ylabel("THD (%)")
    finish(figure, axis, "THD against amplitude, x at 100 kHz, y at full scale",
           out / "thd_amplitude.png")


def startup(spec, out, source):
    figure, axis = plt.subplots(figsize=(6, 3.2))
    for corner in CORNERS:
        wave = read_waveform(spec / "startup" / corner / "startup.txt")
        axis.plot(wave.scale * 1e6, wave.column("iref") * 1e6, label=corner)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("reference current (uA)")
    finish(figure, axis, f"Reference after a 10 us supply ramp ({source})", out / "startup.png")


def wake(spec, out, source):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    for corner in CORNERS:
        folder = spec / "wake" / corner
        wave = read_waveform(folder / "wake.txt")
        output = read_waveform(folder / "wake_out.txt")
        top.plot(wave.scale * 1e6, wave.column("iref") * 1e6, label=corner)
        bottom.plot(output.scale * 1e6, output.column("out"), label=corner)
    top.set_ylabel("reference (uA)")
    bottom.set_ylabel("out (V)")
    bottom.set_xlabel("time (us)")
    bottom.legend()
    bottom.grid(alpha=0.3)
    finish(figure, top, f"pd high to 5 us, 35 to 55 us and for 300 ns at 85 us ({source})",
           out / "wake.png")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m spequad.plots")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("run", help="plots of a whole signoff run")
    run.add_argument("run", type=Path, help="signoff run folder, such as build/signoff/spequad")
    run.add_argument("out", type=Path, help="folder for the PNG files")
    run.add_argument("--source", default="schematic", help="netlist the run simulated")
    run.add_argument("--schematic", type=Path,
                     help="signoff folder of a schematic bandwidth run, drawn dashed")
    sweep = commands.add_parser("thd", help="THD against amplitude")
    sweep.add_argument("values", type=Path, help="values.csv of a thd run with --at xamp=...")
    sweep.add_argument("spectrum", type=Path, help="spectrum.csv of the model")
    sweep.add_argument("out", type=Path, help="folder for the PNG file")
    sweep.add_argument("--amplitudes", required=True,
                       type=lambda text: [float(value) for value in text.split(",")],
                       help="x amplitudes of the run, with commas between them")
    args = parser.parse_args(argv)

    args.out.mkdir(parents=True, exist_ok=True)
    try:
        if args.command == "thd":
            thd_amplitude(args.values, args.spectrum, args.out, args.amplitudes)
            return 0
        spec = args.run / "spec"
        demod(spec, args.out, args.source)
        bandwidth(spec, args.out, args.source,
                  args.schematic / "spec" if args.schematic else None)
        startup(spec, args.out, args.source)
        wake(spec, args.out, args.source)
    except MeasurementError as error:
        print(f"python3 -m spequad.plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
