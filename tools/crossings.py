#!/usr/bin/env python3
# ============================================================================
# crossings.py  --  every bench at the corner crossings
# ============================================================================
"""Writes doc/crossings.md from signoff sim runs at the crossings.

Every bench of signoff/nukar.toml runs once at each crossing corner of
tools/crossings.toml. The figures and signoff's own verdict lines are
copied into the table as printed, misses included.
"""
import concurrent.futures
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "tools/crossings.toml"
CROSSINGS = {
    "ss_0c_1v70": "ss transistors, 1.7 V, 0 C, high passives",
    "ff_70c_1v70": "ff transistors, 1.7 V, 70 C, low passives",
    "ss_0c_1v70_passives_low": "ss transistors, 1.7 V, 0 C, low passives",
    "ff_70c_1v90_passives_high": "ff transistors, 1.9 V, 70 C, high passives",
}


def run_bench(bench):
    results = {}
    for corner in CROSSINGS:
        command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0"]
        run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)

        # one line a run, with the bench's parameters (ileak=100n) before the colon
        figures = re.findall(rf"^{bench} {corner}((?: [^:]*)?): (.*)$", run.stdout, re.MULTILINE)
        rows = re.findall(r"^row (\S+), (met|missed|not measured)[^:]*: (.*)$", run.stdout, re.MULTILINE)
        if not figures:
            last = run.stdout.strip().splitlines()[-1:] or [run.stderr.strip()]
            results[corner] = ("no figures: the run failed", [("run", "failed", last[0])])
        else:
            printed = "<br>".join(f"{where.strip()}: {text}" if where.strip() else text for where, text in figures)
            results[corner] = (printed, rows)
    return bench, results


def main():
    config = tomllib.loads((ROOT / "signoff" / "nukar.toml").read_text())
    benches = [bench["name"] for bench in config["bench"]]

    # one worker a bench, so no two runs share a folder
    with concurrent.futures.ThreadPoolExecutor(max_workers=4) as pool:
        results = dict(pool.map(run_bench, benches))

    misses = sum(1 for bench in results.values() for _, rows in bench.values() for row in rows if row[1] != "met")
    lines = [
        "# Nukar corner crossings",
        "",
        "This file is written by `make crossings` (tools/crossings.py) from one `signoff sim` run of every bench of the channel at each crossing below, with nukar_front simulated from its extraction and the other blocks from their schematics, and no mismatch samples. Do not edit it by hand. The verdicts are signoff's own, against the channel's rows.",
        "",
        "The crossings are the corners that the specification's ranges allow beyond the five signed-off ones.",
        "",
        "| Crossing | Transistors, supply, temperature, passives |",
        "|---|---|",
    ]
    lines += [f"| {name} | {text} |" for name, text in CROSSINGS.items()]
    lines += ["", f"Rows missed over all crossings: {misses}.", ""]
    for number, corner in enumerate(CROSSINGS, 1):
        lines += [f"## {number}. {corner}", "", "The table below gives each bench's printed figures and the rows that signoff judged on them.", ""]
        lines += ["| Bench | Figures | Rows |", "|---|---|---|"]
        for bench in benches:
            printed, rows = results[bench][corner]
            verdicts = "<br>".join(f"{name} {state}: {value}" for name, state, value in rows) or "no row"
            lines.append(f"| {bench} | {printed} | {verdicts} |")
        lines.append("")
    (ROOT / "doc" / "crossings.md").write_text("\n".join(lines))
    print("\n".join(lines))
    if any(rows and rows[0][0] == "run" for bench in results.values() for _, rows in bench.values()):
        sys.exit("crossings: a run printed no figures; see doc/crossings.md")


if __name__ == "__main__":
    main()
