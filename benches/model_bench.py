#!/usr/bin/env python3
# ============================================================================
# model_bench.py  --  model bench: block runs, then the Nukar model
# ============================================================================
import json
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import nukar  # noqa: E402

DECKS = ROOT / "benches" / "model"

SENSOR          = 3e-12
SENSOR_LARGE    = 5e-12
SIGNAL_CHARGE   = 4e-15
SIGNAL_WIDTH    = 5e-9
SIGNAL_EDGE     = 0.5e-9
IMPULSE_START   = 1e-6 + 0.3e-9
IMPULSE_LENGTH  = 1.9e-6
FIT_BAND        = (0.005, 1.0)
SERIES_BAND     = (0.05, 1.0)
RATES           = (0.1e6, 0.2e6, 0.5e6, 1e6, 1.5e6, 2e6)
PEAK_SHIFT_RATE = 1e6
ARRIVALS        = 20000
SEED            = 1
SENSOR_SWEEP    = np.arange(0, 11) * 1e-12

ERROR = re.compile(r"^\s*((Error|ERROR|Fatal)\b|error:)|Timestep too small|simulation\(s\) aborted|"
                   r"no such command|Unable to open|^Undefined parameter|failed!", re.M)
PRINTED = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


def fail(message):
    sys.exit(f"model: {message}")


# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------
class Runner:
    def __init__(self):
        try:
            self.folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
            self.header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        except KeyError as missing:
            fail(f"{missing} is not set; the bench runs under signoff")
        for path in (self.header, self.netlist):
            if not path.is_file():
                fail(f"{path} is missing")

    def run(self, name, parameters=()):
        """One block deck on the corner's header and cells; its log stays in the folder."""
        lines = [f"nukar model: {name} block",
                 f'.include "{self.header}"',
                 f'.include "{self.netlist}"',
                 f'.include "{DECKS / (name + ".sp")}"',
                 *(f".param {key} = {value:.9g}" for key, value in parameters),
                 ".end"]
        deck = self.folder / f"{name}.sp"
        deck.write_text("\n".join(lines) + "\n")

        done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True)
        log = self.folder / f"{name}.log"
        log.write_text(done.stdout + done.stderr)
        found = ERROR.search(done.stdout + done.stderr)
        if done.returncode != 0 or found:
            reason = found.group(0).strip() if found else f"exit {done.returncode}"
            fail(f"the {name} block run failed ({reason}); see {log}")

    def path(self, name):
        return self.folder / name

    def printed(self, name, *figures):
        """Figures that a deck printed into a file, as name = value lines."""
        path = self.folder / name
        if not path.is_file():
            fail(f"{path} is missing")
        values = {}
        for line in path.read_text().splitlines():
            match = PRINTED.match(line)
            if match:
                try:
                    values[match.group(1)] = float(match.group(2))
                except ValueError:
                    fail(f"{path}: {line.strip()!r} is not a number")
        missing = [figure for figure in figures if figure not in values]
        if missing:
            fail(f"{path} has no {', '.join(missing)}")
        if not all(np.isfinite(values[figure]) for figure in figures):
            fail(f"{path} holds nan or inf")
        return [values[figure] for figure in figures]


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------
def admittance_at(frequency, admittance, corner):
    """Conductance and capacitance of the admittance at one frequency."""
    value = np.interp(corner, frequency, admittance.real) + 1j * np.interp(corner, frequency, admittance.imag)
    return value.real, value.imag / (2 * np.pi * corner)


def main():
    runner = Runner()

    # charge amplifier block
    runner.run("front")
    sum_level, sum_current = runner.printed("front_op.txt", "v(in)", "i(vsum)")
    frequency, small = nukar.read_wrdata(runner.path("front_noise_small.txt"), 1)
    large_frequency, large = nukar.read_wrdata(runner.path("front_noise_large.txt"), 1)
    if not np.array_equal(frequency, large_frequency):
        fail("the two noise runs of the front block differ in frequency")
    admittance_frequency, admittance = nukar.read_wrdata(runner.path("front_admittance.txt"), 1, complex_values=True)

    # whole channel: ENC on transistors, gain and impulse response
    runner.run("channel")
    enc_channel, gain_mv = runner.printed("channel_enc.txt", "enc_e", "channel_gain_mv")
    time, output = nukar.read_wrdata(runner.path("channel_impulse.txt"), 1)
    t, h, impulse_height = nukar.impulse_response(time, output[:, 0], IMPULSE_START)
    t, h = t[t < IMPULSE_LENGTH], h[t < IMPULSE_LENGTH]
    shape = nukar.shape_factors(t, h)
    response = nukar.pulse_response(t, h, SIGNAL_WIDTH, SIGNAL_EDGE)
    ballistic = response.max()
    gain = gain_mv * 1e-3 / SIGNAL_CHARGE

    # shaper block, loaded at sum by the front at the shaper's corner
    corner = 1 / (np.pi * shape.peaking)
    conductance, capacitance = admittance_at(admittance_frequency, admittance[:, 0], corner)
    runner.run("shaper", [("sum_level", sum_level), ("sum_current", sum_current),
                          ("sum_conductance", conductance), ("sum_capacitance", capacitance)])
    shaper_rms, = runner.printed("shaper_noise.txt", "onoise_total")

    # ENC
    # The series noise's own band starts a decade higher, above the bias
    # lines' filter noise, which falls faster than 1/f.
    band = [edge / shape.peaking for edge in FIT_BAND]
    series_band = [edge / shape.peaking for edge in SERIES_BAND]
    noise = nukar.fit_input_noise(frequency, small[:, 0], large[:, 0], SENSOR, SENSOR_LARGE, band, series_band)
    parallel, series, flicker = nukar.enc_terms(noise, shape, SENSOR, ballistic)
    amplifier = nukar.enc_total(parallel, series, flicker)
    shaper = nukar.enc_shaper(shaper_rms, gain)
    enc = nukar.enc_total(amplifier, shaper)
    difference = (enc - enc_channel) / enc_channel * 100
    sweep = [nukar.enc_total(nukar.enc_amplifier(noise, shape, sensor, ballistic), shaper) for sensor in SENSOR_SWEEP]

    # Poisson arrivals of 4 fC, the impulse's own charge
    pulse = response * impulse_height
    rates = [nukar.pileup(t, pulse, rate, ARRIVALS, SEED) for rate in RATES]
    peak_shift = next(one for one in rates if one.rate == PEAK_SHIFT_RATE).gain_error * 100

    figures = {
        "enc_error_pct":       abs(difference),
        "enc_difference_pct":  difference,
        "enc_e":               enc,
        "enc_channel_e":       enc_channel,
        "enc_amplifier_e":     amplifier,
        "enc_shaper_e":        shaper,
        "enc_parallel_e":      parallel,
        "enc_series_e":        series,
        "enc_flicker_e":       flicker,
        "noise_in_pa":         np.sqrt(noise.current) * 1e12,
        "noise_en_nv":         np.sqrt(noise.voltage) * 1e9,
        "noise_af_v2":         noise.flicker,
        "input_cap_pf":        noise.capacitance(SENSOR) * 1e12,
        "tpeak_ns":            shape.peaking * 1e9,
        "shape_fi":            shape.current,
        "shape_fv":            shape.voltage,
        "shape_fvf":           shape.flicker,
        "ballistic":           ballistic,
        "sum_cap_pf":          capacitance * 1e12,
        "rate_peak_shift_pct": peak_shift,
    }
    for name, value in figures.items():
        if not np.isfinite(value):
            fail(f"{name} is {value}")
        print(f"{name} = {value:.6g}")

    record = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        **{name: float(value) for name, value in figures.items()},
        "noise": {"current_a2_hz": noise.current, "voltage_v2_hz": noise.voltage,
                  "flicker_v2": noise.flicker, "amplifier_f": noise.amplifier},
        "shape": {"peaking_s": shape.peaking, "current": shape.current, "voltage": shape.voltage,
                  "flicker": shape.flicker, "area_s": shape.area},
        "gain_v_per_c": gain,
        "sum": {"level_v": sum_level, "current_a": sum_current, "conductance_s": conductance,
                "capacitance_f": capacitance, "frequency_hz": corner},
        "enc_sensor": {"sensor_f": SENSOR_SWEEP.tolist(), "enc_e": sweep},
        "rate": {"rate_hz": [one.rate for one in rates],
                 "baseline_v": [one.baseline for one in rates],
                 "gain_error": [one.gain_error for one in rates],
                 "gain_spread": [one.gain_spread for one in rates]},
    }
    (runner.folder / "model.json").write_text(json.dumps(record, indent=1, default=float) + "\n")


if __name__ == "__main__":
    try:
        main()
    except nukar.ModelError as error:
        fail(str(error))
