#!/usr/bin/env python3
# ============================================================================
# corners.py  --  peaking-time split at the extreme corners
# ============================================================================
"""Writes doc/corners.md from signoff sim runs of the peak and bar benches.

The peaking time is t = P (1 + rho) + A (1 + alpha). P is found at tt by
lengthening every poly bar of the shaper by 10 % in a copy of the project,
rho from a 100 um bar at the corner, and (alpha - rho) A = t - t_tt (1 + rho)
needs no split at all.
"""
import concurrent.futures
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "tools/corners.toml"
EXTREMES = ["ss_0c_1v70", "ss_70c_1v70", "ff_0c_1v90", "ff_70c_1v90"]
SPLIT = {
    "ss_0c_1v70": ("passives_high", "transistors_ss_0c_1v70"),
    "ss_70c_1v70": ("passives_high", "transistors_ss_70c_1v70"),
    "ff_0c_1v90": ("passives_low", "transistors_ff_0c_1v90"),
    "ff_70c_1v90": ("passives_low", "transistors_ff_70c_1v90"),
}
STRETCH = 1.10
AIM_NS = (43.0, 57.0)


def figure(root, bench, corner, name):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner]
    run = subprocess.run(command, cwd=root, capture_output=True, text=True)
    # a missed row exits non-zero too, so the printed figure decides
    match = re.search(rf"^{bench} {corner}: .*\b{name}=([-+0-9.eE]+)", run.stdout, re.MULTILINE)
    if not match:
        sys.exit(f"corners: {bench} at {corner} printed no {name}\n{run.stdout}{run.stderr}")
    return float(match.group(1))


def stretched_copy():
    copy = ROOT / "build" / "corners" / "stretched"
    shutil.rmtree(copy, ignore_errors=True)
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns("build", ".git"))
    shaper = copy / "cells" / "nukar_shaper.spice"
    text = shaper.read_text()

    def longer(match):
        return f"{match.group(1)}l={float(match.group(2)) * STRETCH:.3f}"

    text, count = re.subn(r"(sky130_fd_pr__res_high_po\s+w=[0-9.]+\s+)l=([0-9.]+)", longer, text)
    if count == 0:
        sys.exit("corners: no poly bar found in the shaper")
    shaper.write_text(text)

    # the copy simulates its own extracted core
    build = subprocess.run(["make", "layout"], cwd=copy, capture_output=True, text=True)
    if build.returncode != 0:
        sys.exit(f"corners: make layout failed in the copy\n{build.stdout}{build.stderr}")
    return copy


def main():
    corners = ["tt"] + EXTREMES + sorted({c for pair in SPLIT.values() for c in pair})
    copy = stretched_copy()

    # one worker a bench, so no two runs share a folder
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        peaks = pool.submit(lambda: {c: figure(ROOT, "peak", c, "tpeak_ns") for c in corners})
        bars = pool.submit(lambda: {c: figure(ROOT, "bar", c, "bar_kohm") for c in corners})
        stretched = pool.submit(figure, copy, "peak", "tt", "tpeak_ns")
        peaks, bars, stretched = peaks.result(), bars.result(), stretched.result()

    # bar of the stretched length, from the same deck in the copy
    (copy / "tools" / "bar.sp").write_text((ROOT / "tools" / "bar.sp").read_text().replace("l=100", f"l={100 * STRETCH:.0f}"))
    bar_stretched = figure(copy, "bar", "tt", "bar_kohm")
    delta = bar_stretched / bars["tt"] - 1

    t_tt = peaks["tt"]
    passive = (stretched - t_tt) / delta
    active = t_tt - passive

    lines = [
        "# Nukar peaking-time split",
        "",
        "This file is written by `make corners` (tools/corners.py) from `signoff sim` runs of the peak bench, with nukar_front simulated from its extraction and the other blocks from their schematics, trim code 8, 3 pF. Do not edit it by hand.",
        "",
        "## 1. Split at tt",
        "",
        f"Lengthening every poly bar of the shaper by {100 * (STRETCH - 1):.0f} % raises a 100 um bar by {100 * delta:.2f} % and the peaking time from {t_tt:.2f} ns to {stretched:.2f} ns. The share set by resistors and gate capacitors is therefore P = {passive:.2f} ns and the share resting on transistors is A = {active:.2f} ns.",
        "",
        "## 2. Extreme corners",
        "",
        "The table below gives the peaking time at each extreme corner, with the passives and the transistors moved alone. The resistor's move rho comes from a 100 um bar at the full corner. (alpha - rho) A equals t - t_tt (1 + rho), the part of the peaking time that does not follow the resistor.",
        "",
        "| Corner | All | Passives alone | Transistors alone | rho | alpha | (alpha - rho) A |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner in EXTREMES:
        rho = bars[corner] / bars["tt"] - 1
        alpha = (peaks[corner] - passive * (1 + rho)) / active - 1
        excess = peaks[corner] - t_tt * (1 + rho)
        alone_p, alone_t = SPLIT[corner]
        lines.append(
            f"| {corner} | {peaks[corner]:.2f} ns | {peaks[alone_p]:.2f} ns | {peaks[alone_t]:.2f} ns "
            f"| {100 * rho:+.1f} % | {100 * alpha:+.1f} % | {excess:+.2f} ns |"
        )
    lines += [
        "",
        f"Passives alone means tt transistors at 1.8 V and 27 C with the corner's resistor and capacitor files. Transistors alone means the corner's transistors, supply and temperature with typical passives, so the resistors' temperature term is in that column, not the other.",
        "",
        "## 3. Against the aim",
        "",
        f"Code 8 aims at {AIM_NS[0]:.1f} to {AIM_NS[1]:.1f} ns at every extreme corner. The table below splits each corner's move from tt into the resistor's share t_tt rho, the capacitor corner's share (passives alone less t_tt (1 + rho) at the passive corner, which is the MIM load cell since the gate oxide does not move), the transistors' share (transistors alone less t_tt (1 + rho) at those transistors, supply and temperature) and what the two leave when combined.",
        "",
        "| Corner | All | Margin to the aim | Resistor | Capacitor corner | Transistors | Combined rest |",
        "|---|---|---|---|---|---|---|",
    ]
    notes = []
    for corner in EXTREMES:
        alone_p, alone_t = SPLIT[corner]
        rho = bars[corner] / bars["tt"] - 1
        resistor = t_tt * rho
        capacitor = peaks[alone_p] - t_tt * bars[alone_p] / bars["tt"]
        transistors = peaks[alone_t] - t_tt * bars[alone_t] / bars["tt"]
        rest = peaks[corner] - t_tt - resistor - capacitor - transistors
        slow = peaks[corner] > (AIM_NS[0] + AIM_NS[1]) / 2
        margin = AIM_NS[1] - peaks[corner] if slow else peaks[corner] - AIM_NS[0]
        lines.append(
            f"| {corner} | {peaks[corner]:.2f} ns | {margin:+.2f} ns | {resistor:+.2f} ns | {capacitor:+.2f} ns "
            f"| {transistors:+.2f} ns | {rest:+.2f} ns |"
        )
        if margin < 0:
            terms = {"the capacitor corner": capacitor, "the transistors": transistors, "their combination": rest}
            outward = {name: value for name, value in terms.items() if (value > 0) == slow and value != 0}
            if outward:
                name = max(outward, key=lambda key: abs(outward[key]))
                notes.append(f"At {corner} the aim is missed by {-margin:.2f} ns, and beyond the resistor the largest "
                             f"term that pushes the peak outward is {name} ({outward[name]:+.2f} ns).")
            else:
                notes.append(f"At {corner} the aim is missed by {-margin:.2f} ns through the resistor and the tt value alone.")
    if not notes:
        notes.append("Every extreme corner meets the aim.")
    lines += ["", " ".join(notes), ""]
    (ROOT / "doc" / "corners.md").write_text("\n".join(lines))
    print("\n".join(lines))


if __name__ == "__main__":
    main()
