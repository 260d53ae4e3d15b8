#!/bin/sh
# ============================================================================
# run_bar_tests.sh  --  resistor bar lengths in the cells
# ============================================================================
# Each case tests/cases/bars_pass_*.spice must pass the check and each
# tests/cases/bars_fail_*.spice must fail it. The cells are checked last.
set -u
cd "$(dirname "$0")/.."

failed=0
for case in tests/cases/bars_pass_*.spice tests/cases/bars_fail_*.spice; do
  [ -e "$case" ] || { echo "bar tests: case $case not found" >&2; exit 1; }
  name=$(basename "$case" .spice)
  if python3 tests/check_bars.py "$case" >/dev/null 2>&1; then verdict=pass; else verdict=fail; fi
  case "$name" in
    bars_pass_*) want=pass ;;
    *)           want=fail ;;
  esac
  if [ "$verdict" = "$want" ]; then
    echo "PASS $name"
  else
    echo "FAIL $name (the check said $verdict)"
    failed=$((failed + 1))
  fi
done

python3 tests/check_bars.py cells/*.spice || failed=$((failed + 1))
[ "$failed" -eq 0 ]
