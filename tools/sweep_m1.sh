#!/bin/sh
# ============================================================================
# sweep_m1.sh  --  ENC at tt against the width of M1
# ============================================================================
# Each point is a copy of the project with M1 and its replica at the same
# number of 5 um fingers per uA, so the replica still tracks V_in. The table
# goes to standard output.
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

echo "# M1 width against ENC at tt"
echo
echo "Made by tools/sweep_m1.sh: the enc bench at tt on the schematic, with M1 and its replica scaled together at 5 um a finger. M1 keeps the junction areas of its 30-finger layout, and the trim code stays at 8, so the peaking time moves a little with the width."
echo
echo "| M1 fingers | M1 width (um) | ENC (e) |"
echo "|---|---|---|"
for fingers in 10 20 30 40 60 80 120; do
  replica=$((fingers / 10))
  copy="$work/m1_$fingers"
  mkdir -p "$copy"
  cp -r "$root/cells" "$root/benches" "$root/signoff" "$copy/"
  width=$((fingers * 5))
  sed -i "s/^\(xm1 .*pfet_01v8_lvt  \)w=150  l=0.6  nf=30/\1w=$width  l=0.6  nf=$fingers/" "$copy/cells/nukar_csa.spice"
  sed -i "s/^\(xmr .*pfet_01v8_lvt  \)w=15   l=0.6  nf=3/\1w=$((replica * 5))   l=0.6  nf=$replica/" "$copy/cells/nukar_bias.spice"
  grep -q "nf=$fingers " "$copy/cells/nukar_csa.spice" || { echo "sweep_m1: M1 line not found" >&2; exit 1; }
  (cd "$copy" && git init -q . && signoff sim signoff/nukar.toml enc --corner tt) > "$copy/enc.log" 2>&1 || { cat "$copy/enc.log" >&2; exit 1; }
  enc=$(sed -n 's/.*enc_e=\([0-9.e+-]*\).*/\1/p' "$copy/enc.log" | head -n 1)
  [ -n "$enc" ] || { echo "sweep_m1: no ENC for $fingers fingers" >&2; cat "$copy/enc.log" >&2; exit 1; }
  echo "| $fingers | $width | $enc |"
done
