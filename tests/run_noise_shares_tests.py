#!/usr/bin/env python3
# ============================================================================
# run_noise_shares_tests.py  --  known-answer tests of the noise shares
# ============================================================================
import pathlib
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import casework  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "noise_shares.py"
CASES = ROOT / "tests" / "cases"

# expected shares in %, or None where the run must fail
EXPECTED = {
    "noise_shares_schematic": {"csa": 36, "feedback": 9, "ota1": 25, "shaper": 16, "ota2": 9,
                               "leakage": 4, "bias": 1, "bench": 0, "sum": 100},
    "noise_shares_extracted": {"csa": 88, "feedback": 4, "ota1": 16, "shaper": 0, "ota2": 0,
                               "leakage": 0, "bias": 0, "bench": 0, "sum": 108},
    "noise_shares_calibration": {"csa": 64, "feedback": 0, "ota1": 9, "shaper": 0, "ota2": 0,
                                 "leakage": 1, "bias": 0, "calibration": 25, "bench": 0, "sum": 99},
    "noise_shares_garbled": None,
    "noise_shares_stranger": None,
    "noise_shares_missing": None,
}


def run(case):
    result = subprocess.run([sys.executable, str(SCRIPT), str(CASES / case)], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name.removeprefix("share_").removesuffix("_pct")] = float(value)
    return result.returncode, figures, result.stderr.strip()


def check(case, expected):
    code, figures, message = run(case)
    if expected is None:
        good = code != 0 and not figures and message.startswith("noise_shares:")
    else:
        good = code == 0 and all(abs(figures.get(block, -1e9) - share) < 0.01 for block, share in expected.items())
    return None if good else f"exit {code}, {figures}, {message}"


def main():
    return casework.run([(case, lambda case=case, expected=expected: check(case, expected))
                         for case, expected in EXPECTED.items()])


if __name__ == "__main__":
    sys.exit(main())
