# ======================================================================
# model.py  Model testbench, fit and records of the Verilog-A model
# ======================================================================

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from spequad.fit import (FULL_SCALE_V, fit_pole, fit_transfer, full_scale, phase_delay,
                         input_capacitance, neglected_terms, output_resistance, read_grid)
from spequad.measure import (MeasurementError, cycle_mean, harmonics, read_points,
                             read_waveform, thd)

ROOT     = Path(__file__).resolve().parents[1]
DECKS    = ROOT / "benches" / "model"
TOP      = ROOT / "spice" / "spequad.spice"
OSDI     = ROOT / "build" / "model" / "spequad.osdi"

CARRIER_HZ   = 250e3
TONE_HZ      = 100e3
LOAD_OHM     = 100e3
BENCH_PHASES = 8
GRID_STEP_V  = 0.02
PHASE_CYCLES = 3
FAILURES     = ("timestep too small", "aborted", "checkvalid", "not available")


class SimulationError(Exception):
    """An ngspice run that failed or left no record."""


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

def run_deck(folder, deck):
    """Run benches/model/DECK.sp in folder, with its log beside it."""
    shutil.copy(DECKS / f"{deck}.sp", folder / f"{deck}.sp")
    log = folder / f"{deck}.log"
    try:
        finished = subprocess.run(["ngspice", "-b", f"{deck}.sp", "-o", log.name], cwd=folder,
                                  stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL,
                                  stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on the path") from None
    # ngspice exits 0 after a failed analysis or a missing vector, so the
    # log is searched for their messages as well
    text = log.read_text(errors="replace") if log.exists() else ""
    errors = [line for line in text.splitlines()
              if line.lower().startswith("error") or any(mark in line.lower() for mark in FAILURES)]
    if finished.returncode != 0 or errors:
        first = errors[0] if errors else f"exit status {finished.returncode}"
        raise SimulationError(f"{log}: {first}")


def write_settings(folder, lo, hi, step, count):
    (folder / "sweep.inc").write_text(
        f".csparam lo = {lo:.6g}\n.csparam hi = {hi:.6g}\n.csparam step = {step:.6g}\n")
    (folder / "phases.inc").write_text(f".csparam count = {count}\n")


def subcircuits(path):
    text = Path(path).read_text()
    return set(re.findall(r"^\s*\.subckt\s+(\S+)", text, re.IGNORECASE | re.MULTILINE))


def top_netlist(netlist):
    """spequad.spice with its includes of cells that the netlist defines left out."""
    given = subcircuits(netlist)
    lines = []
    for line in TOP.read_text().splitlines():
        match = re.match(r"^\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match:
            included = ROOT / match.group(1).strip("'\"")
            if subcircuits(included) <= given:
                line = f"* {line.strip()} (given by the netlist)"
            else:
                line = f".include {included}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def transistor_dut(folder, header, netlist):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "spequad_top.spice").write_text(top_netlist(netlist))
    (folder / "dut.inc").write_text(
        f".include {header}\n.include {netlist}\n.include spequad_top.spice\n"
        "xdut vdd 0 xp xn yp yn out spequad\n")


def model_dut(folder, parameters, vdd, temp):
    folder.mkdir(parents=True, exist_ok=True)
    values = " ".join(f"{name}={value:.9g}" for name, value in parameters.items())
    (folder / "dut.inc").write_text(
        f".param vdd = {vdd:.6g}\n.temp {temp:.6g}\n"
        f".model spequad_fit spequad {values}\n"
        "ndut vdd 0 xp xn yp yn out spequad_fit\n")


# ----------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------

def phasor(wave, name):
    return wave.column(f"{name}_re") + 1j * wave.column(f"{name}_im")


def demodulated(folder, count):
    """Cycle mean of out for each of count phases."""
    values = []
    for index in range(count):
        path = folder / f"phase_{index}.txt"
        wave = read_waveform(path)
        span = wave.scale[-1] - wave.scale[0]
        if span < PHASE_CYCLES / CARRIER_HZ * (1 - 1e-6):
            raise MeasurementError(
                f"{path}: record of {span * 1e6:.4g} us, short of {PHASE_CYCLES} carrier cycles")
        try:
            values.append(cycle_mean(wave.scale, wave.column("out"), 1 / CARRIER_HZ))
        except MeasurementError as error:
            raise MeasurementError(f"{path}: {error}") from None
    return np.array(values)


def characterise(folder, vdd):
    """Fit every model parameter from the block records in folder."""
    zout = read_waveform(folder / "zout.txt", scale="frequency")
    rout = output_resistance(phasor(zout, "z"))

    # output before the load, from the measured output resistance
    grid = read_grid(folder / "grid.txt")
    fs = full_scale(grid)
    grid.out = grid.out + rout * (grid.out - vdd / 2) / LOAD_OHM
    transfer = fit_transfer(grid)
    residual = transfer(grid.x, grid.y) - grid.out

    ac = read_waveform(folder / "ac.txt", scale="frequency")
    response = phasor(ac, "h")
    pole, _ = fit_pole(ac.scale, response)
    delay = phase_delay(ac.scale, response, CARRIER_HZ)
    cin = input_capacitance(ac.scale, phasor(ac, "ypin"))
    idle = read_points(folder / "grid_op.txt", ("idd", "out"))
    if idle["idd"] <= 0:
        raise MeasurementError(f"{folder / 'grid_op.txt'}: supply current is not positive")

    parameters = dict(transfer.as_dict(), fp=pole, cin=cin, rout=rout, idd=idle["idd"])
    figures = {
        "fs_mv":        fs * 1e3,
        "fit_rms_pct":  float(np.sqrt(np.mean(residual ** 2)) / abs(fs) * 100),
        "fit_worst_pct": float(np.max(np.abs(residual)) / abs(fs) * 100),
        "delay_ns":     delay * 1e9,
    }
    shares = neglected_terms(grid, fs)
    figures["even_pct"] = max(shares["x2"], shares["y2"]) * 100
    figures["quartic_pct"] = max(shares["x4"], shares["x2y2"], shares["y4"],
                                 shares["x3y_less_xy3"]) * 100
    return parameters, figures, shares


def parameter_figures(parameters):
    return {
        "vq_mv":      parameters["vq"] * 1e3,
        "k_per_v":    parameters["k"],
        "ox_mv":      parameters["ox"] * 1e3,
        "oy_mv":      parameters["oy"] * 1e3,
        "c3_per_v2":  parameters["c3"],
        "pole_mhz":   parameters["fp"] / 1e6,
        "cin_ff":     parameters["cin"] * 1e15,
        "rout_ohm":   parameters["rout"],
        "idd_ua":     parameters["idd"] * 1e6,
    }


# ----------------------------------------------------------------------
# Model testbench
# ----------------------------------------------------------------------

def bench(folder):
    """Fit at the corner of the run, then model against transistors at eight phases."""
    header, netlist = (Path(os.environ[name]) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    if not OSDI.exists():
        raise SimulationError(f"{OSDI}: compiled model not found (make model builds it)")

    # block records on the transistors
    transistors = folder / "transistors"
    transistor_dut(transistors, header, netlist)
    write_settings(transistors, 0.2 - FULL_SCALE_V / 2, 0.2 + FULL_SCALE_V / 2,
                   GRID_STEP_V / 2, BENCH_PHASES)
    for deck in ("zout", "grid", "ac", "phase"):
        run_deck(transistors, deck)
    parameters, figures, _ = characterise(transistors, vdd)
    (folder / "fit.json").write_text(json.dumps(
        {"corner": os.environ.get("SIGNOFF_CORNER", ""), "vdd": vdd, "temp": temp,
         "parameters": parameters, "figures": figures}, indent=2) + "\n")

    # the model at the same phases
    model = folder / "model"
    model_dut(model, parameters, vdd, temp)
    write_settings(model, 0.1, 0.3, 0.02, BENCH_PHASES)
    run_deck(model, "phase")

    fs = figures["fs_mv"] / 1e3
    measured = demodulated(transistors, BENCH_PHASES)
    modelled = demodulated(model, BENCH_PHASES)
    errors = np.abs(modelled - measured) / abs(fs) * 100
    worst = int(np.argmax(errors))

    printed = {"max_error_pct": float(errors[worst]),
               "worst_phase_deg": 360 * worst / BENCH_PHASES}
    printed.update(figures)
    printed.update(parameter_figures(parameters))
    with open(folder / "phases.csv", "w") as table:
        table.write("phase_deg,transistors_mv,model_mv\n")
        for index in range(BENCH_PHASES):
            table.write(f"{360 * index / BENCH_PHASES:g},{measured[index] * 1e3:.4f},"
                        f"{modelled[index] * 1e3:.4f}\n")
    return printed


# ----------------------------------------------------------------------
# Records on the model
# ----------------------------------------------------------------------

def model_folder(out, fit):
    """Run folder with a .spiceinit that loads the compiled model."""
    out.mkdir(parents=True, exist_ok=True)
    if not OSDI.exists():
        raise SimulationError(f"{OSDI}: compiled model not found (make model builds it)")
    (out / ".spiceinit").write_text(
        f"set num_threads=1\nosdi '{OSDI}'\nsetcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    os.environ["SPICE_USERINIT_DIR"] = str(out)
    model_dut(out, fit["parameters"], fit["vdd"], fit["temp"])


def read_fit(path):
    try:
        fit = json.loads(Path(path).read_text())
        for name in ("vq", "k", "ox", "oy", "c3", "fp", "cin", "rout", "idd"):
            float(fit["parameters"][name])
        float(fit["vdd"]), float(fit["temp"])
    except FileNotFoundError:
        raise MeasurementError(f"{path}: file not found") from None
    except (ValueError, KeyError, TypeError) as error:
        raise MeasurementError(f"{path}: not a fit record ({error})") from None
    return fit


def phase_sweep(fit, out, count):
    model_folder(out, fit)
    write_settings(out, 0.1, 0.3, 0.02, count)
    run_deck(out, "phase")
    values = demodulated(out, count)
    phases = 360 * np.arange(count) / count
    return phases, values


def linearity(fit, out, points):
    model_folder(out, fit)
    step = FULL_SCALE_V / (points - 1)
    write_settings(out, 0.2 - FULL_SCALE_V / 2, 0.2 + FULL_SCALE_V / 2, step, 1)
    run_deck(out, "grid")
    return read_grid(out / "grid.txt")


def spectrum(fit, out, cycles, amplitude):
    model_folder(out, fit)
    (out / "tone.inc").write_text(f".csparam cycles = {cycles}\n.param xamp = {amplitude:.6g}\n")
    run_deck(out, "tone")
    wave = read_waveform(out / "tone.txt")
    amplitudes = harmonics(wave.scale, wave.column("out"), 1 / TONE_HZ, 10)
    return amplitudes, thd(amplitudes)


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def print_figures(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasurementError(f"figure {name} is {value}")
    for name, value in figures.items():
        print(f"{name} = {value:.7g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m spequad.model")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("bench", help="the model testbench of signoff, in SIGNOFF_DIR")
    for name, what, count in (("sweep", "phase sweep; COUNT phases", 64),
                              ("linearity", "DC grid; COUNT points a side", 41),
                              ("spectrum", "x-path spectrum; COUNT tone cycles", 200)):
        command = commands.add_parser(name, help=f"{what} on the model")
        command.add_argument("run", type=Path,
                             help="run folder of the model testbench, holding fit.json")
        command.add_argument("work", type=Path, help="folder for the model runs")
        command.add_argument("--docs", type=Path, default=ROOT / "doc",
                             help="folder for records/ and plots/")
        command.add_argument("--count", type=int, default=count)
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "bench":
            print_figures(bench(Path(os.environ["SIGNOFF_DIR"])))
            return 0
        fit = read_fit(arguments.run / "fit.json")
        from spequad import records
        records.write(arguments.command, fit, arguments.run, arguments.work, arguments.docs,
                      arguments.count)
    except KeyError as error:
        print(f"{parser.prog}: environment variable {error} is not set", file=sys.stderr)
        return 1
    except (MeasurementError, SimulationError) as error:
        print(f"{parser.prog} {arguments.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
