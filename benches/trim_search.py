#!/usr/bin/env python3
# ============================================================================
# trim_search.py  --  trim code nearest 50 ns at the corner
# ============================================================================
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent

TARGET_NS = 50.0
CODES     = 16
NOMINAL   = 8
MAX_RUNS  = 5          # four halvings of 16 codes, and code 0 below them
PEAK_NS   = (0, 200)   # a peak outside is no pulse of the channel

INCLUDES = ["benches/nukar_testbench.spice", "cells/nukar_shaper.spice", "cells/nukar_channel.spice"]
MEASURE  = "benches/measure/pulse.ctl"

ERROR = re.compile(r"^\s*((Error|ERROR|Fatal)\b|error:)|Timestep too small|simulation\(s\) aborted|"
                   r"no such command|Unable to open|^Undefined parameter|failed!", re.M)
PRINTED = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------
class Peaks(dict):
    """Peaking time by code, each code simulated once and at most max_runs codes in all."""

    def __init__(self, measure, max_runs=MAX_RUNS):
        super().__init__()
        self.measure = measure
        self.max_runs = max_runs

    def __missing__(self, code):
        if len(self) >= self.max_runs:
            raise BenchError(f"code {code} would be run {len(self) + 1} of at most {self.max_runs}")
        peak = self.measure(code)
        if not isinstance(peak, (int, float)) or not math.isfinite(peak):
            raise BenchError(f"code {code} gave a peaking time of {peak!r}")
        self[code] = float(peak)
        return self[code]


def search(measure, target=TARGET_NS, max_runs=MAX_RUNS):
    """Code whose peaking time is nearest the target, and the peaks run on the way.

    The peaking time must fall as the code rises. The bisection finds the
    lowest code at or below the target, so that code and the one below
    bracket it.
    """
    peaks = Peaks(measure, max_runs)
    low, high = 0, CODES
    while low < high:
        middle = (low + high) // 2
        if peaks[middle] <= target:
            high = middle
        else:
            low = middle + 1

    # neighbours
    candidates = [code for code in (low - 1, low) if 0 <= code < CODES]
    code = min(candidates, key=lambda code: (abs(peaks[code] - target), code))
    return code, peaks


# ----------------------------------------------------------------------------
# Channel runs
# ----------------------------------------------------------------------------
def read_figures(path, *names):
    """Named figures from a file of name = value lines."""
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    values = {}
    for line in path.read_text().splitlines():
        match = PRINTED.match(line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"{path}: {line.strip()!r} is not a number") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{path} has no {', '.join(missing)}")
    unusable = [name for name in names if not math.isfinite(values[name])]
    if unusable:
        raise BenchError(f"{path} holds {', '.join(unusable)} as nan or inf")
    return [values[name] for name in names]


def check_log(name, returncode, output, log):
    found = ERROR.search(output)
    if returncode != 0 or found:
        if found:
            start = output.rfind("\n", 0, found.start()) + 1
            end = output.find("\n", found.end())
            reason = output[start:end if end >= 0 else None].strip()
        else:
            reason = f"exit {returncode}"
        raise BenchError(f"the {name} run failed ({reason}); see {log}")


class Channel:
    def __init__(self, environment=os.environ):
        try:
            self.folder = pathlib.Path(environment["SIGNOFF_DIR"])
            self.header = pathlib.Path(environment["SIGNOFF_HEADER"])
            self.netlist = pathlib.Path(environment["SIGNOFF_NETLIST"])
        except KeyError as missing:
            raise BenchError(f"{missing} is not set; the bench runs under signoff") from None
        for path in (self.folder, self.header, self.netlist):
            if not path.exists():
                raise BenchError(f"{path} is missing")

    def deck(self, code, figures):
        bits = [(code >> bit) & 1 for bit in (3, 2, 1, 0)]
        lines = [f"nukar trim search: peaking time for 4 fC at trim code {code}",
                 f'.include "{self.header}"',
                 f'.include "{self.netlist}"',
                 *(f'.include "{ROOT / name}"' for name in INCLUDES),
                 "",
                 "xchannel  in  shout  iref  trim3  trim2  trim1  trim0  cal_in  cal_en  vdd  0  nukar_channel",
                 "",
                 ".control",
                 "set num_threads=1",
                 "set t_signal = 1e-6",
                 "save v(shout)",
                 *(f"alterparam code{3 - index} = {bit}" for index, bit in enumerate(bits)),
                 "reset",
                 "tran 0.05n 1.3u 0 0.1n",
                 ".endc",
                 f'.include "{ROOT / MEASURE}"',
                 ".control",
                 f"print tpeak_ns pulse_mv > {figures}",
                 ".endc",
                 ".end"]
        return "\n".join(lines) + "\n"

    def peak(self, code):
        """Peaking time in ns at one code, from a deck and log of its own."""
        name = f"code{code:02d}"
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        figures = self.folder / f"{name}.txt"
        figures.unlink(missing_ok=True)
        deck.write_text(self.deck(code, figures.name))

        try:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True)
        except OSError as error:
            raise BenchError(f"ngspice did not start for code {code} ({error})") from None
        log.write_text(done.stdout + done.stderr)
        check_log(name, done.returncode, done.stdout + done.stderr, log)

        peak, height = read_figures(figures, "tpeak_ns", "pulse_mv")
        if height <= 0 or not PEAK_NS[0] < peak < PEAK_NS[1]:
            raise BenchError(f"code {code} gave no pulse ({height:.4g} mV at {peak:.4g} ns); see {log}")
        return peak


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def run(measure, folder=None):
    """Prints the figures; a failed run or figure exits non-zero with its reason."""
    try:
        code, peaks = search(measure)
    except (BenchError, OSError) as error:
        sys.exit(f"trim_search: {error}")

    # one line a simulated code, for the review
    if folder is not None:
        rows = [f"{number:3d}  {simulated:4d}  {simulated:04b}  {peak:9.4f}"
                for number, (simulated, peak) in enumerate(peaks.items(), 1)]
        (folder / "search.txt").write_text("run  code  bits   tpeak_ns\n" + "\n".join(rows) + "\n")

    print(f"trim_code = {code}")
    print(f"trimmed_peak_ns = {peaks[code]:.6g}")
    print(f"code8_peak_ns = {peaks[NOMINAL]:.6g}")
    print(f"trim_runs = {len(peaks)}")


def main():
    try:
        channel = Channel()
    except BenchError as error:
        sys.exit(f"trim_search: {error}")
    run(channel.peak, channel.folder)


if __name__ == "__main__":
    main()
