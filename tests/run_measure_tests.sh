#!/bin/sh
# ============================================================================
# run_measure_tests.sh  --  known-answer tests of the benches' figure code
# ============================================================================
# Each deck in tests/cases/measure_*.sp feeds a known waveform or value set
# through the measurement includes in benches/measure/. Its "* expect NAME
# VALUE TOLERANCE" lines are checked in order against the printed figures,
# and "* expect error" means the run must report an error and print nothing
# else. A deck named in tests/cases/known_misses is reported but not counted
# as a failure.
set -u
cd "$(dirname "$0")/.."
command -v ngspice >/dev/null 2>&1 || { echo "measure tests: ngspice is not on PATH" >&2; exit 1; }

passed=0
failed=0
missed=0
for deck in tests/cases/measure_*.sp; do
  [ -e "$deck" ] || { echo "measure tests: no test decks found" >&2; exit 1; }
  log=$(mktemp)
  ngspice -b "$deck" > "$log" 2>&1
  if grep -q '^\* expect error' "$deck"; then
    if grep -q 'Error' "$log" && ! grep -Eq '^[a-z_][a-z0-9_]* = [-0-9.]' "$log"; then
      verdict=pass
    else
      verdict=fail
    fi
  else
    verdict=$(awk '
      FNR == NR {
        if ($1 == "*" && $2 == "expect") { count[$3]++; want[$3, count[$3]] = $4; tol[$3, count[$3]] = $5; total++ }
        next
      }
      /^[a-z_][a-z0-9_]* = [-+0-9.eE]+$/ {
        name = $1; seen[name]++
        if ((name, seen[name]) in want) {
          diff = $3 - want[name, seen[name]]; if (diff < 0) diff = -diff
          if (diff <= tol[name, seen[name]]) good++; else { bad++; print "  " name " = " $3 ", expected " want[name, seen[name]] > "/dev/stderr" }
          checked++
        }
      }
      /Error/ { errors++ }
      END { if (total > 0 && checked == total && bad == 0 && errors == 0) print "pass"; else print "fail" }
    ' "$deck" "$log")
  fi
  name=$(basename "$deck" .sp)
  if [ "$verdict" = pass ]; then
    passed=$((passed + 1)); echo "PASS $name"
  elif [ -f tests/cases/known_misses ] && grep -qx "$name" tests/cases/known_misses; then
    missed=$((missed + 1)); echo "MISS $name (listed in tests/cases/known_misses)"
  else
    failed=$((failed + 1)); echo "FAIL $name"; sed 's/^/  | /' "$log" | tail -n 20
  fi
  rm -f "$log"
done

echo "known misses: $missed"
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
