#!/usr/bin/env python3
# ============================================================================
# power_split.py  --  idle supply current of each branch at tt
# ============================================================================
import fnmatch
import os
import pathlib
import re
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/nukar.toml"
CORNER = "tt"
BENCH = ROOT / "benches" / "power.sp"
SIGNOFF_RUN = ROOT / "build" / "signoff" / "nukar.sim.power"
WORK = ROOT / "build" / "power_split"
OUTPUT = ROOT / "build" / "datasheet" / "power_split.md"

SUPPLY = "vdd"
FEED = "rsupply"
SOURCE = "vsupply"
CLOSURE = 0.01
TOP = "top"

# ----------------------------------------------------------------------------
# Branches
# ----------------------------------------------------------------------------
# block, branch, subcircuit and instance globs
# Every device with a terminal on vdd must fall in exactly one branch.
BRANCHES = [
    ("bias",   "generator",          "nukar_bias",            "xgp1 xgp2"),
    ("bias",   "vbn diode",          "nukar_bias",            "xgp3"),
    ("bias",   "vbp diode",          "nukar_bias",            "xpd xcgp"),
    ("bias",   "vbnc diode",         "nukar_bias",            "xpc xcgc"),
    ("bias",   "vbs diode",          "nukar_bias",            "xmq"),
    ("bias",   "M1 replica",         "nukar_bias",            "xmr"),
    ("front",  "M1",                 "nukar_csa",             "xm1"),
    ("front",  "fold cascode",       "nukar_csa",             "xmp"),
    ("front",  "Mf replica sink",    "nukar_feedback",        "xmpa xmpb"),
    ("shaper", "OTA1 core",          "nukar_ota1",            "xm4 xm5 xm6 xm7"),
    ("shaper", "OTA1 bias",          "nukar_ota1",            "xm13 xm15 xm16 xm18"),
    ("shaper", "level shift",        "nukar_shaper_feedback", "xmld xclf"),
    ("shaper", "level-shift tap",    "nukar_shaper_feedback", "xmlo"),
    ("shaper", "stage-2 replica",    "nukar_shaper_feedback", "xmlr"),
    ("shaper", "stage-2 divider",    "nukar_shaper_output",   "xrt xcrv"),
    ("shaper", "R1 trim switch wells", "nukar_shaper_feedback", "xt1s*"),
    ("shaper", "C5 trim switch wells", "nukar_shaper_output",   "xt5s*"),
    ("shaper", "OTA2 output",        "nukar_ota2",            "xm6 xm7"),
    ("shaper", "OTA2 servo",         "nukar_ota2",            "xm8 xm9"),
    ("shaper", "OTA2 bias",          "nukar_ota2",            "xm11 xm12 xm14 xrpc xm15"),
    ("shaper", "trim inverters",     "nukar_trim_inverter",   "xp"),
    ("cal",    "cal_en inverter",    "nukar_cal",             "xp"),
    ("cal",    "switch and hold",    "nukar_cal",             "xsw xhold"),
    ("bench",  "bench reference",    TOP,                     "iref rrefout"),
    ("bench",  "sensor return",      TOP,                     "creturn"),
    ("bench",  "cal_in level",       TOP,                     "vcalin"),
    ("bench",  "pipeline switch",    TOP,                     "xswn xswp"),
]

# kit cells and their terminals
KIT = [
    (r"sky130_fd_pr__[np]fet_", ("d", "g", "s", "b")),
    (r"sky130_fd_pr__res_x?high_po$", ("r0", "r1", "b")),
    (r"sky130_fd_pr__cap_mim_", ("c0", "c1")),
]

PRIMITIVES = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "e": 4, "g": 4, "f": 2, "h": 2, "d": 2}
DOT_CARDS = {".subckt", ".ends", ".include", ".inc", ".param", ".model", ".option", ".options",
             ".temp", ".end", ".control", ".endc", ".save", ".ic", ".nodeset"}
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


class SplitError(Exception):
    pass


# ----------------------------------------------------------------------------
# Netlist parsing
# ----------------------------------------------------------------------------
def logical_lines(path, root=ROOT, seen=None):
    """Lines of a deck with continuations joined, comments dropped and includes read in."""
    seen = seen or []
    if path in seen:
        raise SplitError(f"{path.name} includes itself")
    if not path.is_file():
        raise SplitError(f"no file {path}")
    lines = []
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        text = re.split(r"\s[$;]", " " + raw, maxsplit=1)[0].strip().lower()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise SplitError(f"{path.name}:{number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:].strip())
            continue
        lines.append((f"{path.name}:{number}", re.sub(r"\s*=\s*", "=", text)))

    expanded = []
    for where, text in lines:
        words = text.split()
        if words[0] in (".include", ".inc"):
            if len(words) != 2:
                raise SplitError(f"{where}: unreadable include")
            name = words[1].strip("\"'")
            target = next((base / name for base in (root, path.parent) if (base / name).is_file()), root / name)
            expanded += logical_lines(target, root, seen + [path])
        else:
            expanded.append((where, text))
    return expanded


def parse(path, root=ROOT):
    """Subcircuits and top-level elements as {name: (ports, elements)}, elements as (name, nodes, cell)."""
    circuits = {TOP: ([], [])}
    params = {}
    current = TOP
    in_control = False
    for where, text in logical_lines(path, root):
        words = text.split()
        head = words[0]
        if in_control:
            in_control = head != ".endc"
            continue
        if head.startswith("."):
            if head not in DOT_CARDS:
                raise SplitError(f"{where}: unknown card {head}")
            if head == ".control":
                in_control = True
            elif head == ".subckt":
                if current != TOP:
                    raise SplitError(f"{where}: .subckt inside {current}")
                if len(words) < 2:
                    raise SplitError(f"{where}: .subckt without a name")
                current = words[1]
                if current in circuits:
                    raise SplitError(f"{where}: {current} defined twice")
                circuits[current] = ([word for word in words[2:] if "=" not in word], [])
            elif head == ".ends":
                if current == TOP:
                    raise SplitError(f"{where}: .ends without .subckt")
                current = TOP
            elif head == ".param":
                params.update(word.split("=", 1) for word in words[1:] if "=" in word)
            continue

        letter = head[0]
        if letter == "x":
            positional = []
            for word in words[1:]:
                if "=" in word:
                    break
                positional.append(word)
            if len(positional) < 2:
                raise SplitError(f"{where}: instance {head} has no nodes")
            element = (head, positional[:-1], positional[-1])
        elif letter in PRIMITIVES:
            count = PRIMITIVES[letter]
            if len(words) < count + 2:
                raise SplitError(f"{where}: {head} needs {count} nodes and a value")
            element = (head, words[1:count + 1], letter)
        elif letter == "m":
            raise SplitError(f"{where}: bare MOSFET {head}, kit devices are instances")
        else:
            raise SplitError(f"{where}: unknown element {head}")
        circuits[current][1].append(element)

    if current != TOP:
        raise SplitError(f"{path.name}: {current} has no .ends")
    return circuits, params


def kit_terminals(cell):
    for pattern, terminals in KIT:
        if re.match(pattern, cell):
            return terminals
    return None


def supply_devices(circuits, supply=SUPPLY, exclude=(FEED,)):
    """Every leaf element with a terminal on the top-level supply net, as dicts."""
    found = []

    def walk(cell, path, nets, depth):
        if depth > 20:
            raise SplitError(f"{cell} nests too deep")
        for name, nodes, kind in circuits[cell][1]:
            mapped = [nets.get(node, f"{path}.{node}" if path and node != "0" else node) for node in nodes]
            where = f"{path}.{name}" if path else name
            if name[0] == "x" and kind in circuits:
                ports = circuits[kind][0]
                if len(ports) != len(nodes):
                    raise SplitError(f"{where}: {len(nodes)} nodes for {kind}'s {len(ports)} ports")
                walk(kind, where, dict(zip(ports, mapped)), depth + 1)
                continue
            if name[0] == "x":
                terminals = kit_terminals(kind)
                if terminals is None:
                    raise SplitError(f"{where}: no subcircuit {kind}")
                if len(terminals) != len(nodes):
                    raise SplitError(f"{where}: {len(nodes)} nodes for {kind}'s {len(terminals)} terminals")
            else:
                terminals = tuple(f"n{index + 1}" for index in range(len(nodes)))
            on_supply = [terminal for terminal, net in zip(terminals, mapped) if net == supply]
            if on_supply and not (cell == TOP and name in exclude):
                found.append({"path": where, "cell": cell, "instance": name, "kind": kind,
                              "terminals": on_supply, "parent": path})

    walk(TOP, "", {}, 0)
    return found


def group(devices, branches=BRANCHES):
    """(block, branch) to its devices, in the order of the branch list."""
    groups = {(block, branch): [] for block, branch, _, _ in branches}
    used = set()
    for device in devices:
        hits = [(block, branch, pattern) for block, branch, cell, patterns in branches
                if cell == device["cell"]
                for pattern in patterns.split() if fnmatch.fnmatchcase(device["instance"], pattern)]
        if not hits:
            raise SplitError(f"{device['path']} ({device['cell']}) is on {SUPPLY} but in no branch")
        if len({hit[:2] for hit in hits}) > 1:
            raise SplitError(f"{device['path']} falls in {len(hits)} branches")
        groups[hits[0][:2]].append(device)
        used.update((device["cell"], hit[2]) for hit in hits)

    # a rule that matches nothing has gone stale
    for block, branch, cell, patterns in branches:
        for pattern in patterns.split():
            if (cell, pattern) not in used:
                raise SplitError(f"branch {branch}: no device on {SUPPLY} matches {cell} {pattern}")
    return groups


def reading(device):
    """Vector, sign and rule for the device's current from the supply, or None for leakage only."""
    kind, terminals, path = device["kind"], device["terminals"], device["path"]
    instance, parent = device["instance"], device["parent"]
    if kind.startswith("sky130_fd_pr__") and kit_terminals(kind)[0] == "d":
        # Take the magnitude of id, because ngspice gives it the sign of the
        # conduction direction rather than that of the drain. The supply is
        # the highest net and the channel current always leaves it there.
        if ("d" in terminals) != ("s" in terminals):
            return f"@m.{path}.m{kind}[id]", 1.0, "abs"
        return None
    if kind.startswith("sky130_fd_pr__res_"):
        if ("r0" in terminals) != ("r1" in terminals):
            return f"@r.{path}.rbody[i]", 1.0 if "r0" in terminals else -1.0, "signed"
        return None
    if kind.startswith("sky130_fd_pr__cap_") or kind == "c":
        return None
    name = f"{kind}.{parent}.{instance}" if parent else instance
    if kind == "r" and len(terminals) == 1:
        return f"@{name}[i]", 1.0 if terminals == ["n1"] else -1.0, "signed"
    if kind == "i" and len(terminals) == 1:
        return f"@{name}[current]", 1.0 if terminals == ["n1"] else -1.0, "signed"
    if kind == "v" and len(terminals) == 1 and not parent:
        # ngspice's branch current flows from n+ through the source to n-
        return f"i({instance})", 1.0 if terminals == ["n1"] else -1.0, "signed"
    if kind in ("r", "i", "v"):
        return None
    raise SplitError(f"{path}: no current reading for a {kind} element on {SUPPLY}")


def seconds(word):
    match = re.fullmatch(r"([-+0-9.e]+)(meg|[fpnumk])?s?", word.lower())
    if not match:
        raise SplitError(f"unreadable time {word}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def window_average(time_axis, values, start, stop):
    """Trapezoidal average over [start, stop], ends interpolated."""
    if start < time_axis[0] or stop > time_axis[-1] or stop <= start:
        raise SplitError(f"window {start:g} to {stop:g} s is outside the run")
    inside = (time_axis > start) & (time_axis < stop)
    axis = np.concatenate(([start], time_axis[inside], [stop]))
    trace = np.concatenate(([np.interp(start, time_axis, values)], values[inside],
                            [np.interp(stop, time_axis, values)]))
    return float(np.sum((trace[1:] + trace[:-1]) * np.diff(axis)) / 2 / (stop - start))


def check_closure(branch_sum, measured, limit=CLOSURE):
    error = branch_sum / measured - 1
    if not abs(error) <= limit:
        raise SplitError(f"branches add up to {branch_sum * 1e6:.3f} uA, but {SOURCE} "
                         f"delivers {measured * 1e6:.3f} uA ({error * 100:+.2f} %)")
    return error


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------
def signoff_header():
    """Kit includes, .option, .temp and .param lines from the run.sp that signoff sim leaves for the power bench."""
    command = ["signoff", "sim", CONFIG, "power", "--corner", CORNER, "--schematic"]
    started = time.time()
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)

    # a missed row exits non-zero too, so the figure in a fresh log decides
    deck = SIGNOFF_RUN / "spec" / "power" / CORNER / "run.sp"
    log = deck.with_name("run.log")
    fresh = log.is_file() and deck.is_file() and log.stat().st_mtime >= started - 1
    match = fresh and re.search(r"^supply_a\s*=\s*([-+0-9.eE]+)", log.read_text(), re.MULTILINE)
    if not match:
        raise SplitError(f"{' '.join(command)} gave no power figure\n{run.stdout}{run.stderr}")

    header = []
    for line in deck.read_text().splitlines()[1:]:
        if line.strip() == ".include cells.spice":
            break
        header.append(line)
    else:
        raise SplitError(f"{deck} has no .include cells.spice")
    text = "\n".join(header)
    vdd = re.search(r"^\.param vdd=([0-9.]+)\s*$", text, re.MULTILINE)
    temp = re.search(r"^\.temp ([-0-9.]+)\s*$", text, re.MULTILINE)
    if not (vdd and temp and re.search(r"^\.option ", text, re.MULTILINE) and ".include " in text):
        raise SplitError(f"{deck} lacks a kit include, .option, .temp or .param vdd")
    return header, float(vdd.group(1)), float(temp.group(1)), -float(match.group(1))


def bench_parts():
    """The netlist of benches/power.sp with every cell included, and its tran and meas lines."""
    body, control, in_control = [], [], False
    for line in BENCH.read_text().splitlines()[1:]:
        words = line.split()
        if words[:1] == [".control"]:
            in_control = True
        elif words[:1] == [".endc"]:
            in_control = False
        elif in_control:
            control.append(line.strip())
        elif words[:1] == [".include"] and words[1].startswith("cells/"):
            continue
        elif words[:1] != [".end"]:
            body.append(line)
    body += [f".include cells/{path.name}" for path in sorted((ROOT / "cells").glob("*.spice"))]

    tran = [line for line in control if line.startswith("tran ")]
    meas = [re.fullmatch(rf"meas tran \w+ avg i\({SOURCE}\) from=(\S+) to=(\S+)", line) for line in control]
    meas = [match for match in meas if match]
    if len(tran) != 1 or len(meas) != 1:
        raise SplitError(f"{BENCH.name}: expected one tran line and one meas of i({SOURCE})")
    return body, tran[0], meas[0].group(0), (seconds(meas[0].group(1)), seconds(meas[0].group(2)))


def simulate(header, body, tran, meas, vectors):
    WORK.mkdir(parents=True, exist_ok=True)
    deck = WORK / "split.sp"
    table = WORK / "currents.txt"
    table.unlink(missing_ok=True)
    lines = ["nukar power split: idle supply current of each branch", *header, *body, ".control"]
    lines += [f"save i({SOURCE})"] + [f"save {vector}" for vector in vectors]
    lines += [tran, meas, "set wr_singlescale", "set wr_vecnames"]
    lines += [f"wrdata {table} i({SOURCE}) " + " ".join(vectors), ".endc", ".end"]
    deck.write_text("\n".join(lines) + "\n")

    # Use the start-up file that signoff wrote in the power job's folder.
    # Without its ngbehavior=hsa the kit's sizes are misread with no message.
    startup = SIGNOFF_RUN / "spice"
    if not (startup / ".spiceinit").is_file():
        raise SplitError(f"no .spiceinit in {startup}")
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=ROOT, capture_output=True, text=True,
                         env={**os.environ, "SPICE_USERINIT_DIR": str(startup)})
    log = run.stdout + run.stderr
    (WORK / "split.log").write_text(log)
    errors = [line for line in log.splitlines() if re.search(r"\berror\b|not available|no such", line, re.I)]
    if run.returncode != 0 or errors or not table.is_file():
        raise SplitError(f"ngspice run of {deck} failed\n" + "\n".join(errors or log.splitlines()[-20:]))
    figure = re.search(r"^\w+\s*=\s*([-+0-9.eE]+) from=", log, re.MULTILINE)
    if not figure:
        raise SplitError(f"{deck}: the meas of i({SOURCE}) printed nothing")

    with table.open() as handle:
        names = handle.readline().split()
    data = np.loadtxt(table, skiprows=1, ndmin=2)
    wanted = [f"i({SOURCE})"] + list(vectors)
    if names[1:] != wanted or data.shape[1] != len(names):
        raise SplitError(f"{table} has columns {names[1:3]}... instead of the saved vectors")
    return data[:, 0], {name: data[:, index] for index, name in enumerate(names) if index}, float(figure.group(1))


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------
def markdown(rows, vdd):
    total = sum(current for _, _, current in rows)
    lines = [("Branch", "Block", "Current (uA)", "Power (uW)", "Share (%)")]
    for branch, block, current in rows:
        lines.append((branch, block, f"{current * 1e6:.3f}", f"{current * vdd * 1e6:.2f}",
                      f"{current / total * 100:.1f}"))
    lines.append(("total", "", f"{total * 1e6:.3f}", f"{total * vdd * 1e6:.2f}", "100.0"))
    widths = [max(len(line[column]) for line in lines) for column in range(5)]
    text = []
    for index, line in enumerate(lines):
        cells = [line[0].ljust(widths[0]), line[1].ljust(widths[1])]
        cells += [value.rjust(width) for value, width in zip(line[2:], widths[2:])]
        text.append("| " + " | ".join(cells) + " |")
        if index == 0:
            text.append("|" + "|".join(["-" * (widths[0] + 2), "-" * (widths[1] + 2)]
                                       + ["-" * (width + 1) + ":" for width in widths[2:]]) + "|")
    return "\n".join(text)


def main():
    started = time.monotonic()
    header, vdd, temp, bench_supply = signoff_header()
    body, tran, meas, (start, stop) = bench_parts()

    # the same body is parsed and simulated
    WORK.mkdir(parents=True, exist_ok=True)
    body_file = WORK / "body.spice"
    body_file.write_text("\n".join(body) + "\n")
    circuits, params = parse(body_file)
    devices = supply_devices(circuits)
    groups = group(devices)
    bits = [params.get(f"code{bit}") for bit in range(4)]
    if not all(bit in ("0", "1") for bit in bits) or params.get("qsig") != "0":
        raise SplitError(f"{BENCH.name} sets no plain trim code or no idle sensor (qsig = 0)")
    code = sum(int(bit) << index for index, bit in enumerate(bits))

    readings = {device["path"]: reading(device) for device in devices}
    vectors = sorted({entry[0] for entry in readings.values() if entry})
    time_axis, traces, meas_supply = simulate(header, body, tran, meas, vectors)

    # supply and branches over the bench's window
    measured = -window_average(time_axis, traces[f"i({SOURCE})"], start, stop)
    if abs(measured / -meas_supply - 1) > 1e-3:
        raise SplitError(f"window average {measured:.6e} A disagrees with ngspice's {-meas_supply:.6e} A")
    if abs(measured / bench_supply - 1) > 1e-3:
        raise SplitError(f"hand run gives {measured:.6e} A, the power bench {bench_supply:.6e} A")
    rows = []
    for (block, branch), members in groups.items():
        current = 0.0
        for device in members:
            entry = readings[device["path"]]
            if entry:
                vector, sign, rule = entry
                trace = np.abs(traces[vector]) if rule == "abs" else sign * traces[vector]
                current += window_average(time_axis, trace, start, stop)
        rows.append((branch, block, current))
    branch_sum = sum(current for _, _, current in rows)
    error = check_closure(branch_sum, measured)

    run_line = (f"Schematic cells at {CORNER}, {vdd:g} V, {temp:g} C, trim code {code}, idle, "
                f"averaged from {start * 1e6:g} to {stop * 1e6:g} us.")
    table = markdown(rows, vdd)
    closure = (f"The branches add up to {branch_sum * 1e6:.3f} uA against {measured * 1e6:.3f} uA "
               f"from i({SOURCE}), {abs(error) * 100:.3f} % apart. The signoff power bench gave "
               f"{bench_supply * 1e6:.3f} uA in its own run.")
    leakage = [device["path"] for device in devices if readings[device["path"]] is None]
    note = (f"{len(leakage)} of the {len(devices)} devices on {SUPPLY} reach it only by a well, a gate "
            f"or both channel ends, so they carry leakage alone and are counted as zero.")

    document = "\n".join([
        "# Nukar supply current by branch",
        "",
        "## 1. Conditions",
        "",
        run_line,
        "",
        "## 2. Branch currents",
        "",
        f"The table gives the current that each branch draws from {SUPPLY}, and its power at {vdd:g} V.",
        "",
        table,
        "",
        closure,
        note,
        "",
    ])
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    OUTPUT.write_text(document)
    print(run_line)
    print()
    print(table)
    print()
    print(closure)
    print(note)
    print(f"power_split: wrote {OUTPUT.relative_to(ROOT)} in {time.monotonic() - started:.1f} s")


if __name__ == "__main__":
    try:
        main()
    except SplitError as error:
        sys.exit(f"power_split: {error}")
