#!/usr/bin/env python3
# ============================================================================
# switch_share.py  --  trim switches' share of the code-8 peaking time
# ============================================================================
"""Writes doc/switch_share.md from signoff sim runs of tools/peak_fine.sp.

The peaking time at code 8 is read at each corner on the project and on a
copy in which every switch that is on at code 8 has a 1 Ohm resistor across
it, so that the switches keep their capacitance and lose their resistance.
The difference is the on switches' share of the peaking time.
"""
import concurrent.futures
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "tools/switch_share.toml"
CORNERS = ["tt", "ss_0c_1v70", "ss_70c_1v70", "ff_0c_1v90", "ff_70c_1v90"]
LIMIT_NS = 0.1

# switches on at code 8 (1000): R1's bit 3, C2's and C5's bits 0 to 2
ON_AT_CODE_8 = [
    ("xt1s3", "r1n4", "r1n3"),
    ("xt2s2", "w2s2", "vss"), ("xt2s1", "w2s1", "vss"), ("xt2s0", "w2s0", "vss"),
    ("xt5s2", "inn", "y5s2"), ("xt5s1", "inn", "y5s1"), ("xt5s0", "inn", "y5s0"),
]


def ideal_copy():
    copy = ROOT / "build" / "switch_share" / "ideal"
    shutil.rmtree(copy, ignore_errors=True)
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns("build", ".git"))
    shaper = copy / "cells" / "nukar_shaper.spice"
    text = shaper.read_text()
    for name, first, second in ON_AT_CODE_8:
        line = re.search(rf"^{name} .*$", text, re.MULTILINE)
        if not line:
            sys.exit(f"switch_share: no switch {name} in the shaper")
        text = text.replace(line.group(0), f"{line.group(0)}\nrshunt_{name}  {first}  {second}  1", 1)
    shaper.write_text(text)
    build = subprocess.run(["make", "layout"], cwd=copy, capture_output=True, text=True)
    if build.returncode != 0:
        sys.exit(f"switch_share: make layout failed in the copy\n{build.stdout}{build.stderr}")
    return copy


def peak(job):
    root, corner = job
    run = subprocess.run(["signoff", "sim", CONFIG, "peak_fine", "--corner", corner, "--samples", "0"],
                         cwd=root, capture_output=True, text=True)
    match = re.search(rf"^peak_fine {corner}: .*\btpeak_fine_ns=([-+0-9.eE]+)", run.stdout, re.MULTILINE)
    if not match:
        sys.exit(f"switch_share: peak_fine at {corner} in {root} printed no tpeak_fine_ns\n{run.stdout}{run.stderr}")
    return float(match.group(1))


def main():
    copy = ideal_copy()
    # one worker a root, so no two runs of the bench share a folder
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        project = pool.submit(lambda: [peak((ROOT, corner)) for corner in CORNERS])
        ideal = pool.submit(lambda: [peak((copy, corner)) for corner in CORNERS])
        project, ideal = project.result(), ideal.result()

    lines = [
        "# Nukar trim switches' share of the peaking time",
        "",
        "This file is written by `make switch-share` (tools/switch_share.py) from `signoff sim` runs of tools/peak_fine.sp, "
        "with nukar_front simulated from its extraction and the other blocks from their schematics, trim code 8, 3 pF. "
        "Do not edit it by hand.",
        "",
        "At code 8 one R1 switch and three switches each of C2 and C5 are on. The share is the peaking time on the project "
        "less the peaking time on a copy in which each of those switches has a 1 Ohm resistor across it, so that the "
        "switches keep their capacitance and lose their on-resistance. The peak time is interpolated between samples. "
        f"The aim is at most {LIMIT_NS} ns at every corner.",
        "",
        "The table below gives both peaking times and the share at each corner.",
        "",
        "| Corner | Project | Switches shunted | Share | Aim |",
        "|---|---|---|---|---|",
    ]
    misses = 0
    for corner, real, shunted in zip(CORNERS, project, ideal):
        share = real - shunted
        met = abs(share) <= LIMIT_NS
        misses += not met
        lines.append(f"| {corner} | {real:.3f} ns | {shunted:.3f} ns | {share:+.3f} ns | {'met' if met else 'missed'} |")
    lines += ["", "Every corner meets the aim." if not misses else f"{misses} corners miss the aim.", ""]
    (ROOT / "doc" / "switch_share.md").write_text("\n".join(lines))
    print("\n".join(lines))


if __name__ == "__main__":
    main()
