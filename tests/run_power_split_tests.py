#!/usr/bin/env python3
# ============================================================================
# run_power_split_tests.py  --  known-answer tests of the power split
# ============================================================================
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "tests"))
import casework  # noqa: E402
import power_split  # noqa: E402

# devices on vdd in power_split_tiny.spice and their readings
TINY = {
    "iref":         ("@iref[current]", 1.0, "signed"),
    "rload":        ("@rload[i]", 1.0, "signed"),
    "rleak":        ("@rleak[i]", -1.0, "signed"),
    "cload":        None,
    "xcap":         None,
    "xgate":        None,
    "xamp.xm2":     ("@m.xamp.xm2.msky130_fd_pr__pfet_01v8[id]", 1.0, "abs"),
    "xamp.xr1":     ("@r.xamp.xr1.rbody[i]", 1.0, "signed"),
    "xamp.xr2":     ("@r.xamp.xr2.rbody[i]", -1.0, "signed"),
    "xamp.rb":      ("@r.xamp.rb[i]", 1.0, "signed"),
    "xamp.xbuf.xp": ("@m.xamp.xbuf.xp.msky130_fd_pr__pfet_01v8[id]", 1.0, "abs"),
    "xamp.xbuf.xw": None,
}

TINY_BRANCHES = [
    ("bench", "reference", "top",    "iref"),
    ("bench", "load",      "top",    "rload rleak cload"),
    ("bench", "parts",     "top",    "xcap xgate"),
    ("amp",   "diode",     "amp",    "xm2"),
    ("amp",   "divider",   "amp",    "xr* rb"),
    ("amp",   "buffer",    "buffer", "x*"),
]

TINY_GROUPS = {
    ("bench", "reference"): {"iref"},
    ("bench", "load"):      {"rload", "rleak", "cload"},
    ("bench", "parts"):     {"xcap", "xgate"},
    ("amp", "diode"):       {"xamp.xm2"},
    ("amp", "divider"):     {"xamp.xr1", "xamp.xr2", "xamp.rb"},
    ("amp", "buffer"):      {"xamp.xbuf.xp", "xamp.xbuf.xw"},
}


def tiny_devices():
    circuits, _ = power_split.parse(CASES / "power_split_tiny.spice", ROOT)
    return power_split.supply_devices(circuits)


def raises(call, *words):
    return casework.raises(call, power_split.SplitError, *words)


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------
def case_tiny_devices():
    found = {device["path"]: power_split.reading(device) for device in tiny_devices()}
    if found != TINY:
        extra = sorted(set(found) - set(TINY))
        missing = sorted(set(TINY) - set(found))
        wrong = sorted(path for path in set(found) & set(TINY) if found[path] != TINY[path])
        return f"extra {extra}, missing {missing}, wrong readings {wrong}"
    return None


def case_tiny_groups():
    groups = power_split.group(tiny_devices(), TINY_BRANCHES)
    found = {key: {device["path"] for device in members} for key, members in groups.items()}
    return None if found == TINY_GROUPS else f"groups {found}"


def case_unassigned():
    branches = [rule if rule[1] != "load" else rule[:3] + ("rload cload",) for rule in TINY_BRANCHES]
    return raises(lambda: power_split.group(tiny_devices(), branches), "rleak", "no branch")


def case_stale():
    branches = TINY_BRANCHES + [("amp", "spare", "amp", "xm9")]
    return raises(lambda: power_split.group(tiny_devices(), branches), "xm9")


def case_overlap():
    branches = TINY_BRANCHES + [("amp", "load", "amp", "xm*")]
    return raises(lambda: power_split.group(tiny_devices(), branches), "xamp.xm2", "branches")


def case_garbled():
    circuits, _ = power_split.parse(CASES / "power_split_garbled.spice", ROOT)
    return raises(lambda: power_split.supply_devices(circuits), "xamp.xm1", "terminals")


def case_unended():
    return raises(lambda: power_split.parse(CASES / "power_split_unended.spice", ROOT), "amp", ".ends")


def case_missing():
    return raises(lambda: power_split.parse(CASES / "power_split_absent.spice", ROOT), "no file")


def case_window():
    time_axis = np.linspace(0, 20e-6, 7)
    ramp = power_split.window_average(time_axis, time_axis * 1e6, 10e-6, 20e-6)
    step = power_split.window_average(np.array([0, 15e-6, 15e-6, 20e-6]), np.array([1.0, 1.0, 3.0, 3.0]), 10e-6, 20e-6)
    if abs(ramp - 15) > 1e-9 or abs(step - 2) > 1e-9:
        return f"ramp {ramp}, expected 15; step {step}, expected 2"
    return raises(lambda: power_split.window_average(time_axis, time_axis, 10e-6, 30e-6), "outside")


def case_closure():
    error = power_split.check_closure(189.5e-6, 189.2e-6)
    if abs(error - (189.5 / 189.2 - 1)) > 1e-12:
        return f"closure {error}"
    return raises(lambda: power_split.check_closure(179.2e-6, 189.2e-6), "add up")


CASES_RUN = [
    case_tiny_devices, case_tiny_groups, case_unassigned, case_stale, case_overlap,
    case_garbled, case_unended, case_missing, case_window, case_closure,
]


def main():
    return casework.run([(case.__name__.removeprefix("case_"), case) for case in CASES_RUN])


if __name__ == "__main__":
    sys.exit(main())
