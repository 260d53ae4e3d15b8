#!/usr/bin/env python3
# ============================================================================
# datasheet.py  --  plots of the datasheet from simulation runs
# ============================================================================
import argparse
import concurrent.futures
import json
import math
import os
import pathlib
import re
import subprocess
import sys
import threading
import tomllib

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import matplotlib.ticker
import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import nukar  # noqa: E402

CONFIG = "signoff/nukar.toml"
LIMITS = ROOT / "signoff" / "nukar.limits.toml"
WORK = ROOT / "build" / "datasheet"
DOC = ROOT / "doc"
MODEL_RUN = ROOT / "build" / "signoff" / "nukar.sim.model" / "spec" / "model" / "tt"

CORNERS = ["tt", "ss_0c_1v70", "ss_70c_1v70", "ff_0c_1v90", "ff_70c_1v90"]
PULSES = [(4, 0), (20, 0), (4, 100), (20, 100)]
SENSORS_PF = [0, 2, 4, 6, 8, 10]
CHARGE_FC = 4
SIGNAL_S = 1e-6
EXTRACTED = "* nukar_front, extracted by Magic"
SIZE_IN = (6.4, 4.0)
DPI = 100
NUMBER = r"[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?"


class Failure(Exception):
    pass


class Stopped(Failure):
    pass


STOP = threading.Event()


def guarded(function, *arguments):
    try:
        return function(*arguments)
    except BaseException:
        STOP.set()
        raise


def check_stop():
    if STOP.is_set():
        raise Stopped("stopped after a failure in the other worker")


# ----------------------------------------------------------------------------
# signoff runs
# ----------------------------------------------------------------------------
def signoff_sim(bench, corner, extra=()):
    check_stop()
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, *extra]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    output = run.stdout + run.stderr

    printed = re.findall(rf"^{bench} {corner}(?: [^:]*)?: (.*)$", run.stdout, re.MULTILINE)
    if len(printed) != 1:
        raise Failure(f"{' '.join(command)} printed {len(printed)} lines of figures, not one (exit {run.returncode})\n{output}")
    # a name printed twice in one run shows as low..high; only equal ends give a figure
    figures = {}
    for name, low, high in re.findall(rf"(\w+)=({NUMBER})(?:\.\.({NUMBER}))?", printed[0]):
        figures[name] = float(low) if not high or float(high) == float(low) else math.nan

    # a missed row exits non-zero as well, and its figure still stands
    rows = re.findall(r"^row (\S+), (met|missed|not measured)", run.stdout, re.MULTILINE)
    if any(state == "not measured" for _, state in rows):
        raise Failure(f"{' '.join(command)} left a row not measured\n{output}")
    missed = [name for name, state in rows if state == "missed"]
    if run.returncode != 0 and not missed:
        raise Failure(f"{' '.join(command)} exited {run.returncode} with no missed row\n{output}")
    for name in missed:
        print(f"note: row {name} missed by {bench} at {corner}; plotted as simulated")

    folder = ROOT / "build" / "signoff" / f"nukar.sim.{bench}" / "spec" / bench / corner
    check_extracted(folder / "cells.spice")
    return figures


def check_extracted(cells):
    if not cells.is_file():
        raise Failure(f"{cells}: missing")
    if EXTRACTED not in cells.read_text():
        raise Failure(f"{cells}: nukar_front is not the extracted core")


def figure_of(figures, name, where):
    if name not in figures:
        raise Failure(f"{where} printed no {name}")
    value = figures[name]
    if not math.isfinite(value):
        raise Failure(f"{where} printed {name}={value}")
    return value


def supply_curves():
    figures = signoff_sim("supply", "tt", ["--samples", "0"])
    folder = ROOT / "build" / "signoff" / "nukar.sim.supply" / "spec" / "supply" / "tt"
    curves = {}
    for name in ("vdd", "ground"):
        path = folder / f"supply_{name}.txt"
        try:
            frequency_hz, values = nukar.read_wrdata(path, 1)
        except nukar.ModelError as error:
            raise Failure(str(error)) from None
        curves[name] = (frequency_hz, values[:, 0])
    curves["psrr_db"] = figure_of(figures, "psrr_db", "supply at tt")
    curves["psrr_ground_db"] = figure_of(figures, "psrr_ground_db", "supply at tt")
    return curves


def load_curves():
    figures = signoff_sim("load", "tt")
    log = ROOT / "build" / "signoff" / "nukar.sim.load" / "spec" / "load" / "tt" / "run.log"
    if not log.is_file():
        raise Failure(f"{log}: missing")
    points = re.findall(rf"^load point: ({NUMBER}) pF, ({NUMBER}) mV, ({NUMBER}) ns$", log.read_text(), re.MULTILINE)
    if len(points) < 3:
        raise Failure(f"{log}: {len(points)} load points, too few for a curve")
    load_pf, pulse_mv, tpeak_ns = (np.array(column, dtype=float) for column in zip(*points))
    return {
        "load_pf": load_pf, "pulse_mv": pulse_mv, "tpeak_ns": tpeak_ns,
        "shift_ns": figure_of(figures, "load_tpeak_shift_ns", "load at tt"),
        "change_pct": figure_of(figures, "load_gain_change_pct", "load at tt"),
    }


def corner_figures():
    results = {}
    for corner in CORNERS:
        peak = signoff_sim("peak", corner, ["--samples", "0"])
        channel = signoff_sim("channel", corner, ["--samples", "0"])
        results[corner] = {
            "tpeak_ns": figure_of(peak, "tpeak_ns", f"peak at {corner}"),
            "pulse_mv": figure_of(channel, "pulse_mv", f"channel at {corner}"),
            "channel_tpeak_ns": figure_of(channel, "tpeak_ns", f"channel at {corner}"),
        }
    return results


# ----------------------------------------------------------------------------
# Model run
# ----------------------------------------------------------------------------
def model_files(folder):
    for name in ["header.spice", "cells.spice", "model.json"]:
        if not (folder / name).is_file():
            raise Failure(f"{folder / name}: missing from the model run")
    check_extracted(folder / "cells.spice")

    # signoff keeps its start-up file three levels above the run folder
    spiceinit = folder.parents[2] / "spice" / ".spiceinit"
    if not spiceinit.is_file():
        raise Failure(f"{spiceinit}: signoff's ngspice start-up file is missing")
    text = spiceinit.read_text()
    for line in ["set ngbehavior=hsa", "set num_threads=1"]:
        if line not in text:
            raise Failure(f"{spiceinit}: no '{line}'")
    source = re.search(r"sourcepath = \( \$sourcepath '([^']+)' \)", text)
    if not source or pathlib.Path(source.group(1)).resolve() != ROOT:
        raise Failure(f"{spiceinit}: its sourcepath is not {ROOT}")
    return spiceinit.parent


def read_model(path):
    try:
        model = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise Failure(f"{path}: not JSON ({error})") from None
    if model.get("corner") != "tt":
        raise Failure(f"{path}: corner is {model.get('corner')!r}, not tt")

    def series(group, *names):
        if not isinstance(model.get(group), dict):
            raise Failure(f"{path}: no {group}")
        arrays = []
        for name in names:
            try:
                values = np.asarray(model[group][name], float)
            except (KeyError, TypeError, ValueError):
                raise Failure(f"{path}: {group}.{name} is missing or not a list of numbers") from None
            if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
                raise Failure(f"{path}: {group}.{name} is not a list of finite numbers")
            arrays.append(values)
        if len({values.size for values in arrays}) != 1:
            raise Failure(f"{path}: the lists of {group} differ in length")
        return arrays

    sensor_f, enc_e = series("enc_sensor", "sensor_f", "enc_e")
    rate_hz, baseline_v, gain_error, gain_spread = series("rate", "rate_hz", "baseline_v", "gain_error", "gain_spread")
    return {
        "sensor_pf": sensor_f * 1e12, "enc_e": enc_e,
        "rate_mhz": rate_hz * 1e-6, "baseline_mv": baseline_v * 1e3,
        "gain_error_pct": gain_error * 100, "gain_spread_pct": gain_spread * 100,
    }


# ----------------------------------------------------------------------------
# Hand decks
# ----------------------------------------------------------------------------
def deck_text(title, model_run, params, control):
    lines = [
        f"nukar datasheet: {title}",
        f".include {model_run / 'header.spice'}",
        f".include {model_run / 'cells.spice'}",
        ".include benches/nukar_testbench.spice",
        ".include cells/nukar_shaper.spice",
        ".include cells/nukar_channel.spice",
    ]
    lines += [f".param {name} = {value}" for name, value in params.items()]
    lines += ["", "xchannel  in  shout  iref  trim3  trim2  trim1  trim0  cal_in  cal_en  vdd  0  nukar_channel", ""]
    lines += control + [".end", ""]
    return "\n".join(lines)


def run_deck(name, text, spice_dir, printed):
    check_stop()
    folder = WORK / name
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.iterdir():
        old.unlink()
    (folder / "deck.sp").write_text(text)

    environment = dict(os.environ, SPICE_USERINIT_DIR=str(spice_dir))
    with open(folder / "run.log", "w") as log:
        run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                             stdout=log, stderr=subprocess.STDOUT)
    log = (folder / "run.log").read_text()

    # ngspice -b exits 0 after many errors, so the log is read as well
    trouble = re.search(r"^.*\b(error|abort\w*|fatal|failed|too small|singular)\b.*$", log, re.MULTILINE | re.IGNORECASE)
    if run.returncode != 0 or trouble:
        first = trouble.group(0).strip() if trouble else "no error line"
        raise Failure(f"{folder / 'run.log'}: ngspice exited {run.returncode}, {first}\n{tail(log)}")
    if "Compatibility modes selected: hs a" not in log:
        raise Failure(f"{folder / 'run.log'}: the start-up file in {spice_dir} was not read")

    values = {}
    for figure in printed:
        match = re.search(rf"^{figure}\s*=\s*({NUMBER})\s*$", log, re.MULTILINE)
        if not match or not math.isfinite(float(match.group(1))):
            raise Failure(f"{folder / 'run.log'}: no {figure} printed")
        values[figure] = float(match.group(1))
    return folder, values


def tail(text, count=20):
    return "\n".join(text.strip().splitlines()[-count:])


# one transient of shout, written out, with the pulse's height and peak time
PULSE_CONTROL = [
    ".control",
    "set num_threads=1",
    f"set t_signal = {SIGNAL_S:g}",
    "save v(shout)",
    "tran 0.1n 1.6u 0 0.2n",
    "wrdata pulse.txt v(shout)",
    ".endc",
    ".include benches/measure/pulse.ctl",
    ".control",
    "print pulse_mv tpeak_ns",
    ".endc",
]


def pulse_runs(model_run, spice_dir):
    pulses = {}
    for charge, leakage in PULSES:
        name = f"pulse_{charge}fc_{leakage}na"
        params = {"qsig": f"{charge}f", "ileak": f"{leakage}n"}
        text = deck_text(f"output pulse for {charge} fC at {leakage} nA leakage", model_run, params, PULSE_CONTROL)
        folder, values = run_deck(name, text, spice_dir, ["pulse_mv", "tpeak_ns"])
        time_s, shout_v = read_wrdata(folder / "pulse.txt")
        pulses[(charge, leakage)] = {"time_ns": (time_s - SIGNAL_S) * 1e9, "shout_v": shout_v, **values}
    return pulses


def calibration_runs(model_run, spice_dir):
    """The sensor's 4 fC pulse and the calibration pulse of 100 mV on cal_in, both with cal_en high."""
    runs = {}
    for name, params in (("sensor", {"cal_on": 1, "cal_step": 0, "qsig": "4f"}),
                         ("calibration", {"cal_on": 1, "cal_step": 0.1, "qsig": 0, "tcal": f"{SIGNAL_S:g}"})):
        text = deck_text(f"{name} pulse with cal_en high", model_run, params, PULSE_CONTROL)
        folder, values = run_deck(f"calibration_{name}", text, spice_dir, ["pulse_mv", "tpeak_ns"])
        time_s, shout_v = read_wrdata(folder / "pulse.txt")
        runs[name] = {"time_ns": (time_s - SIGNAL_S) * 1e9, "shout_v": shout_v, **values}
    return runs


def enc_runs(model_run, spice_dir):
    control = [
        ".control",
        "set num_threads=1",
        ".endc",
        ".include benches/measure/enc.ctl",
        ".control",
        "print enc_e",
        ".endc",
    ]
    enc = []
    for sensor in SENSORS_PF:
        params = {"ileak": "100n", "signal_ac": "1", "sensor_cap": f"{sensor}p"}
        text = deck_text(f"ENC at {sensor} pF and 100 nA leakage", model_run, params, control)
        _, values = run_deck(f"enc_{sensor}pf", text, spice_dir, ["enc_e"])
        enc.append(values["enc_e"])
    return np.array(enc)


def read_wrdata(path):
    try:
        time_s, values = nukar.read_wrdata(path, 1)
    except nukar.ModelError as error:
        raise Failure(str(error)) from None
    if len(time_s) < 100:
        raise Failure(f"{path}: {len(time_s)} rows, too few for a pulse")
    return time_s, values[:, 0]


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------
def new_figure(rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=SIZE_IN, dpi=DPI, sharex=True, squeeze=False)
    for axis in axes[:, 0]:
        axis.grid(True, color="0.88", linewidth=0.6)
        axis.set_axisbelow(True)
    return figure, axes[:, 0]


def save(figure, name):
    figure.tight_layout()
    figure.savefig(DOC / name, dpi=DPI)
    plt.close(figure)
    return DOC / name


def plot_pulses(pulses):
    figure, (axis,) = new_figure()
    colours = {4: "tab:blue", 20: "tab:red"}
    styles = {0: "-", 100: "--"}
    for (charge, leakage), pulse in pulses.items():
        inside = (pulse["time_ns"] >= -25) & (pulse["time_ns"] <= 300)
        axis.plot(pulse["time_ns"][inside], pulse["shout_v"][inside], color=colours[charge],
                  linestyle=styles[leakage], linewidth=1.4, label=f"{charge} fC, {leakage} nA")
    axis.set_xlim(-25, 300)
    axis.set_xlabel("Time from the start of the charge pulse (ns)")
    axis.set_ylabel("v(shout), not inverted (V)")
    axis.legend(loc="lower right", frameon=False, ncol=2, title="Charge, leakage")
    return save(figure, "datasheet_pulses.png")


def plot_calibration(runs):
    figure, (axis,) = new_figure()
    styles = {"sensor": ("tab:blue", "-", "sensor source, 4 fC"), "calibration": ("tab:red", "--", "100 mV on cal_in")}
    for name, run in runs.items():
        colour, style, label = styles[name]
        inside = (run["time_ns"] >= -25) & (run["time_ns"] <= 300)
        axis.plot(run["time_ns"][inside], run["shout_v"][inside], color=colour, linestyle=style, linewidth=1.4,
                  label=f"{label}: {run['pulse_mv']:.1f} mV at {run['tpeak_ns']:.1f} ns")
    axis.set_xlim(-25, 300)
    axis.set_xlabel("Time from the start of the charge pulse or of the cal_in edge (ns)")
    axis.set_ylabel("v(shout) (V)")
    axis.legend(loc="lower right", frameon=False)
    return save(figure, "datasheet_calibration.png")


def plot_enc_sensor(enc, model):
    figure, (axis,) = new_figure()
    axis.plot(model["sensor_pf"], model["enc_e"], color="tab:blue", linewidth=1.4, label="Model")
    axis.plot(SENSORS_PF, enc, "o", color="tab:red", markersize=6, label="Transistor level (.noise)")
    right = max(SENSORS_PF + [model["sensor_pf"].max()])
    axis.set_xlim(-0.03 * right, 1.03 * right)
    axis.set_ylim(0, None)
    axis.set_xlabel("Sensor capacitance (pF)")
    axis.set_ylabel("ENC at 100 nA leakage (e rms)")
    axis.legend(loc="upper left", frameon=False)
    return save(figure, "datasheet_enc_sensor.png")


def plot_corners(corners, limits):
    figure, (peak_axis, gain_axis) = new_figure(2)
    positions = np.arange(len(CORNERS))
    peaks = [corners[corner]["tpeak_ns"] for corner in CORNERS]
    gains = [corners[corner]["pulse_mv"] / CHARGE_FC for corner in CORNERS]

    low, high = limits["peak_ns"]
    peak_axis.axhspan(low, high, color="tab:green", alpha=0.12, linewidth=0)
    peak_axis.axhline(low, color="tab:green", linewidth=0.8)
    peak_axis.axhline(high, color="tab:green", linewidth=0.8)
    peak_axis.plot(positions, peaks, "o", color="tab:blue", markersize=6)
    peak_axis.set_ylim(low - 4, high + 4)
    peak_axis.set_ylabel("Peaking time (ns)")

    floor = limits["gain_mv_fc"]
    gain_axis.axhspan(floor - 10, floor, color="tab:red", alpha=0.10, linewidth=0)
    gain_axis.axhline(floor, color="tab:red", linewidth=0.8)
    gain_axis.plot(positions, gains, "o", color="tab:blue", markersize=6)
    gain_axis.set_ylim(floor - 2, max(gains) + 2)
    gain_axis.set_ylabel("Gain (mV/fC)")

    gain_axis.set_xticks(positions, CORNERS)
    gain_axis.set_xlim(-0.5, len(CORNERS) - 0.5)
    gain_axis.set_xlabel("Corner (process, temperature, supply)")
    return save(figure, "datasheet_corners.png")


def plot_rate(model):
    figure, (gain_axis, baseline_axis) = new_figure(2)
    rate = model["rate_mhz"]
    error = model["gain_error_pct"]
    spread = model["gain_spread_pct"]

    gain_axis.fill_between(rate, error - spread, error + spread, color="tab:blue", alpha=0.18,
                           linewidth=0, label="Mean \u00b1 rms spread")
    gain_axis.plot(rate, error, "o-", color="tab:blue", linewidth=1.4, markersize=3, label="Mean")
    gain_axis.axhline(0, color="0.4", linewidth=0.6)
    gain_axis.set_ylabel("Gain error (%)")
    gain_axis.legend(loc="best", frameon=False, fontsize=9)

    baseline_axis.plot(rate, model["baseline_mv"], "o-", color="tab:red", linewidth=1.4, markersize=3)
    baseline_axis.axhline(0, color="0.4", linewidth=0.6)
    baseline_axis.set_ylabel("Baseline shift (mV)")

    # rates over decades read better on a log axis
    if rate.min() > 0 and rate.max() / rate.min() >= 10:
        baseline_axis.set_xscale("log")
        baseline_axis.xaxis.set_major_locator(matplotlib.ticker.LogLocator(subs=(1, 2, 5)))
        baseline_axis.xaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
    baseline_axis.set_xlabel("Mean hit rate (MHz)")
    return save(figure, "datasheet_rate.png")


def plot_supply(curves):
    figure, (axis,) = new_figure()
    for name, label, colour in (("vdd", "Sensor returned to vdd", "tab:blue"),
                                ("ground", "Sensor returned to ground", "tab:red")):
        frequency_hz, gain_db = curves[name]
        axis.semilogx(frequency_hz / 1e6, gain_db, color=colour, linewidth=1.4, label=label)
    axis.axvspan(0.1, 10, color="tab:green", alpha=0.08, linewidth=0)
    axis.axhline(0, color="tab:green", linewidth=0.8)
    axis.xaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
    axis.set_xlabel("Frequency (MHz)")
    axis.set_ylabel("Gain from vdd to shout (dB)")
    axis.legend(loc="best", frameon=False, fontsize=9)
    return save(figure, "datasheet_supply.png")


def plot_load(curves):
    figure, (tpeak_axis, gain_axis) = new_figure(rows=2)
    tpeak_axis.plot(curves["load_pf"], curves["tpeak_ns"], "o-", color="tab:blue", linewidth=1.4)
    tpeak_axis.set_ylabel("Peaking time (ns)")
    gain_axis.plot(curves["load_pf"], curves["pulse_mv"] / CHARGE_FC, "o-", color="tab:red", linewidth=1.4)
    gain_axis.set_ylabel("Gain (mV/fC)")
    gain_axis.set_xlabel("Pipeline cell capacitance (pF)")
    return save(figure, "datasheet_load.png")


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def read_limits():
    rows = {row["name"]: row for row in tomllib.loads(LIMITS.read_text()).get("spec", [])}
    try:
        return {
            "peak_ns": (rows["peaking_time"]["min"], rows["peaking_time"]["max"]),
            "gain_mv_fc": rows["function"]["min"] / CHARGE_FC,
        }
    except KeyError as error:
        raise Failure(f"{LIMITS}: no {error} in the peaking_time or function row") from None


def shown(path):
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def check_against_channel(pulses, corners):
    hand = pulses[(CHARGE_FC, 0)]
    bench = corners["tt"]
    if abs(hand["pulse_mv"] / bench["pulse_mv"] - 1) > 0.005 or abs(hand["tpeak_ns"] - bench["channel_tpeak_ns"]) > 0.5:
        raise Failure(f"the 4 fC hand deck gives {hand['pulse_mv']:.2f} mV at {hand['tpeak_ns']:.2f} ns against "
                      f"{bench['pulse_mv']:.2f} mV at {bench['channel_tpeak_ns']:.2f} ns from the channel bench at tt, "
                      "so the hand decks do not simulate the signed-off channel")


def model_and_decks(model_run, run_model):
    if run_model:
        figures = signoff_sim("model", "tt")
        figure_of(figures, "enc_error_pct", "model at tt")
    spice_dir = model_files(model_run)
    model = read_model(model_run / "model.json")
    pulses = pulse_runs(model_run, spice_dir)
    calibration = calibration_runs(model_run, spice_dir)
    enc = enc_runs(model_run, spice_dir)
    return model, pulses, calibration, enc


def main():
    parser = argparse.ArgumentParser(description="Draws the datasheet's plots into doc/.")
    parser.add_argument("--model-run", type=pathlib.Path,
                        help="use this run folder of the model bench at tt instead of running the bench")
    arguments = parser.parse_args()
    model_run = (arguments.model_run or MODEL_RUN).resolve()
    run_model = arguments.model_run is None

    limits = read_limits()
    WORK.mkdir(parents=True, exist_ok=True)

    # two workers, so at most two simulations run at once
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        decks = pool.submit(guarded, model_and_decks, model_run, run_model)
        corners = pool.submit(guarded, corner_figures)
        supply = pool.submit(guarded, supply_curves)
        load = pool.submit(guarded, load_curves)
    failures = [future.exception() for future in (decks, corners, supply, load) if future.exception()]
    failures.sort(key=lambda failure: isinstance(failure, Stopped))
    if failures:
        raise failures[0]
    model, pulses, calibration, enc = decks.result()
    corners = corners.result()
    supply = supply.result()
    load = load.result()
    check_against_channel(pulses, corners)

    model_source = (f"the model bench at tt, extracted core ({shown(model_run)}/model.json)" if run_model
                    else f"the model run folder {shown(model_run)} given with --model-run, not run here")
    deck_source = f"hand decks at tt with the extracted core (header and cells of {shown(model_run)}, decks in {shown(WORK)})"
    lines = [
        (plot_pulses(pulses), deck_source),
        (plot_calibration(calibration), deck_source),
        (plot_enc_sensor(enc, model), f"points from {deck_source}, line from {model_source}"),
        (plot_corners(corners, limits), "signoff sim of the peak and channel benches at " + ", ".join(CORNERS)
         + ", extracted core"),
        (plot_rate(model), model_source),
        (plot_supply(supply), f"signoff sim of the supply bench at tt, extracted core (psrr_db {supply['psrr_db']:.1f} dB, "
         f"{supply['psrr_ground_db']:.1f} dB with the sensor returned to ground)"),
        (plot_load(load), f"signoff sim of the load bench at tt, extracted core (peaking time {load['shift_ns']:+.1f} ns "
         f"and gain {load['change_pct']:+.1f} % at most against 1 pF)"),
    ]
    for path, source in lines:
        print(f"{shown(path)}: {source}")


if __name__ == "__main__":
    try:
        main()
    except Failure as failure:
        sys.exit(f"datasheet: {failure}")
