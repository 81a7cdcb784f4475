#!/usr/bin/env bash
set -euo pipefail

spice_bench=duty
spice_root=$PWD
source "$spice_root/benches/ngspice.sh"

run=${SIGNOFF_DIR:?}
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_CORNER:?}" "${SIGNOFF_VDD:?}"
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

level_drift_limit_mv=1
high_drift_limit_ps=6

[ -f "$cells" ] || spice_fail "kit cells not found"
rm -rf "$run/legs" "$run/strobe" "$run/sweep" "$run/duty.dat" "$run/figures.txt"

# ZQ codes of the corner by the lane's end-code rule: the pull-up keeps the lowest code at or
# under 240 ohm, the pull-down the highest code at or over it
spice_folder "$run/legs"
{
    echo "* duty legs at $SIGNOFF_CORNER"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    cat <<'EOF'
vq vddq 0 {vdd}
vlo lo 0 0
vhi hi 0 {vdd}
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vc5 c5 0 0
xlegpu padu lo c0 c1 c2 c3 c4 c5 hi vddq 0 tx_leg_pu
xlegpd padd hi c0 c1 c2 c3 c4 c5 hi vddq 0 tx_leg_pd
vpadu padu 0 {0.5*vdd}
vpadd padd 0 {0.5*vdd}
.option klu
.control
let supply = @vq[dc]
let side = 0
let ohm = 0
let pu_code = 0
let pd_code = 0
while side < 2
  let low = 0
  let high = 63
  while high - low > 1
    let middle = floor((low + high) / 2)
    let bit = 0
    while bit < 6
      let level = supply * (floor(middle / 2^bit) - 2 * floor(middle / 2^(bit + 1)))
      alter vc$&bit dc = $&level
      let bit = bit + 1
    end
    op
    if side = 0
      let ohm = 0.5 * supply / i(vpadu)
      if ohm <= 240
        let high = middle
      else
        let low = middle
      end
    else
      let ohm = -0.5 * supply / i(vpadd)
      if ohm >= 240
        let low = middle
      else
        let high = middle
      end
    end
    destroy all
  end
  if side = 0
    let pu_code = high
  else
    let pd_code = low
  end
  let side = side + 1
end
echo "pu_code = $&pu_code"
echo "pd_code = $&pd_code"
.endc
.end
EOF
} >"$run/legs/deck.sp"
spice_run "$run/legs"
pu_code=$(spice_code "$run/legs/log.txt" pu_code)
pd_code=$(spice_code "$run/legs/log.txt" pd_code)

# far-pad strobe, recorded over its last period
spice_deck "$run/strobe" benches/duty_strobe.sp
echo ".include $cells" >"$run/strobe/stdcells.spice"
printf ".param pu_code = %d\n.param pd_code = %d\n" "$pu_code" "$pd_code" >"$run/strobe/codes.spice"
spice_run "$run/strobe"
level_drift=$(spice_figure "$run/strobe/log.txt" level_drift_mv)
high_drift=$(spice_figure "$run/strobe/log.txt" high_drift_ps)
far_high=$(spice_figure "$run/strobe/log.txt" far_high_v)
far_low=$(spice_figure "$run/strobe/log.txt" far_low_v)
awk -v d="$level_drift" -v l="$level_drift_limit_mv" -v h="$high_drift" -v k="$high_drift_limit_ps" \
    'BEGIN { exit !(d <= l && h <= k) }' ||
    spice_fail "the far-pad strobe is not yet periodic ($level_drift mV, $high_drift ps from one period to the next)"

# the recording as a repeating source
# A B-source reads the period through pwl() of the time folded into one period. A PWL source
# would make every 5 ps sample a breakpoint, and the steps cut at each one took three quarters
# of the sweep's time points.
spice_deck "$run/sweep" benches/duty.sp
echo ".include $cells" >"$run/sweep/stdcells.spice"
awk 'NR == 1 { if ($1 != "time" || $2 != "dqs") exit 1; next }
     NF != 2 { exit 1 }
     { t[n] = $1; v[n] = $2; n++ }
     BEGIN { n = 0 }
     END {
         if (n < 100) exit 1
         period = t[n - 1] - t[0]
         printf "breplay replay 0 v = pwl(time - %.6e * floor(time / %.6e)", period, period
         for (j = 0; j < n; j++)
             printf ",\n+ %.6e, %.6f", t[j] - t[0], v[j]
         printf ")\n"
     }' "$run/strobe/strobe.dat" >"$run/sweep/replay.spice" || spice_fail "the strobe recording is missing or garbled"

# code search on the receive side
spice_run "$run/sweep"
spice_table "$run/sweep/duty.dat" 1
cp "$run/sweep/duty.dat" "$run/duty.dat"

balance=$(spice_figure "$run/sweep/log.txt" dqs_balance_code)
rows=$(spice_figure "$run/sweep/log.txt" table_rows)
bracket=$(spice_figure "$run/sweep/log.txt" trip_bracket_ui)
awk -v b="$balance" 'BEGIN { exit !(b >= 0) }' || spice_fail "no pair of codes brackets zero duty error"
awk -v r="$rows" 'BEGIN { exit !(r >= 8) }' || spice_fail "duty.dat has $rows rows, fewer than eight"
awk -v b="$bracket" 'BEGIN { exit !(b > 0) }' || spice_fail "duty_hi contradicts the measured duty (bracket $bracket UI)"

{
    for name in dqs_balance_code balance_duty_error_ui trip_offset_ui trip_bracket_ui ripple_ui table_rows duty_trials; do
        echo "$name = $(spice_figure "$run/sweep/log.txt" "$name")"
    done
    echo "pu_code = $pu_code"
    echo "pd_code = $pd_code"
    echo "far_high_v = $far_high"
    echo "far_low_v = $far_low"
    echo "level_drift_mv = $level_drift"
    echo "high_drift_ps = $high_drift"
    echo "duty_cpu_s = $(cat "$run"/legs/cpu.txt "$run"/strobe/cpu.txt "$run"/sweep/cpu.txt |
        awk '{ total += $1 + $2 } END { printf "%.1f", total }')"
} >"$run/figures.txt"
cat "$run/figures.txt"
