#!/bin/bash
# sign-off bench logic: synthesis check, Icarus reset test and the Verilator testbench
set -u
cd "$(dirname "$0")/.."
out=build/logic
mkdir -p "$out"

if ! make -s -f tb/logic.mk BUILD=build logic_synth logic_tb > "$out/make.log" 2>&1; then
  cat "$out/make.log" >&2
  echo "logic: build or synthesis check failed" >&2
  exit 1
fi

reset_figure=$(bash tb/reset.sh) || exit 1

build/logic/obj/logic_tb build/logic/corners tests/cases/logic/measured signoff/pending > "$out/tb.log" 2>&1
status=$?
cat "$out/tb.log"
if [ $status -ne 0 ] || ! grep -q '^failures = [0-9]*$' "$out/tb.log" || ! grep -q '^cases = [0-9]*$' "$out/tb.log"; then
  echo "logic: testbench did not run to the end" >&2
  exit 1
fi
echo "$reset_figure"
