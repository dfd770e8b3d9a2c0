#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done

work="${SIGNOFF_DIR:-build/bist_reset}"
mkdir -p "$work"

iverilog -g2012 -Wall -Wno-timescale -s bist_reset -o "$work/bist_reset.vvp" bench/bist_reset.sv rtl/bist.sv
vvp -n "$work/bist_reset.vvp" > "$work/bist_reset.log"
cat "$work/bist_reset.log"

grep -q '^unknown_outputs = [0-9][0-9]*$' "$work/bist_reset.log" ||
  { echo "the reset test printed no figure" >&2; exit 1; }
