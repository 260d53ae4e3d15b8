#!/usr/bin/env python3
# ============================================================================
# headroom_devices.py  --  device lists for the dc bench's headroom
# ============================================================================
"""Types out benches/measure/headroom_devices.ctl from the cells.

Every MOSFET of a group's subcircuit is listed by its path in benches/dc.sp,
except gate capacitors (drain tied to source) and the devices that are out
of saturation by design.
"""
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "benches" / "measure" / "headroom_devices.ctl"

# group, path of the instance in benches/dc.sp, subcircuit
GROUPS = [
    ("csa",         "xcsa",          "nukar_csa"),
    ("replica",     "xfb",           "nukar_feedback"),
    ("ota1",        "xshaper.xota1", "nukar_ota1"),
    ("ota2",        "xshaper.xota2", "nukar_ota2"),
    ("level_shift", "xshaper.xfb1",  "nukar_shaper_feedback"),
    ("bias",        "xbias",         "nukar_bias"),
]

# out of saturation by design: Mf carries the leakage in triode, C1's
# common-node diode and the start-up device sit near zero current, and the
# trim switches are either off or on in triode
EXEMPT = {
    ("nukar_feedback", "xmf"),
    ("nukar_shaper_feedback", "xcm1"),
    ("nukar_shaper_feedback", "xt1s3"),
    ("nukar_shaper_feedback", "xt1s2"),
    ("nukar_shaper_feedback", "xt1s1"),
    ("nukar_shaper_feedback", "xt1s0"),
    ("nukar_bias", "xst"),
}


def subcircuits():
    found = {}
    for path in sorted((ROOT / "cells").glob("*.spice")):
        lines = path.read_text().splitlines()
        joined = []
        for line in lines:
            if line.startswith("+") and joined:
                joined[-1] += " " + line[1:]
            else:
                joined.append(line)
        name = None
        for line in joined:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                name, found[words[1]] = words[1], []
            elif words[0].lower() == ".ends":
                name = None
            elif name and words[0].lower().startswith("x"):
                model = next((w for w in words if w.startswith("sky130_fd_pr__")), None)
                if model and re.search(r"_[np]fet_", model):
                    found[name].append((words[0], words[1:5], model))
    return found


def main():
    cells = subcircuits()
    devices, groups = [], []
    for index, (group, path, cell) in enumerate(GROUPS):
        if cell not in cells:
            sys.exit(f"headroom_devices: no subcircuit {cell} in cells/")
        count = 0
        for instance, (drain, gate, source, body), model in cells[cell]:
            if drain == source or (cell, instance) in EXEMPT:
                continue
            devices.append(f"m.{path}.{instance}.m{model}")
            groups.append(str(index))
            count += 1
        if count == 0:
            sys.exit(f"headroom_devices: group {group} has no device")

    text = [
        "* ============================================================================",
        "* headroom_devices.ctl  --  devices of each headroom group",
        "* ============================================================================",
        "* Written by tools/headroom_devices.py from cells/*.spice. Do not edit.",
        "* Groups: " + ", ".join(f"{index} {group}" for index, (group, _, _) in enumerate(GROUPS)),
        "",
        ".control",
        "set headroom_devices = (",
    ]
    text += [f"+ {device}" for device in devices]
    text += [
        "+ )",
        "compose headroom_group values " + " ".join(groups),
        f"let headroom_groups = {len(GROUPS)}",
        ".endc",
        "",
    ]
    text = "\n".join(text)
    if "--check" in sys.argv[1:]:
        if not OUTPUT.exists() or OUTPUT.read_text() != text:
            sys.exit(f"headroom_devices: {OUTPUT.relative_to(ROOT)} is out of date; run make headroom-devices")
        print(f"headroom_devices: {OUTPUT.relative_to(ROOT)} is current")
        return
    OUTPUT.write_text(text)


if __name__ == "__main__":
    main()
