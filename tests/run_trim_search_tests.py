#!/usr/bin/env python3
# ============================================================================
# run_trim_search_tests.py  --  trim search against stand-in peaking times
# ============================================================================
import contextlib
import importlib.util
import io
import math
import os
import pathlib
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "trim_search.py"
CASES = ROOT / "tests" / "cases"
FAKE_NGSPICE = CASES / "trim_search_ngspice.py"
sys.path.insert(0, str(ROOT / "tests"))
import casework  # noqa: E402

specification = importlib.util.spec_from_file_location("trim_search", SCRIPT)
trim_search = importlib.util.module_from_spec(specification)
specification.loader.exec_module(trim_search)


# ----------------------------------------------------------------------------
# Search on tables
# ----------------------------------------------------------------------------
class Table:
    """Peaking times by code, counting the runs of each code."""

    def __init__(self, peaks, failing=None):
        self.peaks = list(peaks)
        self.failing = failing
        self.calls = []

    def __call__(self, code):
        self.calls.append(code)
        if code == self.failing:
            raise trim_search.BenchError(f"the code{code:02d} run failed (Error: measure tmax_s failed)")
        return self.peaks[code]


def falling(peaks):
    """A table mirrored about 50 ns, so the peaking time falls as the code rises."""
    return [100 - peak for peak in peaks]


def wide(shift):
    """Steps of 1.2 ns falling with the code, code 8 moved by -shift in ns."""
    return falling([50 + 1.2 * (code - 8) + shift for code in range(16)])


def searched(peaks, want):
    table = Table(peaks)
    code, found = trim_search.search(table)
    nearest = min(abs(peak - 50) for peak in peaks)
    if code != want:
        return f"code {code}, expected {want}"
    if abs(found[code] - 50) != nearest:
        return f"code {code} is {found[code]} ns, but a code lies {nearest} ns from 50"
    if len(table.calls) > trim_search.MAX_RUNS:
        return f"{len(table.calls)} runs, more than {trim_search.MAX_RUNS}"
    if len(set(table.calls)) != len(table.calls):
        return f"a code ran twice: {table.calls}"
    if table.calls[0] != 8:
        return f"the first run was code {table.calls[0]}, so code 8 is not printed"
    return None


def every_code():
    """Each code in turn nearest, from either side of 50 ns."""
    for want in range(16):
        for offset in (-0.3, 0.3, 0.55):
            reason = searched(wide(1.2 * (8 - want) + offset), want)
            if reason:
                return f"nearest code {want}, offset {offset} ns: {reason}"
    return None


def bound_held():
    """The bound stops a search that needs more runs than it allows."""
    return casework.raises(lambda: trim_search.search(Table(wide(0)), max_runs=3),
                           trim_search.BenchError, "at most 3")


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------
def exits(measure, *words):
    """A reason for failing unless run() exits non-zero with the words and prints no figure."""
    printed = io.StringIO()
    try:
        with contextlib.redirect_stdout(printed):
            trim_search.run(measure)
    except SystemExit as done:
        message = str(done.code)
        if done.code in (None, 0):
            return f"exit {done.code!r}"
        if not message.startswith("trim_search:") or any(word not in message for word in words):
            return f"message {message!r}"
        return f"printed {printed.getvalue()!r}" if printed.getvalue() else None
    return f"no exit; printed {printed.getvalue()!r}"


def figures_read(name, *words):
    path = CASES / name
    if not words:
        values = trim_search.read_figures(path, "tpeak_ns", "pulse_mv")
        return None if values == [49.8, 82.134] else f"read {values}"
    return casework.raises(lambda: trim_search.read_figures(path, "tpeak_ns", "pulse_mv"),
                           trim_search.BenchError, *words)


def log_judged(output, returncode, *words):
    call = lambda: trim_search.check_log("code08", returncode, output, "code08.log")  # noqa: E731
    if not words:
        call()
        return None
    return casework.raises(call, trim_search.BenchError, *words)


# ----------------------------------------------------------------------------
# Whole command, ngspice stood in for
# ----------------------------------------------------------------------------
def command(peaks, environment=True):
    with tempfile.TemporaryDirectory() as folder:
        folder = pathlib.Path(folder)
        tool = folder / "tool"
        tool.mkdir()
        (tool / "ngspice").write_text(f'#!/bin/sh\nexec "{sys.executable}" "{FAKE_NGSPICE}" "$@"\n')
        (tool / "ngspice").chmod(0o755)
        (folder / "header.spice").write_text("* header\n")
        (folder / "cells.spice").write_text("* cells\n")
        variables = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        variables["PATH"] = f"{tool}{os.pathsep}{variables.get('PATH', '')}"
        variables["TRIM_SEARCH_PEAKS"] = ",".join(str(peak) for peak in peaks)
        if environment:
            variables.update(SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(folder / "header.spice"),
                             SIGNOFF_NETLIST=str(folder / "cells.spice"))
        done = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=variables, capture_output=True, text=True)
        figures = dict(line.split(" = ") for line in done.stdout.splitlines())
        return done.returncode, figures, done.stderr.strip()


def command_passes(peaks, want):
    code, figures, message = command(peaks)
    if code != 0:
        return f"exit {code}: {message}"
    if figures.get("trim_code") != str(want):
        return f"printed {figures}"
    if not math.isclose(float(figures["trimmed_peak_ns"]), peaks[want], abs_tol=1e-4):
        return f"printed {figures}"
    if not math.isclose(float(figures["code8_peak_ns"]), peaks[8], abs_tol=1e-4):
        return f"printed {figures}"
    if int(figures["trim_runs"]) > trim_search.MAX_RUNS:
        return f"printed {figures}"
    return None


def command_fails(peaks, *words, environment=True):
    code, figures, message = command(peaks, environment)
    if code == 0 or figures or not message.startswith("trim_search:") or any(word not in message for word in words):
        return f"exit {code}, {figures}, {message!r}"
    return None


def with_outcome(code, outcome):
    peaks = [str(peak) for peak in wide(0.3)]
    peaks[code] = outcome
    return peaks


TESTS = [
    # search
    ("wide_trim_every_code",        every_code),
    ("wide_trim_lower_neighbour",   lambda: searched(wide(0.4), 8)),
    ("wide_trim_upper_neighbour",   lambda: searched(wide(-0.4), 8)),
    ("fast_corner_code_0",          lambda: searched(falling([56.2 + 1.3 * code for code in range(16)]), 0)),
    ("slow_corner_code_15",         lambda: searched(falling([38.0 + 0.6 * code for code in range(16)]), 15)),
    ("narrow_trim_exact_hit",       lambda: searched(falling([49.0 + 0.1 * code for code in range(16)]), 10)),
    ("narrow_trim_tie_goes_low",    lambda: searched(falling([49.8] * 8 + [50.2] * 8), 7)),
    ("narrow_trim_flat_steps",      lambda: searched(falling([56.2, 56.3, 56.3, 56.3, 56.5, 56.5, 56.6, 56.8,
                                                              57.0, 57.0, 57.1, 57.2, 57.3, 57.3, 57.4, 57.6]), 0)),
    ("run_bound_held",              bound_held),

    # failures in the search
    ("simulation_fails_first",      lambda: exits(Table(wide(0), failing=8), "code08", "failed")),
    ("simulation_fails_last",       lambda: exits(Table(falling([56.2 + 1.3 * code for code in range(16)]), failing=0), "code00")),
    ("peak_nan",                    lambda: exits(Table([math.nan] * 16), "code 8", "nan")),
    ("peak_none",                   lambda: exits(Table([None] * 16), "code 8", "None")),

    # figure files and logs
    ("figures_good",                lambda: figures_read("trim_search_good.txt")),
    ("figures_missing",             lambda: figures_read("trim_search_missing.txt", "has no tpeak_ns")),
    ("figures_text",                lambda: figures_read("trim_search_text.txt", "not a number")),
    ("figures_nan",                 lambda: figures_read("trim_search_nan.txt", "nan or inf")),
    ("figures_no_file",             lambda: figures_read("trim_search_absent.txt", "is missing")),
    ("log_clean",                   lambda: log_judged("tpeak_ns = 4.98e+01\n", 0)),
    ("log_measure_failed",          lambda: log_judged("Error: measure tmax_s failed\n", 0, "measure tmax_s")),
    ("log_timestep",                lambda: log_judged("doAnalyses: Timestep too small\n", 0, "Timestep too small")),
    ("log_exit",                    lambda: log_judged("", 1, "exit 1")),

    # whole command
    ("command_wide_trim",           lambda: command_passes(wide(0.4), 8)),
    ("command_code_15",             lambda: command_passes(falling([38.0 + 0.6 * code for code in range(16)]), 15)),
    ("command_error_logged",        lambda: command_fails(with_outcome(4, "error"), "code04", "measure tmax_s")),
    ("command_crash",               lambda: command_fails(with_outcome(8, "crash"), "code08", "exit 1")),
    ("command_figure_missing",      lambda: command_fails(with_outcome(8, "silent"), "code08.txt is missing")),
    ("command_no_pulse",            lambda: command_fails(with_outcome(8, "flat"), "code 8 gave no pulse")),
    ("command_outside_signoff",     lambda: command_fails(wide(0), "SIGNOFF_DIR", environment=False)),
]


def main():
    return casework.run(TESTS)


if __name__ == "__main__":
    sys.exit(main())
