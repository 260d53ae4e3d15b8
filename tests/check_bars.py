#!/usr/bin/env python3
# ============================================================================
# check_bars.py  --  poly resistor bar lengths in SPICE netlists
# ============================================================================
import re
import sys

MIN_LENGTH_UM = 0.5
RESISTOR = re.compile(r"^sky130_fd_pr__res_\w+$", re.IGNORECASE)
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def logical_lines(path):
    """Join continuation lines and drop comments, keeping the first line number."""
    lines = []
    with open(path, encoding="utf-8") as handle:
        for number, raw in enumerate(handle, 1):
            text = raw.split("$")[0].split(";")[0].rstrip()
            stripped = text.strip()
            if not stripped or stripped.startswith("*"):
                continue
            if stripped.startswith("+") and lines:
                lines[-1][1] += " " + stripped[1:]
            else:
                lines.append([number, stripped])
    return lines


def check(path):
    errors = []
    count = 0
    for number, text in logical_lines(path):
        tokens = text.split()
        if not tokens[0].lower().startswith("x"):
            continue
        if not any(RESISTOR.match(token) for token in tokens[1:]):
            continue
        count += 1
        where = f"{path}:{number}: {tokens[0]}"
        lengths = [token.split("=", 1)[1] for token in tokens if token.lower().startswith("l=")]
        if len(lengths) != 1:
            errors.append(f"{where}: no single l= value")
        elif not NUMBER.match(lengths[0]):
            errors.append(f"{where}: length '{lengths[0]}' cannot be read")
        elif float(lengths[0]) < MIN_LENGTH_UM:
            errors.append(f"{where}: bar of {lengths[0]} um, shorter than {MIN_LENGTH_UM} um")
    return count, errors


def main(paths):
    if not paths:
        print("check_bars: no files given", file=sys.stderr)
        return 1
    total = 0
    failed = False
    for path in paths:
        try:
            count, errors = check(path)
        except OSError as error:
            print(f"check_bars: {error}", file=sys.stderr)
            failed = True
            continue
        total += count
        for error in errors:
            print(error, file=sys.stderr)
            failed = True
    if failed:
        return 1
    print(f"check_bars: {total} resistor bars, each at least {MIN_LENGTH_UM} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
