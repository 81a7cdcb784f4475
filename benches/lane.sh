#!/usr/bin/env bash
# The whole transistor lane at one corner: the model bench for the trained codes,
# the transmitter's pad timing for the neighbours, then PRBS7 from die A to die B
# through benches/lane.sp, and the model on the same bits. Only "name = value"
# lines go to stdout; everything else goes to the run folder.
set -euo pipefail

root=$PWD
run=${SIGNOFF_DIR:?}
header=${SIGNOFF_HEADER:?}
netlist=${SIGNOFF_NETLIST:?}
vdd=${SIGNOFF_VDD:?}
corner=${SIGNOFF_CORNER:?}
bin=$root/build/bin
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

words=34
segments=${LANE_SEGMENTS:-1}
skip=16
ui=625e-12
clock_start=2e-9 # as in the lane and timing decks
data_offset=300e-12
slicer_p="v(xlane.xdq_rx_b.xfe.data_p)"
slicer_n="v(xlane.xdq_rx_b.xfe.data_n)"

fail() {
    echo "lane: $*" >&2
    exit 1
}

for tool in lanestim lanestitch lanemeas lanemodel tayra_model; do
    [ -x "$bin/$tool" ] || fail "$bin/$tool is not built (make tools)"
done
[ -f "$cells" ] || fail "kit cells not found"

figure() {
    local file=$1 name=$2
    local value
    value=$(sed -n "s/^ *$name *= *\([-+0-9.eE]*\) *$/\1/p" "$file" | tail -n 1)
    [ -n "$value" ] || fail "$name missing from $file"
    echo "$value"
}

# run folder with the corner's models and cells, and the project root as the
# search path of the committed decks
folder() {
    local name=$1
    local dir=$run/$name
    mkdir -p "$dir"
    cat >"$dir/.spiceinit" <<EOF
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
set sourcepath=( $root )
EOF
    {
        echo "* $corner"
        echo ".include $header"
        echo ".include $netlist"
    } >"$dir/corner.spice"
    echo ".include $cells" >"$dir/stdcells.spice"
}

codes() {
    local dir=$1
    local name
    for name in pu_code_a pd_code_a pu_code_b pd_code_b vref_code_b dqs_vref_code_b; do
        echo ".param $name=${code[$name]}"
    done >"$dir/codes.spice"
}

# one ngspice run in its own folder, CPU seconds and largest resident size in cpu.txt
simulate() {
    local name=$1 deck=$2
    local dir=$run/$name
    (cd "$dir" && /usr/bin/time -f "%U %S %M" -o cpu.txt ngspice -b "$deck" >log.txt 2>&1) ||
        fail "ngspice failed in $name (see $dir/log.txt)"
    if grep -Eiq '^(error|.*fatal)|simulation\(s\) aborted|timestep too small|singular matrix' "$dir/log.txt"; then
        fail "ngspice reported an error in $name (see $dir/log.txt)"
    fi
}

# Codes trained by the logic on the link model, from the model bench in a
# folder of its own. Die A drives on its own codes and die B terminates and
# receives on its own, so the two dies never have to agree.
stage=$run/model_stage
mkdir -p "$stage"
bash "$root/benches/model.sh" "$stage" >"$stage/figures.txt" 2>"$stage/stderr.txt" ||
    fail "the model stage failed: $(tail -n 1 "$stage/stderr.txt")"
declare -A code
for name in pu_code_a pd_code_a vref_code_a dqs_vref_code_a pu_code_b pd_code_b vref_code_b dqs_vref_code_b; do
    code[$name]=$(figure "$stage/codes.txt" "$name")
    [[ "${code[$name]}" =~ ^[0-9]+$ ]] && [ "${code[$name]}" -le 63 ] || fail "$name = ${code[$name]} is not a code"
done
model_corner=$stage/model/corner
[ -d "$model_corner" ] || fail "the model stage left no corner folder"

# far-pad levels for a zero and a one, die B terminating
folder levels
codes "$run/levels"
simulate levels "$root/benches/lane_levels.sp"
far_zero=$(figure "$run/levels/log.txt" far_zero_v)
far_one=$(figure "$run/levels/log.txt" far_one_v)
near_zero=$(figure "$run/levels/log.txt" near_zero_v)

mid=$(awk -v zero="$far_zero" -v one="$far_one" 'BEGIN { printf "%.6f", (zero + one) / 2 }')

# transmitter pad timing and edge: two words of ones, then zeros
folder timing
codes "$run/timing"
echo ".param near_zero=$near_zero" >"$run/timing/levels.spice"
simulate timing "$root/benches/lane_timing.sp"
fall_mid=$(figure "$run/timing/log.txt" fall_mid)
fall_20=$(figure "$run/timing/log.txt" fall_20)
fall_80=$(figure "$run/timing/log.txt" fall_80)
edge=$(awk -v a="$fall_20" -v b="$fall_80" 'BEGIN { printf "%.4e", (b - a) / 0.6 }')
neighbour_start=$(awk -v t="$fall_mid" -v e="$edge" -v u="$ui" 'BEGIN { printf "%.6e", t - 16 * u - e / 2 }')

# The lane, as one or more overlapping segments run side by side. Each segment
# sends two words ahead of the words it supplies, and the records are joined on
# the long time axis at a plateau of clk_e, so lanemeas sees one record of every
# word. The joint lies two bits before the segment's first own bit leaves die A,
# because the previous segment repeats its last word after its own words end.
vectors="v(pad_b) v(vref_b) v(dqs_b) v(clk_e) v(clk_o) v(q_e) v(q_o) $slicer_p $slicer_n"
supplies="vdd_ser_a vdd_predrv_a vddq_a vdd_dqs_tx_a vddq_dqs_a vdd_predrv_b vddq_b vdd_dqs_tx_b vddq_dqs_b
vdd_rx_b vdd_strobe_b vddq_vref_b vddq_dqs_vref_b vdd_load_b vdd_duty_b"
data_start=$(awk -v c="$clock_start" -v o="$data_offset" 'BEGIN { printf "%.6e", c + o }')
"$bin/lanestim" --words "$words" --vdd "$vdd" --out "$run" --data-start "$data_start" \
    --neighbour-start "$neighbour_start" --neighbour-edge "$edge" || fail "lanestim failed"
compared=$((words - 2))
joints=()
for ((segment = 0; segment < segments; segment++)); do
    first=$((2 + compared * segment / segments))
    last=$((2 + compared * (segment + 1) / segments))
    count=$((last - first + 2))
    name=lane_$segment
    folder "$name"
    codes "$run/$name"
    "$bin/lanestim" --words "$count" --first-word $((first - 2)) --vdd "$vdd" --out "$run/$name" \
        --data-start "$data_start" --neighbour-start "$neighbour_start" --neighbour-edge "$edge" ||
        fail "lanestim failed"
    # duty_hi is read 2 ns after the last rising edge of duty_clk (9.5 ns, then every 80 ns)
    awk -v t="$neighbour_start" -v n="$count" -v u="$ui" 'BEGIN {
        stop = t + (8 * n + 4) * u + 3e-9
        edges = int((stop - 2e-9 - 9.5e-9) / 80e-9)
        if (edges < 1) exit 1
        printf ".param stop_time=%.4e duty_read=%.4e\n", stop, 9.5e-9 + 80e-9 * edges + 2e-9 }' >"$run/$name/segment.spice" ||
        fail "segment $segment is too short for two duty_clk edges"
    shift_s=$(awk -v w="$((first - 2))" 'BEGIN { printf "%.6e", w * 5e-9 }')
    joint=0
    [ "$segment" -gt 0 ] && joint=$(awk -v t="$neighbour_start" -v w="$first" -v u="$ui" 'BEGIN { printf "%.6e", t + (8 * w - 2) * u }')
    joints+=("$run/$name/lane.dat,$shift_s,$joint")
done

pids=()
for ((segment = 0; segment < segments; segment++)); do
    simulate "lane_$segment" "$root/benches/lane.sp" &
    pids+=($!)
done
for pid in "${pids[@]}"; do
    wait "$pid" || fail "a lane segment failed"
done
for ((segment = 0; segment < segments; segment++)); do
    [ -s "$run/lane_$segment/lane.dat" ] || fail "lane segment $segment wrote no waveforms"
done
"$bin/lanestitch" --quiet 'v(clk_e)' --level "$(awk -v v="$vdd" 'BEGIN { print v / 2 }')" \
    --out "$run/lane.dat" "${joints[@]}" 2>"$run/stitch.log" || fail "lanestitch failed (see $run/stitch.log)"

energy=()
for supply in vdd_predrv_a vddq_a vddq_b vdd_predrv_b vdd_rx_b vddq_vref_b; do
    energy+=(--energy "$supply:i(v_$supply):1")
done
for supply in vdd_dqs_tx_a vddq_dqs_a vddq_dqs_b vdd_dqs_tx_b vdd_strobe_b vddq_dqs_vref_b vdd_duty_b; do
    energy+=(--energy "$supply:i(v_$supply):0.125")
done
for supply in vdd_ser_a vdd_load_b; do
    energy+=(--energy "$supply:i(v_$supply):0")
done

"$bin/lanemeas" --waves "$run/lane.dat" --bits "$run/sent.txt" --ui "$ui" --vdd "$vdd" \
    --skip "$skip" --lag-max 63 --min-bits 254 \
    --pad 'v(pad_b)' --vref 'v(vref_b)' --q-even 'v(q_e)' --q-odd 'v(q_o)' \
    --clk-even 'v(clk_e)' --clk-odd 'v(clk_o)' --slicer-p "$slicer_p" --slicer-n "$slicer_n" \
    "${energy[@]}" >"$run/figures.txt" 2>"$run/lanemeas.log" || fail "lanemeas failed (see $run/lanemeas.log)"

# rx_duty's decision at the last duty_clk edge of the run
duty_volts=$(figure "$run/lane_$((segments - 1))/log.txt" duty_hi_v)
duty_hi=$(awk -v d="$duty_volts" -v v="$vdd" 'BEGIN { print (d > v / 2) ? 1 : 0 }')

# The model on the lane's own bits, from the model stage's corner folder. Its
# far-pad eye and sample offset carry no noise. It trains again on the same
# seed, so its codes must be those the lane ran at.
beside=$run/model_beside
mkdir -p "$beside"
status=0
"$bin/tayra_model" "$model_corner" --bits "$run/sent.txt" --run "$beside" >"$beside/figures.txt" 2>"$beside/stderr.txt" ||
    status=$?
grep -q '^model_eye_height_mv = ' "$beside/figures.txt" ||
    fail "tayra_model failed beside the lane: $(tail -n 1 "$beside/stderr.txt")"
[ "$status" = 0 ] || echo "lane: the model beside the lane did not end its training (see $beside/stderr.txt)" >&2
for name in pu_code_a pd_code_a pu_code_b pd_code_b vref_code_b dqs_vref_code_b; do
    value=$(figure "$beside/figures.txt" "$name")
    [ "$value" = "${code[$name]}" ] || fail "the model beside the lane trained $name to $value, the lane ran at ${code[$name]}"
done
"$bin/lanemodel" "$run/figures.txt" "$beside/figures.txt" >"$run/agreement.txt" 2>"$run/agreement.log" ||
    fail "lanemodel failed: $(tail -n 1 "$run/agreement.log")"

cpu=$(cat "$run"/lane_*/cpu.txt | awk '{ total += $1 + $2 } END { printf "%.1f", total }')
memory=$(cat "$run"/lane_*/cpu.txt | awk '{ if ($3 > top) top = $3 } END { printf "%.2f", top / 1e6 }')
cat "$run/figures.txt"
cat "$run/agreement.txt"
echo "duty_hi = $duty_hi"
echo "duty_hi_v = $duty_volts"
for name in pu_code_a pd_code_a pu_code_b pd_code_b vref_code_b dqs_vref_code_b; do
    echo "$name = ${code[$name]}"
done
echo "far_zero_v = $far_zero"
echo "far_mid_pct = $(awk -v m="$mid" -v v="$vdd" 'BEGIN { printf "%.2f", 100 * m / v }')"
echo "tx_edge_ps = $(awk -v e="$edge" 'BEGIN { printf "%.1f", e * 1e12 }')"
echo "lane_segments = $segments"
echo "lane_cpu_s = $cpu"
echo "cpu_s_per_bit = $(awk -v c="$cpu" -v n="$compared" 'BEGIN { printf "%.2f", c / (8 * n) }')"
echo "mem_gb_per_segment = $memory"
echo "model_stage_cpu_s = $(figure "$stage/figures.txt" model_bench_cpu_s)"
