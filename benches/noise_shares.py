#!/usr/bin/env python3
# ============================================================================
# noise_shares.py  --  each block's share of the output noise power
# ============================================================================
"""Post script of the enc bench.

Reads the integrated noise plot that the deck listed into noise_sources.txt
and prints each block's share of onoise_total squared, in %. Inside the
drawn core an extracted device carries no hierarchical name, so it is put
with the charge amplifier when one of its terminals is a net of the
amplifier (out, xcsa_fold, xcsa_sn) and with the feedback side otherwise.
"""
import os
import pathlib
import re
import sys

AMPLIFIER_NETS = {"out", "xcsa_fold", "xcsa_sn"}
BENCH_SOURCES = ("_rsupply", "_rcode", "_rrefout", "_rcalen", "_rcalin", ".xswn.", ".xswp.")
LINE = re.compile(r"^(\S+) = ([-+0-9.eE]+|nan|inf)$")
PART = re.compile(r"(\.msky130_fd_pr__\w+\.\w+|_thermal|_1overf)$")


def fail(message):
    sys.exit(f"noise_shares: {message}")


def read_sources(path):
    if not path.exists():
        fail(f"{path} is missing")
    total, leaves = None, {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        match = LINE.match(line)
        if not match:
            fail(f"{path.name} line {number} cannot be read: {line!r}")
        name, value = match.group(1), float(match.group(2))
        if value != value or value in (float("inf"), float("-inf")):
            fail(f"{name} is {value}")
        if name == "onoise_total":
            total = value
        elif name.startswith("onoise_total") and not PART.search(name):
            leaves[name] = value
    if total is None or total <= 0:
        fail("no onoise_total in the listing")
    if not leaves:
        fail("no noise source in the listing")
    return total, leaves


def extracted_terminals(path):
    """Terminals of each device of the extracted nukar_front, by instance."""
    terminals = {}
    if not path.exists():
        return terminals
    inside = False
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == "nukar_front"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Xx":
            nets = [word for word in words[1:] if "=" not in word][:-1]
            terminals[words[0].lower()] = set(nets)
    return terminals


def group(name, terminals):
    if ".xchannel.xfront." in name:
        if ".xchannel.xfront.xcsa." in name:
            return "csa"
        instance = name.split(".xchannel.xfront.", 1)[1].split(".", 1)[0].lower()
        if instance in terminals and terminals[instance] & AMPLIFIER_NETS:
            return "csa"
        return "feedback"
    if ".xchannel.xshaper.xota1." in name:
        return "ota1"
    if ".xchannel.xshaper.xota2." in name:
        return "ota2"
    if ".xchannel.xshaper." in name:
        return "shaper"
    if ".xchannel.xbias." in name:
        return "bias"
    if ".xchannel.xcal." in name:
        return "calibration"
    if name.endswith("_rshot"):
        return "leakage"
    if any(pattern in name for pattern in BENCH_SOURCES):
        return "bench"
    fail(f"{name} belongs to no block")


def main():
    folder = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    total, leaves = read_sources(folder / "noise_sources.txt")
    terminals = extracted_terminals(folder / "cells.spice")

    shares = dict.fromkeys(["csa", "feedback", "ota1", "shaper", "ota2", "leakage", "bias", "calibration",
                             "bench"], 0.0)
    for name, value in leaves.items():
        shares[group(name, terminals)] += 100 * (value / total) ** 2

    for block, share in shares.items():
        print(f"share_{block}_pct = {share:.4g}")
    print(f"share_sum_pct = {sum(shares.values()):.4g}")


if __name__ == "__main__":
    main()
