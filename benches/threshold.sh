#!/usr/bin/env bash
# Usage: bash benches/threshold.sh [RUN_FOLDER], from the project's root with the SIGNOFF_* variables
# set. RUN_FOLDER defaults to $SIGNOFF_DIR. Only "name = value" lines go to stdout.
set -euo pipefail

spice_bench=threshold
spice_root=$PWD
source "$spice_root/benches/ngspice.sh"

run=${1:-${SIGNOFF_DIR:?}}
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_CORNER:?}"
rm -rf "$run/ramps" "$run/skew"

figures() {
    local file=$1
    shift
    local name
    for name in "$@"; do
        echo "$name = $(spice_figure "$file" "$name")"
    done
}

# pad ramps about Vref at codes 0, 36 and 63
source "$spice_root/benches/threshold_deck.sh"
threshold_deck "$run/ramps"
spice_run "$run/ramps"
figures "$run/ramps/log.txt" threshold_mv centre_mv dead_band_mv headroom_mv preamp_first_gain preamp_gain \
    sigma_first_mv sigma_second_mv sigma_level_mv

# The skew transient holds two drivers and the channel, about 100 CPU s, and the mismatch run judges
# none of its figures, so only a corner's own run makes it.
grep -qi '^\.param *mc_mm_switch *= *0 *$' "$SIGNOFF_HEADER" || exit 0
spice_deck "$run/skew" benches/skew.sp
spice_run "$run/skew"
figures "$run/skew/log.txt" skew_ps
