# ======================================================================
# model.py  Model testbenches and fit of the Verilog-A model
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
PAIR_TOP = ROOT / "spice" / "spequad_iq.spice"
OSDI     = ROOT / "build" / "model" / "spequad.osdi"

CARRIER_HZ    = 250e3
TONE_HZ       = 100e3
LOAD_OHM      = 100e3
BENCH_PHASES  = 8
GRID_STEP_V   = 0.02
PHASE_CYCLES  = 3
COMMON_MODE_V = 0.2
FAILURES      = ("timestep too small", "aborted", "checkvalid", "not available")
PARAMETERS    = ("vq", "k", "ox", "oy", "c3", "fp", "cin", "rout", "idd")

# Pins of the pair for the records of one channel. The single-channel
# decks drive yp, yn and load out, so the measured channel's carrier and
# output take those names and the other channel's get idle ones.
CHANNELS  = ("i", "q")
PAIR_PINS = {
    "i": "xp xn yp yn idle_p idle_n out idle_out",
    "q": "xp xn idle_p idle_n yp yn idle_out out",
}
MODEL_PINS = {
    "i": "xp xn yip yin outi",
    "q": "xp xn yqp yqn outq",
}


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


def include_target(line):
    match = re.match(r"^\s*\.include\s+(\S+)", line, re.IGNORECASE)
    return ROOT / match.group(1).strip("'\"") if match else None


def top_netlist(netlist, top=TOP):
    """top with its includes of cells that the netlist defines left out.

    An included file that includes others in turn is written out in
    place, so that the same rule reaches its own includes.
    """
    given = subcircuits(netlist)

    def expand(path):
        lines = []
        for line in Path(path).read_text().splitlines():
            included = include_target(line)
            if included is None:
                lines.append(line)
            elif subcircuits(included) <= given:
                lines.append(f"* {line.strip()} (given by the netlist)")
            elif any(include_target(inner) for inner in included.read_text().splitlines()):
                lines += [f"* {line.strip()} (written out below)", *expand(included)]
            else:
                lines.append(f".include {included}")
        return lines

    return "\n".join(expand(top)) + "\n"


def transistor_dut(folder, header, netlist):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "spequad_top.spice").write_text(top_netlist(netlist))
    (folder / "dut.inc").write_text(
        f".include {header}\n.include {netlist}\n.include spequad_top.spice\n"
        ".include benches/pd_low.inc\nxdut vdd 0 xp xn yp yn out pd spequad\n")


def pair_dut(folder, header, netlist, channel=None):
    """The transistor pair, whole or with one channel on the single-channel decks' pins."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "spequad_iq_top.spice").write_text(top_netlist(netlist, PAIR_TOP))
    text = (f".include {header}\n.include {netlist}\n.include spequad_iq_top.spice\n"
            ".include benches/pd_low.inc\n")
    if channel is None:
        text += "xdut vdd 0 xp xn yip yin yqp yqn outi outq pd spequad_iq\n"
    else:
        text += (f"xdut vdd 0 {PAIR_PINS[channel]} pd spequad_iq\n\n"
                 "* other carrier at zero, other output loaded as out\n"
                 f"vidlep sidlep 0 dc {COMMON_MODE_V:g}\n"
                 f"vidlen sidlen 0 dc {COMMON_MODE_V:g}\n"
                 "ridlep sidlep idle_p 1k\n"
                 "ridlen sidlen idle_n 1k\n"
                 "vidlemid idle_mid 0 {vdd/2}\n"
                 "rloadidle idle_out idle_mid 100k\n"
                 "cloadidle idle_out idle_mid 2p\n")
    (folder / "dut.inc").write_text(text)


def model_card(instance, name, parameters, pins):
    values = " ".join(f"{key}={value:.9g}" for key, value in parameters.items())
    return f".model {name} spequad {values}\n{instance} vdd 0 {pins} {name}\n"


def model_dut(folder, parameters, vdd, temp):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "dut.inc").write_text(
        f".param vdd = {vdd:.6g}\n.temp {temp:.6g}\n"
        + model_card("ndut", "spequad_fit", parameters, "xp xn yp yn out"))


def pair_model_dut(folder, channels, vdd, temp):
    """Two instances of the model, one for each channel, on the same x pins."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "dut.inc").write_text(
        f".param vdd = {vdd:.6g}\n.temp {temp:.6g}\n"
        + "".join(model_card(f"n{channel}", f"spequad_{channel}",
                             channels[channel]["parameters"], MODEL_PINS[channel])
                  for channel in CHANNELS))


# ----------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------

def phasor(wave, name):
    return wave.column(f"{name}_re") + 1j * wave.column(f"{name}_im")


def demodulated(folder, count, column="out"):
    """Cycle mean of column for each of count phases."""
    values = []
    for index in range(count):
        path = folder / f"phase_{index}.txt"
        wave = read_waveform(path)
        span = wave.scale[-1] - wave.scale[0]
        if span < PHASE_CYCLES / CARRIER_HZ * (1 - 1e-6):
            raise MeasurementError(
                f"{path}: record of {span * 1e6:.4g} us, short of {PHASE_CYCLES} carrier cycles")
        try:
            values.append(cycle_mean(wave.scale, wave.column(column), 1 / CARRIER_HZ))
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


def characterise_channel(folder, vdd):
    """Fit of one channel of the pair from its records in folder.

    The records see the whole pair, so the x pin holds both x converters
    and the supply current is that of both channels. Each of the two
    model instances therefore takes half of each, which leaves the sum of
    both cin on the x pins and one cin, close to one converter's, on the
    carrier pins.
    """
    parameters, figures, _ = characterise(folder, vdd)
    parameters["cin"] /= 2
    parameters["idd"] /= 2
    return parameters, figures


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


def loaded_quiescent(parameters, vdd):
    """Quiescent output of the model with the 100 kohm load to mid-supply."""
    return vdd / 2 + (parameters["vq"] - vdd / 2) * LOAD_OHM / (LOAD_OHM + parameters["rout"])


def channel_figures(channel, parameters, figures):
    """Fitted figures of one channel, each name ending in _CHANNEL."""
    merged = dict(figures, **parameter_figures(parameters))
    return {f"{name}_{channel}": value for name, value in merged.items()}


def worst_error(measured, modelled, full_scales):
    """Worst |model - transistors| over channels and phases, in % of that channel's FS.

    Returns the error, its channel and its phase index.
    """
    worst = None
    for channel in measured:
        scale = abs(full_scales[channel])
        if not scale > 0:
            raise MeasurementError(f"full scale of channel '{channel}' is {scale}")
        if len(modelled[channel]) != len(measured[channel]):
            raise MeasurementError(
                f"channel '{channel}': {len(modelled[channel])} model phases for "
                f"{len(measured[channel])} transistor phases")
        errors = np.abs(np.asarray(modelled[channel]) - measured[channel]) / scale * 100
        if not np.all(np.isfinite(errors)):
            raise MeasurementError(f"channel '{channel}': error is not finite")
        index = int(np.argmax(errors))
        if worst is None or errors[index] > worst[0]:
            worst = (float(errors[index]), channel, index)
    if worst is None:
        raise MeasurementError("no channel to compare")
    return worst


def write_phases(path, count, columns):
    """Table of phases and the demodulated outputs (mV) in columns."""
    with open(path, "w") as table:
        table.write(",".join(["phase_deg", *columns]) + "\n")
        for index in range(count):
            values = [f"{column[index] * 1e3:.4f}" for column in columns.values()]
            table.write(",".join([f"{360 * index / count:g}", *values]) + "\n")


# ----------------------------------------------------------------------
# Model testbenches
# ----------------------------------------------------------------------

def signoff_run():
    """Header, netlist, supply and temperature of the signoff run."""
    header, netlist = (Path(os.environ[name]) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    if not OSDI.exists():
        raise SimulationError(f"{OSDI}: compiled model not found (make model builds it)")
    return header, netlist, vdd, temp


def block_records(folder):
    """Grid, x-path AC and output impedance of the DUT in folder."""
    write_settings(folder, COMMON_MODE_V - FULL_SCALE_V / 2, COMMON_MODE_V + FULL_SCALE_V / 2,
                   GRID_STEP_V / 2, BENCH_PHASES)
    for deck in ("zout", "grid", "ac"):
        run_deck(folder, deck)


def write_fit(folder, vdd, temp, **content):
    (folder / "fit.json").write_text(json.dumps(
        {"corner": os.environ.get("SIGNOFF_CORNER", ""), "vdd": vdd, "temp": temp, **content},
        indent=2) + "\n")


def bench(folder):
    """Fit at the corner of the run, then model against transistors at eight phases."""
    header, netlist, vdd, temp = signoff_run()

    # block records on the transistors
    transistors = folder / "transistors"
    transistor_dut(transistors, header, netlist)
    block_records(transistors)
    run_deck(transistors, "phase")
    parameters, figures, _ = characterise(transistors, vdd)
    write_fit(folder, vdd, temp, parameters=parameters, figures=figures)

    # the model at the same phases
    model = folder / "model"
    model_dut(model, parameters, vdd, temp)
    write_settings(model, 0.1, 0.3, 0.02, BENCH_PHASES)
    run_deck(model, "phase")

    measured = demodulated(transistors, BENCH_PHASES)
    modelled = demodulated(model, BENCH_PHASES)
    error, _, worst = worst_error({"": measured}, {"": modelled},
                                  {"": figures["fs_mv"] / 1e3})

    printed = {"max_error_pct": error, "worst_phase_deg": 360 * worst / BENCH_PHASES}
    printed.update(figures)
    printed.update(parameter_figures(parameters))
    write_phases(folder / "phases.csv", BENCH_PHASES,
                 {"transistors_mv": measured, "model_mv": modelled})
    return printed


def iq_bench(folder):
    """Fit each channel of the pair, then the I/Q model against transistors at eight phases."""
    header, netlist, vdd, temp = signoff_run()

    # block records of each channel on the transistors
    channels = {}
    for channel in CHANNELS:
        records = folder / f"channel_{channel}"
        pair_dut(records, header, netlist, channel)
        block_records(records)
        parameters, figures = characterise_channel(records, vdd)
        channels[channel] = {"parameters": parameters, "figures": figures}
    write_fit(folder, vdd, temp, channels=channels)

    # transistors and model at the same phases
    transistors = folder / "transistors"
    pair_dut(transistors, header, netlist)
    write_settings(transistors, 0.1, 0.3, 0.02, BENCH_PHASES)
    run_deck(transistors, "iq_phase")
    model = folder / "model"
    pair_model_dut(model, channels, vdd, temp)
    write_settings(model, 0.1, 0.3, 0.02, BENCH_PHASES)
    run_deck(model, "iq_phase")

    measured = {channel: demodulated(transistors, BENCH_PHASES, f"out{channel}")
                for channel in CHANNELS}
    modelled = {channel: demodulated(model, BENCH_PHASES, f"out{channel}")
                for channel in CHANNELS}
    full_scales = {channel: channels[channel]["figures"]["fs_mv"] / 1e3 for channel in CHANNELS}
    error, _, worst = worst_error(measured, modelled, full_scales)

    printed = {"max_error_pct": error, "worst_phase_deg": 360 * worst / BENCH_PHASES}
    for channel in CHANNELS:
        printed[f"error_pct_{channel}"] = worst_error(
            {channel: measured[channel]}, {channel: modelled[channel]}, full_scales)[0]
    for channel in CHANNELS:
        printed.update(channel_figures(channel, **channels[channel]))
    columns = {}
    for channel in CHANNELS:
        columns[f"transistors_{channel}_mv"] = measured[channel]
        columns[f"model_{channel}_mv"] = modelled[channel]
    write_phases(folder / "phases.csv", BENCH_PHASES, columns)
    return printed


# ----------------------------------------------------------------------
# Runs on the model
# ----------------------------------------------------------------------

def model_folder(out):
    """Run folder with a .spiceinit that loads the compiled model."""
    out.mkdir(parents=True, exist_ok=True)
    if not OSDI.exists():
        raise SimulationError(f"{OSDI}: compiled model not found (make model builds it)")
    (out / ".spiceinit").write_text(
        f"set num_threads=1\nosdi '{OSDI}'\nsetcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    os.environ["SPICE_USERINIT_DIR"] = str(out)


def check_parameters(parameters):
    for name in PARAMETERS:
        float(parameters[name])


def read_fit(path, pair=False):
    """fit.json of a model testbench run; pair for the I/Q model's, with one fit per channel."""
    try:
        fit = json.loads(Path(path).read_text())
        if pair:
            for channel in CHANNELS:
                check_parameters(fit["channels"][channel]["parameters"])
                float(fit["channels"][channel]["figures"]["fs_mv"])
        else:
            check_parameters(fit["parameters"])
        float(fit["vdd"]), float(fit["temp"])
    except FileNotFoundError:
        raise MeasurementError(f"{path}: file not found") from None
    except (ValueError, KeyError, TypeError) as error:
        raise MeasurementError(f"{path}: not a fit record ({error})") from None
    return fit


def phase_sweep(fit, out, count):
    model_folder(out)
    model_dut(out, fit["parameters"], fit["vdd"], fit["temp"])
    write_settings(out, 0.1, 0.3, 0.02, count)
    run_deck(out, "phase")
    values = demodulated(out, count)
    phases = 360 * np.arange(count) / count
    return phases, values


def iq_phase_sweep(fit, out, count):
    """Phases (deg) and the demodulated outputs of each channel of the I/Q model."""
    model_folder(out)
    pair_model_dut(out, fit["channels"], fit["vdd"], fit["temp"])
    write_settings(out, 0.1, 0.3, 0.02, count)
    run_deck(out, "iq_phase")
    outputs = {channel: demodulated(out, count, f"out{channel}") for channel in CHANNELS}
    phases = 360 * np.arange(count) / count
    return phases, outputs


def linearity(fit, out, points):
    model_folder(out)
    model_dut(out, fit["parameters"], fit["vdd"], fit["temp"])
    step = FULL_SCALE_V / (points - 1)
    write_settings(out, COMMON_MODE_V - FULL_SCALE_V / 2, COMMON_MODE_V + FULL_SCALE_V / 2,
                   step, 1)
    run_deck(out, "grid")
    return read_grid(out / "grid.txt")


def spectrum(fit, out, cycles, amplitude):
    model_folder(out)
    model_dut(out, fit["parameters"], fit["vdd"], fit["temp"])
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


BENCHES = {"bench": bench, "iq-bench": iq_bench}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m spequad.model")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("bench", help="the model testbench of signoff, in SIGNOFF_DIR")
    commands.add_parser("iq-bench", help="the I/Q model testbench of signoff, in SIGNOFF_DIR")
    arguments = parser.parse_args(argv)

    try:
        print_figures(BENCHES[arguments.command](Path(os.environ["SIGNOFF_DIR"])))
    except KeyError as error:
        print(f"{parser.prog}: environment variable {error} is not set", file=sys.stderr)
        return 1
    except (MeasurementError, SimulationError) as error:
        print(f"{parser.prog} {arguments.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
