#!/usr/bin/env bash
set -euo pipefail

root=$PWD
run=${SIGNOFF_DIR:?}
header=${SIGNOFF_HEADER:?}
netlist=${SIGNOFF_NETLIST:?}
vdd=${SIGNOFF_VDD:?}
corner=${SIGNOFF_CORNER:?}
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

clock_start=0.5e-9
level_drift_limit_mv=1
high_drift_limit_ps=6

fail() {
    echo "duty: $*" >&2
    exit 1
}

[ -f "$cells" ] || fail "kit cells not found"

simulate() {
    local name=$1
    local folder=$run/$name
    cat >"$folder/.spiceinit" <<'EOF'
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
EOF
    (cd "$folder" && /usr/bin/time -f "%U %S" -o cpu.txt ngspice -b deck.sp >log.txt 2>&1) ||
        fail "ngspice failed in $name (see $folder/log.txt)"
    if grep -Eiq '^(error|.*fatal)|simulation\(s\) aborted|timestep too small|singular matrix|out of interval' "$folder/log.txt"; then
        fail "ngspice reported an error in $name (see $folder/log.txt)"
    fi
}

deck_start() {
    local name=$1
    mkdir -p "$run/$name"
    {
        echo "* duty $name at $corner"
        echo ".include $header"
        echo ".include $netlist"
    } >"$run/$name/deck.sp"
}

figure() {
    local file=$1 name=$2
    local value
    value=$(sed -n "s/^ *$name *= *\([-+0-9.eE]*\) *$/\1/p" "$file" | tail -n 1)
    [ -n "$value" ] || fail "$name missing from $file"
    echo "$value"
}

bits_of() {
    local code=$1 prefix=$2
    local i level
    for i in 0 1 2 3 4 5; do
        level=0
        (((code >> i) & 1)) && level={vdd}
        echo "v$prefix$i $prefix$i 0 $level"
    done
}

# ZQ codes of the corner by the lane's end-code rule: the pull-up keeps the lowest code at or
# under 240 ohm, the pull-down the highest code at or over it
deck_start legs
cat >>"$run/legs/deck.sp" <<'EOF'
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
let low = 0
let high = 0
let middle = 0
let bit = 0
let level = 0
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
      if bit = 0
        alter vc0 dc = $&level
      end
      if bit = 1
        alter vc1 dc = $&level
      end
      if bit = 2
        alter vc2 dc = $&level
      end
      if bit = 3
        alter vc3 dc = $&level
      end
      if bit = 4
        alter vc4 dc = $&level
      end
      if bit = 5
        alter vc5 dc = $&level
      end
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
simulate legs
pu_code=$(figure "$run/legs/log.txt" pu_code)
pd_code=$(figure "$run/legs/log.txt" pd_code)
pu_code=${pu_code%.*}
pd_code=${pd_code%.*}

# far-pad strobe, recorded over its last period
deck_start strobe
{
    echo ".include $root/channel/chan_pkg.spice"
    echo ".include $root/spice/top/tayra_dqs_tx.spice"
    echo ".include $root/spice/top/tayra_clock_load.spice"
    echo ".include $cells"
    echo ".param start=$clock_start"
    bits_of "$pu_code" pu_code
    bits_of "$pd_code" pd_code
    tail -n +2 "$root/benches/duty_strobe.sp"
} >>"$run/strobe/deck.sp"
simulate strobe
level_drift=$(figure "$run/strobe/log.txt" level_drift_mv)
high_drift=$(figure "$run/strobe/log.txt" high_drift_ps)
far_high=$(figure "$run/strobe/log.txt" far_high_v)
far_low=$(figure "$run/strobe/log.txt" far_low_v)
awk -v d="$level_drift" -v l="$level_drift_limit_mv" -v h="$high_drift" -v k="$high_drift_limit_ps" \
    'BEGIN { exit !(d <= l && h <= k) }' ||
    fail "the far-pad strobe is not yet periodic ($level_drift mV, $high_drift ps from one period to the next)"

# the recording as a repeating source
[ -s "$run/strobe/strobe.dat" ] || fail "the strobe run wrote no recording"
mkdir -p "$run/sweep"
# Flat parts are thinned to the points that keep the waveform within 0.2 mV, because every
# corner of a PWL source is a breakpoint and a 5 ps grid would force 200 time points a ns.
awk 'NR == 1 { if ($1 != "time" || $2 != "dqs") exit 1; next }
     NF != 2 { exit 1 }
     { t[n] = $1; v[n] = $2; n++ }
     BEGIN { n = 0 }
     END {
         if (n < 100) exit 1
         printf "vreplay replay 0 pwl(\n+ %.6e %.6f", 0, v[0]
         anchor = 0
         for (j = 2; j < n; j++) {
             for (k = anchor + 1; k < j; k++) {
                 line = v[anchor] + (v[j] - v[anchor]) * (t[k] - t[anchor]) / (t[j] - t[anchor])
                 if (line - v[k] > 2e-4 || v[k] - line > 2e-4) break
             }
             if (k < j) {
                 printf "\n+ %.6e %.6f", t[j - 1] - t[0], v[j - 1]
                 anchor = j - 1
             }
         }
         printf "\n+ %.6e %.6f) r=0\n", t[n - 1] - t[0], v[n - 1]
     }' "$run/strobe/strobe.dat" >"$run/sweep/replay.spice" || fail "the strobe recording is garbled"

# code search on the receive side
deck_start sweep
{
    echo ".include $root/spice/top/tayra_clock_load.spice"
    echo ".include $cells"
    tail -n +2 "$root/benches/duty.sp"
} >>"$run/sweep/deck.sp"
simulate sweep
[ -s "$run/sweep/duty.dat" ] || fail "the sweep wrote no duty.dat"
cp "$run/sweep/duty.dat" "$run/duty.dat"

balance=$(figure "$run/sweep/log.txt" dqs_balance_code)
rows=$(figure "$run/sweep/log.txt" table_rows)
bracket=$(figure "$run/sweep/log.txt" trip_bracket_ui)
awk -v b="$balance" 'BEGIN { exit !(b >= 0) }' || fail "no pair of codes brackets zero duty error"
awk -v r="$rows" 'BEGIN { exit !(r >= 8) }' || fail "duty.dat has $rows rows, fewer than eight"
awk -v b="$bracket" 'BEGIN { exit !(b > 0) }' || fail "duty_hi contradicts the measured duty (bracket $bracket UI)"

names="dqs_balance_code balance_duty_error_ui trip_offset_ui trip_bracket_ui ripple_ui table_rows duty_trials"
{
    for name in $names; do
        echo "$name = $(figure "$run/sweep/log.txt" "$name")"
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
