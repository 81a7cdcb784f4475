#!/usr/bin/env bash
# Writes benches/pulse_codes.inc, the ZQ codes that the leg_table deck and legtable give at
# tt, ss and ff, for the pulse deck. Run from the project's root after make tools.
set -euo pipefail

config=${1:-benches/blocks.toml}
output=benches/pulse_codes.inc
runs=build/signoff/$(basename "$config" .toml).sim.leg_table/spec/leg_table
legtable=build/bin/legtable

[ -x "$legtable" ] || { echo "pulse_codes: $legtable is not built (make tools)" >&2; exit 1; }

declare -A pu pd supply
supply[tt]=1.8
supply[ss]=1.71
supply[ff]=1.89
for corner in tt ss ff; do
    signoff sim "$config" leg_table --corner "$corner" >/dev/null
    codes=$("$legtable" "$runs/$corner")
    pu[$corner]=$(sed -n 's/^pu_code = \([0-9]*\)$/\1/p' <<<"$codes")
    pd[$corner]=$(sed -n 's/^pd_code = \([0-9]*\)$/\1/p' <<<"$codes")
    [ -n "${pu[$corner]}" ] && [ -n "${pd[$corner]}" ] || { echo "pulse_codes: no codes at $corner" >&2; exit 1; }
done

{
    echo "* ZQ codes from the leg_table deck and legtable, written by benches/pulse_codes.sh."
    echo "* The corner is told apart by its supply (ss ${supply[ss]} V, tt ${supply[tt]} V, ff ${supply[ff]} V)."
    echo ".param pu_code = {vdd < 1.75 ? ${pu[ss]} : (vdd > 1.85 ? ${pu[ff]} : ${pu[tt]})}"
    echo ".param pd_code = {vdd < 1.75 ? ${pd[ss]} : (vdd > 1.85 ? ${pd[ff]} : ${pd[tt]})}"
} >"$output"
cat "$output"
