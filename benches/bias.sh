#!/usr/bin/env bash
# Usage: bash benches/bias.sh, from the project's root. Runs the resolve, threshold and skew decks at
# 0.8 and 1.2 times the receiver's 50 uA bias at ss and ff, outside the sign-off configuration, and
# leaves each run's report in build/bias/run_SCALE.
set -euo pipefail

out=build/bias
rm -rf "$out"
mkdir -p "$out"

# the threshold deck names its input pairs' devices through markers, filled here from the schematics
spice_bench=bias
spice_root=$PWD
source benches/ngspice.sh
source benches/threshold_deck.sh
cat spice/rx_preamp.spice spice/rx_level.spice spice/rx_frontend.spice >"$out/schematic.spice"

for scale in 0.8 1.2; do
    current=$(awk -v s="$scale" 'BEGIN { printf "%gu", 50 * s }')
    for deck in resolve threshold skew; do
        sed "s/^ibias vdd ibias 50u$/ibias vdd ibias $current/" "benches/$deck.sp" >"$out/${deck}_$scale.sp"
        [ "$(grep -c "^ibias vdd ibias $current$" "$out/${deck}_$scale.sp")" = 1 ] ||
            { echo "bias: benches/$deck.sp no longer has its 50 uA bias line" >&2; exit 1; }
    done
    threshold_fill "$out/threshold_$scale.sp" "$out/schematic.spice"

    # the resolve and threshold rows judge these runs as they judge the sign-off ones
    cat >"$out/bias_$scale.toml" <<EOF
include = "signoff/tayra.limits.toml"

[library]
cells = [
    "tx_leg_pu", "tx_leg_pd", "tx_drv", "io_esd",
    "rx_preamp", "rx_level", "rx_slicer", "rx_srlatch", "rx_clkbuf", "rx_clkload", "rx_frontend",
]
schematic = "spice/{cell}.spice"

[[bench]]
name = "resolve"
deck = "$out/resolve_$scale.sp"
may_fail = ["q_edge"]

[[bench]]
name = "threshold"
deck = "$out/threshold_$scale.sp"

[[bench]]
name = "skew"
deck = "$out/skew_$scale.sp"
EOF
    echo "== bias $current ($scale times)"
    signoff sim "$out/bias_$scale.toml" resolve threshold skew --corner ss,ff --samples 0 --out "$out/run_$scale" |
        grep -E '^(resolve|threshold|skew) (ss|ff):|^row '
done
