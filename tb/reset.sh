#!/bin/bash
# Icarus reset test of the logic; prints reset_unknown_outputs, or exits non-zero with no figure
set -u
out=build/logic/reset
mkdir -p "$out"

if ! iverilog -g2012 -o "$out/reset_tb.vvp" -s reset_tb tb/reset_tb.sv rtl/*.sv > "$out/compile.log" 2>&1; then
  cat "$out/compile.log" >&2
  echo "reset test: compile failed" >&2
  exit 1
fi

if ! vvp -n "$out/reset_tb.vvp" > "$out/run.log" 2>&1; then
  cat "$out/run.log" >&2
  echo "reset test: simulation failed" >&2
  exit 1
fi

figure=$(grep -E '^reset_unknown_outputs = [0-9]+$' "$out/run.log")
if [ -z "$figure" ]; then
  cat "$out/run.log" >&2
  echo "reset test: no figure printed" >&2
  exit 1
fi
grep '^unknown output' "$out/run.log"
echo "$figure"
